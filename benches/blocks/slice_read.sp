Slice read of a 1 on column 0 and a 0 on column 1

* cells of the four columns from their schematic, which has no layout
.include cells/bitcell.sp

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* controls through 1k
vpc pc_s 0 pwl(0 {vdd} 20n {vdd} 20.10n 0 23n 0 23.10n {vdd} 30n {vdd} 30.10n 0 33n 0 33.10n {vdd})
rpc pc_s pc 1k
vcs0 cs0_s 0 pwl(0 0 20n 0 20.10n {vdd} 23n {vdd} 23.10n 0)
rcs0 cs0_s cs0 1k
vcs1 cs1_s 0 pwl(0 0 30n 0 30.10n {vdd} 33n {vdd} 33.10n 0)
rcs1 cs1_s cs1 1k
vlo lo_s 0 0
rcs2 lo_s cs2 1k
rcs3 lo_s cs3 1k
rstby lo_s stby 1k
rwake lo_s wake 1k
rtrim lo_s trim 1k
rtc2 lo_s tc2 1k
rtc1 lo_s tc1 1k
rtc0 lo_s tc0 1k
vhi hi_s 0 {vdd}
rtc3 hi_s tc3 1k
vsae sae_s 0 pwl(0 0 21.0n 0 21.10n {vdd} 23n {vdd} 23.10n 0 31.0n 0 31.10n {vdd} 33n {vdd} 33.10n 0)
rsae sae_s sae 1k

* word line from a kit inverter
vwlb wlb_s 0 pwl(0 {vdd} 20.2n {vdd} 20.30n 0 21.3n 0 21.40n {vdd} 30.2n {vdd} 30.30n 0 31.3n 0 31.40n {vdd})
rwlb wlb_s wlb 1k
xwld wl0 wlb vdd vss sg13g2_inv_2
xwwl wl0 vss cparasitic c=5f

* slice
xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 sl pc sae stby wake trim tc3 tc2 tc1 tc0 dl dlb so sob vdda vdd vss slice

