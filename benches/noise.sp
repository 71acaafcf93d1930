Noise of the sense amplifier in its sensing phase
* The estimate is the input-referred density of .noise in the integration phase of the slice's
* amplifier, integrated by tools/noise_integrate.py up to one over twice the length of the
* sensing phase. That length comes from a firing on 50 mV, the smallest split allowed at sae.
* For the operating point the outputs are held at vdd, as at the start of sensing, through
* bench resistors that are open (1 Tohm) during the firing; the noise is read across the
* drains of the input pair. Linearising at the latch's balanced point instead puts the
* regenerative loop into the small-signal gain and is not used.
* Precharge and the mux are off, so the bench sources on dl and dlb are the only input drive;
* their common mode is set to the clamp level that the slice makes while idle.

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* controls through kit buffers; sae is high at the operating point of .noise
vlow low_src 0 dc 0
vhigh high_src 0 dc {vdd}
xblow low low_src vdd 0 sg13g2_buf_1
xbhigh high high_src vdd 0 sg13g2_buf_1
vsae sae_src 0 dc {vdd} pulse(0 {vdd} 1n 50p 50p 3n 10n)
xbsae sae sae_src vdd 0 sg13g2_buf_4

* inputs: common mode at the clamp level, differential source on dl
vcm cm 0 dc {vdd-0.5}
vin dl cm dc 0 ac 1
vinn dlb cm dc 0

* slice with its bitlines' wire, sense outputs loaded by data out
xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 low low low low sl low sae low low low high low low low dl dlb so sob vdda vdd 0 slice
xwbl0 bl0 0 cparasitic c=27f
xwblb0 blb0 0 cparasitic c=27f
xwbl1 bl1 0 cparasitic c=27f
xwblb1 blb1 0 cparasitic c=27f
xwbl2 bl2 0 cparasitic c=27f
xwblb2 blb2 0 cparasitic c=27f
xwbl3 bl3 0 cparasitic c=27f
xwblb3 blb3 0 cparasitic c=27f
xdout so sob q vdd 0 dout
vhold hold 0 dc {vdd}
rhso so hold 1e12
rhsob sob hold 1e12
xcq q 0 cparasitic c=10f

.csparam vsupply={vdd}

.control
* find the clamp level with the amplifier idle
alter vsae dc=0
op
let vcl_idle = v(xs.vcl)
echo "vcl_idle = $&vcl_idle"
alter vcm dc=$&vcl_idle

* time the sensing phase on 50 mV
alter vin dc=50m
tran 2p 4n
let half = 0.5 * vsupply
let split = v(so) - v(sob)
meas tran tsae when v(sae)=$&half rise=1
meas tran tdone when split=$&half cross=1
let sense_ns = (tdone - tsae) * 1e9
echo "sense_ns = $&sense_ns"

* integration phase and its noise
alter vin dc=0
alter vsae dc=$&vsupply
alter rhso = 1
alter rhsob = 1
op
let balance_mv = 1e3 * abs(v(xs.xsa.x1) - v(xs.xsa.x2))
echo "balance_mv = $&balance_mv"
noise v(xs.xsa.x1,xs.xsa.x2) vin dec 20 1k 100G
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
