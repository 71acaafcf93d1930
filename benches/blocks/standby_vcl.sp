Slice in standby and the wake: clamp levels and retention

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* controls through 1k
vpc pc_s 0 {vdd}
rpc pc_s pc 1k
vstby stby_s 0 pwl(0 0 100n 0 100.1n {vdd} 3100n {vdd} 3100.1n 0)
rstby stby_s stby 1k
vwake wake_s 0 pwl(0 0 3100n 0 3100.1n {vdd} 3110n {vdd} 3110.1n 0)
rwake wake_s wake 1k
vtrim trim_s 0 pwl(0 0 3200n 0 3200.1n {vdd})
rtrim trim_s trim 1k
vsae sae_s 0 pulse(0 {vdd} 3205n 100p 100p 4.9n 10n)
rsae sae_s sae 1k
vcs cs_s 0 0
rcs0 cs_s cs0 1k
rcs1 cs_s cs1 1k
rcs2 cs_s cs2 1k
rcs3 cs_s cs3 1k
vtc3 tc3_s 0 {vdd}
rtc3 tc3_s tc3 1k
vtc0 tc0_s 0 0
rtc2 tc0_s tc2 1k
rtc1 tc0_s tc1 1k
rtc0 tc0_s tc0 1k

* slice
xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 sl pc sae stby wake trim tc3 tc2 tc1 tc0 dl dlb so sob vdda vdd vss slice

* array columns: 16 cells and 20 fF of wire on every bitline
xc0_0 bl0 blb0 vss sl vdda vss bitcell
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
xc1_0 bl1 blb1 vss sl vdda vss bitcell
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
xc2_0 bl2 blb2 vss sl vdda vss bitcell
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
xc3_0 bl3 blb3 vss sl vdda vss bitcell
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
set num_threads=1
save v(xs.vcl) v(sl) v(bl0) v(blb0) v(dl) v(dlb) v(stby) v(wake) i(vdda) v(xc0_0.q) v(xc0_0.qb) v(xc0_1.q) v(xc0_1.qb) v(xc0_2.q) v(xc0_2.qb) v(xc0_3.q) v(xc0_3.qb) v(xc0_4.q) v(xc0_4.qb) v(xc0_5.q) v(xc0_5.qb) v(xc0_6.q) v(xc0_6.qb) v(xc0_7.q) v(xc0_7.qb) v(xc0_8.q) v(xc0_8.qb) v(xc0_9.q) v(xc0_9.qb) v(xc0_10.q) v(xc0_10.qb) v(xc0_11.q) v(xc0_11.qb) v(xc0_12.q) v(xc0_12.qb) v(xc0_13.q) v(xc0_13.qb) v(xc0_14.q) v(xc0_14.qb) v(xc0_15.q) v(xc0_15.qb) v(xc1_0.q) v(xc1_0.qb) v(xc1_1.q) v(xc1_1.qb) v(xc1_2.q) v(xc1_2.qb) v(xc1_3.q) v(xc1_3.qb) v(xc1_4.q) v(xc1_4.qb) v(xc1_5.q) v(xc1_5.qb) v(xc1_6.q) v(xc1_6.qb) v(xc1_7.q) v(xc1_7.qb) v(xc1_8.q) v(xc1_8.qb) v(xc1_9.q) v(xc1_9.qb) v(xc1_10.q) v(xc1_10.qb) v(xc1_11.q) v(xc1_11.qb) v(xc1_12.q) v(xc1_12.qb) v(xc1_13.q) v(xc1_13.qb) v(xc1_14.q) v(xc1_14.qb) v(xc1_15.q) v(xc1_15.qb) v(xc2_0.q) v(xc2_0.qb) v(xc2_1.q) v(xc2_1.qb) v(xc2_2.q) v(xc2_2.qb) v(xc2_3.q) v(xc2_3.qb) v(xc2_4.q) v(xc2_4.qb) v(xc2_5.q) v(xc2_5.qb) v(xc2_6.q) v(xc2_6.qb) v(xc2_7.q) v(xc2_7.qb) v(xc2_8.q) v(xc2_8.qb) v(xc2_9.q) v(xc2_9.qb) v(xc2_10.q) v(xc2_10.qb) v(xc2_11.q) v(xc2_11.qb) v(xc2_12.q) v(xc2_12.qb) v(xc2_13.q) v(xc2_13.qb) v(xc2_14.q) v(xc2_14.qb) v(xc2_15.q) v(xc2_15.qb) v(xc3_0.q) v(xc3_0.qb) v(xc3_1.q) v(xc3_1.qb) v(xc3_2.q) v(xc3_2.qb) v(xc3_3.q) v(xc3_3.qb) v(xc3_4.q) v(xc3_4.qb) v(xc3_5.q) v(xc3_5.qb) v(xc3_6.q) v(xc3_6.qb) v(xc3_7.q) v(xc3_7.qb) v(xc3_8.q) v(xc3_8.qb) v(xc3_9.q) v(xc3_9.qb) v(xc3_10.q) v(xc3_10.qb) v(xc3_11.q) v(xc3_11.qb) v(xc3_12.q) v(xc3_12.qb) v(xc3_13.q) v(xc3_13.qb) v(xc3_14.q) v(xc3_14.qb) v(xc3_15.q) v(xc3_15.qb)
tran 0.5n 3300n
wrdata waves.txt v(xs.vcl) v(sl) v(bl0) v(blb0) v(dl) v(stby) v(wake)
meas tran vcl_idle avg v(xs.vcl) from=80n to=95n
meas tran vcl_standby avg v(xs.vcl) from=3080n to=3095n
meas tran sl_standby avg v(sl) from=3080n to=3095n
meas tran bl_standby avg v(bl0) from=3080n to=3095n
meas tran vcl_wake_end find v(xs.vcl) at=3110n
meas tran bl_wake_end find v(bl0) at=3110n
meas tran dl_wake_end find v(dl) at=3110n
meas tran vcl_after_wake avg v(xs.vcl) from=3180n to=3195n
meas tran vcl_trim avg v(xs.vcl) from=3280n to=3295n
meas tran sl_awake avg v(sl) from=80n to=95n
meas tran idda_standby avg i(vdda) from=2095n to=3095n
meas tran idda_idle avg i(vdda) from=80n to=95n

