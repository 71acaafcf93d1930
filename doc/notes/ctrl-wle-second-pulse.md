# Second wle pulse at the end of each access

## What failed

In the landed ctrl, wle rises a second time at the end of every access, about 0.45 ns after the
word line has fallen and while pc is already rising. In the block-energy read bench at tt
(schematic, `signoff sim build/energy/before/energy_read.toml energy_read --corner tt`, on a copy
of the landed cells) the second pulse reached 1.15 V on wle after each write and 0.56 V after each
read, and the word line of the written row rose to 0.19 V after the write in cycle 7. The ctrl
block bench with four slices as its load (energy_cycles, tt) showed 1.07 V after the write and
1.11 V after the read.

## Cause

wle is `nand3(wlon, acc, wloffb)`. When the window flop clears, w1 falls, and three gates later
wloffb returns high (through san in reads and wlgn in writes). wlon is w1 delayed by a
sg13g2_dlygate4sd3_1 of about 0.5 ns, so for that time all three inputs are high again.

## Fix

wle is now `nand4(wlon, w1, acc, wloffb)`. w1 falls three gate delays before wloffb rises, so the
window closes before the hazard opens. The rising edge is unchanged, because wlon follows w1.
In `signoff sim benches/blocks/energy_blocks.toml energy_cycles --corner tt` and `--corner ss`
(schematic) wle now rises exactly once in each of the four accesses.