* array columns: 16 cells and 20 fF of wire on every bitline
xc0_0 bl0 blb0 wl0 sl vdda vss bitcell
xc0_1 bl0 blb0 vss sl vdda vss bitcell
xc0_2 bl0 blb0 vss sl vdda vss bitcell
xc0_3 bl0 blb0 vss sl vdda vss bitcell
xc0_4 bl0 blb0 vss sl vdda vss bitcell
xc0_5 bl0 blb0 vss sl vdda vss bitcell
xc0_6 bl0 blb0 vss sl vdda vss bitcell
xc0_7 bl0 blb0 vss sl vdda vss bitcell
xc0_8 bl0 blb0 vss sl vdda vss bitcell
xc0_9 bl0 blb0 vss sl vdda vss bitcell
xc0_10 bl0 blb0 vss sl vdda vss bitcell
xc0_11 bl0 blb0 vss sl vdda vss bitcell
xc0_12 bl0 blb0 vss sl vdda vss bitcell
xc0_13 bl0 blb0 vss sl vdda vss bitcell
xc0_14 bl0 blb0 vss sl vdda vss bitcell
xc0_15 bl0 blb0 vss sl vdda vss bitcell
xwb0 bl0 vss cparasitic c=20f
xwbb0 blb0 vss cparasitic c=20f
xc1_0 bl1 blb1 wl0 sl vdda vss bitcell
xc1_1 bl1 blb1 vss sl vdda vss bitcell
xc1_2 bl1 blb1 vss sl vdda vss bitcell
xc1_3 bl1 blb1 vss sl vdda vss bitcell
xc1_4 bl1 blb1 vss sl vdda vss bitcell
xc1_5 bl1 blb1 vss sl vdda vss bitcell
xc1_6 bl1 blb1 vss sl vdda vss bitcell
xc1_7 bl1 blb1 vss sl vdda vss bitcell
xc1_8 bl1 blb1 vss sl vdda vss bitcell
xc1_9 bl1 blb1 vss sl vdda vss bitcell
xc1_10 bl1 blb1 vss sl vdda vss bitcell
xc1_11 bl1 blb1 vss sl vdda vss bitcell
xc1_12 bl1 blb1 vss sl vdda vss bitcell
xc1_13 bl1 blb1 vss sl vdda vss bitcell
xc1_14 bl1 blb1 vss sl vdda vss bitcell
xc1_15 bl1 blb1 vss sl vdda vss bitcell
xwb1 bl1 vss cparasitic c=20f
xwbb1 blb1 vss cparasitic c=20f
xc2_0 bl2 blb2 wl0 sl vdda vss bitcell
xc2_1 bl2 blb2 vss sl vdda vss bitcell
xc2_2 bl2 blb2 vss sl vdda vss bitcell
xc2_3 bl2 blb2 vss sl vdda vss bitcell
xc2_4 bl2 blb2 vss sl vdda vss bitcell
xc2_5 bl2 blb2 vss sl vdda vss bitcell
xc2_6 bl2 blb2 vss sl vdda vss bitcell
xc2_7 bl2 blb2 vss sl vdda vss bitcell
xc2_8 bl2 blb2 vss sl vdda vss bitcell
xc2_9 bl2 blb2 vss sl vdda vss bitcell
xc2_10 bl2 blb2 vss sl vdda vss bitcell
xc2_11 bl2 blb2 vss sl vdda vss bitcell
xc2_12 bl2 blb2 vss sl vdda vss bitcell
xc2_13 bl2 blb2 vss sl vdda vss bitcell
xc2_14 bl2 blb2 vss sl vdda vss bitcell
xc2_15 bl2 blb2 vss sl vdda vss bitcell
xwb2 bl2 vss cparasitic c=20f
xwbb2 blb2 vss cparasitic c=20f
xc3_0 bl3 blb3 wl0 sl vdda vss bitcell
xc3_1 bl3 blb3 vss sl vdda vss bitcell
xc3_2 bl3 blb3 vss sl vdda vss bitcell
xc3_3 bl3 blb3 vss sl vdda vss bitcell
xc3_4 bl3 blb3 vss sl vdda vss bitcell
xc3_5 bl3 blb3 vss sl vdda vss bitcell
xc3_6 bl3 blb3 vss sl vdda vss bitcell
xc3_7 bl3 blb3 vss sl vdda vss bitcell
xc3_8 bl3 blb3 vss sl vdda vss bitcell
xc3_9 bl3 blb3 vss sl vdda vss bitcell
xc3_10 bl3 blb3 vss sl vdda vss bitcell
xc3_11 bl3 blb3 vss sl vdda vss bitcell
xc3_12 bl3 blb3 vss sl vdda vss bitcell
xc3_13 bl3 blb3 vss sl vdda vss bitcell
xc3_14 bl3 blb3 vss sl vdda vss bitcell
xc3_15 bl3 blb3 vss sl vdda vss bitcell
xwb3 bl3 vss cparasitic c=20f
xwbb3 blb3 vss cparasitic c=20f
xwsl sl vss cparasitic c=20f

* dout stand-in load
xlso so_l so vdd vss sg13g2_inv_1
xlsob sob_l sob vdd vss sg13g2_inv_1

