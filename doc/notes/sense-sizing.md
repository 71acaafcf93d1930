# Sense amplifier sizing

The sense amplifier (cells/sa.sp) is an NMOS-input StrongARM with a 4-bit trim of switched
diffusions on the pair's drains x1 and x2 and a half-step load that is switched in only in trim
mode. Its sense enable comes from saedrv (cells/saedrv.sp) through one sg13g2_inv_4 that drives the
four amplifiers and about 12 fF of wire, and its outputs drive dout (cells/dout.sp). The sizes
below are the ones in the tree.

| Device | Size | Reason |
|---|---|---|
| input pair | 16u/0.5u | 8 um2 for matching, L 0.5u for speed at the ss common mode |
| latch NMOS | 4u/0.52u | four times the first area at the same W/L, for the share at ff |
| latch PMOS | 1u/0.26u | reaches the input at 0.13 mV a mV or less |
| tail | 4u/0.13u | a 1u tail cuts the latch share at ff by a fifth and slows ss by a third |
| kickback capacitors | MIM 2.6 um by 2.6 um, about 10 fF | read at ss within its budget, no threshold to mismatch (doc/notes/slice-sense-kickback.md) |
| trim unit | 0.52u and 0.15u switched nodes | sized on the extracted slice (doc/notes/slice-trim-extracted.md); 0.26u gave about 3 mV at ff, 85 C on the schematic |
| half-step unit | one unit with its second switches held off | exactly half a step |

## Offset sensitivities

Each figure is the change of the input-referred offset (dl - dlb at sae where the decision
turns, mid code, read conditions, no mismatch) when the kit's per-instance `delvto` of one device
on the x1 side is raised by 1 mV. PSP 103 accepts `delvto` on the instance, so the testbench
alters `@n.xs.xsa.xln1.nsg13_lv_nmos[delvto]` and the like between runs. The runs are
`signoff sim benches/blocks/slice.toml sense_sensitivity --corner ss` and `--corner ff`
(tools/trim_bench.py --sensitivity, schematic) on the first sizing (latch NMOS 2u/0.26u). They
ran before the trim bench fired through saedrv, with sae from a kit buffer as a flat pulse, 4 ns
long at ss and 1.4 ns at ff, because a trial within a few microvolts of the crossing did not
decide within 1.4 ns at ss.

| Device | ss (1.08 V, 0 C) | ff (1.32 V, 85 C) | One sigma of the pair's difference | Share at ss | Share at ff |
|---|---|---|---|---|---|
| input pair (xin1) | +1.70 | +1.79 | 1.95 mV | 3.3 mV | 3.5 mV |
| latch NMOS (xln1), 2u/0.26u | +0.43 | +1.11 | 7.65 mV | 3.3 mV | 8.5 mV |
| latch PMOS (xlp1) | -0.03 | -0.13 | 6.10 mV | 0.2 mV | 0.8 mV |
| output reset (xrs1) | +0.004 | +0.019 | 12.2 mV | 0.05 mV | 0.2 mV |
| x-node reset (xrx1) | -0.003 | -0.001 | 12.2 mV | 0.04 mV | 0.01 mV |
| kickback device (xkc1) | +0.70 | +0.74 | 2.76 mV | 1.9 mV | 2.0 mV |
| tail (xtail) | -0.004 | -0.003 | single device | none | none |

The sigma column is the kit's delvto mismatch (3.9 mV um NMOS, 2.2 mV um PMOS over sqrt(W L))
times the square root of two. The shares add to about 5.0 mV one sigma at ss and 9.4 mV at ff,
against 6.1 mV and 12.2 mV from the 20 seeds of the first macro, which also carry the current
factor's mismatch. The pair reaches the input at 1.7 to 1.8 mV a mV and not at 1, which points to
the floating dl and dlb losing part of their differential once sae rises. Every figure referred
to dl at sae carries that ratio, the trim step too.

Note that the kickback devices' share is expected to escape the trim. In trim mode precharge
holds dl and dlb, so the charge that those devices return does not move the inputs and the search
does not see their mismatch, while reads do. The residuals of the 20 seeds at ss have 1.3 mV one
sigma (signed), so less than the 1.9 mV of this estimate stays after trim. The two parts were not
separated.

