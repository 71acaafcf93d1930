# Crossings of the corners

The sign-off corners pair slow devices with low supply and cold, and fast devices with high supply
and hot. The specification's ranges also allow the crossings below, with the kit's resistors and
capacitors at the opposite corner from the transistors. Each block's shortest bench runs once at
each of them, outside CI, from a configuration that defines these four corners and the project's
cells.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow and cold, fast passives | ss | 1.08 V | 0 C | bcs |
| fast and hot at low supply, slow passives | ff | 1.08 V | 85 C | wcs |
| fs cold at high supply, slow passives | fs | 1.32 V | 0 C | wcs |
| sf hot at high supply, fast passives | sf | 1.32 V | 85 C | bcs |

## Bitcell

The cell bench (benches/cell.sp, no mismatch, schematic) at the four crossings, beside the worst
sign-off corner of each figure:

| Crossing | Read margin (N-curve) | Write margin (dl at the flip) |
|---|---|---|
| ss, 1.08 V, 0 C, bcs | 413.5 mV | 145.5 mV |
| ff, 1.08 V, 85 C, wcs | 345.6 mV | 192.6 mV |
| fs, 1.32 V, 0 C, wcs | 421.7 mV | 287.9 mV |
| sf, 1.32 V, 85 C, bcs | 448.3 mV | 214.8 mV |
| worst sign-off corner | 344.8 mV (fs) | 175.6 mV (sf) |

The write margin at ss with fast passives (145.5 mV) is below the worst sign-off corner's, so
the write margin row (cell_write_margin, at sf) does not bound it. With the 20-seed spread at sf
(about 30 mV one sigma), the mean less three sigma at that crossing would be near 55 mV, above
the row's 50 mV. This is an estimate from the sf spread; the 20 seeds were not run at the
crossing.

## Other blocks

Each block's testbenches from benches/blocks/ ran once at the four crossings, from copies of their
configurations with the crossing corners in place of the sign-off ones (`signoff sim` of
array_dec, array_write, slice_read, slice_restore, slice_vcl, ctrl_timing and ctrl_dout,
schematic, at the tree of the commit "Note on the cell bench's stored state"). The four slice
rows (slice_read, slice_restore and slice_vcl) were run again from the same copy of
benches/blocks/slice.toml after the capacitor on `vcl` went in (doc/notes/vcl-restore-hot.md).

| Block and figure | ss 1.08 V 0 C, bcs | ff 1.08 V 85 C, wcs | fs 1.32 V 0 C, wcs | sf 1.32 V 85 C, bcs | Budget |
|---|---|---|---|---|---|
| rowdec: wl0 and wl15 at 50% after wle | 0.33 ns | 0.22 ns | 0.18 ns | 0.17 ns | 0.6 ns at ss |
| coldec: cs after its enable | 0.19 ns | 0.13 ns | 0.10 ns | 0.10 ns | before wl |
| wdrv: cell flips after wde, both values, half-width wde writes too | 0.61 ns | 0.65 ns | 0.39 ns | 0.55 ns | 2x margin on 2 ns |
| slice read: errors, decision time | 0, 0.45 ns | 0, 0.24 ns | 0, 0.19 ns | 0, 0.23 ns | |
| slice read: restore of the read column, bitline and dl | 0.37, 0.06 mV | 0.91, 0.48 mV | 0.51, 0.23 mV | 1.79, 1.72 mV | 5 mV |
| slice restore after a write: bitline and dl from vcl | 0.43, 0.47 mV | 1.08, 1.07 mV | 0.52, 0.50 mV | 2.02, 2.20 mV | 5 mV |
| slice clamp: vcl at the end of the wake cycle, awake | 0.547, 0.516 V | 0.652, 0.706 V | 0.729, 0.747 V | 0.867, 0.899 V | near awake |
| ctrl: quiet and level errors, dout hold errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |

Every block works at every crossing, and the precharge restore is within 5 mV at all four. It
first missed at the hot crossings, by 7.4 mV on the bitline and 8.1 mV on dl after a write at sf,
1.32 V, 85 C with fast passives, and 5.1 mV at ff, 1.08 V, 85 C, because precharge took the
columns' charge from `vcl` alone and the columns then lagged its recovery. A 1 pF MIM capacitor
from `vcl` to vdda in every slice brought the worst to 2.02 mV and 2.20 mV. It also moves the end
of the wake cycle at the crossings (the clamp row above), and the wake benches at the sign-off
corners still read back without error (vcl-restore-hot.md).
