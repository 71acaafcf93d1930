# Trim step of the extracted slice

The trim units of `sa` are sized on the extracted slice. The drawn x1 and x2 carried about 9 fF
of wire each and 1.3 fF between them, which the schematic does not have, and with the first unit
width (0.26u node a, 0.15u node b) the extracted step at ss was about a third of the schematic's.
Node a went to 0.52u and then 0.49u on that drawing. The present drawing of `sa`, with one strip
a trim group, carries 5.7 fF on each of x1 and x2 and 0.80 fF between them
(doc/notes/slice-layout.md), and node a is 0.40u there. Node b stays at the minimum 0.15u. The
schematic in cells/sa.sp has the same widths. signoff/renfold.toml gives the slice its `layout`
key, so every macro bench, trimstep and trim among them, simulates the extraction.

## How the figures were run

The sizing trials below ran before the `layout` key went into signoff/renfold.toml, on a scratch
copy of it (signoff/explore.toml, not committed) with these two additions. Kind models takes
`mag_path` under `[library]` only and refuses it on the cell.

```toml
[library]
mag_path = ["build/layout"]

[[cell]]
name = "slice"
layout = "build/layout/{cell}.mag"
```

Then `make layout` and one bench at one corner, for example `signoff sim signoff/explore.toml
trimstep --corner ss -j 1`. signoff extracts the slice (capacitance only), matches it against the
schematic and simulates the extraction for the slice, with the schematic for every other cell.
The schematic figures come from the same command with `--schematic`. Drawings other than the
one in the tree were run from build copies of layout/ with their own copy of explore.toml. The
same commands on signoff/renfold.toml now simulate the extraction.

The trimstep bench gives the step from the offsets at codes 4 and 12, the systematic offset at
code 7.5 and the half-step load of trim mode at mid code, each at 27 C and at the corner's
temperature, without mismatch. The trim bench gives one mismatch sample (seeds 1 to 20 with
`--samples 20`).

## Figures with the 0.26u units

| Corner | Step at 27 C | Step at corner | Systematic at 27 C | Systematic at corner | Half step at 27 C | Half step at corner |
|---|---|---|---|---|---|---|
| ss, schematic | 0.80 mV | 0.71 mV | +0.22 mV | +0.09 mV | 0.30 mV | 0.33 mV |
| ss, extracted | 0.29 mV | 0.24 mV | -1.70 mV | -1.57 mV | 0.15 mV | 0.09 mV |
| ff, extracted | 0.82 mV | 0.90 mV | -3.55 mV | -3.84 mV | 0.25 mV | 0.36 mV |
| tt, extracted | 0.53 mV | 0.53 mV | -2.63 mV | -2.63 mV | 0.27 mV | 0.27 mV |
| sf, extracted | 0.38 mV | 0.33 mV | -2.05 mV | -1.95 mV | 0.18 mV | 0.16 mV |
| fs, extracted | 0.38 mV | 0.48 mV | -1.97 mV | -2.30 mV | 0.19 mV | 0.25 mV |

The extracted runs are `signoff sim signoff/explore.toml trimstep --corner C -j 1` on the drawing
of commit 6f1f04d, and the schematic run is the same command on signoff/renfold.toml. The
schematic was run at ss only. The last recorded schematic figure at ff is 2.15 mV at 27 C and
2.73 mV at 85 C (doc/notes/sense-sizing.md), from an earlier tree.

`signoff sim signoff/explore.toml trim --corner ss --samples 20 -j 2` (extracted, 0.26u units)
gave these offsets at ss.

| Figure | Extracted | Schematic |
|---|---|---|
| offset before trim, mid code | -5.08 to +2.12 mV | -2.9 to +5.2 mV |
| largest magnitude | 5.08 mV (seed 5) | 5.2 mV |
| residual, worst of 20 | 3.58 mV (seed 5) | 2.20 mV |
| codes at an end | 11 (10 at code 15, 1 at code 0) | 0 |
| calibration error, worst of 20 | 0.22 mV | |

The schematic column is the `.ci/run` recorded in doc/notes/sense-sizing.md (the MIM kickback
commit) and was not rerun here. With a step of 0.24 mV the range at ss was +-1.8 mV, so more than
half of the seeds ended on code 15 and seed 5 kept 3.58 mV after trim.

## Sizing

