Standby current of one slice by path, clock stopped

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* controls through 1k, held in standby
vpc pc_s 0 {vdd}
rpc pc_s pc 1k
vstby stby_s 0 {vdd}
rstby stby_s stby 1k
vwake wake_s 0 0
rwake wake_s wake 1k
vlow low_s 0 0
rtrim low_s trim 1k
rsae low_s sae 1k
rwde low_s wde 1k
rd low_s d 1k
rtc2 low_s tc2 1k
rtc1 low_s tc1 1k
rtc0 low_s tc0 1k
rcs0 low_s cs0 1k
rcs1 low_s cs1 1k
rcs2 low_s cs2 1k
rcs3 low_s cs3 1k
vhigh high_s 0 {vdd}
rtc3 high_s tc3 1k
* word lines held low, on an ammeter for their gate current
vwl wl 0 0

* clamp, its vdda and vss on their own ammeters
vaclamp vdda vdda_clamp 0
vsclamp vss_clamp 0 0
vslcells sl sl_cells 0
xclamp vcl sl stby wake vdda_clamp vss_clamp clamp

* precharge-and-hold columns
vapcol vdda vdda_pcol 0
vspcol vss_pcol 0 0
vvclpcol0 vcl vcl_pcol0 0
xpcol0 bl0 blb0 pc vcl_pcol0 vdda_pcol vss_pcol pcol
vvclpcol1 vcl vcl_pcol1 0
xpcol1 bl1 blb1 pc vcl_pcol1 vdda_pcol vss_pcol pcol
vvclpcol2 vcl vcl_pcol2 0
xpcol2 bl2 blb2 pc vcl_pcol2 vdda_pcol vss_pcol pcol
vvclpcol3 vcl vcl_pcol3 0
xpcol3 bl3 blb3 pc vcl_pcol3 vdda_pcol vss_pcol pcol

* column mux and dl precharge
vamux vdda vdda_mux 0
vsmux vss_mux 0 0
vvclmux vcl vcl_mux 0
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 pc vcl_mux dl dlb vdda_mux vss_mux mux4

* sense amplifier on vdd, its inputs through ammeters
vdlsa dl dl_sa 0
vdlbsa dlb dlb_sa 0
vssa vss_sa 0 0
xsa dl_sa dlb_sa sae trim tc3 tc2 tc1 tc0 so sob vdd vss_sa sa
xlso so_l so vdd 0 sg13g2_inv_1
xlsob sob_l sob vdd 0 sg13g2_inv_1

* write driver, its outputs through ammeters
vdlwd dl dl_wd 0
vdlbwd dlb dlb_wd 0
vswd vss_wd 0 0
xwdrv d wde dl_wd dlb_wd vdd vss_wd wdrv