## Latch and tail

The latch NMOS carries most of the spread at ff. Exploratory runs of the amplifier alone (its
inputs on 60 fF through 20k from sources at the read common mode, sae through an inv_4, schematic,
a Python driver that is not kept in the tree) compared sizes at ss and ff. They refer less to the
input than the slice, because the inputs do not float, so only the ratios between rows are used.

| Latch NMOS | Its mV a mV at ff | Area | Share at ff | Decision at ss, 2 mV |
|---|---|---|---|---|
| 2u/0.26u | 0.79 | 0.52 um2 | 6.0 mV | 0.88 ns |
| 4u/0.52u | 1.08 | 2.08 um2 | 4.1 mV | 1.21 ns |
| 2u/1.04u | 1.37 | 2.08 um2 | 5.3 mV | 1.76 ns |
| 3u/1u | 1.35 | 3 um2 | 4.2 mV | 1.82 ns |
| 4u/0.52u with a 1u/0.13u tail | 0.88 | 2.08 um2 | 3.4 mV | 1.64 ns |

A longer latch device at the same area refers more of its threshold to the input, so the area
is added at the first W/L. The 4u/0.52u latch roughly halves the latch share at ff. A weak tail
lowers the pair's overdrive at ff and with it the latch share and the step, but it slows the
decision at ss by a third, and that time is spent from the access time, so the tail is kept.

## Trim step and systematic offset

The trimstep bench (`signoff sim signoff/renfold.toml trimstep --corner C`, schematic, no
mismatch) gives the step from the offsets at codes 4 and 12, and the systematic offset at the
centre of the code range (code 7.5), at 27 C and at the corner's temperature. With the 4u/0.52u
latch and the first 0.2u units it gave 1.61 mV at ff and 27 C, 2.07 mV at ff and 85 C, 0.55 mV
at ss and 27 C and 0.46 mV at ss and 0 C. The larger latch had lowered the step by about a
quarter, so node a of the unit was widened from 0.2u to 0.225u. The step at ff and 85 C is now
3.09 mV, under the 3.2 mV that the sense budget allows, and the range at ss is 7.5 steps, about
+/-5.3 mV. The steps at every corner are under Results.

## Sense enable

saedrv keeps the delay chain and san as they were for the word line and the write stretch, and
holds sae in a complex gate that sdone, fire and w1 set and that sae itself holds while sdone
stays high. sae therefore ends a few gate delays after the chain clears, after the word line,
instead of a few gate delays after it rose. A decided StrongARM draws no current, so the longer
sae costs only the kickback described in doc/notes/slice-sense-kickback.md, which is back within
a few millivolts before the next cycle. An earlier sae from the third pair was tried and taken
back (doc/notes/sae-timing.md).

The trim bench fires the amplifier through saedrv, with ctrl's window flop, its word-line stop
and its precharge and column-select gates, into the sae wire and the three other amplifiers. The
other amplifiers are the 41 fF a sense enable edge draws from one amplifier at ss
(benches/blocks/sense_saeload.sp, 43 fF at tt and 47 fF at ff), as capacitance, to keep a
sample's run short. A firing is read just before sae falls and counted when so and sob are still
within 0.3 V of each other.

## Capacitance against access time and energy

The 4u/0.52u latch adds about 1.6 um2 of gate to each of so and sob and twice the junction on
x1, x2, so and sob. The wider unit switches add under a femtofarad a node. The sae load is
unchanged, since neither the tail, the reset devices nor the kickback devices changed.

| Quantity | First sizing | This sizing | Limit or target | Run |
|---|---|---|---|---|
| access time at ss | 3.77 ns | 3.76 ns | at most 4.0 ns | `signoff sim signoff/renfold.toml read --corner ss -j 1`, schematic |
| access time at tt | 2.27 ns | 2.28 ns | | `signoff sim signoff/renfold.toml read --corner tt -j 1`, schematic |
| split on the bitline at sae, ss | | 261 mV | at least 50 mV | read at ss, as above |
| split on dl at sae, ss | | 198 mV | | read at ss, as above |
| one amplifier a firing, with its share of the sae driver, tt | 0.272 pJ | 0.308 pJ | | amplifier alone, 50 mV input, exploratory run, schematic |
| four amplifiers and sae, tt | 0.79 pJ | about 0.90 pJ (estimate) | 0.55 pJ | first sizing: the by-block read energy testbench (benches/blocks/energy_read.sp, tt, schematic), 0.42 pJ in the amplifiers and 0.37 pJ in sae; this sizing scaled by the ratio above |