Two limits set the width of node a. At ss, 7.5 steps at 0 C must cover the largest offset
before trim of the 20 seeds (5.08 mV) with 20% to spare, so the step at ss and 0 C must be at
least 0.81 mV. At ff, the step at 85 C must stay under the 3.2 mV of trim_step_ff, and half a step
at 85 C plus the drift of the systematic offset from 27 C to 85 C must stay under 3 mV. The ratio
of the step at ff, 85 C to the step at ss, 0 C is 3.7 to 3.9 in the extraction, so the two
limits meet near 0.81 mV at ss.

| Node a | Step at ss, 27 C / 0 C | Step at ff, 27 C / 85 C | Half step plus drift at ff | Run |
|---|---|---|---|---|
| 0.26u | 0.29 / 0.24 mV | 0.82 / 0.90 mV | 0.75 mV | drawing of 6f1f04d |
| 0.44u, L drawn as 0.16u | 1.12 / 0.97 mV | | | build copy |
| 0.50u, L drawn as 0.16u | 1.30 / 1.14 mV | failed, see below | | build copy |
| 0.41u, L drawn as 0.16u | 1.01 / 0.88 mV | failed, see below | | build copy |
| 0.49u | 0.86 / 0.75 mV | 2.58 / 2.87 mV | 1.86 mV | build copy |
| 0.52u | 0.94 / 0.79 mV | 2.80 / 3.12 mV | 1.96 mV | this drawing |

Every row is extracted and from `signoff sim` of trimstep at ss and ff on the drawing named. The
0.49u drawing left only 10% to spare at ss, so the width went to 0.52u.

The two limits cannot both be met with a margin. With 0.52u the range at ss and 0 C is +-5.96 mV,
17% over the 5.08 mV of seed 5, and the 20% asks for a step of 0.813 mV there, 0.019 mV (2.4%)
more. The step at ff, 85 C is 3.12 mV, and at the ratio of 3.93 that this drawing shows, a step
of 0.813 mV at ss would put it at 3.20 mV, on the limit of trim_step_ff. The width is therefore
kept at 0.52u, which meets trim_step_ff with 0.08 mV to spare and leaves the ss range 3% short of
its aim. Half a step at ff, 85 C plus the drift of the systematic offset from 27 C is 1.96 mV,
under its 3 mV.

## Figures with the 0.52u units

| Corner | Step at 27 C | Step at corner | Systematic at 27 C | Systematic at corner | Half step at 27 C | Half step at corner |
|---|---|---|---|---|---|---|
| ss | 0.94 mV | 0.79 mV | -1.52 mV | -1.43 mV | 0.49 mV | 0.46 mV |
| ff | 2.80 mV | 3.12 mV | -3.47 mV | -3.86 mV | 1.42 mV | 1.62 mV |
| tt | 1.85 mV | 1.85 mV | -2.51 mV | -2.51 mV | 0.96 mV | 0.96 mV |
| sf | 1.34 mV | 1.20 mV | -1.92 mV | -1.81 mV | 0.66 mV | 0.65 mV |
| fs | 1.35 mV | 1.67 mV | -1.93 mV | -2.15 mV | 0.70 mV | 0.92 mV |

All are extracted, from `signoff sim signoff/explore.toml trimstep --corner C -j 1` on this
drawing (ss, tt and ff on a build copy that is identical to it). The runs of the 0.49u and 0.52u
drawings used the widened step searches described under Attempts, at the resolution of the
earlier ones.

## Drawing

Each unit is still one PMOS strip across the axis. Node b strips keep the 0.52 um pitch, and a
0.52u node a strip is placed at a pitch of 0.78 um with its group's gate contacts moved out by
the same 0.13 um, so every clearance is that of the 0.26u strip. The kit's generator draws a strip
of 0.3 um or more with its gates 0.03 um nearer the axis and its outer contacts at 0.51 um, and
the gate lines and end vias of a wide group follow it. The trimb row of the first group (ta) is
placed 0.03 um further from its strip only, so that x2 sees it as x1 sees the trimb row of the
last group (tb), whose strip is 0.15u. `sa` is now 19.24 um x 64.83 um and `slice` 30.0 um x
109.78 um.

| Coupling (build/extracted/slice.spice) | Mirror | 0.26u | 0.52u |
|---|---|---|---|
| x1 / x2 wire load | | 8.96 / 8.98 fF | 9.80 / 9.81 fF |
| x1 to x2 | | 1.30 fF | 1.43 fF |
| x1 to trimb | x2 to trimb | 0.112 / 0.074 fF | 0.112 / 0.079 fF |
| x1 to tc2 | x2 to tc2 | 0.170 / 0.151 fF | 0.165 / 0.129 fF |
| x1 to tc2b | x2 to tc2b | 0.151 / 0.168 fF | 0.129 / 0.163 fF |
| x1 to vdd | x2 to vdd | 1.694 / 1.749 fF | 1.922 / 1.973 fF |
| inp to sob | inn to so | 0.371 / 0.331 fF | 0.371 / 0.331 fF |