* cells: bench copy of the bitcell with its sources on ammeter buses
vpdoff pd_off 0 0
vpdon pd_on 0 0
vpuoff sl_cells pu_off 0
vpuon sl_cells pu_on 0
vacells vdda vdda_cells 0
vscells vss_cells 0 0
vcellbl0 bl0 bl0_cells 0
xwbl0 bl0 0 cparasitic c=20f
vcellblb0 blb0 blb0_cells 0
xwblb0 blb0 0 cparasitic c=20f
xc0_0 bl0_cells blb0_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc0_1 bl0_cells blb0_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc0_2 bl0_cells blb0_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc0_3 bl0_cells blb0_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc0_4 bl0_cells blb0_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc0_5 bl0_cells blb0_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc0_6 bl0_cells blb0_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc0_7 bl0_cells blb0_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc0_8 bl0_cells blb0_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc0_9 bl0_cells blb0_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc0_10 bl0_cells blb0_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc0_11 bl0_cells blb0_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc0_12 bl0_cells blb0_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc0_13 bl0_cells blb0_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc0_14 bl0_cells blb0_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc0_15 bl0_cells blb0_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
vcellbl1 bl1 bl1_cells 0
xwbl1 bl1 0 cparasitic c=20f
vcellblb1 blb1 blb1_cells 0
xwblb1 blb1 0 cparasitic c=20f
xc1_0 bl1_cells blb1_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc1_1 bl1_cells blb1_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc1_2 bl1_cells blb1_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc1_3 bl1_cells blb1_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc1_4 bl1_cells blb1_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc1_5 bl1_cells blb1_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc1_6 bl1_cells blb1_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc1_7 bl1_cells blb1_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc1_8 bl1_cells blb1_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc1_9 bl1_cells blb1_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc1_10 bl1_cells blb1_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc1_11 bl1_cells blb1_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc1_12 bl1_cells blb1_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc1_13 bl1_cells blb1_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc1_14 bl1_cells blb1_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc1_15 bl1_cells blb1_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
vcellbl2 bl2 bl2_cells 0
xwbl2 bl2 0 cparasitic c=20f
vcellblb2 blb2 blb2_cells 0
xwblb2 blb2 0 cparasitic c=20f
xc2_0 bl2_cells blb2_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc2_1 bl2_cells blb2_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc2_2 bl2_cells blb2_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc2_3 bl2_cells blb2_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc2_4 bl2_cells blb2_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc2_5 bl2_cells blb2_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc2_6 bl2_cells blb2_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc2_7 bl2_cells blb2_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc2_8 bl2_cells blb2_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc2_9 bl2_cells blb2_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc2_10 bl2_cells blb2_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc2_11 bl2_cells blb2_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc2_12 bl2_cells blb2_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc2_13 bl2_cells blb2_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc2_14 bl2_cells blb2_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc2_15 bl2_cells blb2_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
vcellbl3 bl3 bl3_cells 0
xwbl3 bl3 0 cparasitic c=20f
vcellblb3 blb3 blb3_cells 0
xwblb3 blb3 0 cparasitic c=20f
xc3_0 bl3_cells blb3_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc3_1 bl3_cells blb3_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc3_2 bl3_cells blb3_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc3_3 bl3_cells blb3_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc3_4 bl3_cells blb3_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc3_5 bl3_cells blb3_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc3_6 bl3_cells blb3_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc3_7 bl3_cells blb3_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc3_8 bl3_cells blb3_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc3_9 bl3_cells blb3_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc3_10 bl3_cells blb3_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc3_11 bl3_cells blb3_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc3_12 bl3_cells blb3_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc3_13 bl3_cells blb3_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xc3_14 bl3_cells blb3_cells wl vdda_cells vss_cells pd_on pd_off pu_off pu_on standby_bitcell
xc3_15 bl3_cells blb3_cells wl vdda_cells vss_cells pd_off pd_on pu_on pu_off standby_bitcell
xwsl sl 0 cparasitic c=20f

* bitcell copy: devices and sizes as in cells/bitcell.sp, sources and wells split
.subckt standby_bitcell bl blb wl vdda vss s0 s1 p0 p1
xpd0 q qb s0 vss sg13_lv_nmos w=0.25u l=0.13u
xpd1 qb q s1 vss sg13_lv_nmos w=0.25u l=0.13u
xpa0 bl wl q vss sg13_lv_nmos w=0.2u l=0.13u
xpa1 blb wl qb vss sg13_lv_nmos w=0.2u l=0.13u
xpu0 q qb p0 vdda sg13_lv_pmos w=0.15u l=0.3u
xpu1 qb q p1 vdda sg13_lv_pmos w=0.15u l=0.3u
.ends

