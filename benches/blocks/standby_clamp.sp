Clamp's own standby current by branch, landed and present clamp

* supplies, vcl and sl held at each clamp's standby level at ff
vvdda vdda 0 {vdd}
vstby stby_s 0 {vdd}
rstby stby_s stby 1k
vwake wake_s 0 0
rwake wake_s wake 1k
.param vcl_landed=1.082 vcl_present=0.785
vvcll vcll 0 {vcl_landed}
vvclp vclp 0 {vcl_present}

* landed clamp, each branch to ground through its own ammeter
vinvl invl 0 0
vbll bll 0 0
vwkl wkl 0 0
xl vcll vcll stby wake vdda 0 invl bll wkl standby_clamp_landed

* present clamp
vinvp invp 0 0
vblp blp 0 0
vwkp wkp 0 0
xp vclp vclp stby wake vdda 0 invp blp wkp standby_clamp_present

* copy of the landed cells/clamp.sp with its vss split by branch
.subckt standby_clamp_landed vcl sl stby wake vdda vss vssinv vssbl vsswk
xsbp stbyb stby vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xsbn stbyb stby vssinv vssinv sg13_lv_nmos w=0.15u l=0.13u
xws wide stby vdda vdda sg13_lv_pmos w=2u l=0.13u
xdw vcl vcl wide vdda sg13_lv_pmos w=1u l=0.13u
xdn vcl vcl vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xbl vcl stbyb vssbl vssbl sg13_lv_nmos w=0.15u l=6u
xwkd vcl vcl wkm vsswk sg13_lv_nmos w=0.3u l=1u
xwk wkm wake vsswk vsswk sg13_lv_nmos w=0.3u l=0.5u
xsla sl stby vdda vdda sg13_lv_pmos w=2u l=0.13u
xslc sl stbyb vcl vdda sg13_lv_pmos w=0.5u l=0.13u
.ends

* copy of the present cells/clamp.sp with its vss split by branch
.subckt standby_clamp_present vcl sl stby wake vdda vss vssinv vssbl vsswk
xsbp stbyb stby vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xsbn stbyb stby vssinv vssinv sg13_lv_nmos w=0.15u l=0.13u
xws wide stby vdda vdda sg13_lv_pmos w=2u l=0.13u
xdw vcl vcl wide vdda sg13_lv_pmos w=1u l=0.13u
xdn1 dnm dnm vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xdnn dnm dnm vcl vss sg13_lv_nmos w=0.15u l=0.13u
xbl vcl stbyb blm vssbl sg13_lv_nmos w=0.15u l=6u
xblf blm stbyb vssbl vssbl sg13_lv_nmos w=0.15u l=0.13u
xwkd vcl vcl wkm vsswk sg13_lv_nmos w=0.2u l=1u
xwk wkm wake vsswk vsswk sg13_lv_nmos w=0.3u l=0.13u
xsla sl stby vdda vdda sg13_lv_pmos w=2u l=0.13u
xslc sl stbyb vcl vdda sg13_lv_pmos w=0.5u l=0.13u
.ends

.control
set num_threads=1
tran 10n 5u
wrdata waves.txt v(xl.wkm) v(xp.wkm) v(xp.blm) i(vbll) i(vblp)

* mean over the last 1 us, in nA
meas tran x_invl avg i(vinvl) from=4u to=5u
let landed_inverter_na = x_invl*1e9
echo "landed_inverter_na = $&landed_inverter_na"
meas tran x_bll avg i(vbll) from=4u to=5u
let landed_bleed_na = x_bll*1e9
echo "landed_bleed_na = $&landed_bleed_na"
meas tran x_wkl avg i(vwkl) from=4u to=5u
let landed_wake_na = x_wkl*1e9
echo "landed_wake_na = $&landed_wake_na"
meas tran x_invp avg i(vinvp) from=4u to=5u
let present_inverter_na = x_invp*1e9
echo "present_inverter_na = $&present_inverter_na"
meas tran x_blp avg i(vblp) from=4u to=5u
let present_bleed_na = x_blp*1e9
echo "present_bleed_na = $&present_bleed_na"
meas tran x_wkp avg i(vwkp) from=4u to=5u
let present_wake_na = x_wkp*1e9
echo "present_wake_na = $&present_wake_na"
.endc
.end
