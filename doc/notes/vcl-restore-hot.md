# Precharge restore at the hot crossings

## What failed

At the crossings of doc/notes/crossings.md, precharge did not bring the columns back within 5 mV
of `vcl` 6 ns after pc returned. After a write (slice_restore) the bitline stood 7.4 mV and dl
8.1 mV under `vcl` at sf, 1.32 V, 85 C with fast passives (bcs), and 5.1 mV at ff, 1.08 V, 85 C
with slow passives (wcs). After a read (slice_read) the figures at sf, 1.32 V, 85 C were 6.9 mV and
5.9 mV. In every run the two lines of a pair agreed within 6 uV, and the half-selected columns
stood as far from `vcl` as the written one.

## Cause

The waveforms below come from a copy of slice_restore that writes its nodes with wrdata, run by
`signoff sim` at sf, 1.32 V, 85 C, bcs with the slice as it stood before the fix (schematic). The
bench's own figures in that run were the crossing's 7.40 mV and 8.07 mV.

| Time | vcl | bl0 less vcl | dl less vcl | Slope of vcl | Wide diode current |
|---|---|---|---|---|---|
| 19 ns, idle | 0.899 V | 0.0 mV | 0.0 mV | 0 | 3.3 uA (the bleed) |
| 22.5 ns | 0.593 V | -158 mV | -197 mV | | 38.9 uA |
| 24 ns | 0.711 V | -12.4 mV | -13.9 mV | 42 mV/ns | 20.1 uA |
| 26 ns | 0.775 V | -9.5 mV | -10.4 mV | 23 mV/ns | 12.5 uA |
| 28.2 ns, measured | 0.815 V | -7.4 mV | -8.1 mV | 14 mV/ns | 8.7 uA |

When pc rises at 22.2 ns its edge first lifts `vcl` to 0.99 V through the precharge gates. Then
precharge joins `vcl` to dl and to the four bitlines that the cells on the open word line have
pulled to ground, one in the written column and one in each half-selected column. `vcl` has no
capacitance of its own beyond diffusion and wire, so it drops to 0.53 V, 0.37 V below its idle
level, within 0.2 ns. From there the wide diode recharges `vcl` and every column on it together.
Its excess over the bleed (5.4 uA) and the slope (14 mV/ns) at 28.2 ns put that load at 0.39 pF.
The columns follow `vcl` through the precharge devices with a lag of about 0.53 ns, so while `vcl`
still rises at 14 mV/ns they stand 7.4 mV under it. The error is therefore the lag of the precharge devices times
the slope of `vcl`, and the slope is large because the column charge is taken from `vcl` alone.

## Fix

Every slice has a capacitor from `vcl` to vdda, a MIM capacitor of the kit (cap_cmim) of 26 um by
26 um. It holds 1.0 pF at typical and 0.91 pF with fast passives, more than twice the columns'
load. It supplies the charge that precharge takes, so `vcl` dips less, the diode recharges it at a
lower slope, and the columns lag it by less. It is tied to vdda because the clamp sets `vcl` from
vdda, and a MIM capacitor sits in the upper metals, so it can be placed over the slice.

The same waveform run with the capacitor in place:

| Time | vcl | bl0 less vcl | dl less vcl | Slope of vcl | Wide diode current |
|---|---|---|---|---|---|
| 19 ns, idle | 0.899 V | 0.0 mV | 0.0 mV | 0 | 3.3 uA |
| 23 ns | 0.805 V | -42.5 mV | -64.0 mV | | 9.6 uA |
| 24 ns | 0.806 V | -4.6 mV | -8.1 mV | 4.4 mV/ns | 9.5 uA |
| 26 ns | 0.815 V | -2.2 mV | -2.5 mV | 4.2 mV/ns | 8.7 uA |
| 28.2 ns, measured | 0.823 V | -2.0 mV | -2.2 mV | 3.7 mV/ns | 8.0 uA |

`vcl` now dips 95 mV instead of 368 mV. The columns' lag is still about 0.55 ns, but the slope at
28.2 ns is a quarter of what it was. Note that `vcl` itself is still 75 mV under its idle level
at the measuring point (84 mV before), so what has fallen is the columns' distance from it.

The figures below are the larger distance of either line of a pair from `vcl` 6 ns after pc
returns (schematic). The crossing runs are `signoff sim CONFIG BENCH --corner C`, where CONFIG is a
copy of benches/blocks/slice.toml with the four crossing corners of crossings.md. The sign-off
runs are `signoff sim benches/blocks/slice.toml BENCH --corner C`. "Before" at the crossings is the
crossing run of crossings.md, and at ss and sf a run of the slice without the capacitor.