* checkerboard start
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0
.ic v(xc0_1.q)={vdd} v(xc0_1.qb)=0
.ic v(xc0_2.q)=0 v(xc0_2.qb)={vdd}
.ic v(xc0_3.q)={vdd} v(xc0_3.qb)=0
.ic v(xc0_4.q)=0 v(xc0_4.qb)={vdd}
.ic v(xc0_5.q)={vdd} v(xc0_5.qb)=0
.ic v(xc0_6.q)=0 v(xc0_6.qb)={vdd}
.ic v(xc0_7.q)={vdd} v(xc0_7.qb)=0
.ic v(xc0_8.q)=0 v(xc0_8.qb)={vdd}
.ic v(xc0_9.q)={vdd} v(xc0_9.qb)=0
.ic v(xc0_10.q)=0 v(xc0_10.qb)={vdd}
.ic v(xc0_11.q)={vdd} v(xc0_11.qb)=0
.ic v(xc0_12.q)=0 v(xc0_12.qb)={vdd}
.ic v(xc0_13.q)={vdd} v(xc0_13.qb)=0
.ic v(xc0_14.q)=0 v(xc0_14.qb)={vdd}
.ic v(xc0_15.q)={vdd} v(xc0_15.qb)=0
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd}
.ic v(xc1_1.q)=0 v(xc1_1.qb)={vdd}
.ic v(xc1_2.q)={vdd} v(xc1_2.qb)=0
.ic v(xc1_3.q)=0 v(xc1_3.qb)={vdd}
.ic v(xc1_4.q)={vdd} v(xc1_4.qb)=0
.ic v(xc1_5.q)=0 v(xc1_5.qb)={vdd}
.ic v(xc1_6.q)={vdd} v(xc1_6.qb)=0
.ic v(xc1_7.q)=0 v(xc1_7.qb)={vdd}
.ic v(xc1_8.q)={vdd} v(xc1_8.qb)=0
.ic v(xc1_9.q)=0 v(xc1_9.qb)={vdd}
.ic v(xc1_10.q)={vdd} v(xc1_10.qb)=0
.ic v(xc1_11.q)=0 v(xc1_11.qb)={vdd}
.ic v(xc1_12.q)={vdd} v(xc1_12.qb)=0
.ic v(xc1_13.q)=0 v(xc1_13.qb)={vdd}
.ic v(xc1_14.q)={vdd} v(xc1_14.qb)=0
.ic v(xc1_15.q)=0 v(xc1_15.qb)={vdd}
.ic v(xc2_0.q)={vdd} v(xc2_0.qb)=0
.ic v(xc2_1.q)={vdd} v(xc2_1.qb)=0
.ic v(xc2_2.q)=0 v(xc2_2.qb)={vdd}
.ic v(xc2_3.q)={vdd} v(xc2_3.qb)=0
.ic v(xc2_4.q)=0 v(xc2_4.qb)={vdd}
.ic v(xc2_5.q)={vdd} v(xc2_5.qb)=0
.ic v(xc2_6.q)=0 v(xc2_6.qb)={vdd}
.ic v(xc2_7.q)={vdd} v(xc2_7.qb)=0
.ic v(xc2_8.q)=0 v(xc2_8.qb)={vdd}
.ic v(xc2_9.q)={vdd} v(xc2_9.qb)=0
.ic v(xc2_10.q)=0 v(xc2_10.qb)={vdd}
.ic v(xc2_11.q)={vdd} v(xc2_11.qb)=0
.ic v(xc2_12.q)=0 v(xc2_12.qb)={vdd}
.ic v(xc2_13.q)={vdd} v(xc2_13.qb)=0
.ic v(xc2_14.q)=0 v(xc2_14.qb)={vdd}
.ic v(xc2_15.q)={vdd} v(xc2_15.qb)=0
.ic v(xc3_0.q)=0 v(xc3_0.qb)={vdd}
.ic v(xc3_1.q)=0 v(xc3_1.qb)={vdd}
.ic v(xc3_2.q)={vdd} v(xc3_2.qb)=0
.ic v(xc3_3.q)=0 v(xc3_3.qb)={vdd}
.ic v(xc3_4.q)={vdd} v(xc3_4.qb)=0
.ic v(xc3_5.q)=0 v(xc3_5.qb)={vdd}
.ic v(xc3_6.q)={vdd} v(xc3_6.qb)=0
.ic v(xc3_7.q)=0 v(xc3_7.qb)={vdd}
.ic v(xc3_8.q)={vdd} v(xc3_8.qb)=0
.ic v(xc3_9.q)=0 v(xc3_9.qb)={vdd}
.ic v(xc3_10.q)={vdd} v(xc3_10.qb)=0
.ic v(xc3_11.q)=0 v(xc3_11.qb)={vdd}
.ic v(xc3_12.q)={vdd} v(xc3_12.qb)=0
.ic v(xc3_13.q)=0 v(xc3_13.qb)={vdd}
.ic v(xc3_14.q)={vdd} v(xc3_14.qb)=0
.ic v(xc3_15.q)=0 v(xc3_15.qb)={vdd}

