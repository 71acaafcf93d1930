# Threshold against channel length

The pass devices (precharge, equalize, mux, dl/dlb precharge and the sense pair) must conduct
with their source at `vcl`, so their threshold with body effect must stay below VDD - vcl, the
clamp diode's Vsg at the bleed current. The lv devices have a strong reverse short-channel
effect, so the lengths were chosen from these figures.

The figures come from benches/vt.sp, run as `signoff sim signoff/renfold.toml vt --corner
tt,ss,sf` on the kit's device models (no layout). Vt is the gate voltage at 100 nA x W/L with
Vds = 50 mV, W = 2 um.

| L (um) | tt 27 C, Vsb 0 | tt, Vsb 0.6 V | ss 0 C, Vsb 0 | ss, Vsb 0.6 V | sf 0 C, Vsb 0 | sf, Vsb 0.6 V | sf, Vsb 0.7 V |
|---|---|---|---|---|---|---|---|
| 0.13 | 0.444 | 0.512 | 0.518 | 0.582 | 0.490 | 0.554 | 0.564 |
| 0.2 | 0.358 | 0.432 | 0.436 | 0.506 | 0.406 | 0.478 | 0.488 |
| 0.3 | 0.302 | 0.376 | 0.378 | 0.450 | 0.350 | 0.422 | 0.434 |
| 0.5 | 0.258 | 0.332 | 0.332 | 0.404 | 0.306 | 0.378 | 0.388 |
| 0.8 | 0.232 | 0.306 | 0.302 | 0.374 | 0.278 | 0.350 | 0.360 |
| 1.2 | 0.216 | 0.288 | 0.284 | 0.356 | 0.260 | 0.332 | 0.342 |
| 2.0 | 0.200 | 0.272 | 0.264 | 0.336 | 0.242 | 0.314 | 0.324 |

Vsg of a short (L = 0.13 um) PMOS diode from the same runs:

| diode | tt | ss | sf |
|---|---|---|---|
| W = 1 um at 3 uA | 0.485 | 0.571 | 0.469 |
| W = 4 um at 3 uA | 0.411 | 0.501 | 0.399 |
| W = 0.3 um at 20 nA | 0.326 | 0.440 | 0.311 |

At sf, 1.08 V, 0 C a 4 um diode at 3 uA leaves only 0.40 V for VDD - vcl, which is below the
body-biased Vt of an L = 0.3 um NMOS (0.42 V). A 1 um diode leaves 0.47 V, so an L of 0.5 um
(0.38 V at Vsb 0.6 V) keeps about 90 mV of overdrive at the bitline's rest level. The narrow
standby diode at leakage currents drops only about 0.31 V to 0.44 V, so in standby `vcl` sits
well above its awake level, which the wake cycle must pull back down.