Every coupling of inp, inn, x1 and x2 to a switching net matches its mirror within 0.04 fF.
The largest difference to a supply is x1 to vdd against x2 to vdd, 0.051 fF, where the 0.26u
drawing had 0.055 fF. The dl and dlb couplings come from the slice's own wiring and did not change.

## Checks

`signoff run signoff/slice.toml -j 1` on this drawing passed DRC (KLayout, 201 s), LVS (netgen,
circuits match uniquely) and the spec rows. slice_dl_split at tt / ss / ff / sf / fs was 184.8 /
87.8 / 261.8 / 106.6 / 117.7 mV (extracted, at least 50 mV), against 184.8 / 87.9 / 261.9 / 106.7
/ 117.7 mV with the 0.26u units. The slice is 3293.4 um2.

## Attempts

| Attempt | Result | Cause and fix |
|---|---|---|
| gate lines and end vias of the wide strips at the 0.26u positions | the 0.41u, 0.44u and 0.50u build copies extracted with L = 0.16u on node a, so their steps are high | the generator moves the gates of a strip of 0.3 um or more, and the gate line overlapped the gate; gate and contact positions now follow the strip width |
| trimstep at ff with 0.41u and 0.50u nodes | "the bracket does not hold the crossing" at 85 C | 5 uA of injection reaches only about 10.6 mV at ff, 85 C, and code 4 sits 3.5 steps below the centre, past it once the step nears 3 mV; the searches at codes 4 and 12 in tools/trim_bench.py now run on +-10 uA with one iteration more, which keeps their resolution |
| ta gate row moved out with its strip | x1 to trimb against x2 to trimb 0.112 / 0.053 fF | the row is brought 0.1 um nearer its strip, as near as the contacts allow |
| x buses extended down to the ta gate row | x2 to trimb 0.054 fF, no gain | taken back |

## With the stronger sae driver

The extraction in the macro put about 36 fF of wire a slice on sae, and saedrv now drives it with
an inv_8 (doc/notes/extracted-read-path.md). The faster sae edge raised the step at both ends.
`signoff sim signoff/renfold.toml trimstep --corner C -j 1` on the extraction with that driver and
the 0.52u units:

| Corner | Step at 27 C | Step at corner | Systematic at 27 C | Systematic at corner | Half step at 27 C | Half step at corner |
|---|---|---|---|---|---|---|
| ss | 0.96 mV | 0.84 mV | -1.70 mV | -1.55 mV | 0.52 mV | 0.43 mV |
| ff | 2.90 mV | 3.28 mV | -4.23 mV | -4.90 mV | 1.42 mV | 1.66 mV |
| tt | 1.91 mV | 1.91 mV | -2.92 mV | -2.92 mV | 1.02 mV | 1.02 mV |
| sf | 1.38 mV | 1.25 mV | -2.21 mV | -2.04 mV | 0.70 mV | 0.64 mV |
| fs | 1.38 mV | 1.74 mV | -2.17 mV | -2.61 mV | 0.74 mV | 0.96 mV |

At ff the step at 85 C rose to 3.28 mV, over the 3.2 mV of trim_step_ff, and its half step of
1.66 mV is the load that trim mode adds. `signoff sim signoff/renfold.toml trim --corner ff
--samples 20 -j 4` gave calibration errors of 1.50 to 2.02 mV (sample 2 over the 2.0 mV of
trim_calibration) and residuals up to 2.94 mV. At sf the same command gave residuals up to
1.64 mV and calibration errors up to 0.83 mV, at ss (3 samples) up to 0.45 mV and 0.49 mV.

## 0.49u units

Node a went to 0.49u, drawn at a pitch of 0.75 um by the same rules. `signoff run
signoff/slice.toml -j 2` passed (DRC, LVS, extraction, slice_dl_split; 3279 um2).
trimstep on the extraction, with the driver as above:

| Corner | Step at 27 C | Step at corner | Systematic at 27 C | Systematic at corner | Half step at 27 C | Half step at corner |
|---|---|---|---|---|---|---|
| ss | 0.88 mV | 0.77 mV | -1.75 mV | -1.56 mV | 0.48 mV | 0.40 mV |
| ff | 2.66 mV | 3.03 mV | -4.25 mV | -4.80 mV | 1.41 mV | 1.56 mV |

