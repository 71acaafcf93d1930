# Read path with the extracted slice

signoff/renfold.toml gives the slice its `layout` key, so every macro bench simulates the
extraction of the drawn slice (capacitance only) with the schematic of every other block. This
note records what the extraction did to the read at ss, 1.08 V, 0 C, and the two changes that
brought the access time back under its limit. Its figures are for the drawing of `sa` with one
strip a trim unit and for sae from the sixth delay pair. saedrv now takes sae from the fourth
pair and holds it through two delay gates, and `sa` has one strip a trim group; the read with
both is in doc/notes/wake-dl-residue.md.

## What the extraction added

From the extracted slice in the read bench's run folder, all capacitors that name a net added:

| Net | Wire of one drawn slice | Largest parts |
|---|---|---|
| sae | 36 fF | 12.7 fF to stby, 8.7 fF to trim, 5.6 fF to vss |
| dl, dlb | 36 fF each | 20.4 fF to vss, 10.7 fF between them |
| pc | 31 fF | 11.1 fF to vss, 6.9 fF to trim, 5.4 fF to vdda |
| cs0 | 9.5 fF | 5.5 fF to cs1 |
| so, sob | 10.9 / 11.7 fF | 5.7 / 5.3 fF to vss |

The sae, trim and stby links run side by side down the slice, 0.6 um apart. Four slices put
about 144 fF of wire on sae, which the schematic did not have, against the 176 fF of amplifier
gates and estimated wire that the sae driver was sized for.

## First run

`signoff sim signoff/renfold.toml read --corner ss -j 1` with the extraction and the ctrl and
saedrv of the commit before this change gave 4.52 ns of access (limit 4.0 ns), 208 mV of bitline
split and 133 mV on dl. A short deck of the same netlist, ten cycles with the word lines, pc, sae,
dl, so and q written out, showed where the time went in the read after the two writes (cycle 9):

| Edge after clk | Schematic slice | Extracted slice |
|---|---|---|
| pc falls | 0.87 ns | 0.92 ns |
| word line rises | 1.73 ns | 1.73 ns |
| sae rises (half supply) | 2.64 ns | 2.78 ns |
| q falls | 3.72 ns | 4.40 ns |
| so and sob 0.8 of the supply apart | 3.86 ns | 4.98 ns |
| sae falls | 4.96 ns | 5.07 ns |
| dl / dlb at sae | 0.392 / 0.582 V | 0.365 / 0.493 V |

sae rose in about 0.6 ns on the extraction against 0.25 ns on the schematic, so the tail turned
on slowly while the inputs sat about 0.43 V in common mode, near the pair's threshold at ss, and
the amplifier took 2.2 ns to resolve. The firing resolved only 0.09 ns before sae fell.

## Changes

| Device | Before | Now | Reason |
|---|---|---|---|
| xsae in saedrv | inv_4 | inv_8 | about 320 fF of sae with the drawn slices |
| xhnd, xhnf, xhnw in saedrv | 1.2u | 2.4u | the inv_8 input; the set stack has three devices in series |
| xhpd in saedrv | 1u | 2u | clears the larger sen node as fast as before |
| xwlon in window | dlygate4sd3_1 | dlygate4sd1_1 | the word line rose 0.9 ns after pc fell at ss; it now rises 0.55 ns after |
| xsdd, xhnq, xhpq in saedrv | none | dlygate4sd3_1 on sdone, hold and pull-up through sdd | sae held about 0.6 ns past the chain's clear at ss (next sections) |
| xfp6, xfn6 in saedrv | 0.6u / 0.3u | 0.9u / 0.45u | the added gates on sdone |

The word line still rises after pc has fallen and after the row address has settled: in the
short deck at ss, wlon rose 0.78 ns after clk, the word line 1.46 ns after it, and pc fell at
0.93 ns. The deck alternates rows 15 and 0, so all four row bits change between accesses, and no
other word line rose above 2 mV. This was looked at at ss only. sae is timed from wlon through the
same delay pairs, so the split at sae does not move.

The trim bench loads the window's pc, cs0 and sae with three more slices; those loads now include
the drawn wire of each slice (31 fF, 9.5 fF and 36 fF), which tools/trim_bench.py now sums from
the slice's extraction in each run.

## Result

The same short deck with the changes, cycle 9 at ss: sae at 2.38 ns, q at 3.81 ns, so and sob
0.8 of the supply apart at 4.35 ns and sae falling at 4.50 ns. sae now rises in about 0.3 ns.

`signoff sim signoff/renfold.toml read --corner C -j 1` on the extraction with these two changes
and the 0.52u trim units, before the sae hold of the next section:

