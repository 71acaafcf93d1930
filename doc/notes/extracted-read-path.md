# Read path with the extracted slice

signoff/renfold.toml gives the slice its `layout` key, so every macro bench simulates the
extraction of the drawn slice (capacitance only) with the schematic of every other block. This
note records what the extraction did to the read at ss, 1.08 V, 0 C, and the two changes that
brought the access time back under its limit.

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

The word line still rises after pc has fallen and after the row address has settled: in the
short deck at ss, wlon rose 0.78 ns after clk, the word line 1.46 ns after it, and pc fell at
0.93 ns. The deck alternates rows 15 and 0, so all four row bits change between accesses, and no
other word line rose above 2 mV. This was looked at at ss only. sae is timed from wlon through the
same delay pairs, so the split at sae does not move.

The trim bench loads the window's pc, cs0 and sae with three more slices; those loads now include
the drawn wire of each slice (31 fF, 9.5 fF and 36 fF, tools/trim_bench.py).

## Result

The same short deck with the changes, cycle 9 at ss: sae at 2.38 ns, q at 3.81 ns, so and sob
0.8 of the supply apart at 4.35 ns and sae falling at 4.50 ns. sae now rises in about 0.3 ns.

`signoff sim signoff/renfold.toml read --corner C -j 1` on the extraction with the changes:

| Corner | Access | Bitline split | Unresolved firings | Read energy |
|---|---|---|---|---|
| ss | 3.91 ns | 194 mV | 0 | 2.85 pJ |
| sf | 2.85 ns | 218 mV | 0 | 2.98 pJ |
| fs | 2.73 ns | 259 mV | 0 | 3.11 pJ |
| tt | 2.14 ns | 288 mV | 0 | 3.85 pJ |
| ff | 1.53 ns | 403 mV | 0 | 5.05 pJ |

The limit of access_time (4.0 ns) holds at ss with 0.09 ns, where the design review asked for
3.5 ns on the extraction. What is left is the amplifier itself: at the common mode of a read after
a write it needs about 1.4 ns from sae to q at ss, against 1.1 ns on the schematic slice, and
it resolves fully only 0.15 ns before sae falls. Ways on from here, none of them run: less wire
on dl and dlb in the slice (36 fF a side), larger kickback capacitors, which lift the common mode
at sae, and a later end of sae at ss.

The read energy at tt rose from 3.13 pJ on the schematic slice to 3.85 pJ; read_energy stays
pending (doc/notes/read-energy.md).
