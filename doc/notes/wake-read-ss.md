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

## With the deeper standby clamp

The narrow path of the clamp is now a PMOS diode over an NMOS diode (standby-current.md), so `vcl`
sits lower in standby at the hot corners and the narrow path adds less pull-up during the wake.
With the 0.3u/1u wake diode `vcl` then ended the wake cycle 63 mV under its awake level at tt. The
wake diode is now 0.2u/1u. The wake switch is 0.3u/0.13u, whose higher threshold leaks less in
standby; its size barely moves the end level, because the diode limits the current.

The figures come from `signoff sim benches/blocks/standby.toml standby_vcl --corner C` (3 us of
standby, the copy of slice_vcl with a retention check) and from standby_long (10 ms of standby,
where `vcl` has settled), schematic.

| Corner | vcl awake | vcl after 3 us of standby | end of the wake cycle | vcl after 10 ms of standby | end of the wake cycle |
|---|---|---|---|---|---|
| ss | 0.516 V | 0.656 V | 0.554 V | 0.634 V | 0.539 V |
| sf | 0.611 V | 0.740 V | 0.603 V | 0.725 V | 0.595 V |
| tt | 0.701 V | 0.827 V | 0.660 V | 0.707 V | 0.639 V |
| fs | 0.608 V | 0.644 V | 0.564 V | 0.472 V | 0.537 V |
| ff | 0.918 V | 0.822 V | 0.797 V | 0.786 V | 0.796 V |

At ss the wake cycle ends 23 mV to 38 mV above the awake level, on the safe side of the case that
failed, and at sf 8 mV to 16 mV under it. At the hot corners, where standby now leaves `vcl` near
or below its awake level, the wake pull-down takes it further down, by up to 122 mV at ff. Even
there the sense pair's gates stay near 0.8 V, far above its threshold (0.26 V at L = 0.5 um at tt,
vt-against-length.md). The first idle cycle brings every corner back to its awake level.

With this clamp the march at ss (`signoff sim signoff/renfold.toml march --corner ss`, schematic)
read back with 0 bit errors and no unresolved firing, the first read after the wake included.
