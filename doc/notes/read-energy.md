# Read energy

## What failed

The read bench at tt (schematic) measured 3.52 pJ for one read cycle from vdd and vdda, against
the limit of 2.5 pJ.

## Cause

The bitlines split far more than sensing needs: 382 mV at sae at tt where 50 mV is the limit,
because the cell's read current is several times the sf need and the word line stays on for
about 0.95 ns at tt. All 16 columns of the row swing, and precharge restores each of them. The
precharge line pc drives about 60 gates of W/L 1.2u/0.8u and 0.8u/0.8u through two
sg13g2_inv_16, and each sense amplifier carries two 2u/2u kickback capacitors on sae.

## Fix to take

Shorten the word-line pulse at the fast corners (the sae chain already tracks the cell, so the
word line can fall at sae at every corner), and trim the precharge widths to what the restore at
sf needs now that the split is known. The row stays pending with its figure until then.
