# Drawn slice

The read slice is drawn by two Magic Tcl scripts from the kit's device generators: layout/sa.tcl
draws the sense amplifier (cell `sa`, 19.24 um x 64.35 um) and layout/slice.tcl draws the clamp,
the four precharge-and-hold columns, the pcd gate, the mux, the 1 pF MIM over the columns and
places `sa` as the subcell xsa (cell `slice`, 30.0 um x 109.30 um, 3279 um2). `make layout`
runs both into build/layout/. signoff/slice.toml (kind analog) checks DRC, LVS and extraction and
holds one row on the extracted slice alone, slice_dl_split (split of dl and dlb at sense enable,
at least 50 mV), with benches/blocks/slice_read.sp, whose 64 column cells are the bitcell
schematic.

## Layout

The amplifier is drawn from the bottom up as the code-bit inverters, the trim array, the reset
and latch PMOS, the latch NMOS, the two rows of the input pair, the tail and the kickback
capacitors. Every part is mirrored about the amplifier's axis, with x1 on the left and x2 on the
right, so each coupling of x1 has its mirror on x2.

The input pair is split into eight 2u/0.5u fingers a side in two rows, ABBA below and BAAB above,
so inp and inn share one centroid. The pair gates are contacted only on the side towards the
input lines, so no gate bar faces the latch or the tail. The sources and drains of the pair and
the latch are contacted over a third of their width, which shortens the Metal1 that faces across
each gate. In each row the outer drains join on Metal2 and the inner drains on Metal3, and the
tail line runs on the far side of the row.

Each trim unit is one PMOS strip across the axis (x1, switch, unit node, switch, x2), at a pitch
of 0.52 um for the 0.15u node b strips and 0.75 um for the 0.49u node a strips
(doc/notes/slice-trim-extracted.md). The x contacts of the strips join Metal2 buses 1.05 um either side of the axis, which
rise at the top of the array to Metal3 trunks 1.345 um either side of the axis. The trunks take
in the x reset drains and the latch sources and end in the upper pair row. Inside a trim group
the via sits on the bus, reached by a Metal1 arm, so that the via landings of x1 and x2 do not
face each other across the unit node. At the ends of a group it sits on the contact, because an
arm there would run beside a gate row.

No line runs between the two trunks. sae comes down the axis on Metal3 only as far as the tail
gate, and reaches the reset gates round the outside of the amplifier on Metal4, 6.5 um either
side of the axis. so and sob leave the latch 3.55 um from the axis and rise at 5.0 um, clear of
the input trunks, which both start at the lower input line. The control buses run to the same
height on both sides, and the last trim group (tb) has its gate contacts above it, so that it
mirrors the first group (ta) about the middle of the array.

dl and dlb run as a mirror pair from the mux to the amplifier, each vertical run between two vss
lines, and every track that crosses one crosses both.

## Extracted loads and couplings

The figures below come from `signoff extract signoff/slice.toml slice` (capacitance only), summed
over the capacitors of build/extracted/slice.spice that name each pair of nets. Before is the
previous drawing of `sa` (commit 0906884) and after is this one. In the slice, inp and inn are the
nets dl and dlb, so their figures include the slice's own dl and dlb wiring. A coupling that is
not listed is under 0.001 fF on both sides.

| Quantity | Before | After |
|---|---|---|
| x1 / x2 wire load | 13.59 / 13.64 fF | 8.96 / 8.98 fF |
| x1 to x2 | 2.46 fF | 1.30 fF |

The after column is the drawing with 0.26u node a units. With the 0.49u units of the tree, the
same command gives 9.67 / 9.69 fF on x1 / x2 and 1.42 fF between them; the rows below were
not summed again for it, except x1 to trimb 0.112 / 0.079 fF, x1 to tc2b 0.129 / 0.163 fF and
x1 to vdd 1.889 / 1.940 fF (x2 in the second place).

