Bitcell write through the mux stand-in and wdrv
* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* clamp stand-in: short diode and a long bleed of a few uA
xcd vcl vcl vdda vdda sg13_lv_pmos w=4u l=0.13u
xbleed vcl vdd 0 0 sg13_lv_nmos w=0.15u l=6u
xcvcl vcl 0 cparasitic c=50f

* bitline precharge and equalize stand-in, as in pcol
xpb bl pc vcl 0 sg13_lv_nmos w=1.0u l=0.8u
xpbb blb pc vcl 0 sg13_lv_nmos w=1.0u l=0.8u
xeq bl pc blb 0 sg13_lv_nmos w=0.15u l=0.8u

* bitline wire as in the array, plus holders and junctions of the slice
xcbl bl 0 cparasitic c=22f
xcblb blb 0 cparasitic c=22f
xcslice bl 0 cparasitic c=4f
xcsliceb blb 0 cparasitic c=4f

* mux stand-in between the bitlines and dl, dlb
xmux bl cs dl 0 sg13_lv_nmos w=1u l=1.2u
xmuxb blb cs dlb 0 sg13_lv_nmos w=1u l=1.2u

* dl precharge stand-in and dl wire with the other mux junctions
xpd dl pc vcl 0 sg13_lv_nmos w=1.4u l=0.8u
xpdb dlb pc vcl 0 sg13_lv_nmos w=1.4u l=0.8u
xeqd dl pc dlb 0 sg13_lv_nmos w=0.15u l=0.8u
xcdl dl 0 cparasitic c=15f
xcdlb dlb 0 cparasitic c=15f

* write driver under test
xdut d wde dl dlb vdd 0 wdrv

* precharge: high except in the two access windows
vpc pcs 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 5.4n 0 5.5n {vdd} 12n {vdd} 12.1n 0 15.4n 0 15.5n {vdd})
rpc pcs pcr 1k
xpci1 pcn pcr vdd 0 sg13g2_inv_1
xpci2 pc pcn vdd 0 sg13g2_inv_2

* column select over the access windows
vcs css 0 pwl(0 0 2n 0 2.1n {vdd} 5.2n {vdd} 5.3n 0 12n 0 12.1n {vdd} 15.2n {vdd} 15.3n 0)
rcs css csr 1k
xcsi1 csn csr vdd 0 sg13g2_inv_1
xcsi2 cs csn vdd 0 sg13g2_inv_2
xcscs cs 0 cparasitic c=50f

* word line of cell 0 through the rowdec driver size
vwl wls 0 pwl(0 0 2.2n 0 2.3n {vdd} 4.9n {vdd} 5n 0 12.2n 0 12.3n {vdd} 14.9n {vdd} 15n 0)
rwl wls wlr 1k
xwli1 wln wlr vdd 0 sg13g2_inv_1
xwdp wl0 wln vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xwdn wl0 wln 0 0 sg13_lv_nmos w=1.2u l=0.13u
xcwl wl0 0 cparasitic c=7f
xrowload wl0 0 cparasitic c=18f

* write enable, pulses of wdew (2 ns as in the macro, 1 ns for the margin run)
.param wdew=2n
vwde wdes 0 pwl(0 0 2.5n 0 2.55n {vdd} {2.5n+wdew} {vdd} {2.55n+wdew} 0 12.5n 0 12.55n {vdd} {12.5n+wdew} {vdd} {12.55n+wdew} 0)
rwde wdes wder 1k
xwdei1 wden wder vdd 0 sg13g2_inv_1
xwdei2 wde wden vdd 0 sg13g2_inv_1

* data: 1 in the first cycle, 0 in the second
vd ds 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rd ds dr 1k
xdi1 dn dr vdd 0 sg13g2_inv_1
xdi2 d dn vdd 0 sg13g2_inv_1

* column of 16 cells, cell 0 written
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

* cell 0 starts at 0, the others at 1
.ic v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)={vdd} v(x2.qb)=0
.ic v(x3.q)={vdd} v(x3.qb)=0 v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)={vdd} v(x5.qb)=0
.ic v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)={vdd} v(x7.qb)=0 v(x8.q)={vdd} v(x8.qb)=0
.ic v(x9.q)={vdd} v(x9.qb)=0 v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)={vdd} v(x11.qb)=0
.ic v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)={vdd} v(x13.qb)=0 v(x14.q)={vdd} v(x14.qb)=0
.ic v(x15.q)={vdd} v(x15.qb)=0
.control
save v(bl) v(blb) v(dl) v(dlb) v(wl0) v(wde) v(vcl) v(vdd) v(x0.q) v(x0.qb)
tran 5p 20n
wrdata waves_full.txt v(wde) v(wl0) v(dl) v(dlb) v(bl) v(blb) v(x0.q) v(x0.qb)
let half = v(vdd)[0]/2
let diff = v(x0.q) - v(x0.qb)

* time from wde to the cell crossing, both directions
meas tran twde1 when v(wde)=$&half rise=1
meas tran tflip1 when diff=0 rise=1
meas tran twde0 when v(wde)=$&half rise=2
meas tran tflip0 when diff=0 fall=1
let write1_ns = (tflip1 - twde1)*1e9
let write0_ns = (tflip0 - twde0)*1e9
echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"

* data kept after each cycle
meas tran state1 find diff at=11n
meas tran state0 find diff at=19.5n
echo "write1_state_v = $&state1"
echo "write0_state_v = $&state0"

* same writes with wde at half its width
alterparam wdew=1n
reset
tran 5p 20n
wrdata waves_half.txt v(wde) v(wl0) v(dl) v(dlb) v(bl) v(blb) v(x0.q) v(x0.qb)
let diff = v(x0.q) - v(x0.qb)
meas tran half1 find diff at=11n
meas tran half0 find diff at=19.5n
echo "write1_half_state_v = $&half1"
echo "write0_half_state_v = $&half0"
.endc
.end
