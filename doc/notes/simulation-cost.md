# Simulation cost of the macro benches

The whole macro is about 3,100 transistors: 1,536 in the array, 726 in ctrl (17 kit flip-flops
of 32 each), 4 x 129 in the slices, 160 in rowdec and the rest in coldec, wdrv and dout. Every
Newton iteration loads all of them, about 34 ms on this machine, so the cost of a bench is its
iteration count.

| Run | Settings | Result |
|---|---|---|
| smoke, 10 ns, tt, `ngspice -b` by hand | `reltol=1e-4`, 200 ps step, from `uic` | 58.7 s, 1,471 iterations |
| march, tt, `signoff sim signoff/renfold.toml march --corner tt` | `reltol=1e-3`, `trtol=20`, 100 ps step | 0 bit errors, about 38 min wall with eight other simulations sharing the 8 cores |
| march, fs and sf, first CI run | `reltol=1e-3`, 200 ps step | 0 bit errors each, about 58 min wall with about ten simulations on 8 cores |

The march is one job a corner and cannot be split, so it sets the length of a sign-off run: a
whole `signoff run` takes more than an hour on 8 cores, against the 30 minutes aimed at. The
largest savings left are in ctrl, whose flip-flops could be hand-drawn at about half the
transistors, and in the trim bench, whose 100 samples each take about 20 simulations of the
slice.
