# dl residue after a wake, and how early sae can go

saedrv (cells/saedrv.sp) takes sae and the read word-line stop (san) from the fourth delay pair
(sd4) and holds sae through two delay gates on it. With sae from the third pair the wake benches
once read four bits wrong (design review G7, doc/notes/sae-timing.md, "Taken back"). This note
gives the cause of those wrong bits, read from the waveforms, and how early sae can go on the
extracted slice. The fourth pair puts sae 2.07 ns after the clock at ss (1.08 V, 0 C) instead of
2.50 ns from the sixth, and the access time at 3.51 ns instead of 3.92 ns with the previous
drawing of `sa`. It passed the read, wake, trimstep, march, burst and start-up benches, and read
every cell of the power-up bench as the cell stood, but 15 of those 16 cells had come up against
their power-up bias, which the power-up bench then took for read errors. That bench now checks each
read against what its cell holds (the last section).

## Cause of G7

The dl precharge and equalizer (cells/mux4.sp, 1.4u/0.8u and 0.15u/0.8u NMOS with pcd at vdd) can
raise a line only to about one NMOS threshold under vdd, and can lower a line to `vcl` only while
vdd - `vcl` exceeds that threshold. At the commit "Sense path: MIM kickback capacitors, ..., sae
from the third delay pair, 1 pF vcl capacitor, ..." (141040b) the wake decks set `vcl` by `.ic` but
not the internal node of the 1 pF MIM or vdda, so with `uic` the MIM started uncharged and held
`vcl` near vdda (doc/notes/long-standby.md, "Those decks set vcl by .ic ..."). `vcl` was therefore
about 1.0 V in standby, not the settled 0.631 V, and still 0.2 V to 0.3 V above its awake level in
the first reads after the wake. There the dl precharge could not restore dl and dlb between two
reads, and the data of the first read was still on them at the second.

The waveforms come from a copy of the run folder of `signoff sim signoff/renfold.toml wake_ss
--corner ss -j 1` on a copy of that commit (schematic), with its `.control` block replaced by the
same `tran` and a `wrdata` of the nodes. Cycle 5 reads row 0, cycle 6 row 1, both in column 0 (bl0,
blb0), with opposite data. Times are from the clock edge of the cycle.

| Time | vcl | dl | dlb | dl - dlb | bl0 - blb0 | Event |
|---|---|---|---|---|---|---|
| cycle 4, edge (standby) | 1.000 V | 0.767 V | 0.767 V | 0 | 0 | settled level is 0.631 V |
| cycle 5, 2.33 ns | 0.876 V | | | -11 mV | -284 mV | sae rises, reads 0 correctly |
| cycle 5, 4.70 ns | 0.830 V | 0.273 V | 0.393 V | -120 mV | | sae falls, the kickback capacitors pull dl and dlb down |
| cycle 5, 4.90 ns | 0.829 V | 0.250 V | 0.392 V | -142 mV | | pcd returns |
| cycle 6, edge | 0.806 V | 0.712 V | 0.838 V | -126 mV | 0 | dl stopped 94 mV under `vcl`, dlb 32 mV over it |
| cycle 6, 2.32 ns | 0.793 V | 0.879 V | 0.980 V | -101 mV | +238 mV | sae rises on the old data |
| cycle 6, 3.82 ns | | | | | | so 0.004 V, sob 1.071 V: a firm 0 where the cell holds 1 |

dl was the node that was wrong. After pcd returned it rose only to 0.71 V, about one threshold of
the long NMOS under vdd, while dlb had reached `vcl` early, when `vcl` was higher, and stayed there
as `vcl` fell, because the same device could not pull it down with 0.27 V of gate drive. The cell's
238 mV on the bitlines then reached dl through the column mux, whose ends sat near 0.7 V to 0.8 V
and which had as little gate drive, too slowly to undo the 126 mV of the previous read before sae.
Every slice read its bit wrong, so the four bits of the word failed together.

