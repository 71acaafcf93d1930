# Sense amplifier offset before trim

## What failed

The trim bench (20 seeds a corner, schematic, `signoff run signoff/renfold.toml`) found offsets
before trim at the mid code from -20.2 mV to +18.6 mV at tt and from -29.5 mV to +28.3 mV at ff,
where the sense budget plans 2.5 mV one sigma. Seeds that start beyond the trim range (about
+/-10 mV at tt) keep the excess: the worst residual was 12.4 mV at fs, 12.0 mV at ff, 10.2 mV
at tt, 8.9 mV at sf and 7.2 mV at ss.

In the later `.ci/run` of the commit "Trim residual after a forced q of 1 and of 0, faster trim
and read benches, diode-limited wake pull-down, defined power-up state in the start-up bench",
which measures each residual after a firing to q = 1 and to q = 0 and keeps the worse, the
worst residual was 10.8 mV at fs (ff 10.0, tt 9.6, sf 9.4, ss 8.1 mV; 98 of 100 samples ran) and
the offsets before trim at ff ran from -13.7 to +30.1 mV. The same seeds are drawn in every run,
so the change from the first figures comes from the measurement, not from new draws.

## Cause

The input pair (16u/0.5u, 8 um2 each) contributes about 2 mV sigma, as planned. The latch
devices were sized for speed: NMOS 2u/0.26u (0.52 um2, about 7.6 mV sigma of Vt difference) and
PMOS 1u/0.26u (0.26 um2, about 6 mV), and their mismatch reaches the input through the pair's
gain during regeneration. The budget assumed latch devices under 1 mV referred to the input.

## Fix to take

Give the latch NMOS and PMOS four to eight times their area at the same W/L, and the reset
devices matched geometry, then size the trim units again, because the larger latch nodes lower
the step. The row stays on the pending list with its worst figure until that is done.

## After the fix

The latch NMOS is now 4u/0.52u, the trim unit's node a 0.225u, and the half-step unit gives
exactly half a step. The per-device sensitivities that the sizing came from, the steps at each
corner and the trim runs of 20 seeds are in doc/notes/sense-sizing.md. At ss every residual of the
20 seeds is within 4 mV (worst 3.45 mV, `signoff sim signoff/renfold.toml trim --corner ss
--samples 20 -j 2`, schematic), with offsets before trim from -6.8 to +9.5 mV (4.2 mV one sigma).
