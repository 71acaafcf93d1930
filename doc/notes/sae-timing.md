# Sense enable timing

The tree keeps the earlier saedrv (sae from the sixth pair, held on sdone). The version described
below, with sae from the third pair, was in the sign-off run of the commit "Sense path: MIM
kickback capacitors, dout latch two gates from the sense nodes, dl precharge held off in reads
until sae falls, sae from the third delay pair, 1 pF vcl capacitor, trim bench operating point
from .ic", where the wake benches at ss and sf read four bits wrong (see the last section). How
early sae can go on the extracted slice is in doc/notes/wake-dl-residue.md.

saedrv (cells/saedrv.sp) times sae from wlon with NMOS-limited delay pairs whose stacks track the
cell's read current. sae and the read word-line stop (san) now take the third pair (sready),
where they took the sixth (sdone). The write stretch in ctrl still starts from sdone, after all
six pairs, so the write word line keeps its length. Pairs 4 to 6 run only while fire is low, that
is in writes, so a read or a trim firing moves only three pairs. sae is held until about 0.4 ns
at ss after sready falls, through a release node (shold) whose falling edge a weak PMOS delays.

Earlier sense enable shortens the read in two ways. The amplifiers fire on a smaller split, and
the word line, which ends a few gates after san, falls earlier, so the bitlines and dl swing less
and the slices draw less from vdda to restore them.

## Changes

ctrl.sp is unchanged, so the generated decks (benches/read.sp, benches/blocks/energy_ctrl.sp and
the others) are unchanged too.

| Device | Before | Now | Reason |
|---|---|---|---|
| xsc1 to xsc3 (pair 1 to 3 load) | 0.4u/0.5u | 0.6u/0.5u | three pairs put the bitline split at sae near 150 mV at ss |
| xsan and xhnd input, xhpd input | sdone | sready (pair 3 output) | sae and the read word-line stop about 0.5 ns earlier at ss |
| xfip, xfin | none | 0.3u and 0.15u inverter | fireb for the write pairs |
| xsq4 | none | 0.3u PMOS, gate fireb | holds ss4 high in reads and trim |
| xsm4 gate | sd3 | fireb | pair 4 pulls down only in writes |
| xsc4 to xsc6 (pair 4 to 6 load) | 0.4u/0.5u | 0.2u/0.5u | sdone in writes within 40 ps of before, and never earlier |
| xrn, xrp, xrc, xshp, xshn | none | 0.3u NMOS, 0.15u/0.13u PMOS, 0.5u/0.5u PMOS load, inverter | shold falls about 0.4 ns after sready at ss |
| xhns, xhnl | none | 0.3u NMOS pair in series, gates shold and sae | holds sae until shold falls |
| xhps | none | 1u PMOS, gate shold, in series with xhpd, xhpf and xhpw | clears sae once shold falls |

The hold branch through xhnd and xhnh stays, so sen still falls fast once sae starts to rise. The
pull-up now has shold and sae on its supply side and sready, fire and w1 on the sen side, which
kept the extra load off the set edge: with the groups the other way round sae rose 38 ps later at
ss, and now 14 ps later.

With the heavier first three pairs and the 0.4u loads left on pairs 4 to 6, sdone rose 78 ps
later in writes at ss (and 34 to 62 ps at the other corners). The lighter loads bring it back.
The figures below come from a testbench of saedrv alone (wlon through a kit delay gate, fire and
w1 high, sae into 176 fF, schematic), which is not kept in the tree. The release delay is from
the held node falling (sdone before, sready now) to sae falling. The chain now clears through
three pairs instead of six, which took about 0.4 ns off the time sae stays high at ss, and the
longer release gives it back.

| Corner | sdone after wlon in writes, before | now | sae after wlon, before | now | release delay, before | now |
|---|---|---|---|---|---|---|
| ss | 1.229 ns | 1.265 ns | 1.671 ns | 1.181 ns | 0.413 ns | 0.783 ns |
| tt | 0.772 ns | 0.792 ns | 1.044 ns | 0.740 ns | 0.248 ns | 0.478 ns |
| ff | 0.580 ns | 0.593 ns | 0.769 ns | 0.544 ns | 0.172 ns | 0.334 ns |
| sf | 1.006 ns | 1.031 ns | 1.344 ns | 0.945 ns | 0.338 ns | 0.598 ns |
| fs | 0.949 ns | 0.974 ns | 1.326 ns | 0.952 ns | 0.320 ns | 0.637 ns |

## Control timing