The access time at ss did not move, because a read decides on 200 mV at dl and the larger latch
costs little at that input. The read energy of the whole macro in the same runs was 3.92 pJ at
tt and 2.84 pJ at ss, with the changes to ctrl, the clamp and the write driver that were in the
tree at the time, so those two figures do not isolate the amplifier. The amplifiers' share is
above its 0.55 pJ target before and after this sizing. A 1u/2u kickback device would save
about 0.016 pJ an amplifier a firing (amplifier alone, exploratory run) and halve the untrimmed share of the
kickback devices, and has not been checked for its read time at ss.

## Results

The trimstep runs are `signoff sim signoff/renfold.toml trimstep --corner C --out
build/sense/step_C`, schematic, no mismatch, with this sizing.

| Corner | Step at 27 C | Step at corner | Systematic at 27 C | Systematic at corner | vcl at sae | sae high |
|---|---|---|---|---|---|---|
| ff (1.32 V, 85 C) | 2.46 mV | 3.09 mV | +7.3 mV | +9.6 mV | 0.910 V | 1.02 ns |
| tt (1.20 V, 27 C) | 1.67 mV | 1.67 mV | +4.2 mV | +4.2 mV | 0.696 V | 1.46 ns |
| sf (1.08 V, 0 C) | 1.17 mV | 1.35 mV | +3.1 mV | +3.4 mV | 0.609 V | 1.78 ns |
| ss (1.08 V, 0 C) | 0.81 mV | 0.71 mV | +1.4 mV | +0.9 mV | 0.515 V | 2.28 ns |
| fs (1.08 V, 85 C) | not run | | | | | |

The systematic offset is two to three steps at every corner but ss, so it uses part of the range
on one side. At ff, tt and sf it changes roughly with the step between 27 C and the corner's
temperature, so a code chosen at 27 C still removes most of it.

The trim runs are `signoff sim signoff/renfold.toml trim --corner C --samples 20 -j N --out
build/sense/trim_C`, schematic, seeds 1 to 20, codes searched at 27 C in trim mode and
residuals measured in reads at the corner's temperature after a firing to q = 1 and to q = 0.

| Corner | Offset before trim (mid code) | Its sigma | Residual, worst of 20 | Seeds over 4 mV | Codes at an end | Firings undecided at sae fall |
|---|---|---|---|---|---|---|
| ss | -6.8 to +9.5 mV | 4.2 mV | 3.45 mV | 0 | 2 at code 0, 1 at code 15 | 1 of 420 |
| ff | -5.1 to +30.2 mV | 8.4 mV | 7.92 mV | 5 of 19 | 1 at code 0 | 4 of about 550, all read trials |

At ff seed 2 stopped: its residual search after q = 0 found no crossing within +-5 uA of injection
("the bracket does not hold the crossing"). At ff the residuals after a q of 1 and after a q of 0
differ by up to about 3 mV, against 1.7 mV in the first macro, and the worse one sets the figure;
the cause is not yet found. The trim-mode firings at ff were at least 0.96 V apart when sae fell.
At ss the seed with +9.5 mV before trim is beyond the range of 7.5 steps and ends on code 0
with 3.45 mV, the worst of the twenty. The one undecided firing at ss was a read trial of the
offset search with 0.27 uA into bl0, within a fraction of a millivolt of its crossing, which
still stood 0.27 V apart when sae fell and was read by its sign. The 100 measured trim-mode
firings at ss were at least 0.97 V apart when sae fell.

