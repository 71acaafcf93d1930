Bitcell standby leakage on a diode-fed source line
* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* source line one PMOS threshold below vdda, bitlines on the same node
xsd sl sl vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* 64 cells, word lines low
xr0 sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl 0 sl sl sl sl vdda 0 row16
xr1 sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl 0 sl sl sl sl vdda 0 row16
xr2 sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl 0 sl sl sl sl vdda 0 row16
xr3 sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl 0 sl sl sl sl vdda 0 row16

* checkerboard data
.ic v(xr0.x0.q)={vdd} v(xr0.x0.qb)=0 v(xr0.x1.q)=0 v(xr0.x1.qb)={vdd} v(xr0.x2.q)={vdd} v(xr0.x2.qb)=0
.ic v(xr0.x3.q)=0 v(xr0.x3.qb)={vdd} v(xr0.x4.q)={vdd} v(xr0.x4.qb)=0 v(xr0.x5.q)=0 v(xr0.x5.qb)={vdd}
.ic v(xr0.x6.q)={vdd} v(xr0.x6.qb)=0 v(xr0.x7.q)=0 v(xr0.x7.qb)={vdd} v(xr0.x8.q)={vdd} v(xr0.x8.qb)=0
.ic v(xr0.x9.q)=0 v(xr0.x9.qb)={vdd} v(xr0.x10.q)={vdd} v(xr0.x10.qb)=0 v(xr0.x11.q)=0 v(xr0.x11.qb)={vdd}
.ic v(xr0.x12.q)={vdd} v(xr0.x12.qb)=0 v(xr0.x13.q)=0 v(xr0.x13.qb)={vdd} v(xr0.x14.q)={vdd} v(xr0.x14.qb)=0
.ic v(xr0.x15.q)=0 v(xr0.x15.qb)={vdd} v(xr1.x0.q)=0 v(xr1.x0.qb)={vdd} v(xr1.x1.q)={vdd} v(xr1.x1.qb)=0
.ic v(xr1.x2.q)=0 v(xr1.x2.qb)={vdd} v(xr1.x3.q)={vdd} v(xr1.x3.qb)=0 v(xr1.x4.q)=0 v(xr1.x4.qb)={vdd}
.ic v(xr1.x5.q)={vdd} v(xr1.x5.qb)=0 v(xr1.x6.q)=0 v(xr1.x6.qb)={vdd} v(xr1.x7.q)={vdd} v(xr1.x7.qb)=0
.ic v(xr1.x8.q)=0 v(xr1.x8.qb)={vdd} v(xr1.x9.q)={vdd} v(xr1.x9.qb)=0 v(xr1.x10.q)=0 v(xr1.x10.qb)={vdd}
.ic v(xr1.x11.q)={vdd} v(xr1.x11.qb)=0 v(xr1.x12.q)=0 v(xr1.x12.qb)={vdd} v(xr1.x13.q)={vdd} v(xr1.x13.qb)=0
.ic v(xr1.x14.q)=0 v(xr1.x14.qb)={vdd} v(xr1.x15.q)={vdd} v(xr1.x15.qb)=0 v(xr2.x0.q)={vdd} v(xr2.x0.qb)=0
.ic v(xr2.x1.q)=0 v(xr2.x1.qb)={vdd} v(xr2.x2.q)={vdd} v(xr2.x2.qb)=0 v(xr2.x3.q)=0 v(xr2.x3.qb)={vdd}
.ic v(xr2.x4.q)={vdd} v(xr2.x4.qb)=0 v(xr2.x5.q)=0 v(xr2.x5.qb)={vdd} v(xr2.x6.q)={vdd} v(xr2.x6.qb)=0
.ic v(xr2.x7.q)=0 v(xr2.x7.qb)={vdd} v(xr2.x8.q)={vdd} v(xr2.x8.qb)=0 v(xr2.x9.q)=0 v(xr2.x9.qb)={vdd}
.ic v(xr2.x10.q)={vdd} v(xr2.x10.qb)=0 v(xr2.x11.q)=0 v(xr2.x11.qb)={vdd} v(xr2.x12.q)={vdd} v(xr2.x12.qb)=0
.ic v(xr2.x13.q)=0 v(xr2.x13.qb)={vdd} v(xr2.x14.q)={vdd} v(xr2.x14.qb)=0 v(xr2.x15.q)=0 v(xr2.x15.qb)={vdd}
.ic v(xr3.x0.q)=0 v(xr3.x0.qb)={vdd} v(xr3.x1.q)={vdd} v(xr3.x1.qb)=0 v(xr3.x2.q)=0 v(xr3.x2.qb)={vdd}
.ic v(xr3.x3.q)={vdd} v(xr3.x3.qb)=0 v(xr3.x4.q)=0 v(xr3.x4.qb)={vdd} v(xr3.x5.q)={vdd} v(xr3.x5.qb)=0
.ic v(xr3.x6.q)=0 v(xr3.x6.qb)={vdd} v(xr3.x7.q)={vdd} v(xr3.x7.qb)=0 v(xr3.x8.q)=0 v(xr3.x8.qb)={vdd}
.ic v(xr3.x9.q)={vdd} v(xr3.x9.qb)=0 v(xr3.x10.q)=0 v(xr3.x10.qb)={vdd} v(xr3.x11.q)={vdd} v(xr3.x11.qb)=0
.ic v(xr3.x12.q)=0 v(xr3.x12.qb)={vdd} v(xr3.x13.q)={vdd} v(xr3.x13.qb)=0 v(xr3.x14.q)=0 v(xr3.x14.qb)={vdd}
.ic v(xr3.x15.q)={vdd} v(xr3.x15.qb)=0 v(sl)={vdd-0.45}

