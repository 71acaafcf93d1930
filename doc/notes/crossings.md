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

The other blocks' shortest benches have not run at the crossings yet; the pending key crossings
lists them.