`signoff sim benches/blocks/ctrl.toml ctrl_timing --corner ss` (schematic), on the landed saedrv,
on the first version with sae taken from pair 3 and the landed hold, and on the final one:

| Figure | Before | Pair 3, landed hold | Now |
|---|---|---|---|
| sae rise after wle rise, read | 1.129 ns | 0.635 ns | 0.649 ns |
| sae high, read | 2.316 ns | 1.899 ns | 2.244 ns |
| sae high, trim firing | 2.311 ns | 1.894 ns | 2.241 ns |
| wle fall after sae rise, read | 0.243 ns | 0.243 ns | 0.241 ns |
| pc rise after the clock, read | 3.704 ns | 3.211 ns | 3.221 ns |
| wle width, write | 2.840 ns | 2.852 ns | 2.864 ns |
| wde width, write | 2.761 ns | 2.773 ns | 2.784 ns |
| strobes in quiet cycles, wrong levels | 0, 0 | 0, 0 | 0, 0 |

## Read bench

The read bench (benches/read.sp, schematic) reads row 15 and row 0 of column 3 after writes of
the opposite value and after 1 us of men = 0. Before is the landed tree, from
`signoff sim signoff/renfold.toml read --corner C` (the sign-off run of the landed cells; reruns
at ss and tt gave the same figures). The other rows are the same command on a copy of the tree
in which every cell but saedrv is as landed, so the difference is saedrv's alone. "Pair 3" is the
first version, with sae taken from pair 3 and the landed hold, and "now" is the final one.

| Corner | saedrv | Access time | Split at sae (bl) | Split at sae (dl) | Energy | Read errors, unresolved |
|---|---|---|---|---|---|---|
| ss | before | 3.805 ns | 253.8 mV | 187.6 mV | 2.358 pJ | 0, 0 |
| ss | pair 3 | 3.289 ns | 153.7 mV | 61.2 mV | 2.287 pJ | 0, 0 |
| ss | now | 3.307 ns | 156.8 mV | 64.1 mV | 2.303 pJ | 0, 0 |
| tt | before | 2.300 ns | 356.7 mV | 224.7 mV | 3.187 pJ | 0, 0 |
| tt | pair 3 | 1.999 ns | 238.1 mV | 57.7 mV | 3.101 pJ | 0, 0 |
| ff | before | 1.719 ns | 485.4 mV | 164.7 mV | 4.315 pJ | 0, 0 |
| ff | pair 3 | 1.602 ns | 331.2 mV | 33.9 mV | 4.282 pJ | 0, 0 |
| sf | before | 2.916 ns | 276.6 mV | 183.6 mV | 2.437 pJ | 0, 0 |
| fs | before | 2.962 ns | 318.1 mV | 167.7 mV | 2.601 pJ | 0, 0 |

The same command on the working tree gave the figures below (schematic). The tree also held a
vcl capacitor in cells/slice.sp in every run, and new versions of cells/sa.sp and cells/dout.sp
in the last one.

| Corner | saedrv | Access time | Split at sae (bl) | Split at sae (dl) | Energy | Read errors, unresolved |
|---|---|---|---|---|---|---|
| ss | pair 3 | 3.259 ns | 155.9 mV | 55.9 mV | 2.289 pJ | 0, 0 |
| sf | pair 3 | 2.520 ns | 173.3 mV | 38.1 mV | 2.370 pJ | 0, 0 |
| tt | pair 3 | 1.998 ns | 234.9 mV | 56.2 mV | 3.127 pJ | 0, 0 |
| ff | pair 3 | 1.602 ns | 323.2 mV | 31.9 mV | 4.309 pJ | 0, 0 |
| ss | now, with the new sa and dout | 3.296 ns | 156.4 mV | 55.1 mV | 2.347 pJ | 0, 0 |

The worst corner for the bitline split is still ss, at 157 mV against the 50 mV limit and the
planned 100 to 150 mV. The access time at ss drops by 0.50 ns to 3.31 ns, inside the 4.0 ns limit
but still above the 3.0 ns stretch goal. The read energy at tt drops by 0.07 pJ, far less than the
0.62 pJ still needed (see the next section). The release delay moved
sae 14 ps later at ss, which added 3 mV to the split and 18 ps to the access time there.

