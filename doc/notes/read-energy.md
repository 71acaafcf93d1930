# Read energy

The read_energy row bounds the energy of one read cycle at tt, 1.2 V, 27 C, taken from every
macro supply: at most 2.5 pJ, with a design target of 2.25 pJ. The read bench integrates it over
cycle 111, a read of row 15, column 3, right after a read of row 0 in the same column, so every q
changes and all 16 columns of the row swing.

## Block-energy read bench

The bench benches/blocks/energy_read.sp has the stimulus, checks and figures of benches/read.sp,
but feeds each block from its own supply source, so the energy of the read cycle splits by block.
It instantiates two bench-only copies, which must follow their cells instance for instance:

- benches/blocks/energy_top.sp is cells/sram64x4.sp with separate supply pins for ctrl, rowdec,
  coldec, the write drivers, dout, the slices' vdd (the sense amplifiers), the slices' vdda (clamps,
  source-line switches, precharge, and through vcl all bitline restore) and the array's vdda (only
  the cells' n-wells, since the cells' sources are the slices' source lines). A 0 V source in series
  with pc, cse, wle, wde and sae measures the charge that ctrl sends into each line.
- benches/blocks/energy_ctrl.sp is cells/ctrl.sp with its instances on six supply pins: the clock
  buffer and clock gates, the flip-flops, the pc and cse drivers, the kit delay gates, saedrv and
  the rest of the logic.

Run it with `signoff sim benches/blocks/energy_blocks.toml energy_read --corner tt` (about 15
minutes alone). The configuration lists saedrv as a cell of its own, because the bench names only
the copy of ctrl, and signoff includes only the cells that a deck names; the first run without it
stopped with "unknown subckt: ... saedrv". The bench prints the figures of the read bench, the
total (`energy_pj`), one `e_BLOCK_pj` a supply, one `e_line_LINE_pj` a strobe (the charge into the
line times vdd), the total of a no-operation cycle with the clock running (`noop_energy_pj`) and
of the write in cycle 8 (`write_energy_pj`), and `restore_after_write_mv` and
`restore_after_read_mv`, the largest distance of any bitline or dl of the accessed column from vcl
(and of each pair from each other) at the clock edge after the write in cycle 8 and after the read
in cycle 110.

benches/blocks/energy_cycles.sp loads the ctrl copy with four real slices, whose bitlines rest on
40 fF each, and prints the energy of each ctrl group and of the slices in a no-operation, a read,
a write and a trim cycle, the pc edges and the charge into pc and sae. It runs in 3 to 6 minutes
(`signoff sim benches/blocks/energy_blocks.toml energy_cycles --corner tt`).

## Breakdown

Every figure is schematic, from the block-energy read bench at tt. The landed column ran on a copy
of the landed cells (HEAD), the second on the new ctrl, pcol and mux4 with every other cell
landed, and the third on the working tree, in which other blocks (sa, saedrv, clamp, wdrv) had
also changed.

| Part | Landed | New ctrl, pcol, mux4, other cells landed | Working tree, final blocks |
|---|---|---|---|
| ctrl: clock buffer and clock gates | 0.152 pJ | 0.126 pJ | 0.126 pJ |
| ctrl: flip-flops | 0.573 pJ | 0.408 pJ | 0.408 pJ |
| ctrl: pc and cse drivers | 0.595 pJ | 0.361 pJ | 0.363 pJ |
| of which the pc line | 0.456 pJ | 0.356 pJ | 0.372 pJ |
| ctrl: delay gates | 0.208 pJ | 0.046 pJ | 0.046 pJ |
| ctrl: saedrv | 0.374 pJ | 0.373 pJ | 0.446 pJ |
| of which the sae line | 0.273 pJ | 0.271 pJ | 0.341 pJ |
| ctrl: other logic | 0.208 pJ | 0.176 pJ | 0.179 pJ |
| rowdec | 0.139 pJ | 0.137 pJ | 0.136 pJ |
| coldec | 0.128 pJ | 0.129 pJ | 0.126 pJ |
| write drivers | 0.000 pJ | 0.000 pJ | 0.000 pJ |
| dout | 0.169 pJ | 0.169 pJ | 0.180 pJ |
| slices, vdd: sense amplifiers | 0.415 pJ | 0.403 pJ | 0.636 pJ |
| slices, vdda: bleeds, restore, source lines | 0.557 pJ | 0.563 pJ | 0.542 pJ |
| array, vdda: n-wells | 0.000 pJ | 0.000 pJ | 0.000 pJ |
| total (limit 2.5 pJ) | 3.517 pJ | 2.891 pJ | 3.186 pJ |
| no-operation cycle, clock running | 0.652 pJ | 0.475 pJ | 0.471 pJ |
| write cycle 8 | 3.040 pJ | 2.693 pJ | 2.690 pJ |
| access time | 2.283 ns | 2.300 ns | 2.300 ns |
| bitline split at sae | 382 mV | 385 mV | 357 mV |

