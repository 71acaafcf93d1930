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

## Sense enable held to the next window

### What failed

sae was first held in a set-reset latch that the opening of the next window cleared, so that an
amplifier kept the whole cycle to decide. In the trim testbench at ss (1.08 V, 0 C, mid code, no
mismatch, schematic, sae through saedrv) the fall of sae at the start of the next cycle pushed
dl and dlb up by about 0.3 V. The second firing of the run then met its inputs near 0.72 V
instead of 0.45 V and decided the other way from the first one at the same code.

### Cause

When sae falls, the reset devices pull x1 and x2 from ground to vdd, and the pair's drains couple
that step into its gates. The tail releases the common source at the same time. In trim mode the
charge goes through precharge into `vcl`, which the clamp holds only upwards, so the inputs take
a few nanoseconds to return through the bleed. Cleared at the next window, sae fell about 2 ns
before the next firing.

### Fix

saedrv sets sae with sdone, fire and w1 and holds it only while sdone stays high. The delay chain
clears a few gate delays after the word line ends, so sae is high for about 2.4 ns at ss instead
of 0.84 ns, and the kick comes about 7 ns before the next firing. In the trim testbench and the
trim-mode macro deck (benches/blocks/macro_trim.sp) dl and dlb are back at their level before the
next cycle starts.

## Untrimmed share of the compensation

In trim mode precharge holds dl and dlb, so the charge that a kickback device returns does not
move its input, and the trim search never sees that device's mismatch. In reads it does. The
sensitivity runs (doc/notes/sense-sizing.md) give 0.70 mV at the input a mV of delvto on one
2u/2u device at ss and 0.74 mV at ff, about 2 mV one sigma for the two devices, which the trim
does not see. The residuals of 20 seeds at ss (1.3 mV one sigma) show that less than that stays
in practice. A smaller device lowers this share with the square root of its area, at the cost of
a slower read at ss.

## Capacitors in place of the NMOS devices

The 2u/2u devices return charge only once sae is a threshold above the input, so at ff, where
`vcl` sits at 0.91 V, they returned almost none, and their threshold mismatch (about 2 mV one
sigma at the input) stayed out of the trim. Each is now a MIM capacitor of the kit (cap_cmim,
2.6 um by 2.6 um, about 10 fF) from sae to the input. Its charge does not depend on a threshold,
and the kit gives a MIM of that area about 0.4% of mismatch, so the trim-mode and read offsets
differ by no more than a few tenths of a millivolt from it.

The size comes from the decision time of slice_read at ss (`signoff sim` of
benches/blocks/slice.toml on copies of the cells, schematic):

| Kickback device | Decision after sae, read of 1 | Decision, read of 0 | Split on dl at sae |
|---|---|---|---|
| 2u/2u NMOS | 0.46 ns | 0.43 ns | 176 mV |
| MIM 2.2 um by 2.2 um | 0.52 ns | 0.48 ns | 169 mV |
| MIM 2.6 um by 2.6 um | 0.41 ns | 0.37 ns | 164 mV |

The capacitors also take less from the sae line than the NMOS gates did.
