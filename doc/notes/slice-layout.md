# Drawn slice

The read slice is drawn by two Magic Tcl scripts, mostly from the kit's device generators:
layout/sa.tcl draws the sense amplifier (cell `sa`, 19.24 um x 55.53 um) and layout/slice.tcl
draws the clamp, the four precharge-and-hold columns, the pcd gate, the mux, the 1 pF MIM over
the columns and places `sa` as the subcell xsa (cell `slice`, 30.0 um x 100.48 um, 3014 um2).
`make layout` runs both into build/layout/. signoff/slice.toml (kind analog) checks DRC, LVS and
extraction and holds one row on the extracted slice alone, slice_dl_split (split of dl and dlb at
sense enable, at least 50 mV), with benches/blocks/slice_read.sp, whose 64 column cells are the
bitcell schematic.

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

Each trim group is one PMOS strip across the axis (x1 diffusion, switch, unit node, switch, x2
diffusion), as wide as all units of the group: 0.40 um a unit for node a and 0.15 um for node b
(doc/notes/slice-trim-extracted.md), so bit 3's node a strip is 3.2 um wide. The units of a group
share their node, which cells/sa.sp states, and netgen merges their parallel switches. The unit
nodes carry no contact, except the two half-step nodes, which the hold devices keep at vdd
while trim is low. On
each side the x diffusions of two strips are joined into one region by a diffusion bar, which
jogs out past the gate contacts of the upper strip. The five regions a side are joined by four
short Metal2 bridges, 0.71 um from the axis, and the top region has the only contact to the
Metal3 trunk. The strips are painted as diffusion and poly, not generated. The trim array
therefore has no bus, and nine contacts a side on x1 and x2 where the strip drawing had 32.

A region never joins more than two strips. Magic gives each device on a diffusion region a share
of the region's junction that adds up to the region only for two devices, so a bar along all
strips of a side extracted with 14.0 um2 of junction against 4.7 um2 drawn (see Drawing
attempts). With two devices a region the extracted x diffusion equals the drawn one, 4.35 um2 a
side against 4.27 um2 in the strip drawing before.

The groups are stacked ta, 0a, 1a, 0b, 1b, 2a, 3a, 2b, 3b, tb, so that the gate rows of both
groups of a bit are crossed by the same kind of x connection: the rows of bits 0 and 2 by the
diffusion bars, those of bits 1 and 3 by the bridges. Every gate row crosses x1 on the left and
x2 on the right, and the two groups of a bit carry swapped code lines, so x1 and x2 see each code
line alike. The bars also run on below ta, so that its vdd and trimb rows cross them as the rows
of tb do. The trunks take in the x reset drains and the latch sources and end in the upper pair
row.

Between the trim array and the lower pair row a vdd line and a vss line run on Metal3 on the axis,
between the trunks, and take most of the trunks' coupling to each other. sae comes down the axis
on Metal3 only as far as the tail gate, and reaches the reset gates round the outside of the
amplifier on Metal4, 6.5 um either side of the axis, down to a via stack on the axis between the
two shield lines. so and sob leave the latch 3.55 um from the axis and rise at 5.0 um, clear of
the input trunks, which both start at the lower input line. The control buses run to the same
height on both sides.

dl and dlb run as a mirror pair from the mux to the amplifier, each vertical run between two vss
lines, and every track that crosses one crosses both.

## Extracted loads and couplings

The figures below come from `signoff extract signoff/slice.toml slice` (capacitance only), summed
over the capacitors of build/extracted/slice.spice that name each pair of nets. Before is the
strip drawing of `sa` with 0.49u node a units (commit b4fd954), after is this drawing with 0.40u
units. In the slice, inp and inn are the nets dl and dlb, so their figures include the slice's
own dl and dlb wiring. A coupling that is not listed is under 0.001 fF on both sides.