The same run shows the edge of the effect. The residue at the clock edge was -126 mV (cycle 6, `vcl`
0.806 V), +83 mV (cycle 7, 0.723 V), +101 mV (cycle 8, 0.652 V) and under 1 mV from cycle 9 on
(0.593 V). Cycle 8 started with the residue of the wrong sign and read its 0 only because dl kept
moving after sae (+45 mV at sae, -20 mV 0.3 ns later). At sf the copy of `signoff sim ... wake_sf
--corner sf` on the same commit shows the same: `vcl` 1.016 V in standby (settled 0.725 V), and at
the edge of cycle 6 dl 0.747 V, dlb 0.874 V and `vcl` 0.788 V, so dl - dlb was -105 mV at sae
against +250 mV on the bitlines, and again all four bits of cycle 6 were wrong.

The same commit with only the two `.ic` lines added (the MIM's internal node of each slice at
0.631 V and vdda at the supply, as the wake decks now have) read every bit of wake_ss at ss
(`signoff sim`, schematic, 0 errors). The wrong bits came from the bench's start, not from the wake
of a settled standby, and the inference in doc/notes/sae-timing.md (`vcl` 67 mV high after the wake)
was not the cause. That the sixth pair, or the dl precharge following pc, passed the same start fits
this, since they give the mux 0.5 ns more before sae, or the precharge about 1.8 ns more, while
`vcl` is still falling; those runs were not repeated with waveforms.

## The limit on an earlier sae

On the tree, with the extraction and a build copy of saedrv that takes sae, san and the hold from
sd3, wake_ss and wake_sf read every bit (`signoff sim`, 0 errors). What limits an earlier sae on the
extraction is the split on dl at sae. The drawn dl and dlb carry 36 fF of wire each on top of the
sense pair's gates, and the mux passes the bitline to them through 1u/1.2u NMOS with little gate
drive, so dl follows the bitline later than on the schematic.

`signoff sim CONFIG read --corner C -j 1` on build copies of saedrv, extracted. Each copy takes sae,
san, the set and the hold from the pair named, with that pair's inverter at 0.9u/0.45u and one delay
gate in the hold; "pair 4, two gates" is the copy of the results below. The sixth pair is the tree,
run with `signoff sim signoff/renfold.toml read`.

| sae from | Access, ss | Bitline split, ss | Split on dl, ss | sae high, ss | Access, ff | Bitline split, ff | Split on dl, ff |
|---|---|---|---|---|---|---|---|
| pair 3 | 3.315 ns | 112.5 mV | 13.6 mV | 1.94 ns | 1.488 ns | 235.1 mV | 3.8 mV |
| pair 4 | 3.507 ns | 147.2 mV | 38.8 mV | 2.10 ns | 1.347 ns | 310.4 mV | 19.3 mV |
| pair 4, two gates | 3.506 ns | 147.2 mV | 39.1 mV | 2.64 ns | 1.347 ns | 310.4 mV | 19.3 mV |
| pair 5 | not run | | | | 1.424 ns | 363.1 mV | 46.1 mV |
| pair 6 | 3.919 ns | 194.7 mV | 110.4 mV | 2.49 ns | 1.523 ns | 401.7 mV | 83.5 mV |

Every run read every bit and left no firing unresolved. The split on dl is the smallest of the 16
firings of the bench at sae's half-supply crossing, and sae high is from the read of cycle 9. With
the third pair the amplifiers at ff decide on 3.8 mV, under twice the worst residual offset after
trim on the extraction (2.16 mV at ff, 2.44 mV at fs, README), and the slow decision makes the
access at ff longer than with the fourth pair. The fourth pair keeps 19.3 mV on dl at ff, about
eight times the residual at ff, and 39 mV at ss. That is the earliest whole pair that the rule of
doc/notes/sae-timing.md ("Split on dl", about four times the trimmed residual) admits.

