# First read after the wake cycle at ss

## What failed

In the CI run of the march (`signoff run signoff/renfold.toml`, schematic), the ss corner
(1.08 V, 0 C) read one wrong bit: bit 1 of the first read after the 0.2 us standby and its wake
cycle (cycle 57, word at row 0, column 0). Every other read of the march at ss was right, and
the march at tt, sf and fs had no error.

## Cause

The wake pull-down on `vcl` (W = 0.15 um, L = 1 um, on for the whole wake cycle) was a plain
switch to ground, so it kept pulling once `vcl` had come back down and left it below its awake
level. The slice bench `benches/blocks/slice_vcl.sp` (3 us of standby, then the wake cycle,
`signoff sim` at ss and sf, schematic) shows it:

| Corner | vcl awake | vcl in standby | vcl at the end of the wake cycle |
|---|---|---|---|
| ss | 0.520 V | 0.676 V | 0.427 V |
| sf | 0.623 V | 0.807 V | 0.512 V |

The first read at ss then sensed with the bitlines and the sense pair's gates about 90 mV under
the level of every other read, close to the pair's threshold at 0 C. The node was not probed in
the failing march itself.

## Fix

The pull-down now runs through an NMOS diode (0.3u/1u, behind a 0.3u/0.5u switch), so its
current fades as `vcl` nears one NMOS threshold. Same bench, same corners, and the three others:

| Corner | vcl awake | end of the wake cycle, plain switch | through the 0.3u/0.13u diode | through the 0.3u/1u diode |
|---|---|---|---|---|
| ss | 0.520 V | 0.427 V | 0.577 V | 0.549 V |
| sf | 0.623 V | 0.512 V | 0.629 V | 0.611 V |
| tt | 0.710 V | not run | 0.661 V | 0.664 V |
| fs | 0.615 V | not run | 0.575 V | 0.581 V |
| ff | 0.935 V | not run | 0.782 V | 0.822 V |

The long diode, whose lower threshold lets it pull further at ss while it stops sooner at the
hot corners, ends the wake cycle within 30 mV of the awake level at ss and sf, where the first
read has the least headroom. At ff it still ends 113 mV low, where the sense pair has 0.8 V of
gate drive. In the `.ci/run` of the commit "Trim residual after a forced q of 1 and of 0, faster
trim and read benches, diode-limited wake pull-down, defined power-up state in the start-up
bench" the march read back with 0 bit errors at ss and at the four other corners (schematic).