The runs are `signoff sim build/energy/before/energy_read.toml energy_read --corner tt` (landed
cells copied from HEAD), `signoff sim build/energy/mine/energy_read.toml energy_read --corner tt`
and `signoff sim benches/blocks/energy_blocks.toml energy_read --corner tt`; the first two take
their cells from copies under build/, which git ignores. With the other cells landed, the blocks
changed here bring the read from 3.517 pJ to 2.891 pJ.

The line figures add up every charge that enters the line through its driver, including charge
that the moving bitlines and vcl couple onto pc and the driver then returns, so the pc line can
read slightly more than its drivers draw.

## Changes

The savings are the differences between the first two columns above, except the split of the
pc drivers' saving, which comes from energy_cycles at tt with the landed
precharge widths (0.591 pJ with the landed driver, 0.407 pJ with the new one).

| Change | Block | Saving a read at tt |
|---|---|---|
| Data flip-flops clocked through an sg13g2_lgcp_1 only in write cycles; stby, prev and trim through a second clock gate only when slp or trm differs from its register or the wake is due; fire decoded from acc, wr, trim, stby and prev instead of a flip-flop; sg13g2_buf_4 in place of the buf_8 clock buffer | ctrl | 0.19 pJ |
| pc driven by sg13g2_a21oi_2, inv_2 and one inv_8 in place of nand2_2, inv_8 and two inv_16 | ctrl | 0.18 pJ |
| Equalizers of the columns and of dl at the minimum width (0.15u/0.8u) | pcol, mux4 | 0.05 pJ |
| Write-stretch delay gates fed from `and2(sdone, wr)`, the wde-hold delay gate from `nand2(wloff, wr)`, so neither moves in reads | ctrl | 0.16 pJ |
| wle from `nand4(wlon, w1, acc, wloffb)`, which removes a second wle pulse after every access (doc/notes/ctrl-wle-second-pulse.md), and the shorter next-cycle decode | ctrl, rowdec | 0.03 pJ |
| all of ctrl but saedrv, with rowdec, coldec and dout: 2.172 pJ landed, 1.552 pJ now | | 0.62 pJ |

wde now starts only once pc is low and pc rises only after wde has fallen, so the write drivers
never pull dl against the dl precharge (doc/notes/ctrl-pc-driver.md). That saves energy in writes,
not reads. ctrl_timing at ss on the new ctrl counted no strobe in the quiet cycles and no wrong
standby, wake or trim level, and fired in the trim cycle and in the read after the wake, so the
clock gates keep the mode sequence (doc/notes/ctrl-pc-driver.md).

## Restore in the macro

The figure is the largest distance of the accessed column's bitlines and dl from vcl, or of a pair
from each other, over the four slices, at the clock edge after the write in cycle 8 and after the
read in cycle 110 (`signoff sim benches/blocks/energy_blocks.toml energy_read --corner C`, final
blocks in the working tree, schematic). The two
lines of a pair agree within 0.03 mV in every run, so the figure is the distance from vcl, which
is still rising when the next access starts.

| Corner | After the write | After the read |
|---|---|---|
| tt | 3.14 mV | 2.12 mV |
| sf | 4.13 mV | 2.87 mV |
| ss | 2.69 mV | 1.91 mV |

With the 1.0u precharge the figure after the write at sf was 5.19 mV, which is why the precharge
stays at 1.2u (doc/notes/slice-precharge-restore.md). Taken at the 50% point of the next pc fall
instead of the clock edge, the figure reads 0.23 V to 0.33 V, because the pc edge itself kicks vcl
down through the precharge devices' overlap capacitance; the first version of the bench did that,
and its restore figures are not used.

## Access and write at the slow corners

The read bench of the sign-off configuration, with the final blocks in the working tree
(schematic), holds the read of cycle 9 right after a write of the opposite value in the same
column, so it checks the write at sf as well.

| Run | Access time | Split at sae | Read errors | Unresolved firings | Energy |
|---|---|---|---|---|---|
| `signoff sim signoff/renfold.toml read --corner ss` | 3.805 ns | 254 mV | 0 | 0 | 2.358 pJ |
| `signoff sim signoff/renfold.toml read --corner sf` | 2.916 ns | 277 mV | 0 | 0 | 2.437 pJ |