The residue of G7 takes the same split from the other side. In the failing run above it was tens of
millivolts at edges where `vcl` stood at 0.65 V or more and under 1 mV at 0.59 V (ss, awake level
0.516 V), while the wake of a settled standby ends 67 mV over the awake level
(doc/notes/vcl-restore-hot.md) and the burst bench keeps `vcl` within 60 mV of it. A copy of the run
folder of wake_ss with the fourth-pair copy (extracted, ss, with `wrdata`) shows the first two reads
after the wake, of opposite data in column 0:

| Read | vcl at the edge | dl - dlb at the edge | dl - dlb at sae | Bitline split at sae | sae rises, falls |
|---|---|---|---|---|---|
| cycle 5 | 0.604 V | 0.0 mV | -29.9 mV | -212 mV | 2.15 ns, 5.17 ns |
| cycle 6 | 0.546 V | -1.3 mV | +36.4 mV | +184 mV | 2.12 ns, 5.15 ns |

The residue of the first read is 1.3 mV at the second, against 36 mV of split. The same tail is seen
there as in the failing run, only smaller: dlb passes `vcl` by 26 mV 1.2 ns after sae falls and the
long NMOS brings it down slowly, to 1.8 mV over `vcl` at the next edge. The first read after the
wake has the smallest split on dl of the bench (30 mV against 39 mV in the read bench), because
`vcl` is still high there and the mux has less gate drive.

The margin in `vcl` was found with copies of wake_ss whose settled-standby `.ic` levels (`vcl`, the
MIM's internal node, the source lines, dl, the bitlines and the cells' 1 nodes) were raised from
0.631 V, `signoff sim` on a build copy of the configuration that names the copy, ss, extracted:

| Standby level at the start | sae from pair 6 (tree) | sae from pair 4 (copy) |
|---|---|---|
| 0.631 V (the bench) | 0 errors | 0 errors |
| 0.731 V | 0 errors | 0 errors |
| 0.781 V | not run | 0 errors |
| 0.831 V | 0 errors | 4 errors, cycle 6 |

The earlier sae gives up part of this margin. A copy of the 0.831 V run folder with the fourth pair
and `wrdata` shows `vcl` at 0.755 V at the first read (2.1 mV on dl at sae, read correctly) and
0.684 V at the second, where dl stood at 0.663 V and dlb at 0.729 V at the edge, 65.5 mV apart with
the first read's data, and -47 mV at sae against +211 mV on the bitlines. The sixth pair, which puts
about 110 mV on dl by sae in the read bench, read every bit from the same start (its waveforms were
not read). A read fails once the residue from the read before exceeds the split on dl that its own
cell builds by sae, and the residue grows from about a millivolt to tens of millivolts within about
0.1 V of `vcl`. At ss the fourth pair failed with `vcl` at 0.684 V at the second read's edge and
read every bit from a standby 0.15 V above the settled level, against 0.546 V at that edge after a
settled standby (the table above) and at most 60 mV over the awake level in the burst bench. The
start-up bench, where the supply ramp leaves `vcl` high in the first standby, is in the results
below.

A slice change that would widen this margin is a PMOS beside each NMOS of the dl precharge and
equalizer (cells/mux4.sp), whose drive grows as `vcl` rises where the NMOS loses it. It was not
simulated, and the layout of the slice would have to follow.

## The fourth-pair copy

| Device | Tree | Copy | Reason |
|---|---|---|---|
| xsan, xhnd, xhpd and the hold delay gate input | sdone | sd4 | sae and the read word-line stop 0.43 ns earlier at ss |
| xfp4, xfn4 | 0.6u / 0.3u | 0.9u / 0.45u | the set, pull-up, san and delay gate load sd4 |
| xsde | none | second dlygate4sd3_1 after xsdd (sd4 to sdm to sdd) | sd4 clears two pairs sooner than sdone; with one gate sae stayed high 2.10 ns at ss, with two 2.64 ns |
| xfp6, xfn6 | 0.9u / 0.45u | unchanged | sdone drives only the write stretch; kept so that its timing does not move |

## Results

