Bitcell read and write margins under mismatch

* supply and controls: awake, precharge off, column 0 selected, sense amplifier idle
vvdd vdd 0 {vdd}
vcs cs 0 {vdd}
vlow low 0 0

* write through column 0 of a slice, the three other columns held at the slice's vcl: cell 1
* holds q = 1 and is written from dl, cell 2 holds qb = 1 and is written from dlb
xs1 bla blba xs1.vcl xs1.vcl xs1.vcl xs1.vcl xs1.vcl xs1.vcl cs low low low sl1 low low low low
+ low low low low low dla dlba soa soba vdd vdd 0 slice
xw1 bla blba vdd sl1 vdd 0 bitcell
vdl1 dla 0 pwl(0 {vdd} 10n {vdd} 210n -0.5)
xs2 blc blbc xs2.vcl xs2.vcl xs2.vcl xs2.vcl xs2.vcl xs2.vcl cs low low low sl2 low low low low
+ low low low low low dlc dlbc soc sobc vdd vdd 0 slice
xw2 blc blbc vdd sl2 vdd 0 bitcell
vdl2 dlbc 0 pwl(0 {vdd} 10n {vdd} 210n -0.5)

* read: two cells with the word line high and their bitlines held at the level of an unloaded
* slice's vcl, one forced at q and one at qb, so both halves of a cell are drawn in every sample;
* the copy holds the bitlines as precharge would, because the forced node draws far more than
* the clamp's bleed; that slice keeps its precharge on, because with its mux off its columns
* and dl would have no DC path, and fs seed 10 then took the DC sweep past 15 minutes
xs3 bld blbd xs3.vcl xs3.vcl xs3.vcl xs3.vcl xs3.vcl xs3.vcl low low low low sl3 vdd low low low
+ low low low low low dld dlbd sod sobd vdd vdd 0 slice
eread bitline 0 xs3.vcl 0 1
xr1 bitline bitline vdd sl3 vdd 0 bitcell
xr2 bitline bitline vdd sl3 vdd 0 bitcell
vq1 xr1.q 0 dc 0
vq2 xr2.qb 0 dc 0

.ic v(xw1.q)={vdd} v(xw1.qb)=0 v(xw2.q)=0 v(xw2.qb)={vdd}

.csparam vsupply={vdd}

.control
let vdd = vsupply
let sweep_top = vdd

* read: static noise margin from the N-curve, the span from the read-disturbed 0 to the
* metastable point; a cell whose curve has fewer than three zeros has none
dc vq1 0 $&sweep_top 1m
let current = i(vq1)
let positive = current gt 0
let last = length(positive) - 1
let changes = abs(positive[1,$&last] - positive[0,$&last - 1])
let zeros = mean(changes) * last
let margin = 0
if zeros gt 2.5
  meas dc first when current=0 cross=1
  meas dc second when current=0 cross=2
  let margin = second - first
end
echo "read: $&zeros zeros of the N-curve, margin $&margin V"
set read_side1 = "$&margin"
dc vq2 0 $&sweep_top 1m
let current = i(vq2)
let positive = current gt 0
let last = length(positive) - 1
let changes = abs(positive[1,$&last] - positive[0,$&last - 1])
let zeros = mean(changes) * last
let margin = 0
if zeros gt 2.5
  meas dc first when current=0 cross=1
  meas dc second when current=0 cross=2
  let margin = second - first
end
echo "read: $&zeros zeros of the N-curve, margin $&margin V"
set read_side2 = "$&margin"

* write: the dl level at which the cell flips on a ramp of about 8 mV/ns, slow against the cell,
* taken below ground so that a cell that a driver to ground cannot write gives a negative margin
tran 0.1n 210n
let current = v(xw1.q) - v(xw1.qb)
let positive = current gt 0
let last = length(positive) - 1
let changes = abs(positive[1,$&last] - positive[0,$&last - 1])
let zeros = mean(changes) * last
let level = -0.5
if zeros gt 0.5
  meas tran flipped when current=0 cross=1
  meas tran dlflip find v(dla) at=$&flipped
  let level = dlflip
end
echo "write: flips at dl = $&level V"
set write_side1 = "$&level"
let current = v(xw2.qb) - v(xw2.q)
let positive = current gt 0
let last = length(positive) - 1
let changes = abs(positive[1,$&last] - positive[0,$&last - 1])
let zeros = mean(changes) * last
let level = -0.5
if zeros gt 0.5
  meas tran flipped when current=0 cross=1
  meas tran dlflip find v(dlbc) at=$&flipped
  let level = dlflip
end
echo "write: flips at dl = $&level V"
set write_side2 = "$&level"
let write_margin_mv = 1e3 * ($write_side1 + $write_side2 - abs($write_side1 - $write_side2)) / 2

let read_svnm_mv = 1e3 * ($read_side1 + $read_side2 - abs($read_side1 - $read_side2)) / 2
echo "read_svnm_mv = $&read_svnm_mv"
echo "write_margin_mv = $&write_margin_mv"
.endc
.end