| Bench | Corner | Bitline before | dl before | Bitline after | dl after |
|---|---|---|---|---|---|
| slice_restore | sf, 1.32 V, 85 C, bcs | 7.40 mV | 8.07 mV | 2.02 mV | 2.20 mV |
| slice_restore | ff, 1.08 V, 85 C, wcs | 5.14 mV | 5.07 mV | 1.08 mV | 1.07 mV |
| slice_restore | fs, 1.32 V, 0 C, wcs | 2.01 mV | 1.94 mV | 0.52 mV | 0.50 mV |
| slice_restore | ss, 1.08 V, 0 C, bcs | 1.81 mV | 2.01 mV | 0.43 mV | 0.47 mV |
| slice_restore | sf, 1.08 V, 0 C | 3.66 mV | 3.78 mV | 0.86 mV | 0.89 mV |
| slice_restore | ss, 1.08 V, 0 C | 2.11 mV | 2.05 mV | 0.41 mV | 0.40 mV |
| slice_read | sf, 1.32 V, 85 C, bcs | 6.94 mV | 5.88 mV | 1.79 mV | 1.72 mV |
| slice_read | ff, 1.08 V, 85 C, wcs | 4.54 mV | 3.30 mV | 0.91 mV | 0.48 mV |
| slice_read | fs, 1.32 V, 0 C, wcs | 1.94 mV | 1.41 mV | 0.51 mV | 0.23 mV |
| slice_read | ss, 1.08 V, 0 C, bcs | 1.58 mV | 1.23 mV | 0.37 mV | 0.06 mV |
| slice_read | sf, 1.08 V, 0 C | 3.29 mV | 2.53 mV | 0.75 mV | 0.29 mV |
| slice_read | ss, 1.08 V, 0 C | 1.82 mV | 1.27 mV | 0.35 mV | under 0.01 mV |

Every run wrote and read the cell (0 write errors, 0 read errors), and the sense decision times of
slice_read did not move by more than 0.01 ns. The two lines of a pair still agree within 10 uV.

## Standby and the wake

The capacitor carries no DC current, so the settled standby levels are those of
doc/notes/long-standby.md, and the wake benches still start from them. It does slow every move of
`vcl`. The jump at the start of standby, when the source lines' charge spreads onto `vcl`, is
smaller, so at ss `vcl` starts below its settled 0.631 V and is still rising towards it after
10 ms. The wake pull-down also has the capacitor to discharge, so the wake cycle ends higher at
ss, sf and tt and lower at fs.

| Corner | vcl awake | after 10 ms, before | after 10 ms, after | end of the wake cycle, before | end of the wake cycle, after |
|---|---|---|---|---|---|
| ss, 1.08 V, 0 C | 0.516 V | 0.636 V | 0.610 V | 0.542 V | 0.583 V |
| sf, 1.08 V, 0 C | 0.611 V | 0.725 V | 0.724 V | 0.596 V | 0.669 V |
| tt, 1.20 V, 27 C | 0.701 V | 0.707 V | 0.708 V | 0.639 V | 0.673 V |
| fs, 1.08 V, 85 C | 0.608 V | 0.472 V | 0.473 V | 0.537 V | 0.507 V |
| ff, 1.32 V, 85 C | 0.918 V | 0.786 V | 0.786 V | 0.796 V | 0.795 V |

The figures come from `signoff sim benches/blocks/standby.toml standby_long --corner C`
(schematic). "Before" at ss and sf is a run of the slice without the capacitor, and at the other
corners the table of long-standby.md. Every cell held its value at every corner. 180 ns after the
wake cycle `vcl` is back within 1 mV of its awake level at every corner (0.1 mV before).

The macro benches, with the capacitor in every slice (schematic):

| Bench | Corner | Before | After |
|---|---|---|---|
| standby, array current, nominal devices | ff, 1.32 V, 85 C | 181.3 nA | 180.5 nA |
| wake_ss, read errors | ss | 0 | 0 |
| wake_sf, read errors | sf | 0 | 0 |
| wake_fs, read errors | fs | 0 | 0 |
| wake_ff, read errors | ff | 0 | 0 |
| startup, bit errors | ss | 0 | 0 |
| startup, bit errors | fs | 0 | 0 |
| read, access time | ss | 3.81 ns | 3.78 ns |
| read, bitline split at sae | ss | 254 mV | 259 mV |
| read, errors and unresolved firings | ss | 0, 0 | 0, 0 |

