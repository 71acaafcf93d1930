Sense amplifier decision with 70 mV at the clamp common mode

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* inputs near vcl through 1k, 70 mV apart
vinp inp_s 0 {vdd-0.55+0.035}
rinp inp_s dl 1k
vinn inn_s 0 {vdd-0.55-0.035}
rinn inn_s dlb 1k
xcdl dl vss cparasitic c=100f
xcdlb dlb vss cparasitic c=100f
vlo lo_s 0 0
rtrim lo_s trim 1k
rtc2 lo_s tc2 1k
rtc1 lo_s tc1 1k
rtc0 lo_s tc0 1k
vhi hi_s 0 {vdd}
rtc3 hi_s tc3 1k
vsae sae_s 0 pwl(0 0 2.0n 0 2.10n {vdd} 6.0n {vdd} 6.10n 0)
rsae sae_s sae 1k

* sense amplifier
xsa dl dlb sae trim tc3 tc2 tc1 tc0 so sob vdd vss sa

* dout stand-in load
xlso so_l so vdd vss sg13g2_inv_1
xlsob sob_l sob vdd vss sg13g2_inv_1

.control
save v(vdd) v(sae) v(so) v(sob) v(xsa.x1) v(xsa.x2) v(xsa.tail) v(dl) v(dlb)
tran 2p 6n
let vh = v(vdd)[0]/2
meas tran t_sae when v(sae)=$&vh rise=1
meas tran t_sob when v(sob)=$&vh fall=1
meas tran t_x1 when v(xsa.x1)=$&vh fall=1
meas tran t_x2 when v(xsa.x2)=$&vh fall=1
let decide_ns = (t_sob - t_sae)*1e9
let x1_ns = (t_x1 - t_sae)*1e9
let x2_ns = (t_x2 - t_sae)*1e9
echo "decide_ns = $&decide_ns"
echo "x1_ns = $&x1_ns"
echo "x2_ns = $&x2_ns"
meas tran so_end find v(so) at=5n
meas tran tail_mid find v(xsa.tail) at=2.3n
.endc
.end