.control
save v(xs.xsa.x1) v(xs.xsa.x2) v(xs.xsa.tail) v(vdd) v(bl0) v(blb0) v(bl1) v(blb1) v(dl) v(dlb) v(so) v(sob) v(sae) v(wl0) v(xs.vcl) v(pc)
tran 5p 40n
let vh = v(vdd)[0]/2
let dbl0 = v(bl0)-v(blb0)
let dbl1 = v(blb1)-v(bl1)
let ddl = v(dl)-v(dlb)
let ra = abs(v(bl0)-v(xs.vcl))
let rb = abs(v(blb0)-v(xs.vcl))
let rbl0 = (ra + rb + abs(ra - rb))/2
let rc = abs(v(dl)-v(xs.vcl))
let rd = abs(v(dlb)-v(xs.vcl))
let rdl0 = (rc + rd + abs(rc - rd))/2
let reb0 = abs(v(bl0)-v(blb0))
meas tran t_wl when v(wl0)=$&vh rise=1
meas tran t_sae when v(sae)=$&vh rise=1
meas tran t_sob when v(sob)=$&vh fall=1
let t70 = t_wl + 0.7n
meas tran split_bl_70 find dbl0 at=$&t70
meas tran split_dl_70 find ddl at=$&t70
meas tran split_bl find dbl0 at=$&t_sae
meas tran split_dl find ddl at=$&t_sae
meas tran vcl_sae find v(xs.vcl) at=$&t_sae
let decide1_ns = (t_sob - t_sae)*1e9
let wl_to_sae_ns = (t_sae - t_wl)*1e9
echo "decide1_ns = $&decide1_ns"
echo "wl_to_sae_ns = $&wl_to_sae_ns"
let split_bl_mv = split_bl*1000
let split_dl_mv = split_dl*1000
let split_gate_mv = split_dl*1000
echo "split_bl_mv = $&split_bl_mv"
echo "split_dl_mv = $&split_dl_mv"
echo "split_gate_mv = $&split_gate_mv"
meas tran so1 find v(so) at=22.9n
meas tran sob1 find v(sob) at=22.9n
meas tran t_sae2 when v(sae)=$&vh rise=2
meas tran t_so2 when v(so)=$&vh fall=1
let decide0_ns = (t_so2 - t_sae2)*1e9
echo "decide0_ns = $&decide0_ns"
meas tran split_bl0 find dbl1 at=$&t_sae2
let split_bl0_mv = split_bl0*1000
echo "split_bl0_mv = $&split_bl0_mv"
meas tran so0 find v(so) at=32.9n
meas tran sob0 find v(sob) at=32.9n
let read_errors = 0
if so1 < vh
  let read_errors = read_errors + 1
end
if sob1 > vh
  let read_errors = read_errors + 1
end
if so0 > vh
  let read_errors = read_errors + 1
end
if sob0 < vh
  let read_errors = read_errors + 1
end
echo "read_errors = $&read_errors"
meas tran rbl find rbl0 at=29n
meas tran rdl find rdl0 at=29n
let restore_bl_mv = rbl*1000
let restore_dl_mv = rdl*1000
echo "restore_read_bl_mv = $&restore_bl_mv"
echo "restore_read_dl_mv = $&restore_dl_mv"
meas tran reb find reb0 at=29n
let restore_read_eq_mv = reb*1000
echo "restore_read_eq_mv = $&restore_read_eq_mv"
meas tran r_bl0 find v(bl0) at=29n
meas tran r_blb0 find v(blb0) at=29n
meas tran r_bl1 find v(bl1) at=29n
meas tran r_blb1 find v(blb1) at=29n
meas tran r_vcl find v(xs.vcl) at=29n
meas tran r_dl find v(dl) at=29n
meas tran r_dlb find v(dlb) at=29n
meas tran vcl_start find v(xs.vcl) at=19n
meas tran dl_s0 find v(dl) at=21.0n
meas tran dlb_s0 find v(dlb) at=21.0n
meas tran dl_s2 find v(dl) at=21.3n
meas tran dlb_s2 find v(dlb) at=21.3n
meas tran x1_s2 find v(xs.xsa.x1) at=21.3n
meas tran x2_s2 find v(xs.xsa.x2) at=21.3n
meas tran tail_s2 find v(xs.xsa.tail) at=21.3n
meas tran dl_s5 find v(dl) at=21.6n
meas tran dlb_s5 find v(dlb) at=21.6n
.endc
.end
