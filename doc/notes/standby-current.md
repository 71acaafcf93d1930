# Array standby current at the fast corner

In standby each slice's source line and its bitlines sit on `vcl`, which the always-on narrow
diode pair of the clamp feeds from vdda. The array takes 181.3 nA from vdda at ff, 1.32 V, 85 C,
against the limit of 200 nA (`signoff sim signoff/renfold.toml standby --corner ff`, schematic,
both 1 us means 181.32 nA). That figure is for nominal devices; with device mismatch the current
exceeds 200 nA at this corner. The source lines then sit at 0.785 V. The landed macro took 291.1 nA
with its source lines at 1.082 V.

## Where the current goes

The slice bench (benches/blocks/standby_slice.sp) holds one slice in standby with 64 cells, the
clamp, the four precharge-and-hold columns, the mux, the sense amplifier and the write driver, and
puts an ammeter on every path out of vdda, `vcl` and the source line. The cells are a bench copy
of the bitcell (same devices and sizes) whose pull-down and load sources go to ammeter buses
sorted by the stored value, so the off devices are measured apart from the on ones. The run starts
in standby, and the figures are the means over 19 us to 20 us, where the two last 1 us means agree
exactly. The slice draws a quarter of the macro's vdda current (72.76 nA against 291.05 nA for the
landed design, 45.33 nA against 181.32 nA now), so the table gives four times the slice figures.

```
signoff sim benches/blocks/standby.toml standby_slice --corner ff
signoff sim benches/blocks/standby.toml standby_clamp --corner ff
```

standby_clamp (benches/blocks/standby_clamp.sp) holds bench copies of the landed and the present
clamp with `vcl` at their own standby levels and splits their own current by branch.

| Path, four slices, ff 1.32 V 85 C | Landed | Periphery share removed | Present |
|---|---|---|---|
| cells: off pull-downs | 105.3 nA | 105.8 nA | 88.2 nA |
| cells: access devices on the 0 side (bitlines to the cells) | 98.0 nA | 98.4 nA | 82.8 nA |
| cells: off loads | 17.2 nA | 18.1 nA | 4.4 nA |
| cells: junction and gate leakage (rest of the sl, bitline and n-well current) | 4.9 nA | 5.2 nA | 1.4 nA |
| write drivers: pull-downs from dl and dlb at `vcl` | 30.0 nA | 3.1 nA | 2.9 nA |
| clamp: wake pull-down (off) | 19.4 nA | not split | 1.5 nA |
| clamp: bleed (off) | 9.4 nA | not split | 0.8 nA |
| clamp: stby inverter on vdda | 6.5 nA | not split | 1.1 nA |
| clamp: own current, all branches | 35.3 nA | 3.8 nA | 3.4 nA |
| sense amplifier inputs | 0.1 nA | 0.1 nA | 0.0 nA |
| precharge and mux devices: junctions, less the gate current from pc into the bitlines and dl | 0.2 nA | 0.3 nA | -1.8 nA |
| total (slice bench, four times) | 291.0 nA | 234.7 nA | 181.3 nA |
| macro bench | 291.05 nA | not run | 181.32 nA |
| source line in standby | 1.082 V | 1.092 V | 0.785 V |

The clamp's branches come from standby_clamp with `vcl` at 1.082 V (landed) and 0.785 V (present),
and agree with the clamp's own current in the slice bench within 0.01 nA. With the bitlines at
0.785 V the gates of the precharge, equalize and dl precharge devices, at pc from vdd, feed about
2 nA into the bitlines and dl, so the cells take that much more than vdda supplies. The word
lines' gate current, 0.2 nA to 0.8 nA, likewise does not come from vdda. The periphery's own
current on vdd (about 1.2 uA in the macro) is reported by the standby bench beside the array
figure and is not part of this row.

The cells take 226 nA of the landed 291 nA, nearly equal shares in the off pull-downs and in the
access devices whose drain is the bitline at `vcl`. Neither falls with width, and both fall only
through DIBL as the source line and the bitlines go down. At ff, 85 C, a 2 um off NMOS at L = 0.13
um leaks 3.75 nA at 1.08 V across it, 2.50 nA at 0.6 V and 1.66 nA at 0.3 V, so DIBL is stronger
at this corner than the figures at 0.7 V and 1.0 V in array-leakage.md suggest.

## Periphery share removed

