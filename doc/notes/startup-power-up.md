# Start-up bench at ss

## What failed

`signoff sim signoff/renfold.toml startup --corner ss` stopped with "Timestep too small" at
134 ns, on the bench's men input node, shortly after the first wake that follows the supply ramp.
No read had been checked by then, so the row has no figure at ss.

## Cause

The likely cause, not yet confirmed at a node: the supplies ramp from 0 V with no mismatch in
the models, so every bitcell powers up with its
two nodes equal and stays balanced while the source lines sit on `vcl`. When the registered slp
falls and the source lines return to vdda, all 256 cells resolve from the same balanced point at
once. The read bench failed the same way before its cells were given the checkerboard by `.ic`.

## Fix to take

Give the cells a defined power-up state that does not bias the test, for example a seeded small
asymmetry from the mismatch models in this bench alone, and run it again at every corner.
