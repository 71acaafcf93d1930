# Trim step of the sense amplifier

## What failed

The first trim unit was a 0.3u/0.3u NMOS gate capacitor switched by minimum PMOS between so and
sob. The trim testbench (benches/blocks/slice_trim.sp) measured a step of 29 mV at tt, against a
target of 2.5 mV at ff. Without the gate capacitor the unit (the shared diffusion of the two
switches) still gave 9 mV on so and sob, and 4.8 mV on the pair's drains x1 and x2.

## Cause

A load imbalance on the latch nodes reaches the input as (dC/C) Id/gm. The smallest switched
diffusion is about half a femtofarad, and x1 and x2 carry only a few tens of femtofarads, so one
unit is worth several millivolts. A fixed 1.5u/1.5u gate load on x1 and x2 brought the step to
3.3 mV at tt and 5.5 mV at ff, at the cost of about 0.35 pJ a read for the four amplifiers.

## Fix

Each unit is now a pair of switched diffusions of unequal width. Node a (0.2u switches) goes to
x1 and node b (0.15u switches) to x2 when the bit is 1, and the other way round when it is 0. The
step is set by the difference of the two diffusions, and the total load does not depend on the
code. The half-step trim-mode unit is one such pair, held at vdd while trim is low.

With the 1.5u/1.5u fixed load the step was 1.47 mV at ff, 0.82 mV at tt and 0.36 mV at ss. The
fixed load was then removed to save energy. The trim testbench now measures the steps below.

| Corner | Step | Range | Half-step unit |
|---|---|---|---|
| ff | 2.48 mV | -19.5 to +17.7 mV | 0.84 mV |
| tt | 1.42 mV | -11.0 to +10.2 mV | 0.48 mV |
| fs | 1.34 mV | -10.4 to +9.7 mV | 0.46 mV |
| sf | 1.05 mV | -8.1 to +7.6 mV | 0.34 mV |
| ss | 0.64 mV | -5.0 to +4.6 mV | 0.21 mV |

Note that the step changes about four times between ss and ff, so a step of 2.5 mV or less at ff
leaves a range near +/-5 mV at ss, short of +/-7 mV.

## Half-step unit

The half-step trim-mode unit gave about a third of a step. Its switches were not those of a
normal unit: the off switch beside each switched node had its source on vdd instead of on the
node, so node a carried one 0.2u diffusion where a normal unit's node carries two, and the
difference of nodes a and b was half that of a normal unit. Each node of the unit now carries the
same two switches as a normal unit, the second held off by its gate on vdd, so the unit gives
exactly half a step. The holders that keep both nodes at vdd while trim is low add the same
diffusion to both nodes and cancel in the difference.
