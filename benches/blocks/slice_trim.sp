Slice trim mode: trim step by bisection on the input

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* controls through 1k
vpc pc_s 0 {vdd}
rpc pc_s pc 1k
vlo lo_s 0 0
rcs0 lo_s cs0 1k
rcs1 lo_s cs1 1k
rcs2 lo_s cs2 1k
rcs3 lo_s cs3 1k
rstby lo_s stby 1k
rwake lo_s wake 1k
vtrim trim_s 0 0
rtrim trim_s trim 1k
vtc3 tc3_s 0 0
rtc3 tc3_s tc3 1k
vtc2 tc2_s 0 0
rtc2 tc2_s tc2 1k
vtc1 tc1_s 0 0
rtc1 tc1_s tc1 1k
vtc0 tc0_s 0 0
rtc0 tc0_s tc0 1k
vsae sae_s 0 pwl(0 0 2.0n 0 2.10n {vdd} 4.5n {vdd} 4.60n 0)
rsae sae_s sae 1k

* bitline wire and 16 cells' drain load in place of the array
xwb0 bl0 vss cparasitic c=40f
xwbb0 blb0 vss cparasitic c=40f
xwb1 bl1 vss cparasitic c=40f
xwbb1 blb1 vss cparasitic c=40f
xwb2 bl2 vss cparasitic c=40f
xwbb2 blb2 vss cparasitic c=40f
xwb3 bl3 vss cparasitic c=40f
xwbb3 blb3 vss cparasitic c=40f
xwsl sl vss cparasitic c=100f

* bench-only differential on dl and dlb through large resistors
vdp dp 0 0
rdp dp dl 200k
vdn dn 0 0
rdn dn dlb 200k

* slice
xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 sl pc sae stby wake trim tc3 tc2 tc1 tc0 dl dlb so sob vdda vdd vss slice

* dout stand-in load
xlso so_l so vdd vss sg13g2_inv_1
xlsob sob_l sob vdd vss sg13g2_inv_1

.control
save v(vdd) v(dl) v(dlb) v(so) v(sob) v(xs.vcl) v(sae)
op
let vc = v(xs.vcl)
alter vdp dc = $&vc
alter vdn dc = $&vc
op
let vc = v(xs.vcl)
let vv = v(vdd)
set vc = "$&vc"
set vv = "$&vv"
echo "vcl_trim_op = $vc"
alter vtrim dc = $vv
foreach code 0 7 8 15 88
  if $code = 88
    let c = 8
    alter vtrim dc = 0
  else
    let c = $code
  end
  let b3 = floor(c/8)
  let b2 = floor(c/4) - 2*b3
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let t3 = b3*$vv
  let t2 = b2*$vv
  let t1 = b1*$vv
  let t0 = b0*$vv
  alter vtc3 dc = $&t3
  alter vtc2 dc = $&t2
  alter vtc1 dc = $&t1
  alter vtc0 dc = $&t0
  set lo = -1.5
  set hi = 1.5
  set ddlo = 0
  set ddhi = 0
  set k = 0
  repeat 13
    let x = ($lo + $hi)/2
    let ap = $vc + x
    let an = $vc - x
    alter vdp dc = $&ap
    alter vdn dc = $&an
    set xs = "$&x"
    tran 5p 4n
    let ddv = v(dl) - v(dlb)
    meas tran dd find ddv at=1.9n
    meas tran sof find v(so) at=3.9n
    meas tran vclt find v(xs.vcl) at=1.9n
    let half = $vv/2
    if sof > half
      set hi = $xs
      set ddhi = "$&dd"
    else
      set lo = $xs
      set ddlo = "$&dd"
    end
    set vclt = "$&vclt"
    destroy all
  end
  let cross = 500*($ddhi + $ddlo)
  echo "cross_mv_code$code = $&cross"
  echo "vcl_trim_code$code = $vclt"
  set cr$code = "$&cross"
end
let trim_step_mv = ($cr15 - $cr0)/15
let trim_range_neg_mv = $cr0
let trim_range_pos_mv = $cr15
let half_step_mv = $cr88 - $cr8
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "half_step_mv = $&half_step_mv"
.endc
.end
