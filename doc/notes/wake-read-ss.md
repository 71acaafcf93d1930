# First read after the wake cycle at ss

## What failed

In the CI run of the march (`signoff run signoff/renfold.toml`, schematic), the ss corner
(1.08 V, 0 C) read one wrong bit: bit 1 of the first read after the 0.2 us standby and its wake
cycle (cycle 57, word at row 0, column 0). Every other read of the march at ss was right, and
the march at tt, sf and fs had no error.

## Cause

Not yet traced to a node. The slice benches show the suspected mechanism: in standby `vcl` rises
to 0.68 V at ss, and the wake pull-down (W = 0.15 um, L = 1 um, on for the whole wake cycle)
takes it to 0.43 V by the end of that cycle, below its awake level of 0.52 V. The first read then
senses with the bitlines and the sense pair's gates about 90 mV lower than in every other read.

## Fix to take

Size the wake pull-down so that it ends the wake cycle at the awake level at ss and still
removes the creep at sf, or let it act only for the first part of the wake cycle; then run the
march and the startup bench at ss again. The row stays pending until then.
