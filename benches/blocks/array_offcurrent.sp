Off-current of single lv devices against W and L

* n-well at vdd, PMOS source one clamp drop below it
vb b 0 {vdd}
vs s 0 {vdd-0.32}

* NMOS at L=0.13u, gate and source at 0, drain at 0.7 V and 1.0 V
vn1 dn1 0 0.7
xn1 dn1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
vn2 dn2 0 0.7
xn2 dn2 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
vn3 dn3 0 0.7
xn3 dn3 0 0 0 sg13_lv_nmos w=0.25u l=0.13u
vn4 dn4 0 0.7
xn4 dn4 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
vn5 dn5 0 0.7
xn5 dn5 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
vn6 dn6 0 1.0
xn6 dn6 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
vn7 dn7 0 1.0
xn7 dn7 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
vn8 dn8 0 1.0
xn8 dn8 0 0 0 sg13_lv_nmos w=0.25u l=0.13u
vn9 dn9 0 1.0
xn9 dn9 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
vn10 dn10 0 1.0
xn10 dn10 0 0 0 sg13_lv_nmos w=0.4u l=0.13u

* PMOS W=0.15u, gate at its source, drain at 0
vp11 dp11 0 0
xp11 dp11 s s b sg13_lv_pmos w=0.15u l=0.13u
vp12 dp12 0 0
xp12 dp12 s s b sg13_lv_pmos w=0.15u l=0.2u
vp13 dp13 0 0
xp13 dp13 s s b sg13_lv_pmos w=0.15u l=0.3u
vp14 dp14 0 0
xp14 dp14 s s b sg13_lv_pmos w=0.15u l=0.5u

.control
op
let x = -i(vn1)*1e12
echo "off_n_w15_v7_pa = $&x"
let x = -i(vn2)*1e12
echo "off_n_w20_v7_pa = $&x"
let x = -i(vn3)*1e12
echo "off_n_w25_v7_pa = $&x"
let x = -i(vn4)*1e12
echo "off_n_w30_v7_pa = $&x"
let x = -i(vn5)*1e12
echo "off_n_w40_v7_pa = $&x"
let x = -i(vn6)*1e12
echo "off_n_w15_v10_pa = $&x"
let x = -i(vn7)*1e12
echo "off_n_w20_v10_pa = $&x"
let x = -i(vn8)*1e12
echo "off_n_w25_v10_pa = $&x"
let x = -i(vn9)*1e12
echo "off_n_w30_v10_pa = $&x"
let x = -i(vn10)*1e12
echo "off_n_w40_v10_pa = $&x"
let x = i(vp11)*1e12
echo "off_p_l13_pa = $&x"
let x = i(vp12)*1e12
echo "off_p_l20_pa = $&x"
let x = i(vp13)*1e12
echo "off_p_l30_pa = $&x"
let x = i(vp14)*1e12
echo "off_p_l50_pa = $&x"
.endc
.end
