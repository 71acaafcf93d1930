# dl precharge during a decision

## What failed

With the MIM kickback capacitors and the new dout in place, most seeds at ff ended within 2 mV
after trim, but seeds 2 and 7 ended at -7.1 mV and +6.7 mV (trim runs of 20 seeds at ff on
copies of the cells, schematic). Seed 2's offset at code 8 was +0.85 mV at 27 C, where its code
is chosen, and -4.7 mV at 85 C, where its residual is measured.

## Cause

A testbench on the trim bench's deck that set the mismatch of one group of devices back to
nominal at a time (delvto 0 and factuo 1, seed 2, ff, code 8, schematic) found the group. The
amplifier's own devices moved the offset by the same amount at 27 C and at 85 C. The dl
precharge devices and the dl equalizer moved it by 0.12 mV at 27 C and by 3.5 mV at 85 C.

In a read, pc returns when the word line ends, about 0.25 ns after sae at ff. A firing near its
crossing was still deciding then, so the dl precharge, turned on during the decision, pulled
each input back towards `vcl` at a rate set by its own mismatch. The result depended on how far
the decision had got when pc rose, which changed with temperature.

## Fix

Each slice drives its dl precharge and equalizer from pcd = pc and not (sae and not trim), a
local AOI21 with two small inverters (cells/slice.sp). In reads dl is no longer precharged while
sae is high, so an amplifier decides on its inputs alone, and dl returns to `vcl` once sae falls.
In trim mode pcd follows pc, so precharge still holds both inputs at `vcl` through the firing.
The bitline precharge and the column select still follow pc, so the bitlines restore as before.

The trim bench on seeds 2, 3, 6 and 7 at ff (schematic, the cells of the tree, a copy of the
sign-off configuration whose bench sets the seed) gave:

| Seed at ff | Residual before (after q = 1, after q = 0) | Residual with pcd |
|---|---|---|
| 2 | -7.14 mV, -6.04 mV | +0.17 mV, +0.24 mV |
| 3 | not run | -1.34 mV, -1.24 mV |
| 6 | -0.81 mV, +0.06 mV | -1.49 mV, -1.42 mV |
| 7 | +5.53 mV, +6.68 mV | -1.55 mV, -1.51 mV |

A first version released the dl precharge at sae in trim mode as well, so that trim-mode firings
decided on floating inputs like reads. There dl floats without its bitline, and seed 6 then
ended at -3.6 mV, so trim mode keeps the precharge.

## Waveforms at ss

slice_read at ss (1.08 V, 0 C, schematic, a copy of the deck that writes its nodes with wrdata)
shows pcd falling one gate after pc, before the word line rises, and rising about 0.3 ns after
sae falls. While sae falls, dl and dlb still float, so the kickback capacitors pull both down by
about 0.2 V; the side that the cell had discharged touches -0.12 V before pcd returns it to `vcl`
within about 2 ns. The bench's figures in that run: 0 read errors, decisions in 0.42 ns (read of
1) and 0.37 ns (read of 0), dl within 0.03 mV of `vcl` at the next cycle.