* checkerboard start
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0
.ic v(xc0_1.q)=0 v(xc0_1.qb)={vdd}
.ic v(xc0_2.q)={vdd} v(xc0_2.qb)=0
.ic v(xc0_3.q)=0 v(xc0_3.qb)={vdd}
.ic v(xc0_4.q)={vdd} v(xc0_4.qb)=0
.ic v(xc0_5.q)=0 v(xc0_5.qb)={vdd}
.ic v(xc0_6.q)={vdd} v(xc0_6.qb)=0
.ic v(xc0_7.q)=0 v(xc0_7.qb)={vdd}
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0
.ic v(xc0_9.q)=0 v(xc0_9.qb)={vdd}
.ic v(xc0_10.q)={vdd} v(xc0_10.qb)=0
.ic v(xc0_11.q)=0 v(xc0_11.qb)={vdd}
.ic v(xc0_12.q)={vdd} v(xc0_12.qb)=0
.ic v(xc0_13.q)=0 v(xc0_13.qb)={vdd}
.ic v(xc0_14.q)={vdd} v(xc0_14.qb)=0
.ic v(xc0_15.q)=0 v(xc0_15.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd}
.ic v(xc1_1.q)={vdd} v(xc1_1.qb)=0
.ic v(xc1_2.q)=0 v(xc1_2.qb)={vdd}
.ic v(xc1_3.q)={vdd} v(xc1_3.qb)=0
.ic v(xc1_4.q)=0 v(xc1_4.qb)={vdd}
.ic v(xc1_5.q)={vdd} v(xc1_5.qb)=0
.ic v(xc1_6.q)=0 v(xc1_6.qb)={vdd}
.ic v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc1_8.q)=0 v(xc1_8.qb)={vdd}
.ic v(xc1_9.q)={vdd} v(xc1_9.qb)=0
.ic v(xc1_10.q)=0 v(xc1_10.qb)={vdd}
.ic v(xc1_11.q)={vdd} v(xc1_11.qb)=0
.ic v(xc1_12.q)=0 v(xc1_12.qb)={vdd}
.ic v(xc1_13.q)={vdd} v(xc1_13.qb)=0
.ic v(xc1_14.q)=0 v(xc1_14.qb)={vdd}
.ic v(xc1_15.q)={vdd} v(xc1_15.qb)=0
.ic v(xc2_0.q)={vdd} v(xc2_0.qb)=0
.ic v(xc2_1.q)=0 v(xc2_1.qb)={vdd}
.ic v(xc2_2.q)={vdd} v(xc2_2.qb)=0
.ic v(xc2_3.q)=0 v(xc2_3.qb)={vdd}
.ic v(xc2_4.q)={vdd} v(xc2_4.qb)=0
.ic v(xc2_5.q)=0 v(xc2_5.qb)={vdd}
.ic v(xc2_6.q)={vdd} v(xc2_6.qb)=0
.ic v(xc2_7.q)=0 v(xc2_7.qb)={vdd}
.ic v(xc2_8.q)={vdd} v(xc2_8.qb)=0
.ic v(xc2_9.q)=0 v(xc2_9.qb)={vdd}
.ic v(xc2_10.q)={vdd} v(xc2_10.qb)=0
.ic v(xc2_11.q)=0 v(xc2_11.qb)={vdd}
.ic v(xc2_12.q)={vdd} v(xc2_12.qb)=0
.ic v(xc2_13.q)=0 v(xc2_13.qb)={vdd}
.ic v(xc2_14.q)={vdd} v(xc2_14.qb)=0
.ic v(xc2_15.q)=0 v(xc2_15.qb)={vdd}
.ic v(xc3_0.q)=0 v(xc3_0.qb)={vdd}
.ic v(xc3_1.q)={vdd} v(xc3_1.qb)=0
.ic v(xc3_2.q)=0 v(xc3_2.qb)={vdd}
.ic v(xc3_3.q)={vdd} v(xc3_3.qb)=0
.ic v(xc3_4.q)=0 v(xc3_4.qb)={vdd}
.ic v(xc3_5.q)={vdd} v(xc3_5.qb)=0
.ic v(xc3_6.q)=0 v(xc3_6.qb)={vdd}
.ic v(xc3_7.q)={vdd} v(xc3_7.qb)=0
.ic v(xc3_8.q)=0 v(xc3_8.qb)={vdd}
.ic v(xc3_9.q)={vdd} v(xc3_9.qb)=0
.ic v(xc3_10.q)=0 v(xc3_10.qb)={vdd}
.ic v(xc3_11.q)={vdd} v(xc3_11.qb)=0
.ic v(xc3_12.q)=0 v(xc3_12.qb)={vdd}
.ic v(xc3_13.q)={vdd} v(xc3_13.qb)=0
.ic v(xc3_14.q)=0 v(xc3_14.qb)={vdd}
.ic v(xc3_15.q)={vdd} v(xc3_15.qb)=0

