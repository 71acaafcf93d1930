# Sense amplifier kickback at the clamp level

## What failed

With the input pair alone on dl and dlb, a read at ss (1.08 V, 0 C) took 1.6 ns from sae to the
falling output, against the 1.1 ns budget, although the bitline split at sae was 170 mV. The
sense-only testbench (benches/blocks/slice_sense.sp), whose inputs are driven through 1k, decided
in 0.27 ns at the same corner.

## Cause

While sae is low the pair's common source floats near vcl minus Vt, so the pair carries almost no
channel charge. When the tail turns on, the source falls to ground and the channel charge of the
two 8 um2 gates is drawn from dl and dlb, which float during a read. In slice_read at ss, dl fell
from 0.45 V to 0.32 V within 0.3 ns of sae, below the pair's Vt, so the first phase ran in weak
inversion. Longer pair devices (4u/2u and 2u/4u) and stronger bitline holders (0.6u/0.5u) did not
help, and the long pairs failed to decide at all.

## Fix

Each input carries an NMOS of 2u/2u whose source and drain sit on the input and whose gate is sae.
Its channel forms from the input as sae rises, which returns charge to the input while the pair
draws its own. A read at ss then decides in about 0.4 ns. A 4u/2u device decided faster but
compressed the differential at the pair's gates from 180 mV to 50 mV, so the smaller one is used.

Note that in trim mode dl and dlb are held by precharge, so the compensation's mismatch shows in
reads and not in the trim search. Its share of the read offset is estimated at about 1 mV sigma
and must be checked in the mismatch run.
