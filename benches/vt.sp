Threshold of sg13_lv_nmos against channel length
* constant-current Vt at 100 nA x W/L and Vds 50 mV, with the source at 0, 0.6 V and 0.7 V
* above the body; Vsg of short PMOS clamp diodes at their bleed and standby currents
vg g 0 0
vb b 0 0
vd1 d1 0 0.05
vd2 d2 0 0.05
vd3 d3 0 0.05
vd4 d4 0 0.05
vd5 d5 0 0.05
vd6 d6 0 0.05
vd7 d7 0 0.05
xm1 d1 g 0 b sg13_lv_nmos w=2u l=0.13u
xm2 d2 g 0 b sg13_lv_nmos w=2u l=0.2u
xm3 d3 g 0 b sg13_lv_nmos w=2u l=0.3u
xm4 d4 g 0 b sg13_lv_nmos w=2u l=0.5u
xm5 d5 g 0 b sg13_lv_nmos w=2u l=0.8u
xm6 d6 g 0 b sg13_lv_nmos w=2u l=1.2u
xm7 d7 g 0 b sg13_lv_nmos w=2u l=2u
* pmos diode at 3 uA from vdd
vdp vp 0 {vdd}
ip1 dp1 0 3u
xp1 dp1 dp1 vp vp sg13_lv_pmos w=1u l=0.13u
ip2 dp2 0 3u
xp2 dp2 dp2 vp vp sg13_lv_pmos w=4u l=0.13u
ip3 dp3 0 20n
xp3 dp3 dp3 vp vp sg13_lv_pmos w=0.3u l=0.13u
.control
let lens = vector(7)
let lens[0] = 0.13
let lens[1] = 0.2
let lens[2] = 0.3
let lens[3] = 0.5
let lens[4] = 0.8
let lens[5] = 1.2
let lens[6] = 2
foreach vsb 0 0.6 0.7
  alter vb dc = -$vsb
  dc vg 0 1.3 0.002
  let k = 0
  while k < 7
    let ll = lens[k]
    let ith = 100n*2/ll
    let kk = k + 1
    let id = -i(vd$&kk)
    let j = 0
    while id[j] < ith
      let j = j + 1
    end
    let vt = v(g)[j]
    let lnm = ll*1000
    let mv = $vsb*1000
    echo "vt_vsb{$&mv}_l$&lnm = $&vt"
    let k = k + 1
  end
end
op
let vsg1 = v(vp) - v(dp1)
let vsg2 = v(vp) - v(dp2)
let vsg3 = v(vp) - v(dp3)
echo "vsg_1u_3ua = $&vsg1"
echo "vsg_4u_3ua = $&vsg2"
echo "vsg_0u3_20na = $&vsg3"
.endc
.end