The trim-mode macro deck (`signoff sim benches/blocks/macro_trim.toml macro_trim --corner ss`,
schematic, no mismatch) fires all four amplifiers in seven trim cycles at codes 8, 2, 13, 5, 6,
7 and 9. q follows every firing (q_not_following = 0), it turns between codes 6 and 7, every
firing stood at least 1.09 V apart when sae fell (smallest_split_v), and sae stayed high for at
least 2.49 ns (sae_high_ns). Its waveforms show dl and dlb back at their level before each cycle
starts.

## Sign-off run

The `.ci/run` of the commit "Unresolved-firing counts, bitcell margins under mismatch, wake
benches from a settled standby" (schematic, seeds 1 to 20 at each corner) ran the trim bench at
all five corners with the sizing above.

| Corner | Offset before trim (mid code) | Residual, worst of those that ran | Seeds over 4 mV | Samples without a value |
|---|---|---|---|---|
| tt | -6.7 to +18.8 mV | 4.73 mV | 1 | 0 |
| ss | -6.5 to +10.2 mV | 3.59 mV | 0 | 0 |
| ff | -5.1 to +30.2 mV | 7.92 mV | 5 | 1 (seed 2, no crossing in its bracket) |
| sf | -6.1 to +15.0 mV | 5.58 mV | 1 | 0 |
| fs | -2.0 to +12.2 mV | 5.22 mV | 2 | 2 (seeds 7 and 19, timestep too small) |

The trimstep bench in the same run gave 2.48 mV at ff and 27 C and 3.07 mV at ff and 85 C.

## Kickback capacitors, dout and the dl precharge

Three faults outside the amplifier's sizing set most of the residual at ff in the run above. dout
loaded so and sob according to the last q (doc/notes/dout-history-offset.md), the 2u/2u kickback
devices carried offset that trim mode could not see (doc/notes/slice-sense-kickback.md), and the
dl precharge came back while a read near its crossing was still deciding
(doc/notes/dl-precharge-decision.md). With all three mended the step fell by about a third at
every corner, so the trim units went from 0.225u to 0.26u to keep the range.

The `.ci/run` of the commit "Sense path: MIM kickback capacitors, dout latch two gates from the
sense nodes, dl precharge held off in reads until sae falls, sae from the third delay pair, 1 pF
vcl capacitor, trim bench operating point from .ic" (schematic, seeds 1 to 20 at each corner):

| Corner | Offset before trim (mid code) | Residual, worst of 20 | Seeds over 4 mV | Codes at an end | q = 1 and q = 0 apart, at most | Undecided firings |
|---|---|---|---|---|---|---|
| tt | -3.5 to +6.8 mV | 1.65 mV | 0 | 0 | 0.14 mV | 0 |
| ss | -2.9 to +5.2 mV | 2.20 mV | 0 | 0 | 0.12 mV | 1 |
| ff | -5.9 to +7.6 mV | 2.02 mV | 0 | 0 | 0.27 mV | 4 |
| sf | -2.7 to +6.0 mV | 3.94 mV | 0 | 0 | 0.10 mV | 0 |
| fs | -3.7 to +6.5 mV | 3.05 mV | 0 | 0 | 0.13 mV | 3 |

All 100 samples gave a value. The undecided firings are read trials of the offset searches
within a fraction of a millivolt of their crossing. The trimstep bench in the same run gave
2.15 mV at ff and 27 C and 2.73 mV at ff and 85 C, with a systematic offset under 0.1 mV.

The worst seed, sf seed 8, reads -0.14 mV at mid code but was trimmed to code 4, so trim mode
and reads disagree by about four of its steps. Trim mode holds dl with the dl precharge through
the firing, so the mismatch of those devices and of the kickback capacitors enters the two
modes differently. This was not yet separated, and it leaves sf with 0.06 mV of margin.

## Open items

- sf seed 8 ends at 3.94 mV, because trim mode and reads differ for it by about four steps (see
  above).
- The amplifiers' share of the read energy is above its target.
- sae fires on about 254 mV of bitline split at ss. An earlier sae failed the wake together with
  the held dl precharge (doc/notes/sae-timing.md), and dl lags the bitline through the 1u/1.2u
  mux, so with the earlier sae dl carried only 31 mV to 39 mV at sae at ff and sf.