| Corner | Access | Bitline split | Unresolved firings | Read energy |
|---|---|---|---|---|
| ss | 3.91 ns | 194 mV | 0 | 2.85 pJ |
| sf | 2.85 ns | 218 mV | 0 | 2.98 pJ |
| fs | 2.73 ns | 259 mV | 0 | 3.11 pJ |
| tt | 2.14 ns | 288 mV | 0 | 3.85 pJ |
| ff | 1.53 ns | 403 mV | 0 | 5.05 pJ |

At ss the amplifier resolved fully only 0.15 ns before sae fell; the next section holds sae
longer.

The read energy at tt rose from 3.13 pJ on the schematic slice to 3.85 pJ; read_energy stays
pending (doc/notes/read-energy.md).

## sae held one delay gate longer

The earlier word line also brought the end of sae 0.3 ns earlier, since sae was held until the
delay chain cleared after wlon fell. `signoff sim signoff/renfold.toml march --corner ss -j 1` on
the extraction with the changes above read 0 bit errors but counted 8 unresolved firings (limit
0): in cycles 20 and 89 every bit had so and sob 0.79 V to 0.85 V apart when sae fell, against
the 0.864 V that the count asks for.

saedrv now holds sae through a second path, sdd (sdone through a delay gate) in series with sae,
and pulls sen up only when sdone and sdd are both low, so sae falls one delay gate after the
chain clears. The set path through sdone, fire and w1 is unchanged. The delay gate and the hold
and pull-up gates loaded sdone and put sae 0.03 ns later in the short deck, so sdone's restoring
inverter went from 0.6u/0.3u to 0.9u/0.45u. The short deck at ss, cycle 9, with a
dlygate4sd1_1 as the delay gate: sae at 2.37 ns, q at 3.80 ns, so and sob 0.8 of the supply
apart at 4.35 ns and sae falling at 4.81 ns.

The march at ss with that gate (`signoff sim`, 0.52u trim units, before the larger sdone
inverter) still counted one unresolved firing, cycle 20 bit 1 at 0.863 V. A short deck of the
march's first 21 cycles on the tree with the 0.49u units and the larger inverter gave 0.860 V and
0.867 V on bits 1 and 3 of cycle 20 with the dlygate4sd1_1, and 0.920 V and 0.926 V with a
dlygate4sd3_1, which the tree takes: sae then stays above 0.9 of the supply for 2.50 ns in that
cycle. The waveform of bit 1 shows sob back near 0.95 V early and so falling slowly through the
input device, whose gate sits near its threshold on the low dl of a read after a write.

With the hold through a dlygate4sd1_1, the 0.49u trim units (doc/notes/slice-trim-extracted.md)
and the larger sdone inverter, `signoff sim signoff/renfold.toml read --corner ss -j 1` gave
3.93 ns of access, 195 mV of bitline split, 0 unresolved firings and 2.88 pJ; the longer hold
changes only the end of sae; the clean-clone run of the tree with it gave 3.92 ns at ss (README). The limit of access_time (4.0 ns)
holds at ss with 0.07 ns, where the design review asked for 3.5 ns on the extraction. What is
left is the amplifier itself: at the common mode of a read after a write it needs about 1.4 ns
from sae to q at ss, against 1.1 ns on the schematic slice, and a read of 0 reaches q two gates
after the reset side of dout where a read of 1 takes one (q falls 0.16 ns after q rises in the
same cycle). Ways on from here, none of them run: less wire on dl and dlb in the slice (36 fF a
side), larger kickback capacitors, which lift the common mode at sae, and a q driver that the
reset side reaches in one gate without loading it by q's state (doc/notes/dout-history-offset.md).

## Wake and burst decks on the extraction

The wake and burst decks start the slices by `.ic` on inner nets. signoff maps a probe's
schematic name onto the flattened extraction but leaves `.ic` lines as written, and the first
wake runs on the extraction were voided by "IC on non-existent node" for xclamp.stbyb and the
vcl MIM's internal node xdc.1. tools/make_benches.py now writes the extraction's names,
xclamp_stbyb and the MIM's extracted device name with its internal node, x48.1 in that drawing
and x38.1 since the compact trim array (doc/notes/slice-layout.md). `.ci/run` compares the name
in the decks with the extraction (`python3 tools/make_benches.py --check-extraction`). A short deck
of wake_ss (first 60 ns, ss) showed the start: vcl 0.634 V at the start and 0.623 V at 40 ns
against the 0.631 V it is set to, sl0 dipping to 0.53 V at 5 ns and back at 0.62 V by 40 ns, and
the wake then pulling vcl to 0.540 V by 59 ns. `signoff sim` on the extraction: wake_ss and
wake_sf 0 errors; burst at ss 0 errors, 0 unresolved firings and a vcl rise of 59.0 mV (limit
60 mV, 51.4 mV on the schematic slice before these changes).