* smallest stored differential of any cell over the run, negative if one flipped
let retention_v = 10
let r = (v(xc0_0.q) - v(xc0_0.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc0_1.q) - v(xc0_1.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc0_2.q) - v(xc0_2.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc0_3.q) - v(xc0_3.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc0_4.q) - v(xc0_4.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc0_5.q) - v(xc0_5.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc0_6.q) - v(xc0_6.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc0_7.q) - v(xc0_7.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc0_8.q) - v(xc0_8.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc0_9.q) - v(xc0_9.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc0_10.q) - v(xc0_10.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc0_11.q) - v(xc0_11.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc0_12.q) - v(xc0_12.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc0_13.q) - v(xc0_13.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc0_14.q) - v(xc0_14.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc0_15.q) - v(xc0_15.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_0.q) - v(xc1_0.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_1.q) - v(xc1_1.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc1_2.q) - v(xc1_2.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_3.q) - v(xc1_3.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc1_4.q) - v(xc1_4.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_5.q) - v(xc1_5.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc1_6.q) - v(xc1_6.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_7.q) - v(xc1_7.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc1_8.q) - v(xc1_8.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_9.q) - v(xc1_9.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc1_10.q) - v(xc1_10.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_11.q) - v(xc1_11.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc1_12.q) - v(xc1_12.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_13.q) - v(xc1_13.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc1_14.q) - v(xc1_14.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc1_15.q) - v(xc1_15.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_0.q) - v(xc2_0.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_1.q) - v(xc2_1.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc2_2.q) - v(xc2_2.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_3.q) - v(xc2_3.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc2_4.q) - v(xc2_4.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_5.q) - v(xc2_5.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc2_6.q) - v(xc2_6.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_7.q) - v(xc2_7.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc2_8.q) - v(xc2_8.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_9.q) - v(xc2_9.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc2_10.q) - v(xc2_10.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_11.q) - v(xc2_11.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc2_12.q) - v(xc2_12.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_13.q) - v(xc2_13.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc2_14.q) - v(xc2_14.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc2_15.q) - v(xc2_15.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_0.q) - v(xc3_0.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_1.q) - v(xc3_1.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc3_2.q) - v(xc3_2.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_3.q) - v(xc3_3.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc3_4.q) - v(xc3_4.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_5.q) - v(xc3_5.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc3_6.q) - v(xc3_6.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_7.q) - v(xc3_7.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc3_8.q) - v(xc3_8.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_9.q) - v(xc3_9.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc3_10.q) - v(xc3_10.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_11.q) - v(xc3_11.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc3_12.q) - v(xc3_12.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_13.q) - v(xc3_13.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = (v(xc3_14.q) - v(xc3_14.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
let r = -(v(xc3_15.q) - v(xc3_15.qb))
meas tran m min r from=100n to=3300n
if m < retention_v
let retention_v = m
end
echo "retention_v = $&retention_v"
.endc
.end