- Write driver: each pull-down is a stack of two 1u devices instead of one 2u device. The stack
leaks 0.38 nA from dl at `vcl` instead of 3.75 nA. The write at sf, 1.08 V, 0 C still flips the
cell 0.64 ns after wde rises (0.47 ns before), and a wde pulse of half the macro's 2 ns still
writes both values (`signoff sim benches/blocks/array.toml array_write --corner sf`, and 0.66 ns
at ss). The bench's mux, precharge and equalize stand-ins now have the sizes of mux4 and pcol.
- Wake pull-down switch: L = 0.13 um instead of 0.5 um, whose lower threshold leaked 4.8 nA a
slice through the wake diode.
- Bleed: a short 0.15u footer under the long bleed, which leaked 2.4 nA a slice with its gate at 0
V.
- stby inverter: its PMOS is 0.3u/0.3u, a third of the short device's leakage from vdda.

## Deeper standby clamp

The cells' share falls only with the levels of the source line and the bitlines. The attempts
below change the narrow always-on path of the clamp and nothing else. Retention is the smallest
stored differential of any cell over the run of the slice benches (standby_vcl, 3 us of standby;
standby_long, 10 ms), and the wake is judged by `vcl` at the end of the wake cycle against its
awake level.

| Attempt | Narrow path | Array at ff | sl at ff | Outcome |
|---|---|---|---|---|
| 1 | two min PMOS diodes in series | 191.2 nA (macro bench) | 0.849 V | met at ff, lost a cell at fs, 85 C with mismatch |
| 2 | min PMOS diode under a 0.15u/20u PMOS with its gate at vss, as a resistor | 222.0 nA (slice bench) | 1.013 V | not deep enough |
| 3 | min PMOS diode over a min NMOS diode (present design) | 181.3 nA (macro bench) | 0.785 V | met, retention and wake held at ss, sf and fs |

Attempt 1 holds every cell and wakes within 25 mV of the awake `vcl` at ss and sf, 0 C. At fs,
1.08 V, 85 C, though, the slow PMOS diodes drop much more while the fast NMOS cells leak, and
`vcl` settles near 0.39 V. The source-line switch to `vcl` is a PMOS whose Vsg equals `vcl`, so it
nearly turns off there and the source line sinks further. In 10 mismatch samples (`signoff sim
benches/blocks/standby.toml standby_long --corner fs --samples 10`, run on a 100 us copy of the
deck) sample 7 settled with sl at 0.26 V, and one cell's '1' node decayed and flipped after 57 us
of standby. A third diode in the stack gave 150 nA at ff (slice bench), but at fs, without
mismatch, the source line fell to 0.18 V and the cells' differential to under 1 mV.

Attempt 2 adds an I x R drop that vanishes at the cold corners, where the leakage is a thousand
times smaller. The 20 um PMOS lowered sl by only 80 mV at ff, which puts it near 1.4 MOhm. About
10 MOhm, over 100 um of channel at this width, would be needed (estimate, not simulated).

Attempt 3 replaces the lower PMOS diode with an NMOS diode (drain and gate on the PMOS diode's
drain, source on `vcl`). Its drop follows the NMOS, which is fast at both ff and fs, so it adds
more than a second PMOS diode at ff but much less at fs. An NMOS diode alone left 211.5 nA at ff
(slice bench). Because the narrow path now helps the wide diode less during the wake, the wake
pull-down's diode went from 0.3u/1u to 0.2u/1u (wake-read-ss.md).

| Corner | vcl awake | sl after 10 ms of standby | end of the wake cycle | retention |
|---|---|---|---|---|
| ff, 1.32 V, 85 C | 0.918 V | 0.786 V | 0.796 V | held |
| fs, 1.08 V, 85 C, 10 mismatch samples | 0.593 V to 0.618 V | 0.426 V to 0.489 V | 0.523 V to 0.544 V | all held |
| tt, 1.20 V, 27 C | 0.701 V | 0.707 V | 0.639 V | held |
| sf, 1.08 V, 0 C | 0.611 V | 0.725 V | 0.595 V | held |
| ss, 1.08 V, 0 C | 0.516 V | 0.634 V | 0.539 V | held |

The figures come from `signoff sim benches/blocks/standby.toml standby_long --corner C`, at fs
with `--samples 10` (schematic). Retention at the other corners was run without mismatch. In every
run the smallest stored differential of any cell stayed within 15 mV of the source line's level.
The march at ss (`signoff sim signoff/renfold.toml march --corner ss`, schematic) read back with 0
bit errors and no unresolved firing, the first read after its standby and wake included. It ran
with the precharge columns, mux and sense amplifier as they stood before their latest resizing
(equalizers at 0.15u). The macro figure and the breakdown above include that resizing.
The start-up bench (`signoff sim signoff/renfold.toml startup --corner fs`, and at ss, schematic)
wrote and read back with 0 bit errors at both corners.
