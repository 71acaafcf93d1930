# Drawn slice

The read slice is drawn by two Magic Tcl scripts from the kit's device generators: layout/sa.tcl
draws the sense amplifier (cell `sa`, 19.24 um x 61.55 um) and layout/slice.tcl draws the clamp,
the four precharge-and-hold columns, the pcd gate, the mux, the 1 pF MIM over the columns and
places `sa` as the subcell xsa (cell `slice`, 30.0 um x 108.75 um, 3262.5 um2). `make layout`
runs both into build/layout/. signoff/slice.toml (kind analog) checks DRC, LVS and extraction and
holds one row on the extracted slice alone, slice_dl_split (split of dl and dlb at sense enable,
at least 50 mV), with benches/blocks/slice_read.sp, whose 64 column cells are the bitcell
schematic.

## Layout

The input pair is split into eight 2u/0.5u fingers a side in two rows, ABBA below and BAAB above,
so inp and inn share one centroid. The latch, reset and trim switches are mirrored about the
amplifier's axis, and each trim unit is one PMOS strip across the axis (x1, switch, unit node,
switch, x2). dl and dlb run as a mirror pair from the mux to the amplifier, each vertical run
between two vss lines, and every track that crosses one crosses both.

| Pair | Largest coupling difference to a switching net (extracted) |
|---|---|
| dl, dlb in the slice | under 0.05 fF to pc, pcd, pcb, cs0 to cs3, trim, vcl, stby and wake; 0.12 fF to sae, from inside sa |
| x1, x2 | 0.09 fF (tc3); tail 0.003 fF, where the first drawing had 1.33 fF |
| inp, inn inside sa | 0.20 fF (inp to sob against inn to so), 0.12 fF (sae) |

## Extracted figures

| Run | Figure | Schematic | Extracted |
|---|---|---|---|
| `signoff run signoff/slice.toml` | slice_dl_split at ss / sf / fs / tt / ff | 205 / 164 mV (ss, sf) | 84 / 103 / 114 / 179 / 254 mV |
| trimstep at ff, first drawing of sa in the schematic slice | step at 27 C | 2.45 mV | 1.37 mV |
| same | systematic offset at 27 C / 85 C | 0.10 / -0.08 mV | -1.6 / -2.9 mV |

The dl split falls because the drawn dl and dlb carry 39 fF of wire each, with their shields.

## Design failure: trim step and systematic offset on the first drawing

With the first drawing of `sa` extracted into an otherwise schematic slice, the trim step at ff,
27 C fell from 2.45 mV to 1.37 mV and the systematic offset moved to -1.6 mV at 27 C and -2.9 mV
at 85 C. The trimstep runs of build copies located the cause:

| Extraction of sa | Step at 27 C | Systematic 27 C / 85 C |
|---|---|---|
| as drawn | 1.37 mV | -1.6 / -2.9 mV |
| unit nodes given the schematic's own junction areas | 1.37 mV | -1.5 / -2.9 mV |
| and no coupling capacitors on x1 and x2 | 1.81 mV | -2.9 / -3.4 mV |
| and no coupling capacitors at all | 2.14 mV | -0.04 / 0.03 mV |

The shared unit-node diffusion is not the cause. The wiring is: about 14 fF on each of x1 and x2
with 2.4 fF between them dilutes the trim units, and unequal couplings (x1 to the tail 2.79 fF
against 1.46 fF for x2, inp and inn to sae, the tail and the crossed outputs) give the offset
that drifts with temperature. The tail coupling is now equal and dl and dlb are mirrored. Still
to do before the extraction goes into the macro benches: bring x1 and x2 under about 8 fF each
with less mutual capacitance, equalise the inp and inn crossings of the latch gates, and size the
trim units on the extracted step so that the range at ss covers the offsets before trim.
Until then renfold.toml keeps the slice's schematic, and the rows that ask for the extracted
slice are met on the schematic only.
