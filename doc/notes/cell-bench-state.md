# Stored state of the cell margin bench

## What failed

The first write-margin measurement swept dl with a DC sweep from a `.nodeset` that put each
write cell in the state to be overwritten. At sf with 20 seeds one sample gave -500 mV, the
value the bench prints for a cell that never flips, and another flipped at 0.54 V, close to
`vcl`.

## Cause

ngspice warned "Nodeset on non-existent node" for the cells' internal nodes and ignored the
nodeset, so the operating point picked the state of each cell by itself. A cell that started in
the written state never crossed, and one that started metastable flipped at once.

## Fix

The write margin is taken from a transient with `.ic` on the cells' nodes, which ngspice does
apply to subcircuit nodes, and dl ramps from vdd to -0.5 V over 200 ns, about 8 mV/ns, slow
against the cell. The flip is read where the cell's differential crosses zero, and the margin is
dl at that instant. The read margin keeps its DC sweeps, because forcing q or qb sets the state.
With the fix, `signoff sim` of the cell bench at sf with 20 seeds (schematic) gave a mean less
three sigma of 86.6 mV and no sample without a flip.
