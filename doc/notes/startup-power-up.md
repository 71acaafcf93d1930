# Start-up bench

## What failed

`signoff sim signoff/renfold.toml startup --corner ss` stopped with "Timestep too small" at
134 ns, on the bench's men input node, shortly after the first wake that follows the supply ramp.
No read had been checked by then, so the row had no figure at ss.

## Cause

Taken to be, not confirmed at a node: the supplies ramp from 0 V with no mismatch in the models,
so every bitcell powers up with its two nodes equal and stays balanced while the source lines
sit on `vcl`. When the registered slp falls and the source lines return to vdda, all 256 cells
resolve from the same balanced point at once. The read bench failed the same way before its
cells were given the checkerboard by `.ic`.

## Fix

`tools/make_benches.py` gives one node of each cell 10 mV by `.ic`, in a checkerboard, held only
for the operating point at zero supply, as a cell's mismatch would pick a side. A run at ss with
the old power-up and `reltol=1e-4` in place of `1e-3` was started as a check of the other
explanation and stopped unfinished after 36 minutes.

## Cost

In the `.ci/run` of the commit "Trim residual after a forced q of 1 and of 0, faster trim and
read benches, diode-limited wake pull-down, defined power-up state in the start-up bench", the
start-up bench with 20 us of standby ran for 63 minutes at each of the five corners without
finishing, and the run was stopped. A profile at tt (`stop when` at each phase, schematic, one
core with six other simulations running) gave 1,203 Newton iterations for the 50 ns supply ramp,
about 280 a cycle in the standby cycles after it, about 890 a cycle for the writes and reads, and
did not reach 5 us of the clock-stopped standby after 15 minutes. The bench now holds 2 us of
standby with the clock stopped. How far `vcl` is from its settled standby level after 2 us was
not measured: the slice bench (`benches/blocks/slice_vcl.sp`) holds 3 us and reads 0.81 V at sf,
and a 30 us slice run to find the settling time was stopped unfinished. Long standby is still
open for that reason (pending key long-standby).

## Result

With the defined power-up state and 2 us of standby, `signoff sim signoff/renfold.toml startup`
at ss (25.7 minutes with eight other simulations running) and at tt, ff, sf and fs (19.6
minutes, four at once) read every word back: 0 errors at each corner, schematic.

## Supply ramp at a 200 ps step

A copy of the start-up deck of `signoff sim signoff/renfold.toml startup --corner ss` (extracted
slice, 200 ps largest step), run to 242 ns with vdd, `vcl`, sl0, stby, sae, q0, q1, slp and men
written out, shows the ramp as intended. While vdd rises to 1.08 V in 52 ns, sae, stby and q
follow it to under 0.27 V and fall back once ctrl's supply is up, the standby clamp takes sl0
and `vcl` to about 0.87 V, and after slp falls at 117 ns `vcl` comes down through the writes to
0.43 V by 180 ns, before the first read. During each read stby lifts by about 0.13 V for the length of sae,
which couples into it along the slice, and sl0 dips by 8 mV. The transient took 460 time points
in the first 60 ns, the smallest 1.6 ps.
