# Power-up with slp at 0

## What failed

With slp held at 0 while the supplies ramp, the 1 pF MIM from `vcl` to vdda lifts `vcl` with the
supply, and only the 3 uA bleed of each clamp brings it down again, because the wake pull-down
runs only in a wake cycle. At ss the first access 40 ns after the ramp came with `vcl` at 0.72 V,
200 mV above its idle level, where the long pass devices are close to the dead band of design
review R1. The port table gave no rule for it.

## Measurements

An exploratory copy of the power-up bench with 30 idle cycles (`signoff sim`, ss, 1.08 V, 0 C,
schematic, 274 s of CPU) gives `vcl` of slice 0 at the rising edges after the supplies settle
(edge 6 is the first after the ramp). The four slices agree within 0.01 mV.

| Cycles of men = 0 after the ramp | 0 | 5 | 10 | 15 | 20 | 25 | 30 |
|---|---|---|---|---|---|---|---|
| vcl | 0.869 V | 0.744 V | 0.659 V | 0.584 V | 0.538 V | 0.522 V | 0.518 V |

The descent is steady at about 25 mV a cycle while the clamp diode is off, and it slows as the
diode takes over near the idle level of 0.516 V. Four reads after the 30 cycles pulled `vcl` to
0.445 V, its level under reads, and read every bit.

## Fix

The port table states two ways to power up. Either slp is held at 1 through the ramp and three
rising edges of clk, so that the macro registers standby and the wake cycle's pull-down follows
when slp falls (the start-up bench), or slp stays at 0 and at least 20 cycles of men = 0 follow
the ramp before the first access. After 20 cycles `vcl` is 22 mV above its idle level at ss, no
higher than the wake cycle leaves it after a settled standby (0.539 V, doc/notes/long-standby.md).
Three edges, not two, are needed because ctrl now holds standby off in the two cycles after a wake
cycle, which a random power-up state of its mode registers can look like
(doc/notes/burst-standby.md).

The power-up bench (`benches/powerup.sp`) ramps the supplies with slp at 0, runs 20 cycles of
men = 0 and reads four words of the power-up state at once, one a column and both values.

## Results

`signoff sim signoff/renfold.toml powerup` (schematic, 20 cycles of men = 0):

| Corner | vcl at the first read | idle vcl (doc/notes/long-standby.md) | read errors | CPU |
|---|---|---|---|---|
| ss, 1.08 V, 0 C | 0.538 V | 0.516 V | 0 | 211 s |
| sf, 1.08 V, 0 C | 0.613 V | 0.611 V | 0 | 228 s |

The power-up with slp held at 1 is the start-up bench's, run at ss and sf on the same tree
(`signoff sim`, schematic) with 0 errors each. tt, ff and fs were not run with slp at 0, and the
start-up bench was not run at tt, ff and fs on this tree.
