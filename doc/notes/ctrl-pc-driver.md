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