At ss the range at 0 C is +-5.75 mV, 13% over the 5.08 mV of seed 5 on the 0.26u drawing. In
the sign-off run with the 0.49u units (README) the largest offset before trim of the 20 seeds at
ss is 3.87 mV, which the range covers with 49% to spare. The two runs differ in the units, the
sae driver and the read timing, and which of them moved the offsets was not run apart.
At ff half a step at 85 C plus the drift of the systematic offset from 27 C is 2.12 mV, under
its 3 mV.

## One strip a group, 0.40u units

The drawing with one strip a trim group takes x1 and x2 from 9.7 to 5.7 fF of wire, so the same
unit gives a larger step. With 0.49u the step at ss, 0 C rose from 0.77 to 0.99 mV, and at ff the
trimstep bench stopped: at code 12 the offset lay beyond the 5 uA with which the bench drives the
read before each trial, so that read gave q = 0 where it was driven to q = 1. By the ratio of the
step at ff, 85 C to the step at ss, 0 C (3.85 to 3.89 in this drawing), 0.49u would give about
3.8 mV at ff. Node a went to 0.40u, which puts the step at ss, 0 C inside its window: at least
0.62 mV, so that 7.5 steps cover 3.87 mV with 20% to spare, and at most 0.79 mV, so that ff stays
at or under 3.1 mV.

| Node a | Step at ss, 27 C / 0 C | Step at ff, 27 C / 85 C | Half step plus drift at ff | Drawing |
|---|---|---|---|---|
| 0.49u | 1.15 / 0.99 mV | stopped, see above | | one strip a group, no shield lines |
| 0.40u | 0.86 / 0.76 mV | 2.61 / 2.93 mV | 2.05 mV | one strip a group, no shield lines |
| 0.40u | 0.86 / 0.75 mV | 2.60 / 2.91 mV | 1.88 mV | this drawing |

Every row is extracted, from `signoff sim signoff/renfold.toml trimstep --corner C -j 1` on the
tree of this drawing at the stage named (the shield lines between the trunks came last). The
figures of this drawing:

| Corner | Step at 27 C | Step at corner | Systematic at 27 C | Systematic at corner | Half step at 27 C | Half step at corner |
|---|---|---|---|---|---|---|
| ss | 0.86 mV | 0.75 mV | -1.88 mV | -1.73 mV | 0.44 mV | 0.37 mV |
| ff | 2.60 mV | 2.91 mV | -4.50 mV | -5.09 mV | 1.07 mV | 1.30 mV |
| tt | 1.74 mV | 1.74 mV | -3.14 mV | -3.14 mV | 0.81 mV | 0.81 mV |
| sf | 1.26 mV | 1.15 mV | -2.36 mV | -2.24 mV | 0.56 mV | 0.50 mV |
| fs | 1.24 mV | 1.58 mV | -2.35 mV | -2.82 mV | 0.60 mV | 0.77 mV |

At ss the range at 0 C is +-5.61 mV, which covers the 3.87 mV of the sign-off run with 45% to
spare. At ff the step at 85 C is 2.91 mV, 0.29 mV under the 3.2 mV of trim_step_ff, and half a
step at 85 C plus the drift of the systematic offset from 27 C is 1.30 + 0.58 = 1.88 mV, under
its 3 mV. Every firing of the ss, tt and fs runs was decided when sae fell. At ff one of 226 was
not, and at sf one of 182, each a trial at the crossing of a search, where the decision is
expected to be slow.

`signoff sim signoff/renfold.toml trim --corner ff --samples 3 -j 1` on this drawing (extracted,
seeds 1 to 3) gave these figures.

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| code after calibration | 8 | 10 | |
| offset before trim, mid code | -4.92 mV | -0.06 mV | |
| residual | 0.05 mV | 1.09 mV | 4 mV |
| calibration error | 1.34 mV | 1.44 mV | 2.0 mV |

The calibration error follows the half-step load of trim mode. With the 0.52u strips and the
inv_8 sae driver, 20 samples at ff had given 1.50 to 2.02 mV with a half step of 1.66 mV at
85 C. Here the half step is 1.30 mV. The same command at ss gave codes 8 to 11, offsets before
trim of -1.15 to +0.19 mV, residuals of 0.30 to 1.16 mV and calibration errors of 0.48 to
0.51 mV. Three samples do not bound the 20 of the sign-off run.

## Not run

The schematic trimstep at tt, ff, sf and fs and the schematic trim bench at ss were not run on
this tree. On the drawing with one strip a group, the trim bench ran at ss and ff with three
samples only, and at no other corner.
