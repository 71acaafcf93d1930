# Array standby current at the fast corner

## What failed

The standby bench (benches/standby.sp, whole macro from a start in standby, clock stopped, mean
vdda current over 19 us to 20 us) gives 294.6 nA at ff, 1.32 V, 85 C against the limit of
200 nA (`signoff sim signoff/renfold.toml standby --corner ff`, schematic). The source lines sit
at 1.08 V, only 0.24 V below vdda: the narrow standby diode (W = 0.15 um, L = 0.13 um, the
smallest short PMOS) carries about 75 nA a slice, and at that current its drop is far below
|Vtp|. The bitcell alone leaks 0.89 nA at ff on such a source line (array-leakage.md), so the
256 cells account for about 230 nA.

## Attempts

| Run | Change | array_na at ff |
|---|---|---|
| 1 | clamp as designed | 294.6 nA |
| 2 | source-line switch to vdda narrowed from 2 um to 0.5 um | 294.3 nA |
| 3 | as 2, and the wide diode's standby switch narrowed from 2 um to 1 um | 294.1 nA |

Runs 2 and 3 used scratch copies of the clamp with the same bench and corner. The off switches
are not the leak: the current is the cells' own, set by the source line's level.

## Cause and what remains

At ff and 85 C an off lv NMOS at L = 0.13 um leaks about 0.3 nA whatever its width, and each
cell has two such devices off (the pull-down on the '1' side and the access device on the '0'
side, whose drain is the bitline at `vcl`). A single diode cannot drop more than about 0.25 V at
this current, and a stack of two would leave the source line near 0.3 V at ss, 0 C, where the
leakage is a thousand times smaller, which risks retention. Letting the bitlines float in standby
would remove most of the access devices' share, but changes the architecture and the wake
timing, so it needs its own review first. The row stays on the pending list with its best
figure.