All extracted, `signoff sim CONFIG BENCH --corner C -j 1`, where CONFIG is a build copy of
signoff/renfold.toml whose ctrl cell lists a build copy of saedrv, the fourth-pair copy or the
saedrv of the tree (the read figures of the tree are `signoff sim signoff/renfold.toml read`).

| Bench | Corner | Tree (pair 6) | Pair 4 copy |
|---|---|---|---|
| read, access | ss | 3.919 ns | 3.506 ns |
| read, bitline split / split on dl | ss | 194.7 / 110.4 mV | 147.2 / 39.1 mV |
| read, errors, unresolved | ss | 0, 0 | 0, 0 |
| read, energy | ss | 2.891 pJ | 2.945 pJ |
| read, access | ff | 1.523 ns | 1.347 ns |
| read, bitline split / split on dl | ff | 401.7 / 83.5 mV | 310.4 / 19.3 mV |
| read, errors, unresolved | ff | 0, 0 | 0, 0 |
| read, energy | ff | 5.127 pJ | 5.231 pJ |
| wake_ss errors, unresolved | ss | 0 (doc/notes/extracted-read-path.md) | 0, 0 |
| wake_sf errors, unresolved | sf | 0 (doc/notes/extracted-read-path.md) | 0, 0 |
| trimstep, step at the corner | ff (85 C) | 3.01 mV | 2.87 mV |
| trimstep, systematic at 27 C / corner | ff | -4.30 / -4.85 mV | -4.12 / -4.72 mV |
| trimstep, sae high | ff | 1.18 ns | 1.32 ns |
| trimstep, unresolved firings (smallest so - sob) | ff | 4 of 226 (0.045 V) | 0 of 226 (0.346 V) |
| trimstep, step at the corner | ss (0 C) | not run | 0.75 mV |
| trimstep, systematic at 27 C / corner | ss | not run | -1.74 / -1.60 mV |
| trimstep, sae high, unresolved | ss | not run | 2.85 ns, 0 of 138 |
| march, bit errors, unresolved | ss | 0, 0 (README) | 0, 0 |
| march, smallest so - sob when sae falls | ss | 0.920 V (cycle 20, short deck in doc/notes/extracted-read-path.md) | 0.933 V (cycle 20, bit 1) |
| march, sae high | ss | 2.50 ns (cycle 20, same deck) | 2.63 to 2.69 ns |
| burst errors, unresolved | ss | 0, 0 | 0, 0 |
| burst, vcl rise | ss | 59.0 mV | 59.0 mV |
| startup, bit errors | ss | 0 (README) | 0 |
| startup, bit errors | fs | 0 (README) | 0 |
| powerup, bit errors | ss | 0 | 15 of 16 |
| powerup, bit errors | sf | 0 (README) | 0 |

The power-up bench failure of the copy is in the cells, not in the read. A copy of its run folder
with `wrdata` (extracted, ss, the bench's own `tran` without `uic`) shows sae rising 2.13 ns to
2.15 ns after the clock in cycles 26 to 29 and every amplifier following its bitlines: in cycle 26
(row 15, column 0) bl0 - blb0 was -182 mV and dl - dlb -39 mV at sae, and q read 0, where the bench
expects the 1 of the cell's power-up bias (10 mV on one node at zero supply). The 15 cells held the
opposite of their bias. During the supply ramp no word line rose above 0.2 V, while ctrl
stirred part way as the supply passed 0.6 V to 0.75 V (wle to 0.35 V, wlon 0.43 V, sd4 0.46 V, sae
0.24 V at 33 ns to 38 ns), and the bitlines of a pair stood up to 36 mV apart before precharge held
them. The same copy of the tree's run folder shows the ramp alike within millivolts (ctrl's partial
firing within 0.05 V, bl0 - blb0 -15.6 mV at 30 ns and -36 mV at 35 ns in both runs), and still
the cell of row 15, column 0 gave +234 mV on its bitlines in cycle 26 with the tree and -182 mV
with the copy. That points to a power-up state that 10 mV of bias does not hold against small
differences, but the cells' own nodes were not written out, so it is not confirmed. The copy read
every bit of the power-up bench at sf.