.control
save i(vvdda) v(sl) v(vdda) v(xr0.x0.q) v(xr0.x0.qb) v(xr0.x1.q) v(xr0.x1.qb) v(xr0.x2.q) v(xr0.x2.qb) v(xr0.x3.q) v(xr0.x3.qb) v(xr0.x4.q) v(xr0.x4.qb) v(xr0.x5.q) v(xr0.x5.qb) v(xr0.x6.q) v(xr0.x6.qb) v(xr0.x7.q) v(xr0.x7.qb) v(xr0.x8.q) v(xr0.x8.qb) v(xr0.x9.q) v(xr0.x9.qb) v(xr0.x10.q) v(xr0.x10.qb) v(xr0.x11.q) v(xr0.x11.qb) v(xr0.x12.q) v(xr0.x12.qb) v(xr0.x13.q) v(xr0.x13.qb) v(xr0.x14.q) v(xr0.x14.qb) v(xr0.x15.q) v(xr0.x15.qb) v(xr1.x0.q) v(xr1.x0.qb) v(xr1.x1.q) v(xr1.x1.qb) v(xr1.x2.q) v(xr1.x2.qb) v(xr1.x3.q) v(xr1.x3.qb) v(xr1.x4.q) v(xr1.x4.qb) v(xr1.x5.q) v(xr1.x5.qb) v(xr1.x6.q) v(xr1.x6.qb) v(xr1.x7.q) v(xr1.x7.qb) v(xr1.x8.q) v(xr1.x8.qb) v(xr1.x9.q) v(xr1.x9.qb) v(xr1.x10.q) v(xr1.x10.qb) v(xr1.x11.q) v(xr1.x11.qb) v(xr1.x12.q) v(xr1.x12.qb) v(xr1.x13.q) v(xr1.x13.qb) v(xr1.x14.q) v(xr1.x14.qb) v(xr1.x15.q) v(xr1.x15.qb) v(xr2.x0.q) v(xr2.x0.qb) v(xr2.x1.q) v(xr2.x1.qb) v(xr2.x2.q) v(xr2.x2.qb) v(xr2.x3.q) v(xr2.x3.qb) v(xr2.x4.q) v(xr2.x4.qb) v(xr2.x5.q) v(xr2.x5.qb) v(xr2.x6.q) v(xr2.x6.qb) v(xr2.x7.q) v(xr2.x7.qb) v(xr2.x8.q) v(xr2.x8.qb) v(xr2.x9.q) v(xr2.x9.qb) v(xr2.x10.q) v(xr2.x10.qb) v(xr2.x11.q) v(xr2.x11.qb) v(xr2.x12.q) v(xr2.x12.qb) v(xr2.x13.q) v(xr2.x13.qb) v(xr2.x14.q) v(xr2.x14.qb) v(xr2.x15.q) v(xr2.x15.qb) v(xr3.x0.q) v(xr3.x0.qb) v(xr3.x1.q) v(xr3.x1.qb) v(xr3.x2.q) v(xr3.x2.qb) v(xr3.x3.q) v(xr3.x3.qb) v(xr3.x4.q) v(xr3.x4.qb) v(xr3.x5.q) v(xr3.x5.qb) v(xr3.x6.q) v(xr3.x6.qb) v(xr3.x7.q) v(xr3.x7.qb) v(xr3.x8.q) v(xr3.x8.qb) v(xr3.x9.q) v(xr3.x9.qb) v(xr3.x10.q) v(xr3.x10.qb) v(xr3.x11.q) v(xr3.x11.qb) v(xr3.x12.q) v(xr3.x12.qb) v(xr3.x13.q) v(xr3.x13.qb) v(xr3.x14.q) v(xr3.x14.qb) v(xr3.x15.q) v(xr3.x15.qb)
tran 10n 20u