| Coupling | Mirror | Before | After |
|---|---|---|---|
| inp to sae | inn to sae | 0.842 / 0.718 fF | 0.804 / 0.779 fF |
| inp to tail | inn to tail | 0.699 / 0.708 fF | 0.630 / 0.625 fF |
| inp to so | inn to sob | 0.141 / 0.026 fF | 0.034 / 0.016 fF |
| inp to sob | inn to so | 1.919 / 1.723 fF | 0.371 / 0.331 fF |
| inp to trim | inn to trim | 0.040 / 0.035 fF | 0.040 / 0.035 fF |
| inp to pc | inn to pc | 0.032 / 0.046 fF | 0.032 / 0.046 fF |
| inp to pcd | inn to pcd | 0.119 / 0.133 fF | 0.120 / 0.133 fF |
| inp to cs0 | inn to cs0 | 0.038 / 0.038 fF | 0.038 / 0.038 fF |
| inp to cs1 | inn to cs1 | 0.038 / 0.038 fF | 0.038 / 0.038 fF |
| inp to cs2 | inn to cs2 | 0.038 / 0.039 fF | 0.038 / 0.039 fF |
| inp to cs3 | inn to cs3 | 0.050 / 0.050 fF | 0.050 / 0.050 fF |
| x1 to sae | x2 to sae | 2.019 / 2.047 fF | 0.216 / 0.207 fF |
| x1 to tail | x2 to tail | 2.314 / 2.317 fF | 0.899 / 0.892 fF |
| x1 to so | x2 to sob | 0.251 / 0.253 fF | 0.171 / 0.179 fF |
| x1 to sob | x2 to so | 0.556 / 0.540 fF | 0.416 / 0.389 fF |
| x1 to trim | x2 to trim | 0.055 / 0.002 fF | 0.053 / 0.040 fF |
| x1 to trimb | x2 to trimb | 0.110 / 0.068 fF | 0.112 / 0.074 fF |
| x1 to tc3 | x2 to tc3 | 0.440 / 0.347 fF | 0.466 / 0.462 fF |
| x1 to tc3b | x2 to tc3b | 0.138 / 0.215 fF | 0.179 / 0.183 fF |
| x1 to tc2 | x2 to tc2 | 0.124 / 0.120 fF | 0.170 / 0.151 fF |
| x1 to tc2b | x2 to tc2b | 0.120 / 0.123 fF | 0.151 / 0.168 fF |
| x1 to tc1 | x2 to tc1 | 0.113 / 0.112 fF | 0.128 / 0.126 fF |
| x1 to tc1b | x2 to tc1b | 0.112 / 0.113 fF | 0.125 / 0.128 fF |
| x1 to tc0 | x2 to tc0 | 0.108 / 0.107 fF | 0.120 / 0.119 fF |
| x1 to tc0b | x2 to tc0b | 0.107 / 0.108 fF | 0.119 / 0.124 fF |

Every coupling now matches its mirror within 0.04 fF, where the previous drawing was 0.20 fF
apart (inp to sob against inn to so). The x1 and x2 loads are still above the aim of 8 fF, and
x1 and x2 still share more than the aim of 1 fF. To see where the load sits, a build copy of
`sa` was extracted alone with the x1 trunk cut into pieces.

| Part of x1 | Wire load | Of which to x2 |
|---|---|---|
| trim array, its buses and the x reset drain | 5.49 fF | 0.70 fF |
| latch sources | 0.85 fF | 0.07 fF |
| lower pair row and the trunk through it | 1.56 fF | 0.28 fF |
| upper pair row | 1.00 fF | 0.23 fF |

In the trim array most of the load comes with each strip: the n-well under the bus and its arms
(1.7 fF to vdd), the switch gates beside the contacts (about 1.6 fF to the code and trim lines)
and the unit nodes (about 1.2 fF). Going below 8 fF needs a trim array with fewer separate x
contacts, because the metal at each strip's contacts carries most of this.