"Before" is the CI run of the commit "Unresolved-firing counts, bitcell margins under mismatch,
wake benches from a settled standby" (README.md). "After" is `signoff sim signoff/renfold.toml
BENCH --corner C` with the slice of this note. The standby figure is the second of two 1 us means,
which agreed within 0.2%, with `vcl` at 0.786 V.

Widening the wake diode would bring the cold corners back down, at the cost of tt. With the
capacitor in place, standby_long with copies of the clamp gave these ends of the wake cycle (the
hot corners were not run):

| Wake diode | ss | sf | tt |
|---|---|---|---|
| 0.2u/1u (kept) | 0.583 V | 0.669 V | 0.673 V |
| 0.4u/1u | 0.570 V | 0.644 V | 0.650 V |
| 0.6u/1u | 0.559 V | 0.625 V | 0.631 V |

The wake benches read back without error at 0.2u, so the diode is kept.

## Attempts that did not work

A PMOS MOS capacitor in place of the MIM (gate on `vcl`, source, drain and n-well on vdda) was
tried first in a copy of the slice. It sees only vdda - `vcl` across its oxide, so its gate
current at ff, 85 C in standby is about 1 nA per 100 um2, which feeds `vcl` from vdda rather than
adding to the array current. An NMOS capacitor from `vcl` to vss would leak 24.6 nA per 100 um2 at
ff, 85 C and 0.8 V, against about 19 nA of room under the 200 nA limit for the whole macro. Both
gate currents come from an operating point of one device at ff (schematic).

Restore after a write at sf, 1.32 V, 85 C, bcs, with the PMOS capacitor (schematic):

| PMOS capacitor | Bitline | dl | vcl at 28.2 ns |
|---|---|---|---|
| none | 7.40 mV | 8.07 mV | 0.815 V |
| 10u/5u | 3.16 mV | 3.44 mV | 0.809 V |
| 10u/10u | 1.67 mV | 1.82 mV | 0.829 V |
| 20u/10u | 0.71 mV | 0.80 mV | 0.852 V |
| 24u/3u, 4 fingers | 2.33 mV | 2.53 mV | 0.818 V |
| 32u/3u, 4 fingers | 1.75 mV | 1.90 mV | 0.827 V |
| 36u/3u, 4 fingers | 1.54 mV | 1.67 mV | 0.831 V |

The PSP model is quasi-static, so it hides the channel's own RC. From the channel conductance at
vdda - `vcl` of 0.42 V (sf, 85 C), that time constant is about 10 ns at L = 10 um and 1.6 ns at
L = 3 um (estimate), so a 10 um channel would not follow a kick within the 6 ns. Short channels
have a higher threshold and lose capacitance at the low vdda - `vcl` of the hot corners, and
L = 3 um holds about 0.9 pF per 100 um2 there.

With 32u/3u the restore was met at every crossing and at sf and ss (1.75 mV and 1.90 mV at the
worst crossing), and the standby current at ff was 181.2 nA (nominal devices). It failed elsewhere:

- At 0 C the cells leak only picoamperes, and the capacitor's gate current of a few picoamperes
  raised the standby level of `vcl`. After 10 ms of standby `vcl` stood at 0.689 V at ss (0.636 V
  without it) and was still rising, and at 0.773 V at sf (0.725 V). The wake cycle then ended at
  0.633 V at ss and 0.685 V at sf, 117 mV and 74 mV above the awake level, and the wake benches,
  which start from the settled levels, would have needed new levels.
- The start-up bench at ss stopped at 29.6 ns, during the supply ramp, with "timestep too small"
  at node men, in two runs. Without a capacitor the bench passed at ss in the CI run of README.md,
  and with the MIM capacitor it completed with 0 errors.

A wider wide diode would not help, because near the bleed current it runs in weak inversion, where
its transconductance follows the current and not the width (not simulated). A larger bleed would
speed the recovery but add to the read energy, which is over its limit.

## What was not run

The march, the read bench at the other corners, the read energy at tt, the start-up bench at tt,
sf and ff, the trim benches and the block-energy read bench (energy_read, which measured the restore in the macro at sf) were not run
with the capacitor. The capacitor slows the move of `vcl` into trim mode: 80 ns after trim is
entered, slice_vcl shows `vcl` 1 mV above its idle level at ss against 11 mV before, so `vcl`
settles over more cycles. No layout is drawn, so every figure here is from the schematic.
