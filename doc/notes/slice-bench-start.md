# Starting state of the slice testbenches

## What failed

The first read testbench set the stored data with `.ic` at 1.0 V. The operating point then held
the source line at 1.02 V and vcl at 0.75 V at tt, and vcl was still rising 20 ns into the run.
With `.nodeset` instead, the operating point at sf left every cell at 0.52 V on both nodes, and
the read of a stored 0 returned a 1.

## Cause

`.ic` forces a node through a large conductance during the operating point, so a value below the
supply pulls the source line down through the cells' PMOS loads. `.nodeset` is only a starting
guess, and the symmetric cells converged to their metastable point.

## Fix

The testbenches set `.ic` on both cell nodes at exactly `{vdd}` and 0, so the forced values agree
with the supplies and the source line stays at vdda in the operating point.