* mean vdda current over two successive 1 us windows
meas tran iw1 avg i(vvdda) from=18u to=19u
meas tran iw2 avg i(vvdda) from=19u to=20u
let leak_na_cell = -iw2/64*1e9
let window_ratio = iw1/iw2
meas tran vsl find v(sl) at=20u
let drop = v(vdda)[0] - vsl
echo "leak_na_cell = $&leak_na_cell"
echo "leak_window_ratio = $&window_ratio"
echo "leak_sl_v = $&vsl"
echo "leak_sl_drop_v = $&drop"

* smallest node split of any cell, signed by its data
let hold = 10
let h = vecmin(v(xr0.x0.q) - v(xr0.x0.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x1.qb) - v(xr0.x1.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x2.q) - v(xr0.x2.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x3.qb) - v(xr0.x3.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x4.q) - v(xr0.x4.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x5.qb) - v(xr0.x5.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x6.q) - v(xr0.x6.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x7.qb) - v(xr0.x7.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x8.q) - v(xr0.x8.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x9.qb) - v(xr0.x9.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x10.q) - v(xr0.x10.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x11.qb) - v(xr0.x11.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x12.q) - v(xr0.x12.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x13.qb) - v(xr0.x13.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x14.q) - v(xr0.x14.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr0.x15.qb) - v(xr0.x15.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x0.qb) - v(xr1.x0.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x1.q) - v(xr1.x1.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x2.qb) - v(xr1.x2.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x3.q) - v(xr1.x3.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x4.qb) - v(xr1.x4.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x5.q) - v(xr1.x5.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x6.qb) - v(xr1.x6.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x7.q) - v(xr1.x7.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x8.qb) - v(xr1.x8.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x9.q) - v(xr1.x9.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x10.qb) - v(xr1.x10.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x11.q) - v(xr1.x11.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x12.qb) - v(xr1.x12.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x13.q) - v(xr1.x13.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x14.qb) - v(xr1.x14.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr1.x15.q) - v(xr1.x15.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x0.q) - v(xr2.x0.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x1.qb) - v(xr2.x1.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x2.q) - v(xr2.x2.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x3.qb) - v(xr2.x3.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x4.q) - v(xr2.x4.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x5.qb) - v(xr2.x5.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x6.q) - v(xr2.x6.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x7.qb) - v(xr2.x7.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x8.q) - v(xr2.x8.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x9.qb) - v(xr2.x9.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x10.q) - v(xr2.x10.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x11.qb) - v(xr2.x11.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x12.q) - v(xr2.x12.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x13.qb) - v(xr2.x13.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x14.q) - v(xr2.x14.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr2.x15.qb) - v(xr2.x15.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x0.qb) - v(xr3.x0.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x1.q) - v(xr3.x1.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x2.qb) - v(xr3.x2.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x3.q) - v(xr3.x3.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x4.qb) - v(xr3.x4.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x5.q) - v(xr3.x5.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x6.qb) - v(xr3.x6.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x7.q) - v(xr3.x7.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x8.qb) - v(xr3.x8.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x9.q) - v(xr3.x9.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x10.qb) - v(xr3.x10.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x11.q) - v(xr3.x11.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x12.qb) - v(xr3.x12.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x13.q) - v(xr3.x13.qb))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x14.qb) - v(xr3.x14.q))
if h < hold
  let hold = h
end
let h = vecmin(v(xr3.x15.q) - v(xr3.x15.qb))
if h < hold
  let hold = h
end
echo "leak_hold_min_v = $&hold"
.endc
.end