.control
set num_threads=1
save v(vcl) v(sl) v(bl0) v(dl) i(vvdda) i(vaclamp) i(vsclamp) i(vslcells) i(vapcol) i(vspcol) i(vamux) i(vsmux) i(vvclmux) i(vdlsa) i(vdlbsa) i(vdlwd) i(vdlbwd) i(vswd) i(vpdoff) i(vpdon) i(vpuoff) i(vpuon) i(vacells) i(vscells) i(vwl) i(vvdd) i(vssa) i(vvclpcol0) i(vvclpcol1) i(vvclpcol2) i(vvclpcol3) i(vcellbl0) i(vcellblb0) i(vcellbl1) i(vcellblb1) i(vcellbl2) i(vcellblb2) i(vcellbl3) i(vcellblb3)
tran 10n 20u uic
wrdata waves.txt v(vcl) v(sl) v(bl0) v(dl) i(vvdda)
meas tran ia1 avg i(vvdda) from=18u to=19u
meas tran ia2 avg i(vvdda) from=19u to=20u
let slice_na = -ia2*1e9
let window_change_pct = 100*abs(ia2 - ia1)/abs(ia2)
echo "slice_na = $&slice_na"
echo "window_change_pct = $&window_change_pct"
meas tran vcl_v avg v(vcl) from=19u to=20u
meas tran sl_v avg v(sl) from=19u to=20u
echo "vcl_standby_v = $&vcl_v"
echo "sl_standby_v = $&sl_v"

