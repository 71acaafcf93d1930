# Operating point and time step of the macro benches

## What failed

The first smoke run of the whole macro (about 3,000 transistors) with the checkerboard set by
`.ic` spent more than 10 minutes in dynamic gmin stepping without finding an operating point.
With the operating point skipped (`uic`), 10 ns took 59 s: ngspice limits its internal step to
the print step of `tran`, which was 10 ps, and every iteration loads 3,000 PSP devices in about
34 ms.

A later read bench with a 500 ps step and `trtol=20` stopped at the first clock edge with
"Timestep too small" on a node of the bench's clock buffer.

## Fix

The macro decks start with `uic` from the `.ic` checkerboard, so the first cycles are no-ops
while the periphery settles. They set `method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5` and a
200 ps print step, which leaves the step inside edges to the truncation-error control and lets it
grow between them. `trtol` stays at its default. In a 42 ns smoke run of the macro, reltol=1e-3 took about half
the iterations of `reltol=1e-4` (2,831 against 5,707). The block and trim benches keep
`reltol=1e-4`, because they resolve fractions of a millivolt.