| Coupling | Mirror | Before | After |
|---|---|---|---|
| x1 / x2 wire load | | 9.67 / 9.69 fF | 5.68 / 5.73 fF |
| x1 to x2 | | 1.42 fF | 0.80 fF |
| inp to sae | inn to sae | 0.804 / 0.779 fF | 0.804 / 0.779 fF |
| inp to tail | inn to tail | 0.630 / 0.625 fF | 0.630 / 0.625 fF |
| inp to so | inn to sob | 0.034 / 0.016 fF | 0.034 / 0.016 fF |
| inp to sob | inn to so | 0.371 / 0.331 fF | 0.371 / 0.331 fF |
| inp to trim | inn to trim | 0.040 / 0.035 fF | 0.040 / 0.035 fF |
| inp to pc | inn to pc | 0.032 / 0.046 fF | 0.032 / 0.046 fF |
| inp to pcd | inn to pcd | 0.120 / 0.133 fF | 0.120 / 0.133 fF |
| inp to cs0 | inn to cs0 | 0.038 / 0.038 fF | 0.038 / 0.038 fF |
| inp to cs1 | inn to cs1 | 0.038 / 0.038 fF | 0.038 / 0.038 fF |
| inp to cs2 | inn to cs2 | 0.038 / 0.039 fF | 0.038 / 0.039 fF |
| inp to cs3 | inn to cs3 | 0.050 / 0.050 fF | 0.050 / 0.050 fF |
| x1 to sae | x2 to sae | 0.216 / 0.207 fF | 0.215 / 0.205 fF |
| x1 to tail | x2 to tail | 0.899 / 0.892 fF | 0.896 / 0.887 fF |
| x1 to so | x2 to sob | 0.171 / 0.179 fF | 0.169 / 0.176 fF |
| x1 to sob | x2 to so | 0.416 / 0.389 fF | 0.414 / 0.387 fF |
| x1 to trim | x2 to trim | 0.053 / 0.040 fF | 0.035 / 0.006 fF |
| x1 to trimb | x2 to trimb | 0.112 / 0.079 fF | 0.043 / 0.012 fF |
| x1 to tc3 | x2 to tc3 | 0.523 / 0.504 fF | 0.230 / 0.234 fF |
| x1 to tc3b | x2 to tc3b | 0.160 / 0.180 fF | 0.153 / 0.150 fF |
| x1 to tc2 | x2 to tc2 | 0.165 / 0.129 fF | 0.041 / 0.049 fF |
| x1 to tc2b | x2 to tc2b | 0.129 / 0.163 fF | 0.049 / 0.041 fF |
| x1 to tc1 | x2 to tc1 | 0.125 / 0.106 fF | 0.144 / 0.147 fF |
| x1 to tc1b | x2 to tc1b | 0.105 / 0.125 fF | 0.147 / 0.144 fF |
| x1 to tc0 | x2 to tc0 | 0.117 / 0.095 fF | 0.043 / 0.034 fF |
| x1 to tc0b | x2 to tc0b | 0.095 / 0.121 fF | 0.034 / 0.043 fF |

Every coupling of inp, inn, x1 and x2 to a switching net matches its mirror within 0.04 fF. The
largest difference is still inp to sob against inn to so, from the slice's own wiring, and the
largest on x1 and x2 is x1 to trimb against x2 to trimb, 0.031 fF, at the hold devices and the
top contact. To the supplies, x1 / x2 carry 0.723 / 0.799 fF to vdd and 0.591 / 0.640 fF to vss,
against 1.889 / 1.940 fF and 0.451 / 0.466 fF before. The strip drawing itself had taken x1 and
x2 from 13.59 / 13.64 fF and 2.46 fF between them (commit 0906884).

A build copy of `sa` was extracted alone (Magic, capacitance only) with parts of the x1 wiring
left unconnected, to see where the load now sits.

| Part of x1 | Wire load | Of which to x2 |
|---|---|---|
| trim array: four bridges with their contacts | 1.25 fF | 0.23 fF |
| trim array: top contact and its Metal2 to the trunk | 0.35 fF | 0.03 fF |
| trunk, x reset drain, latch sources and both pair rows | 4.08 fF | 0.54 fF |