* mean of every ammeter over the last 1 us, in nA, positive in the direction of flow
let c_clamp_vdda = i(vaclamp)
meas tran x_clamp_vdda avg c_clamp_vdda from=19u to=20u
let clamp_vdda_na = x_clamp_vdda*1e9
echo "clamp_vdda_na = $&clamp_vdda_na"
let c_clamp_own = i(vsclamp)
meas tran x_clamp_own avg c_clamp_own from=19u to=20u
let clamp_own_na = x_clamp_own*1e9
echo "clamp_own_na = $&clamp_own_na"
let c_sl_to_cells = i(vslcells)
meas tran x_sl_to_cells avg c_sl_to_cells from=19u to=20u
let sl_to_cells_na = x_sl_to_cells*1e9
echo "sl_to_cells_na = $&sl_to_cells_na"
let c_pcol_vdda = i(vapcol)
meas tran x_pcol_vdda avg c_pcol_vdda from=19u to=20u
let pcol_vdda_na = x_pcol_vdda*1e9
echo "pcol_vdda_na = $&pcol_vdda_na"
let c_pcol_body = i(vspcol)
meas tran x_pcol_body avg c_pcol_body from=19u to=20u
let pcol_body_na = x_pcol_body*1e9
echo "pcol_body_na = $&pcol_body_na"
let c_vcl_to_pcol = i(vvclpcol0)+i(vvclpcol1)+i(vvclpcol2)+i(vvclpcol3)
meas tran x_vcl_to_pcol avg c_vcl_to_pcol from=19u to=20u
let vcl_to_pcol_na = x_vcl_to_pcol*1e9
echo "vcl_to_pcol_na = $&vcl_to_pcol_na"
let c_mux_vdda = i(vamux)
meas tran x_mux_vdda avg c_mux_vdda from=19u to=20u
let mux_vdda_na = x_mux_vdda*1e9
echo "mux_vdda_na = $&mux_vdda_na"
let c_mux_body = i(vsmux)
meas tran x_mux_body avg c_mux_body from=19u to=20u
let mux_body_na = x_mux_body*1e9
echo "mux_body_na = $&mux_body_na"
let c_vcl_to_mux = i(vvclmux)
meas tran x_vcl_to_mux avg c_vcl_to_mux from=19u to=20u
let vcl_to_mux_na = x_vcl_to_mux*1e9
echo "vcl_to_mux_na = $&vcl_to_mux_na"
let c_dl_to_sa = i(vdlsa)+i(vdlbsa)
meas tran x_dl_to_sa avg c_dl_to_sa from=19u to=20u
let dl_to_sa_na = x_dl_to_sa*1e9
echo "dl_to_sa_na = $&dl_to_sa_na"
let c_dl_to_wdrv = i(vdlwd)+i(vdlbwd)
meas tran x_dl_to_wdrv avg c_dl_to_wdrv from=19u to=20u
let dl_to_wdrv_na = x_dl_to_wdrv*1e9
echo "dl_to_wdrv_na = $&dl_to_wdrv_na"
let c_wdrv_vss = i(vswd)
meas tran x_wdrv_vss avg c_wdrv_vss from=19u to=20u
let wdrv_vss_na = x_wdrv_vss*1e9
echo "wdrv_vss_na = $&wdrv_vss_na"
let c_sa_vss = i(vssa)
meas tran x_sa_vss avg c_sa_vss from=19u to=20u
let sa_vss_na = x_sa_vss*1e9
echo "sa_vss_na = $&sa_vss_na"
let c_bl_to_cells = i(vcellbl0)+i(vcellblb0)+i(vcellbl1)+i(vcellblb1)+i(vcellbl2)+i(vcellblb2)+i(vcellbl3)+i(vcellblb3)
meas tran x_bl_to_cells avg c_bl_to_cells from=19u to=20u
let bl_to_cells_na = x_bl_to_cells*1e9
echo "bl_to_cells_na = $&bl_to_cells_na"
let c_pd_off = i(vpdoff)
meas tran x_pd_off avg c_pd_off from=19u to=20u
let pd_off_na = x_pd_off*1e9
echo "pd_off_na = $&pd_off_na"
let c_pd_on = i(vpdon)
meas tran x_pd_on avg c_pd_on from=19u to=20u
let pd_on_na = x_pd_on*1e9
echo "pd_on_na = $&pd_on_na"
let c_pu_off = i(vpuoff)
meas tran x_pu_off avg c_pu_off from=19u to=20u
let pu_off_na = x_pu_off*1e9
echo "pu_off_na = $&pu_off_na"
let c_pu_on = i(vpuon)
meas tran x_pu_on avg c_pu_on from=19u to=20u
let pu_on_na = x_pu_on*1e9
echo "pu_on_na = $&pu_on_na"
let c_cells_well = i(vacells)
meas tran x_cells_well avg c_cells_well from=19u to=20u
let cells_well_na = x_cells_well*1e9
echo "cells_well_na = $&cells_well_na"
let c_cells_body = i(vscells)
meas tran x_cells_body avg c_cells_body from=19u to=20u
let cells_body_na = x_cells_body*1e9
echo "cells_body_na = $&cells_body_na"
let c_wl_gate = i(vwl)
meas tran x_wl_gate avg c_wl_gate from=19u to=20u
let wl_gate_na = x_wl_gate*1e9
echo "wl_gate_na = $&wl_gate_na"
let c_periphery_vdd = -i(vvdd)
meas tran x_periphery_vdd avg c_periphery_vdd from=19u to=20u
let periphery_vdd_na = x_periphery_vdd*1e9
echo "periphery_vdd_na = $&periphery_vdd_na"
.endc
.end