The landed macro read in 3.77 ns at ss. The new ctrl starts wle later (78 ps at tt, from the
smaller clock buffer and the sg13g2_nand4_1 on wle, doc/notes/ctrl-pc-driver.md), and the sense
blocks in the working tree had changed too, so the 35 ps are not the ctrl's alone.

## What the other blocks take

The remaining energy sits mostly outside the blocks changed here. The four sense amplifiers'
internal nodes take 0.40 to 0.63 pJ a read, and the sae line another 0.27 to 0.34 pJ, most of it
the gates of the 2u/2u kickback devices. The slices' vdda takes about 0.55 pJ: the four vcl bleeds
draw about 3 uA each for the whole cycle (0.14 pJ), and the rest restores bitlines and dl that
swing far more than sensing needs (382 mV at sae at tt where 50 mV is the row), and that keep
falling after sae, because the word line falls about 0.28 ns after sae and the kickback devices
pull dl and the selected bitlines down by up to 0.18 V when sae rises. dout takes 0.17 pJ, mostly
q and its load switching on all four bits.

## Attempts at the limit

Three changes were measured against the limit, each on a copy of the cells at tt (schematic,
block-energy read bench).

| Attempt | Change | Read energy | Outcome |
|---|---|---|---|
| 1 | ctrl, pc driver, equalizers and write-stretch gating (table above) | 3.52 to 2.89 pJ with the other cells landed | landed; the sense amplifier's later sizing brought the read back to 3.19 pJ |
| 2 | sae and the read word-line stop from the third delay pair (doc/notes/sae-timing.md) | 3.11 pJ | taken back, because the wake at ss and sf read four bits wrong |
| 3a | bleed 0.15u/18u in place of 0.15u/6u, about 1 uA in place of 3 uA | 3.037 pJ from 3.128 pJ | not landed: vcl rises with the smaller bleed, and the restore at sf and the wake were not rerun |
| 3b | read word-line stop from the fifth delay pair, sae unchanged | 3.106 pJ from 3.128 pJ | not landed: 22 fJ, because the bitlines that the word line still discharges are a small part of the slices' 0.51 pJ |

The baseline of attempt 3 is the tree of the commit "saedrv back to sae from the sixth delay
pair ...", whose read at tt measured 3.128 pJ with access 2.325 ns and a split of 336 mV
(`signoff sim benches/blocks/energy_blocks.toml energy_read --corner tt`). Its parts were the
four sense amplifiers 0.642 pJ, the slices' vdda 0.514 pJ, the flip-flops 0.408 pJ, saedrv and
the sae line 0.364 pJ, the pc drivers 0.328 pJ, dout 0.259 pJ, and 0.61 pJ in the clock, delay
gates, other logic and the decoders.

Each of the four amplifiers takes about 0.16 pJ a firing, which is its x1, x2, so and sob nodes
of about 110 fF in all discharged and restored from vdd. Those nodes carry the 16u pair's drains,
the 4u/0.52u latch and the trim units, all sized for residual_offset at ff. The sae line carries
the eight 10 fF kickback capacitors, the pc line the 1.2u/0.8u precharge gates that the restore at
sf needs, and cse the 1u/1.2u mux gates whose long channel passes vcl. Reaching 2.5 pJ takes
0.63 pJ more than the 3.04 pJ of attempt 3a, which is more than the flip-flops and the pc drivers
together. The row stays pending at 3.13 pJ.

## On the extracted slice

With the extraction of the drawn slice in every macro bench, the sae driver at inv_8 and the word
line 0.27 ns earlier at ss (doc/notes/extracted-read-path.md), `signoff sim signoff/renfold.toml read
--corner tt -j 1` measured 3.85 pJ a read at tt (2.85 pJ at ss, 5.05 pJ at ff, which have no
limit). The drawn slices add about 36 fF of wire on sae, 31 fF on pc and 36 fF on each of dl and
dlb a slice, all switched in every read. With sae then held one delay gate longer and the
0.49u trim units, the clean-clone `.ci/run` of the commit "Start-up bench at 200 ps largest step
..." gave 3.90 pJ at tt. With sae and the read word-line stop from the fourth delay pair, sae
held through two delay gates and one strip a trim group in `sa`, the clean-clone `.ci/run` of the
commit "Trim bench tests: which firings serve as a history read, in one table" gave 3.87 pJ at
tt. No attempt was made on the extraction; the row stays pending.

## Landed design

The read bench at tt (schematic) measured 3.52 pJ for one read cycle from vdd and vdda, against
the limit of 2.5 pJ. Before the breakdown, the cause was taken to be the bitline swing and the
precharge load alone. The block-energy bench showed that the clock and the 17 flip-flops took
0.72 pJ, the pc drivers 0.60 pJ and the write-stretch delay gates, which moved in every read,
about 0.16 pJ.