The trim array carries 1.6 fF of x1 wire, where the strip drawing carried about 5.7 fF, most of
it at the contacts, arms and buses of its 32 strips. The rest of x1 is now the larger part, above
all the pair rows (0.90 fF to tail and 0.71 fF to inp).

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

The drawing with one strip a trim group came from these variants, extracted the same way.

| Attempt | Result | What was kept |
|---|---|---|
| strip drawing with no contact on the unit nodes | x1 fell from 9.67 to 8.75 fF, but x1 to x2 rose from 1.42 to 1.80 fF, because the node contacts had shielded the x contacts of a strip from each other | contactless nodes, in one strip a group |
| the same with the buses at 1.35 and 1.6 um | x1 to x2 only 1.67 and 1.61 fF, x1 9.05 and 9.37 fF | no buses |
| one diffusion bar a side along all 32 strips, one contact at the top | 4.3 fF on x1 and 0.69 fF to x2, but the extraction put 14.0 um2 of junction on x1 against 4.7 um2 drawn: Magic gives every device on a diffusion region a share of it, half the region or less, which does not add up to the region | regions of two strips, ten strips |
| groups in bit order, bridges over the b groups' gate rows only | x1 to tc3 against x2 to tc3 0.080 fF apart, since a bridge couples more to the row it crosses than a bar does | groups stacked so that both groups of a bit are crossed alike |
| bridge contact above the 0b strip 0.24 um from its gate row | x2 to tc0b 0.040 fF over x1 to tc0b | contact as far from the row as above a wide strip |
| trunks with nothing between them, 0.40u units | x1 to x2 0.94 fF, x1 5.56 fF | vdd and vss lines on the axis, 0.80 fF and 5.68 fF |
| first DRC of this drawing | Act.a at the jogs of the bars (0.1 um overlaps), Act.b between the bar below ta and the next bar and between a bar and a contact region, pSD.l (a 0.238 um2 hole in pSD above 0b, enclosed by the bar run up to the contact there), M1.b between the tb gate row and its node contact, M2.b between the top x contact and the hold device's Metal2 | 0.2 um overlaps, the bar below ta run to the top of ta, contact regions reaching down to the bars, tb's gate row 0.4 um below it and the top contact 0.4 um above it |
| trimstep at ff with 0.49u units in this drawing | the bench stopped with "a read driven to q = 1 gave q = 0": the larger step (0.99 mV at ss, 0 C) put the offset at code 12 beyond the 5 uA that drives the history read | 0.40u units (doc/notes/slice-trim-extracted.md) |

## Extracted figures

| Run | Figure | Schematic | Extracted |
|---|---|---|---|
| `signoff run signoff/slice.toml -j 2`, this drawing | slice_dl_split at ss / sf / fs / tt / ff | | 87.9 / 106.7 / 117.8 / 184.9 / 261.9 mV |
| `signoff run signoff/slice.toml -j 2`, strip drawing with 0.26u units | same | 205 / 164 mV (ss, sf) | 87.9 / 106.7 / 117.7 / 184.8 / 261.9 mV |
| same, on a build copy at 0906884 (previous drawing of sa) | same | | 86.5 / 104.8 / 115.7 / 181.8 / 257.6 mV |
| trimstep at ff, first drawing of sa in the schematic slice | step at 27 C | 2.45 mV | 1.37 mV |
| same | systematic offset at 27 C / 85 C | 0.10 / -0.08 mV | -1.6 / -2.9 mV |

The dl split falls because the drawn dl and dlb carry about 36 fF of wire each, with their
shields. The run of this drawing passed DRC (KLayout), LVS (netgen, circuits match) and the spec
row, with a slice of 3014 um2. Its split is within 0.1 mV of the strip drawing's, since the dl
and dlb wiring did not change. doc/notes/slice-trim-extracted.md has the trimstep figures of
every drawing and unit width.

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

The trim units are now sized on the extracted step (doc/notes/slice-trim-extracted.md), and
renfold.toml gives the slice its layout key, so the macro benches simulate the extraction.
