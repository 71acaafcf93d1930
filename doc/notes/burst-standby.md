# One-cycle standbys in a row

## What failed

One-cycle standbys in a row, each followed by its wake cycle, ratcheted `vcl` up at ss. Entering
standby connects the source line, charged to vdda, onto `vcl` and turns the bleed off, so the
source line's charge lifts `vcl` at once. The wake pull-down takes most of it back in the wake
cycle, but at ss it fades near one NMOS threshold, close to the awake level, and a standby in the
very next cycle adds the next step before the bleed has removed the rest. Nothing in the macro
bounded the climb short of the standby level, where the long pass devices reach the dead band of
design review R1.

## Measurements

The slice with its 64 cells (`benches/blocks/standby_long.sp` with the stby and wake sources
replaced by four bursts of eight one-cycle standbys at 100 MHz, 500 ns apart, pc high; a copy
not kept in the project, `signoff sim` at ss, schematic, 108 s of CPU) gives `vcl` at the end of each wake cycle and at the end of the awake
cycles that follow it before the next standby. The awake level before the bursts was 0.516 V.

| Awake cycles between a wake and the next standby | vcl after the 1st wake | after the 6th | after the 8th | end of the awake cycles, 8th period |
|---|---|---|---|---|
| 0 | 0.540 V | 0.598 V | 0.609 V | 0.609 V |
| 1 | 0.540 V | 0.574 V | 0.577 V | 0.565 V |
| 2 | 0.540 V | 0.560 V | 0.561 V | 0.544 V |
| 3 | 0.540 V | 0.553 V | 0.553 V | 0.533 V |

With no awake cycle between them, six standbys leave `vcl` 82 mV above its awake level and eight
leave it 93 mV above, still climbing. With two, the climb stops within five periods at 44 mV above
the awake level after the wake cycle, and at 27 mV after the awake cycles.

## Fix

ctrl holds standby off in the wake cycle and in the cycle after it (`cells/ctrl.sp`, mode
registers). A flip-flop `woke` registers `wake`, and the stby register takes slp only when
neither is 1, so a wake is followed by at least two awake cycles in which the bleed runs. slp = 1
still blocks accesses and trim firings in those cycles, and a standby asked for then starts at
the first edge after them. A one-cycle slp pulse in those cycles is dropped. The clamp and the
slice are unchanged.

The decks that start in standby by `.ic` (the wake and trim-wake benches) now also set woke to
0, because a 1 left from the start would hold standby off at the first edge and wake the macro
early.

The burst bench (`benches/burst.sp`) keeps the case on the whole macro at ss: six standbys as
close together as ctrl allows, slp falling for the wake cycle alone, then four reads.

## Results

`signoff sim signoff/renfold.toml burst --corner ss` (schematic, 299 s of CPU) on the macro with
the hold-off: `vcl` was 0.513 V in the awake cycles before the burst and settled within five
periods, with standbys every fourth cycle, at 0.565 V at the end of each wake cycle, so the first
read came 51 mV above the awake level (row burst_vcl_rise, at most 60 mV). Both reads were right
and every firing resolved. The deck starts `vcl` just under its idle level so that the rise errs
high. Without the hold-off the slice run above gives 82 mV after six standbys, still climbing.

On the same tree the march at ss (0 bit errors, 0 unresolved firings, 1797 s of CPU), the
start-up bench at ss and sf (0 errors each), the standby bench at ff (180.5 nA, nominal devices)
and the four wake benches at their corners (0 errors, 0 unresolved) pass, all `signoff sim`,
schematic. The read and trim benches were not run, the march only at ss and the start-up bench
only at ss and sf.

## Bench start

The first runs of the burst deck started `vcl` at 1.075 V whatever its `.ic`, because the kit's
`cap_cmim` has an internal node behind a 55 mOhm resistor, and with `uic` a capacitor takes its
start from the `.ic` of both its nodes. A one-capacitor deck confirmed it: with `.ic` on `vcl`
alone the MIM starts uncharged and holds `vcl` at vdda, and only with `.ic` on the internal node
and on vdda as well does `vcl` start where it is set. The burst and trim-wake decks now set all
three, and so do the wake benches, which had set `vcl` alone and so started their standby
with `vcl` near vdda (doc/notes/long-standby.md).

## Waveforms on the extraction

A copy of the burst deck of `signoff sim signoff/renfold.toml burst --corner ss` (extracted slice,
inv_8 sae driver and sae held one delay gate past the chain's clear) with `vcl`, sl0, stby, wake,
sae, q0, so0 and sob0 written out gave a rise of 59.0 mV at the first read, as the bench did. Each
standby lifts `vcl` by about 33 mV, and the three awake cycles after it bring back about 25 mV,
so the level two cycles after each standby went 0.542, 0.556, 0.563, 0.567, 0.570 and 0.571 V,
against about 0.512 V awake. The climb levels off near 61 mV above the awake level, just over the
60 mV of burst_vcl_rise, so a longer train of one-cycle standbys than the bench's six would read
it as missed. The four reads after the train each resolved with so and sob a full supply apart.
