# Offset that followed the last q

## What failed

At ff the residual offsets of the 20 seeds depended on the q that the firing before had left:
the offset after a q of 1 was about 3.2 mV above the offset after a q of 0 in every seed, and
the systematic offset at the centre of the code range was +7.3 mV at 27 C and +9.6 mV at 85 C,
three steps. Both took range and margin that the trim could not give back, and five of 19 seeds
ended over 4 mV (sign-off run of the commit "Unresolved-firing counts, bitcell margins under
mismatch, wake benches from a settled standby", schematic).

## Cause

A testbench that repeats the trim bench's offset search after a q of 1 and after a q of 0 (ff,
85 C, code 8, no mismatch, schematic) gave 11.03 mV and 7.39 mV. At the injection current of the
first crossing, dl - dlb at sae differed by only 0.08 mV between the two runs, yet the amplifier
decided the other way. The waveforms showed why: near the crossing so and sob fall together and
sit near 0.45 V for several hundred picoseconds before the latch resolves. There the kit
inverters that dout puts on so and sob are in their high-gain region, and their Miller
capacitance depends on what their outputs drive. The reset inverter drove both the NOR latch and
the q driver, so it loaded so more than the set inverter loaded sob (the systematic offset), and
how much depended on whether q was about to change (the history). With dout replaced by two bare
inverters the same search gave 1.34 mV after either q.

The same metastable stretch also let q dip to 0.47 V in a firing that then kept q at 1.

## Fix

dout (cells/dout.sp) buffers both sides alike with one more inverter and latches on a NAND pair,
with a dummy NAND that gives the reset side the load that the q driver gives the set side. The
latch's state is then two gates from so and sob, and the loads on the two sides are the same.

| Variant of dout (ff, 85 C, code 8, no mismatch, schematic) | After q = 1 | After q = 0 |
|---|---|---|
| inverters and NOR latch, the reset side also driving q (before) | 11.03 mV | 7.39 mV |
| two inverters and nothing else (diagnostic only) | 1.34 mV | 1.34 mV |
| inverters with a weak PMOS (0.3u/0.5u), the latch as before | 1.83 mV | 1.75 mV |
| two inverters a side, NAND latch, dummy NAND (final), with the MIM kickback capacitors | 0.83 mV | 1.15 mV |

The skewed inverters stay out of their gain region at 0.45 V, but they added 0.76 ns to the access
time at ss (4.57 ns, read bench, schematic), so they were not taken. The final dout read at ss in
3.79 ns with the MIM kickback capacitors (`signoff sim` of the read bench at ss on copies of the
cells, schematic).

## Shorter path for a read of 0

A read of 1 reaches q in three gates (sob, set, setn, q) and a read of 0 in four (so, reset,
resetn, qn, q), and q falls about 0.16 ns after it rises in the same cycle at ss. Every stage of
dout inverts and so and sob only fall, so a falling q can only be the output of an even stage: a
gate on reset (the second) or on qn (the fourth). A gate on reset puts q's own state on a node one
inverter from so, which is where the history offset above came from.

The attempt, run on the tree with the extracted slice: q from an a21oi_2 (A1 setn, A2 qn, B1
reset) with a mirrored a21oi_2 on set, resetn and qt, its output open.

| Figure | nand2_2 on setn and qn (tree) | a21oi_2 with B1 on reset |
|---|---|---|
| trim bench, ff seed 1: offset after a q of 1 / after a q of 0 | +2.147 / +2.164 mV | +2.761 / +1.529 mV |
| read bench at ss: access time | 3.92 ns | 3.98 ns |

The trim bench runs are `signoff sim signoff/renfold.toml trim --corner ff --samples 2 -j 1` and
the a21oi read run is `signoff sim signoff/renfold.toml read --corner ss -j 1`, all extracted;
the tree's access time is from the clean-clone `.ci/run` in the README. In the trim bench q
has no load, and while a firing near its crossing holds reset near the inverter threshold, q sags
only when it was high, so the Miller charge of the a21oi's B1 input onto reset follows the last q
(1.23 mV between the two histories, against 0.02 mV). The read of 1 also became slower: the
a21oi pulls q up through two PMOS in series, and that cost more than the two gates saved on the
read of 0. The tree keeps the nand2_2 driver, so the read of 0 stays one gate longer than the
read of 1.