The waveforms of the four reads (cycles 6, 9, 110 and 111) from a copy of the deck with wrdata,
on the same cells, show the following. At ss the word line falls 0.51 ns after sae rises. so and
sob are 0.8 of the supply apart 1.10 to 1.25 ns after sae rises (1.07 to 1.18 ns before), most of
it the winning output recovering from its dip, and sae falls 2.49 to 2.53 ns after it rises
(2.52 to 2.57 ns before). With the pair-3 version at ff they were apart 0.61 to 0.65 ns after sae,
and sae fell after 1.01 to 1.07 ns. As before, the winning output dips to about 0.62 V at ss and
ff before the latch restores it, and q moves by under 0.04 V in reads that do not change it.

## Energy by block

The block-energy read bench at tt (schematic) splits the read of cycle 111 by supply
(doc/notes/read-energy.md). Before is the final column of doc/notes/read-energy.md, from
`signoff sim benches/blocks/energy_blocks.toml energy_read --corner tt` on the landed cells. The
other columns are the same command on a copy of the tree with every cell but saedrv as landed,
with the pair-3 version of saedrv and with the final one.

| Part | Before | Pair 3 | Now |
|---|---|---|---|
| ctrl: clock buffer and clock gates | 0.126 pJ | 0.126 pJ | 0.126 pJ |
| ctrl: flip-flops | 0.408 pJ | 0.408 pJ | 0.408 pJ |
| ctrl: pc and cse drivers | 0.363 pJ | 0.363 pJ | 0.360 pJ |
| ctrl: delay gates | 0.046 pJ | 0.046 pJ | 0.046 pJ |
| ctrl: saedrv | 0.446 pJ | 0.421 pJ | 0.431 pJ |
| of which the sae line | 0.341 pJ | 0.336 pJ | 0.334 pJ |
| ctrl: other logic | 0.179 pJ | 0.180 pJ | 0.181 pJ |
| rowdec | 0.136 pJ | 0.136 pJ | 0.137 pJ |
| coldec | 0.126 pJ | 0.122 pJ | 0.123 pJ |
| dout | 0.180 pJ | 0.180 pJ | 0.181 pJ |
| slices, vdd: sense amplifiers | 0.636 pJ | 0.637 pJ | 0.648 pJ |
| slices, vdda: bleeds, restore, source lines | 0.542 pJ | 0.480 pJ | 0.482 pJ |
| total (limit 2.5 pJ) | 3.186 pJ | 3.099 pJ | 3.120 pJ |
| no-operation cycle | 0.471 pJ | 0.471 pJ | 0.471 pJ |
| write cycle 8 | 2.690 pJ | 2.695 pJ | 2.697 pJ |
| restore after the write, after the read | 3.14 mV, 2.12 mV | 3.13 mV, 1.78 mV | 3.14 mV, 1.72 mV |

The pair-3 version saves 0.062 pJ in the slices' vdda and 0.025 pJ in saedrv, whose last three
pairs no longer move in reads. The release delay gives back 0.021 pJ, 0.010 pJ in saedrv and
0.011 pJ in the amplifiers, so the read is 3.120 pJ, 0.066 pJ under the landed 3.186 pJ. The
same run gives 2.006 ns of access time and 242.1 mV of split at tt. The restore saves less than the smaller split suggests, because the low
bitline of every column in the row goes on falling until the word line ends. The word line still
falls 0.31 ns after sae rises at tt (0.51 ns at ss), most of it in rowdec, whose word line falls
0.23 ns after wle at tt. The low bitline therefore ends 0.36 V below its precharge level at tt,
against 0.41 V before. The waveforms also show a dip that does not depend on when sae rises. When
sae falls, with precharge already on, dl and dlb both fall to about 0.33 V at tt (0.25 V at ss)
and both bitlines of the selected column to about 0.49 V, before and after the change alike, and
vdda restores that charge as well.

The same command on the working tree with the pair-3 version, where the tree also held a vcl
capacitor in cells/slice.sp, gave 3.127 pJ.

## Sense enable held

The trim search meets inputs within microvolts of the crossing, so sae must stay high until such
a firing has decided at ss. The trim step bench fires the amplifier through saedrv
(`signoff sim signoff/renfold.toml trimstep --corner ss`, schematic, no mismatch). The before
row is the run behind doc/notes/sense-sizing.md on the landed cells, and the other two ran on the
working tree, with its vcl capacitor in cells/slice.sp and its changed tools/trim_bench.py.

