Bitcell read on a column of 16 cells
* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* clamp stand-in: short diode and a long bleed of a few uA
xcd vcl vcl vdda vdda sg13_lv_pmos w=4u l=0.13u
xbleed vcl vdd 0 0 sg13_lv_nmos w=0.15u l=6u
xcvcl vcl 0 cparasitic c=50f

* precharge and equalize stand-in, as in pcol
xpb bl pc vcl 0 sg13_lv_nmos w=0.3u l=0.8u
xpbb blb pc vcl 0 sg13_lv_nmos w=0.3u l=0.8u
xeq bl pc blb 0 sg13_lv_nmos w=0.3u l=0.8u

* bitline wire as in the array, plus mux junction, holders and dl behind the mux
xcbl bl 0 cparasitic c=22f
xcblb blb 0 cparasitic c=22f
xcslice bl 0 cparasitic c=12f
xcsliceb blb 0 cparasitic c=12f

* precharge drive: pulse through 1k and two kit inverters
vpc pcs 0 pulse({vdd} 0 2n 100p 100p 2.1n 20n)
rpc pcs pcr 1k
xpci1 pcn pcr vdd 0 sg13g2_inv_1
xpci2 pc pcn vdd 0 sg13g2_inv_2

* word-line drive: pulse through 1k, kit inverter and the 2.4u/1.2u driver of rowdec
vwl wls 0 pulse(0 {vdd} 2.2n 100p 100p 1.8n 4n)
rwl wls wlr 1k
xwli1 wln wlr vdd 0 sg13g2_inv_1
xwdp wl0 wln vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xwdn wl0 wln 0 0 sg13_lv_nmos w=1.2u l=0.13u
xcwl wl0 0 cparasitic c=7f
xrowload wl0 0 cparasitic c=18f

* column of 16 cells, cell 0 read, the rest off
x0 bl blb wl0 vdda vdda 0 bitcell
x1 bl blb 0 vdda vdda 0 bitcell
x2 bl blb 0 vdda vdda 0 bitcell
x3 bl blb 0 vdda vdda 0 bitcell
x4 bl blb 0 vdda vdda 0 bitcell
x5 bl blb 0 vdda vdda 0 bitcell
x6 bl blb 0 vdda vdda 0 bitcell
x7 bl blb 0 vdda vdda 0 bitcell
x8 bl blb 0 vdda vdda 0 bitcell
x9 bl blb 0 vdda vdda 0 bitcell
x10 bl blb 0 vdda vdda 0 bitcell
x11 bl blb 0 vdda vdda 0 bitcell
x12 bl blb 0 vdda vdda 0 bitcell
x13 bl blb 0 vdda vdda 0 bitcell
x14 bl blb 0 vdda vdda 0 bitcell
x15 bl blb 0 vdda vdda 0 bitcell

* replica of cell 0 with its blb held at vcl, to size the bitline from its current
xrep vcl repb wl0 vdda vdda 0 bitcell
vrep vcl repb 0

* cell 0 holds 1, the others 0 so their leakage works against the read
.ic v(xrep.q)={vdd} v(xrep.qb)=0
.ic v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd}
.ic v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)=0 v(x5.qb)={vdd}
.ic v(x6.q)=0 v(x6.qb)={vdd} v(x7.q)=0 v(x7.qb)={vdd} v(x8.q)=0 v(x8.qb)={vdd}
.ic v(x9.q)=0 v(x9.qb)={vdd} v(x10.q)=0 v(x10.qb)={vdd} v(x11.q)=0 v(x11.qb)={vdd}
.ic v(x12.q)=0 v(x12.qb)={vdd} v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)=0 v(x14.qb)={vdd}
.ic v(x15.q)=0 v(x15.qb)={vdd}
.control
save i(vrep) v(bl) v(blb) v(wl0) v(pc) v(vcl) v(vdd) v(x0.q) v(x0.qb)
tran 5p 10n
let half = v(vdd)[0]/2
let split = v(bl) - v(blb)
let diff = v(x0.q) - v(x0.qb)

* split after 0.7 ns of word line
meas tran twl when v(wl0)=$&half rise=1
meas tran vcl_read find v(vcl) at=$&twl
let tsplit = twl + 0.7n
meas tran split_07 find split at=$&tsplit
meas tran t70 when split=0.07 rise=1
let t70_ns = (t70 - twl)*1e9
let split_mv = split_07*1000
echo "read_split_mv = $&split_mv"
echo "read_t70_ns = $&t70_ns"
echo "read_vcl = $&vcl_read"

* bitline capacitance from the replica charge up to a 70 mV split
meas tran qrep integ i(vrep) from=2n to=$&t70
let cbl_ff = qrep/0.07*1e15
echo "read_cbl_ff = $&cbl_ff"

* word line on with both bitlines held at vcl
meas tran hold_min min diff from=6.2n to=9.5n
meas tran hold_end find diff at=9.8n
let upset = 0
if hold_end < 0.5
  let upset = 1
end
echo "read_hold_min_v = $&hold_min"
echo "read_upset = $&upset"
.endc
.end