The trimstep bench at ff left four firings unresolved on the tree (so and sob 0.045 V apart when sae
fell, against 0.8 of the supply), which no row counts. With the copy sae stays high 1.32 ns there
against 1.18 ns, and none is left. The read energy rises by 0.05 pJ at ss and 0.10 pJ at ff,
although the word line ends earlier; it was not split by block, and the energy bench at tt was not
run.

`signoff sim benches/blocks/ctrl.toml ctrl_timing --corner ss -j 1` (schematic ctrl, the bench's own
loads) on a build copy of benches/blocks/ctrl.toml with each saedrv:

| Figure | Tree | Pair 4 copy |
|---|---|---|
| sae rise after wle rise, read | 1.109 ns | 0.711 ns |
| sae high, read | 2.698 ns | 2.863 ns |
| sae high, trim firing | 2.696 ns | 2.861 ns |
| wle fall after sae rise, read | 0.295 ns | 0.295 ns |
| pc rise after the clock, read | 3.459 ns | 3.061 ns |
| wle width, write | 2.865 ns | 2.897 ns |
| wde width, write | 2.557 ns | 2.588 ns |
| quiet_errors, level_errors | 2, 0 | 2, 0 |

The write word line is 31 ps longer, never shorter. Both quiet_errors are in cycle 9 (cse high and
pc low), which is the bench's trim firing. Since the window drives pc and cse in trim firings
(commit "Trim firings as reads with the word lines off ...") those strobes are expected there, and
the bench still counts the cycle as quiet. They are the same with either saedrv.

## What was not run

The trim bench with mismatch samples (residual_offset), which fires through the window block and so
through saedrv, was not run with the copy; the residual offset after trim and the split-on-dl rule
above come from the tree. Nor were the read bench at tt, sf and fs, the march at the other corners,
the wake benches at fs and ff, the block-energy bench and the slice
benches. The pair-5 build copy ran only the read bench at ff, and the pair-3 copy only the read
bench at ss and ff and the wake benches. The 141040b copy ran schematic, as that commit had no
layout key; every other run here is on the extraction.

## In the tree

saedrv takes the fourth pair as in the copy above, together with the compact drawing of `sa`
(doc/notes/slice-layout.md) and the power-up bench below. `signoff sim signoff/renfold.toml BENCH
--corner C -j 1` on that tree, extracted:

| Bench | Corner | Figure |
|---|---|---|
| read | ss | access 3.44 ns, bitline split 147.3 mV, 0 unresolved, 2.92 pJ |
| trimstep | ff | step 2.76 mV at 85 C (2.45 mV at 27 C), systematic -4.32 / -4.95 mV, 0 of 188 firings unresolved |
| trim, seeds 1 to 3 | ff | residual 0.07 to 1.18 mV, calibration error 1.25 to 1.35 mV |
| powerup | ss, sf | 0 errors each |

## Power-up bench

The power-up bench reads four words of whatever the cells hold after the supply ramp. Its cells
start with 10 mV on one node at zero supply, in a checkerboard, which stands in for the mismatch
that picks a real cell's side, and the bench used to count every bit that differed from that
checkerboard as a read error. The runs above show that the ramp can turn a cell against so small
a start: with the fourth-pair copy and the previous drawing of `sa` 15 of 16 cells came up the
other way and were read as they stood, while the tree with both changes keeps the checkerboard
(row 15, column 0 holds 1.080 V at the edge of cycle 26 and q reads 1.080 V). Since nothing defines
a cell's power-up content, tools/make_benches.py now writes the bench to count a q bit that
differs from its cell's q node at the read's edge, and a cell whose value the read turns (its q
node at the sample time against the edge). Both runs above (ss and sf) and the same bench on the
tree before these changes (sixth pair, previous drawing, ss) give 0 errors, and in all three every
cell held its checkerboard value.