| saedrv | sae high | Unresolved firings | Smallest so - sob when sae falls | Step at corner | Systematic at corner |
|---|---|---|---|---|---|
| before (doc/notes/sense-sizing.md) | 2.28 ns | 0 of 34 | 0.94 V | 0.71 mV | +0.9 mV |
| pair 3, landed hold | 1.86 ns | 1 of 34 | 0.20 V | 0.73 mV | +0.94 mV |
| now | 2.22 ns | 0 of 34 | 0.63 V | 0.72 mV | +0.94 mV |

With the pair-3 version and the landed hold, the four firings of the search closest to their
crossings were 0.20, 0.46, 0.56 and 0.56 V apart when sae fell, and the first is under the 0.3 V
that the bench counts as decided. With the release delay the same firings are 0.63, 0.88, 0.97
and 0.96 V apart, and sae stays high about as long as the landed one did.

## Split on dl

The amplifiers sense dl, not the bitline, and dl follows the low bitline 0.15 to 0.25 ns late.
The column mux passes it through 1u/1.2u NMOS whose gate is at vdd and whose ends sit near vcl,
so they have little gate drive (0.41 V at ff, where vcl is 0.91 V at sae, and 0.57 V at ss), and
dl carries the gates of the 16u/0.5u sense pair. With the earlier sae the split on dl at sae is
about 60 mV at ss and tt but 34 mV at ff (32 mV in the working tree) and 38 mV at sf in the
working tree, against 165 mV and 184 mV before.

Those reads decide correctly and resolve, at mid code and without mismatch (systematic offset
+9.6 mV at ff). The worst trimmed residual of the 20 seeds at ff was 7.9 mV
(doc/notes/sense-sizing.md), so the split on dl at ff is about four times that residual. The split
on dl at ff, not the bitline split at ss, is what limits how early sae can go with this mux, and
the pairs cannot follow it, because the mux delay depends on vcl and not on the cell current. A
stronger or shorter mux device, or a lower vcl at ff, could let sae move earlier at ff without
moving it at ss.

## What failed

- sae from pair 3 with 0.5u loads on pairs 1 to 3 (the read bench on the working tree with its
  vcl capacitor, schematic): 138.6 mV at ss and 3.22 ns, but 26 mV of split on dl at ff
  (302.7 mV on the bitline). The loads went to 0.6u to keep more of the split on dl at ff.
- sae from pair 3 with the landed hold: sae high 1.86 ns in the trim step bench at ss and one
  unresolved firing (see above), because the chain clears through three pairs instead of six.
  The release delay fixed it.
- The hold branch in series on the supply side of sen (sready, fire and w1 next to vdd) made sae
  rise 38 ps later at ss in the saedrv testbench, from the charge of the shared node. The groups
  were swapped.

## What was not run

The march, the wake and start-up benches, the trim bench with mismatch samples and anything
extracted were not run. The read bench ran at ss, tt and ff on the landed cells and at ss, sf,
tt and ff on the working tree with the pair-3 version, but at fs, and at sf on the landed cells,
only before the change. The final version ran at ss in the read bench (landed cells and working
tree), in ctrl_timing, in the trim step bench and at tt in the block-energy bench. The write at
sf is checked only by the read bench's write of the opposite value before cycle 9, and by the
write word line being no shorter than before.

## Taken back

In the sign-off run named above, wake_ss and wake_sf each read the four bits of one word wrong,
firmly (so and sob a full supply apart), in one of the first reads after the wake. Runs of
wake_ss at ss (schematic, copies of the configuration) with one change at a time:

| saedrv | dl precharge | wake_ss errors |
|---|---|---|
| sae from the third pair | held off until sae falls (pcd) | 4 |
| sae from the third pair | with pc, as before | 0 |
| sae from the third pair | held off until so or sob falls | 4 |
| sae from the sixth pair | held off until sae falls (pcd) | 0 |

Only the pair fails. After the wake at ss `vcl` still stands about 67 mV above its awake level
(doc/notes/vcl-restore-hot.md), which weakens the dl precharge, and with sae from the third pair
the next read comes while dl is still short of `vcl`. This cause is inferred from those runs and
the wake levels; its waveforms were not read. The held dl precharge decides the residual offset
at ff (doc/notes/dl-precharge-decision.md), so saedrv went back to the sixth pair.

The waveforms, read later on a copy of that commit, do not bear the inference out. Those wake
decks started the vcl MIM uncharged, so `vcl` stood near 1.0 V in standby and 0.2 V to 0.3 V above
its awake level in the first reads, where the NMOS dl precharge could not clear the previous
read's data from dl and dlb (doc/notes/wake-dl-residue.md). With the MIM started at its standby
level, as the decks now do, the third pair read every bit of wake_ss.
