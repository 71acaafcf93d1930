# Operating point and time step of the macro benches

## What failed

The first smoke run of the whole macro (about 3,000 transistors) with the checkerboard set by
`.ic` spent more than 10 minutes in dynamic gmin stepping without finding an operating point.
With the operating point skipped (`uic`), 10 ns took 59 s: ngspice limits its internal step to
the print step of `tran`, which was 10 ps, and every iteration loads 3,000 PSP devices in about
34 ms.

The read bench then stopped with "Timestep too small" at 6.25 ns at ss (and at 2.66 ns in an
earlier version), on a node of the bench's input buffers. That deck had no `.ic` on the cells,
so with `uic` all 256 cells started with both nodes at 0 V and resolved from the same balanced
point at the same instant.

A trial with `trtol=20` and a 500 ps print step, which halved the iterations of a short run,
then stopped the march at ff and fs and the read at ss with "Timestep too small" on the nodes of
the bench's input buffers, 45 ns to 86 ns into the run.

## Fix

Every macro deck that starts with `uic` sets the checkerboard on the cells with `.ic`, and its
first cycles are no-ops while the periphery settles. The decks set
`method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5`, keep `trtol` at its default and use a 200 ps
print step. In a 42 ns smoke run of the macro `reltol=1e-3` took 2,831 iterations where
`reltol=1e-4` took 5,707, and the read bench with the checkerboard ran its first 40 ns at ss in
1,608 iterations without the time-step failure. The block and trim benches keep `reltol=1e-4`,
because they resolve fractions of a millivolt.
