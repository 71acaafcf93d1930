# Precharge driver edge

## What failed

With one sg13g2_inv_16 on pc, driven by an sg13g2_inv_4, the ctrl_timing bench at tt measured a
10-90% pc fall of 0.18 ns and a pc rise of 0.24 ns into the 0.6 pF load of the precharge gates.
The target is under 0.15 ns at tt.

## Cause

The 0.6 pF of long-channel precharge and equalize gates is about ten times any other ctrl load,
and one inv_16 cannot slew it within 0.15 ns. The inv_4 pre-driver also slowed the inv_16 input.

## Fix

pc is now driven by two sg13g2_inv_16 in parallel from an sg13g2_inv_8. The edges measured at tt
are 0.105 ns (fall) and 0.128 ns (rise). At ss they are 0.17 ns and 0.20 ns, so a wider final
stage is needed if the slow corner must also meet 0.15 ns.

## Driver sized for the real load

The 0.6 pF load of ctrl_timing is a linear capacitor. The precharge devices sit with source and
drain at vcl, so their channel forms only in the last few hundred millivolts of the pc swing, and
the line takes far less charge than 0.6 pF would. The energy_cycles bench loads ctrl with four
real slices (bitlines on 40 fF each) and measures the charge that ctrl sends into pc through a
0 V source. With the landed two inv_16 it measured 313 fC a read at tt, and the pc drivers drew
0.59 pJ a read, of which 0.46 pJ was the line itself in the block-energy read bench
(doc/notes/read-energy.md).

The driver is now an sg13g2_a21oi_2, an sg13g2_inv_2 and one sg13g2_inv_8, and the equalizers on
pc are at the minimum width (doc/notes/slice-precharge-restore.md). The figures below are from
`signoff sim benches/blocks/energy_blocks.toml energy_cycles --corner C` (schematic); the landed
column ran on the landed ctrl and slices.

| Figure | Landed, tt | Now, tt | Now, ss |
|---|---|---|---|
| pc fall, clk pin to 50% | 0.538 ns | 0.572 ns | 0.910 ns |
| pc fall, 10-90% | 0.051 ns | 0.102 ns | 0.159 ns |
| pc rise, 10-90% | 0.060 ns | 0.136 ns | 0.198 ns |
| wle rise, clk pin to 50% | 0.868 ns | 0.946 ns | 1.427 ns |
| charge into pc a read | 313 fC | 251 fC | 221 fC |
| energy of the pc and cse drivers a read | 0.591 pJ | 0.356 pJ | 0.303 pJ |

With the landed precharge widths the new driver alone took 0.407 pJ at tt, against 0.591 pJ. The
edges are slower than the 0.15 ns target at tt, which served the linear load, but pc is below 10%
well before wle rises, and precharge has more than 5 ns to restore, so the slower edges cost
neither access time nor restore. wle rises 78 ps later than in the landed ctrl at tt, from the
smaller clock buffer and the sg13g2_nand4_1 that now drives wle
(doc/notes/ctrl-wle-second-pulse.md).

## Write enable against pc

In the landed ctrl, wde rose when w1 did, two gates after the window opened, while pc was still
falling: in energy_cycles at tt wde reached 50% 17 ps before pc did, so the write drivers pulled
dl against the dl precharge for the length of the pc edge. At the end, wde and pc were timed
from the same wloffb edge through different chains.

wde now needs pc low (an sg13g2_inv_1 on pc into an sg13g2_nand4_1), and pc stays low while wde
is high (pcx is `a21oi(w1, acc, wde)`), so the two can never overlap whatever the corner. In
energy_cycles, wde rises 0.30 ns after pc falls and falls 0.26 ns before pc rises at tt, and
0.50 ns and 0.41 ns at ss. The write word line is unchanged, and the write drivers still act for
2.76 ns at ss (`signoff sim benches/blocks/ctrl.toml ctrl_timing --corner ss`, schematic). The same run counted no strobe in the quiet
cycles and no wrong standby, wake or trim level (quiet_errors and level_errors 0), so the clock
gates on the data and mode registers keep the standby, wake and trim sequence.
