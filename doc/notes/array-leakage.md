# Bitcell leakage at the fast corner

The bitcell must leak at most 0.55 nA at ff, 1.32 V, 85 C, with its source line fed by a
diode-connected PMOS (W = 0.3 um, L = 0.13 um) from vdda and loaded by 64 cells. The leakage bench
(benches/blocks/array_leak.sp) puts the bitlines on the same node as the source line, as the
clamp does in standby, so the figure includes the access device on the low side of each cell.
The bitcell misses this target.

## Result

The figures come from `signoff sim benches/blocks/array.toml array_leak` at each corner, taken as
the mean of vdda's current over the last 1 us of a 20 us transient, divided by 64.

| Corner | Leakage a cell | Source-line drop below vdda |
|---|---|---|
| tt | 0.010 nA | 0.19 V |
| ss | 0.0002 nA | 0.19 V |
| sf | 0.004 nA | 0.15 V |
| fs | 0.26 nA | 0.30 V |
| ff | 0.89 nA | 0.22 V |

The first sizes (pull-down 0.42 um, access 0.3 um, loads 0.15 um at L = 0.13 um) gave 1.32 nA at
ff. The present sizes (pull-down 0.25 um, access 0.2 um, loads 0.15 um at L = 0.3 um) give
0.89 nA.

## Cause

A 6T cell in standby has two NMOS that are off with their full drain voltage across them: the
pull-down on the '1' side and the access device on the '0' side, whose drain is the bitline at
`vcl`. Their off-current at ff, 85 C, has a floor that no width can remove. The off-current bench
(benches/blocks/array_offcurrent.sp) measures single devices at L = 0.13 um, the length with the
highest threshold:

| NMOS W (um) | 0.15 | 0.2 | 0.25 | 0.3 | 0.4 |
|---|---|---|---|---|---|
| off-current at Vds 0.7 V (pA) | 392 | 305 | 324 | 363 | 462 |
| off-current at Vds 1.0 V (pA) | 460 | 366 | 394 | 446 | 574 |

Below W = 0.2 um the narrow-width effect lowers the threshold, so the current rises again. DIBL is
weak, so a lower source line helps little (about 25% from 1.0 V to 0.7 V). Two such devices
already take about 0.75 nA, and the PMOS load adds about 50 pA at L = 0.3 um. At 57 nA the
0.3 um diode drops only 0.22 V, far less than one PMOS threshold.

## Way out

No sizing of a 6T lv cell with its bitlines held at `vcl` reaches 0.55 nA at ff, 85 C. The
architecture's standby budget (140 nA for 256 cells) is therefore also out of reach: 256 cells at
0.89 nA take about 230 nA, above the 200 nA limit of the whole array.

Letting the bitlines float in standby (precharge and holders off) would remove most of the access
leakage. A floating bitline falls until the access devices of its '1' cells, whose gate then sits
below their source, balance those of its '0' cells, so their current becomes small. The cell
would then leak through its pull-down and load only, about 0.45 nA at ff, 85 C. This is an
estimate from the single-device figures above and has not been simulated. Precharge must then
restore the bitlines from near 0 V inside the wake cycle.

## In the present standby

With the deeper standby clamp (standby-current.md) the source lines and bitlines sit at 0.785 V at
ff, 1.32 V, 85 C. The 256 cells then take 176.9 nA, 0.69 nA a cell: 0.34 nA in the off pull-down,
0.32 nA in the off access device and 0.02 nA in the off load, whose source is now 0.54 V under its
n-well. The figures are four times those of one slice in `signoff sim benches/blocks/standby.toml
standby_slice --corner ff` (schematic), divided by 256. The bitcell still misses its own 0.55 nA
target, but the array meets the 200 nA limit.