## Drawing attempts

These variants were extracted on the way to this drawing and were not kept as they stood.

| Attempt | Result | What was kept |
|---|---|---|
| buses 1.345 um from the axis, a Metal2 stub from every strip | x1 to x2 fell to 1.41 fF, but the stubs over the n-well loaded x1 to vdd | buses at 1.05 um, Metal1 arms inside the groups |
| a Metal1 arm on every strip | the arms at the group ends ran beside the gate rows and added up to 0.07 fF to each code line | arms on the inner strips only |
| one Metal1 line along a group's x contacts | more Metal1 over the n-well, x1 to vdd rose by 0.15 fF | via on every strip |
| x buses on Metal3 | a via2 landing at every strip, 9.85 fF on x1 | buses on Metal2 |
| trunks on Metal4 through the pair | no gain, and x1 to so against x2 to sob differed by 0.15 fF at the latch cross lines | trunks on Metal3 |
| outer drain lines on Metal4 | the Metal3 landing of the stack shorted the inn trunk (LVS) | outer lines on Metal2 |
| gate taps of both pair rows on the same side | dl and dlb shorted (LVS) | taps on opposite sides in the two rows |
| narrow via landings on the strip contacts | M1.d (area) and M1.b (notch where a unit pad was narrower than the contact metal) | 0.3 um landings |
| first DRC of the redraw | M2.d at lone via2 landings, M2.b between an end-strip landing and a bus at 1.0 um, M3.a where an inner drain line overhung the trunk | Metal2 pads at those vias, buses at 1.05 um, trunks extended |

## Extracted figures

| Run | Figure | Schematic | Extracted |
|---|---|---|---|
| `signoff run signoff/slice.toml -j 2`, this drawing | slice_dl_split at ss / sf / fs / tt / ff | 205 / 164 mV (ss, sf) | 87.9 / 106.7 / 117.7 / 184.8 / 261.9 mV |
| same, on a build copy at 0906884 (previous drawing of sa) | same | | 86.5 / 104.8 / 115.7 / 181.8 / 257.6 mV |
| trimstep at ff, first drawing of sa in the schematic slice | step at 27 C | 2.45 mV | 1.37 mV |
| same | systematic offset at 27 C / 85 C | 0.10 / -0.08 mV | -1.6 / -2.9 mV |

The dl split falls because the drawn dl and dlb carry about 36 fF of wire each, with their
shields. The figures above are for the 0.26u trim units, and doc/notes/slice-trim-extracted.md
has the trimstep figures of this drawing and the wider units.

## Why sa was redrawn

With the first drawing of `sa` extracted into an otherwise schematic slice, the trim step at ff,
27 C fell from 2.45 mV to 1.37 mV and the systematic offset moved to -1.6 mV at 27 C and -2.9 mV
at 85 C. The trimstep runs of build copies located the cause:

| Extraction of the first drawing of sa | Step at 27 C | Systematic 27 C / 85 C |
|---|---|---|
| as drawn | 1.37 mV | -1.6 / -2.9 mV |
| unit nodes given the schematic's own junction areas | 1.37 mV | -1.5 / -2.9 mV |
| and no coupling capacitors on x1 and x2 | 1.81 mV | -2.9 / -3.4 mV |
| and no coupling capacitors at all | 2.14 mV | -0.04 / 0.03 mV |

The shared unit-node diffusion is not the cause. The wiring is: about 14 fF on each of x1 and x2
with 2.4 fF between them dilutes the trim units, and unequal couplings of inp, inn, x1 and x2 to
switching nets give an offset that drifts with temperature. This drawing equalises those
couplings and takes a third off the x1 and x2 loads.

The trim units are now sized on the extracted step (doc/notes/slice-trim-extracted.md).
renfold.toml still keeps the slice's schematic, and the rows that ask for the extracted slice are
met on the schematic only.
