# renfold-sense

renfold-sense is a 64-word by 4-bit single-port synchronous SRAM macro on IHP SG13G2, built from
sg13_lv devices for the weight and scratch buffers of an inference accelerator. It reads at
100 MHz from 1.08 V to 1.32 V and from 0 C to 85 C. The array uses the clamped source-line and
bit-line scheme (K. Nii et al., "A Low Power SRAM using Auto-Backgate-Controlled MT-CMOS",
ISLPED 1998, section 4): a diode-connected PMOS sets a clamp node `vcl` about one threshold below
the array supply, the bitlines rest at `vcl`, and in standby the cells' source line moves onto
it. Four NMOS-input StrongARM sense amplifiers, each with a 4-bit trim of switched latch loads,
sit behind 4:1 column muxes.

Every block is a hand-written ngspice subcircuit in `cells/`, one block a file, with the reason
for each size beside the device.

## Block diagram

```
 clk men wen a[5:0] d[3:0]        slp   trm          tc0..tc3[3:0]
  |   |   |    |      |            |     |                |
+-v---v---v----v------v------------v-----v-+              |
| ctrl: input registers, clock buffer,     |              |
| timing of pc, wle, sae, wde; sleep, trim |              |
+---+--------+-----------+--------+--------+              |
    | ra,wle | ca        | wde,d  | pc,sae,stby,wake,trim |
+---v---+ +--v-----+ +---v----+   |                       |
|rowdec | | coldec | | wdrv x4|   |                       |
+---+---+ +---+----+ +---+----+   |                       |
    | wl[15:0]| cs[3:0]  | dl,dlb |                       |
+---v---------+----------+--------v-----------------------v-+
| array 16x16 bitcell    | slice x4: clamp and source-line   |
| bl/blb[15:0], sl[3:0]  | switch, 4 precharge-and-hold      |
|                        | columns, 4:1 mux, trimmed sense   |
|                        | amplifier                         |
+------------------------+-------------------+---------------+
                                             | so/sob x4
                                      +------v------+
                                      | dout x4     |--> q[3:0]
                                      +-------------+
```

## Results

Every figure below is from the clean-clone `.ci/run` of the commit "Trim bench tests: which
firings serve as a history read, in one table", unless its row names another run. It passed in
3866 s on 8 cores and ended SIGNOFF OPEN for renfold (open: read_energy, model_agreement) and
SIGNOFF PASS for the drawn slice alone. The clean-clone run of the commit "Bench generator: one
helper writes the counted checks ..." (the same decks from a shorter generator) passed in 3733 s
with the same signoff table; its trim bench took 1.66 CPU minutes a sample on average and 2.19 at
the most. The commits after it change only documents. Every macro
bench simulates the extraction of the drawn slice (capacitance only) with the schematic of every
other block; signoff's own table says "on the schematic" for every row, since the other blocks are
not drawn. Worst is the worst corner of those listed.

| Figure | Limit | Worst | Corner of the worst | Corners run | Status |
|---|---|---|---|---|---|
| march bit errors, typical (function_typical) | 0 | 0 bits | tt | tt | met |
| march bit errors (bit_errors) | 0 | 0 bits | all | tt ss ff sf fs | met, extracted slice |
| march and read firings unresolved when sae falls (march_unresolved, read_unresolved) | 0 | 0 | all | tt ss ff sf fs | met |
| access time, clk pin to q (access_time) | at most 4.0 ns | 3.44 ns | ss | tt ss ff sf fs | met, extracted slice |
| access time, stretch | at most 3.0 ns | 3.44 ns | ss | tt ss ff sf fs | missed (stretch) |
| bitline split at sae (bitline_split) | at least 50 mV | 147 mV | ss | tt ss ff sf fs | met, extracted slice |
| read energy (read_energy) | at most 2.5 pJ | 3.87 pJ | tt | tt | missed; pending after three recorded attempts on the schematic slice (3.13 pJ there; doc/notes/read-energy.md) |
| residual offset after trim, 20 seeds (residual_offset) | at most 4 mV | 2.20 mV | tt (seed 18) | tt ss ff sf fs | met, extracted slice; 100 of 100 samples gave a value |
| offset before trim, mid code, 20 seeds | reported | -9.96 to +2.62 mV | ff | tt ss ff sf fs | reported |
| trim-mode offset less read offset, 20 seeds (trim_calibration, project row) | at most 2.0 mV | 1.53 mV | ff (seed 17) | tt ss ff sf fs | met |
| trim step at ff, 85 C (trim_step_ff, project row) | at most 3.2 mV | 2.76 mV | ff | ff | met (stretch) |
| input-referred noise, estimate (input_noise) | at most 0.8 mV rms | 0.194 mV rms | ss, 85 C | ss, 85 C | met, and the 0.5 mV stretch |
| array standby current (standby_current) | at most 200 nA | 180.35 nA, nominal devices; with device mismatch the current exceeds 200 nA at this corner | ff | ff | met |
| start-up errors (startup) | 0 | 0 bits | all | tt ss ff sf fs | met |
| wake from a settled standby (wake_*_errors) | 0 | 0 bits | all | ss sf fs ff | met |
| power-up with slp at 0, 20 cycles of men = 0, each read against its cell (powerup_errors, project row) | 0 | 0 bits | all | ss sf | met |
| six one-cycle standbys in a row (burst_errors, burst_unresolved, project rows) | 0 | 0 bits, 0 firings | ss | ss | met |
| `vcl` at the first read after them, above its awake level (burst_vcl_rise, project row) | at most 60 mV | 59.0 mV | ss | ss | met, 1.6% to spare; the climb levels off near 61 mV (doc/notes/burst-standby.md) |
| bitcell read margin, mean less three sigma of 20 seeds (cell_read_margin) | at least 100 mV | 164.0 mV | fs | fs | met |
| bitcell write margin, mean less three sigma of 20 seeds (cell_write_margin) | at least 50 mV | 78.7 mV | sf | sf | met |
| model agreement (model_agreement) | | not built | | | pending |
| failed tests of the sequencer bench (sequencer_bench) | 0 | 0 of 28 | | logic, no corner | met (Icarus; 14 tests at VOTES 5 and SETTLE 20, 14 at VOTES 3 and SETTLE 0) |
| sequencer output bits unknown after reset (sequencer_reset) | 0 | 0 of 34 | | logic, no corner | met |
| route violations of the sequencer (flow_routing) | 0 | 0 | | slow and fast Liberty | met (routed, slacks on its SPEF) |
| sequencer setup slack, 5% derate (flow_setup_slow, flow_setup_fast) | at least 0 ns | 0.266 ns | slow, 1.08 V, 125 C | slow, fast | met (0.705 ns at fast) |
| sequencer hold slack, 5% derate (flow_hold_slow, flow_hold_fast) | at least 0 ns | 0.193 ns | fast, 1.32 V, -40 C | slow, fast | met (0.460 ns at slow) |
| planted logic fault (sequencer_last_vote) | caught | caught | | | caught (the faults check); the circuit and layout faults are not built |
| drawn slice, DRC and LVS (signoff/slice.toml) | 0 errors, match | 0 errors, circuits match (netgen) | | | met; 3014 um2 |
| slice_dl_split, extracted slice alone (project row) | at least 50 mV | 87.9 mV | ss | tt ss ff sf fs | met (signoff/slice.toml, extracted) |
| 64-word march (`make march64`) | 0 | 0 bits, 0 unresolved | | ss ff | met on the schematic slice with sae from the sixth delay pair, from `make march64` on the commit "Drawn read slice: Magic Tcl scripts ..."; not run on the extraction, nor at tt |

Read figures a corner in that run: access 1.87 ns (tt), 3.44 ns (ss), 1.39 ns (ff), 2.46 ns
(sf), 2.40 ns (fs); bitline split at sae 147 mV (ss) to 310 mV (ff); split on dl at sae 39.1 mV
(ss), 33.6 mV (tt), 19.3 mV (ff), 23.4 mV (sf), 34.4 mV (fs); read energy 3.87 pJ at tt. Worst
residual a corner: tt 2.20, sf 2.11, ff 1.94, fs 1.51, ss 1.19 mV; worst calibration error a
corner: ff 1.53, tt 1.00, fs 0.91, sf 0.76, ss 0.49 mV. The trim bench took 1.80 CPU minutes a
sample on average and 2.52 at the most, with every core busy. sae comes from the fourth delay
pair (doc/notes/wake-dl-residue.md), the trim array of `sa` is one strip a group
(doc/notes/slice-layout.md, doc/notes/slice-trim-extracted.md), and the open items and their
reasons are in `signoff/pending`.

## Ports

| Port | Dir | Function |
|---|---|---|
| clk | in | clock; men, wen, a, d, slp and trm are sampled on its rising edge |
| men | in | macro enable; 0 makes the cycle a no-operation |
| wen | in | 1 writes d into a, 0 reads a onto q |
| a[5:0] | in | address; a[5:2] row, a[1:0] column within each bit's group of four |
| d[3:0] | in | write data |
| q[3:0] | out | read data; holds until the next read or trim firing |
| slp | in | standby; registered, acted on at the cycle boundary with the word lines low. Accesses are ignored while the registered slp is 1, in the wake cycle after it falls, and in every cycle that registers slp = 1. A wake cycle is followed by at least two awake cycles: slp = 1 at their edges blocks accesses but starts standby only at the edge after them, and is dropped if it has fallen by then. The clock may stop during standby |
| trm | in | trim mode, registered. Each cycle fires all four sense amplifiers onto q as a read with the word lines off: precharge holds the inputs at `vcl` until the window opens, then releases them, and they float on dl and the bitline pair that a[1:0] selects while the amplifiers decide |
| tc0..tc3[3:0] | in | trim code of each sense amplifier, offset binary, not registered: it reaches the sense amplifier directly, so the code present during a cycle's sense enable decides that cycle's q. Change tc only while clk is low and before the rising edge of the cycle that fires on it, and read q in that same cycle |
| vdd | supply | periphery |
| vdda | supply | array, clamps, source-line switches, precharge (same voltage as vdd) |
| vss | ground | |

In SPICE the buses are separate pins: `sram64x4 clk men wen a5 .. a0 d3 .. d0 q3 .. q0 slp trm
tc0_3 .. tc0_0 tc1_3 .. tc3_0 vdd vdda vss`. Raising a trim code moves the decision towards
q = 0. After power-up the input registers hold no defined value until the first rising edge.
Power up in one of two ways:

| Power-up | Rule | Bench |
|---|---|---|
| through standby | hold slp at 1 through the supply ramp and three rising edges of clk, then lower it; the wake cycle pulls `vcl` down | startup |
| awake | hold slp at 0 and give at least 20 cycles of men = 0 after the supplies settle before the first access | powerup |

The supply ramp lifts `vcl` to near vdda through its 1 pF MIM, and while the macro is awake only
the 3 uA bleed brings it down, about 25 mV a cycle. After the 20 cycles `vcl` was 0.538 V at ss
and 0.613 V at sf at the first read, 22 mV and 2 mV above its idle level (powerup bench,
`signoff sim`, schematic; doc/notes/power-up-slp0.md).

## Trim sequencer

The tester trims the four sense amplifiers through the trim sequencer (`rtl/trim_sequencer.sv`),
a small synchronous block outside the macro on the macro's clock. It runs a 4-bit
successive-approximation search on all four amplifiers at once, MSB first, and decides each bit by
the majority of an odd number of firings. Its registers take the falling edge of clk. It reads q
there, half a cycle after the rising edge that fired, and sets the next trial codes on the same
edge, so tc changes only while clk is low and the next rising edge fires on the new codes. One
firing a cycle is counted, and q must be valid within half a period of the rising edge (5 ns at
100 MHz, against the 4.0 ns access-time limit).

| Port | Dir | Function |
|---|---|---|
| clk | in | the macro's clock; the sequencer's registers take its falling edge |
| rst | in | synchronous reset, active high, sampled on the falling edge |
| run | in | 1 starts a search from idle and keeps it going; 0 abandons a search in progress |
| q[3:0] | in | the macro's q, bit b from sense amplifier b |
| trm | out | to the macro's trm |
| tc0..tc3[3:0] | out | to the macro's trim pins: the trial codes during a search, the found codes after it, the mid code 8 after reset or an abandoned search |
| done | out | 1 once a search has decided every bit; falls when the next search starts or on reset |
| fuse0..fuse3[3:0] | out | the codes to fuse while done is 1, else 0 |

| Parameter | Default | Meaning |
|---|---|---|
| VOTES | 5 | firings a bit, odd; the bit is kept when most of them give q = 1 |
| SETTLE | 20 | firings in trim mode that are not counted before the first vote |

The flow constrains the interface as follows (`flow/constraint.sdc`): q arrives at most 4.0 ns
after the rising edge, tc0..tc3 and trm settle at least 1.0 ns before the next rising edge, and
rst and run arrive at most 2.0 ns after the rising edge. Every delay is derated by 5%.

### Trim procedure

1. Hold rst at 1 over at least one falling edge of clk. Every output is then 0 or 1: trm and done
   are 0, tc0..tc3 are 8 and fuse0..fuse3 are 0.
2. Hold slp at 0, with the macro awake (past its wake cycle), from before run rises until done.
   In standby and in the wake cycle nothing fires and q keeps its last value, while the sequencer
   still counts the cycles. Raise run and hold it. At the next falling edge the sequencer raises
   trm, and the macro fires all four amplifiers at every rising edge from the next one on.
3. The first 20 firings (SETTLE, 200 ns at 100 MHz) are not counted, because after a wake `vcl`
   is under its level in trim mode (33 mV at tt and 121 mV at ff at the first firing). Entering
   trim mode with the wake from a settled standby, the macro's `vcl` was more than 2 mV from its
   settled trim-mode level for the first 8 firings at tt and the first 10 at ff, and within 2 mV
   from then on (`trim_wake_tt` and `trim_wake_ff` in benches/blocks/trim_wake.toml,
   `signoff sim`, schematic). 2 mV moves a decision by at most a twentieth of a step
   (doc/notes/trim-wake-settle.md). Settling after trm rises from idle cycles was not run.
4. Each bit, from bit 3 down, is tried by setting it on the code found so far. Five firings
   (VOTES) are made at that trial code, and the bit is kept where most of them give q = 1, since
   raising a code moves the decision towards q = 0. The half-step load that the macro adds in trim
   mode makes the search settle on the nearest code.
5. After 40 firings (SETTLE + 4 VOTES, 400 ns at 100 MHz) done rises and trm falls. fuse0..fuse3
   and tc0..tc3 hold the codes until the next search starts or rst is asserted.
6. Dropping run or asserting rst before done abandons the search. trm falls at the next falling
   edge, tc0..tc3 return to 8, and done and fuse0..fuse3 stay 0. After done, or after a search
   abandoned by run, run must fall and rise again for the next search. After rst, a search starts
   at the first falling edge on which run is 1.

`tools/trim_search.py` holds the same search, which the trim bench runs on the transistors. The
sequencer bench replays the firings that the sequencer counted through it and requires the same
codes, so the two cannot drift apart.

## Set-up and use

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`, Magic, netgen and KLayout for the drawn slice, and Icarus Verilog 13,
cocotb (installed by `make setup`), Yosys and the OpenROAD flow under `$FLOW_HOME` for the trim sequencer. Only a run whose last line is SIGNOFF PASS is signed off; a
run that ends SIGNOFF OPEN has every failure on the pending list, `signoff/pending`.

On a fresh machine, one command sets up and runs the main job, the march of the whole macro at
the typical corner:

    make setup march

and one command sets up and runs the tests:

    make setup test

Other targets: `make layout` draws the slice into build/layout/, `make layout-png` renews
doc/slice-layout.png from its extraction, `make bench BENCH=read CORNER=ss` runs one bench at one corner, `make signoff`
runs the whole sign-off (well over an hour on 8 cores), `make sequencer` runs the sequencer's cocotb tests
and reset test, `make flow` takes the sequencer through the OpenROAD flow into build/flow/, and
`make pending` prints the open items.
`.ci/run` installs what it uses, runs the tests and then `signoff run` on each configuration in
`signoff/`, and prints the pending list and its own wall time.

## Benches

| Bench | What it simulates | Figures |
|---|---|---|
| march | whole macro from a checkerboard: 16 words (one per row, all four mux columns) written and read, 0.2 us of clamped standby, read again, inverse written and read | bit_errors, unresolved (firings whose so and sob are less than 0.8 of the supply apart when sae falls) |
| read | whole macro after warm-up: a read right after a write of the opposite value in the same column, both data values, and reads after 1 us of men = 0 with the clock stopped for all but its first and last two cycles | access_ns, split_mv (bitlines at sae), split_dl_mv, energy_pj, unresolved |
| trim | slice with one column of cells per sample, fired through ctrl's window block (cells/window.sp) and the column decoder into the sae load of four amplifiers, one continuous transient a temperature paused after every firing: 4-bit search at 27 C in trim mode, each trial following the one before, then at the corner's temperature the offset in reads (a known differential set on the bitline before sae), each read following a decided read that left q = 1 or q = 0 (the trial before it, or a read driven there), the residual being the worse of the two, with brackets four times as wide above 60 C, the offset in trim mode at the same code, and the offset at mid code | residual_mv, residual_after_q1_mv, residual_after_q0_mv, trim_offset_mv, calibration_error_mv, offset_mv (mid code), code, unresolved, sae_high_ns, cpu_minutes |
| trimstep | slice without mismatch: offsets at codes 4 and 12 at 27 C and at the corner, the half-step load of trim mode at mid code, `vcl` in trim mode and at sae in a read | step_27c_mv, step_corner_mv, systematic_*_mv, half_step_*_mv, vcl_trim_*, vcl_sae_* |
| noise | slice amplifier in its integration phase, .noise integrated to one over twice the sensing phase's length (an estimate) | input_mv, sense_ns |
| standby | whole macro from a start in standby, clock stopped, 20 us; means of the vdda current over 18-19 us and 19-20 us | array_na, window_change_pct, periphery_na |
| startup | whole macro: supply ramp into standby, wake, write, read, slp raised inside a read, 0.2 us of standby with the clock stopped, wake and read back | errors |
| wake_ss, wake_sf, wake_fs, wake_ff | whole macro started in standby at the levels that a long standby settles to at the corner (doc/notes/long-standby.md), wake, sixteen words read | errors, unresolved |
| powerup | whole macro: supply ramp with slp at 0 and the clock running, 20 cycles of men = 0, four words of the power-up state read at once, each bit against its cell's own node at the read's edge, and a cell that the read turns counted too; at ss and sf | errors, vcl_first_read_v |
| burst | whole macro awake at ss: six standbys as close together as ctrl allows (slp low for each wake cycle alone), two reads right after | errors, unresolved, vcl_rise_mv (vcl at the first read above its awake level) |
| cell | bitcells under mismatch: N-curve read margin with the word line high and the bitlines at `vcl`, and the dl level at which a cell flips when written through a slice's mux | read_svnm_mv, write_margin_mv |
| vt | single devices: Vt against length and body bias, clamp diode Vsg | vt_*, vsg_* |
| sequencer | cocotb tests of the trim sequencer on Icarus Verilog around a model of the four comparators (offsets of either sign, on step boundaries and beyond the range, seeded noise, random unresolved firings, q settling 1.5 ns and 4.0 ns after the edge, run dropped while settling, while voting, on a bit's last vote and on the final vote, reset in a search, a second search), each search replayed through the Python search, at VOTES 5 and SETTLE 20 and at VOTES 3 and SETTLE 0; then the reset test | tests, failures, reset_unknown |
| flow | the sequencer through Yosys (read_slang) and the OpenROAD flow on sg13g2_stdcell at 100 MHz; slacks from the routed SPEF, one Liberty corner a session; it stops after the final report, short of the flow's LVS target, which fails as installed | route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns |

The decks `march.sp`, `read.sp`, `standby.sp`, `startup.sp`, `powerup.sp`, `burst.sp`, `wake_*.sp`
and `blocks/trim_wake_*.sp` (trim mode entered with the wake from a settled standby at tt and ff,
outside CI: `signoff sim benches/blocks/trim_wake.toml trim_wake_tt --corner tt`) are generated by
`tools/make_benches.py` from cycle tables, and `benches/blocks/energy_read.sp` (the read bench
with one supply a block) by `tools/make_energy_bench.py`, which it calls; CI regenerates them and
fails if they differ from the committed ones, and after drawing the slice it checks the vcl MIM's
extracted name that the wake and burst decks start (`python3 tools/make_benches.py
--check-extraction build/extracted/slice.spice`). Block benches used while sizing are in `benches/blocks/` with their own
configurations (`signoff sim benches/blocks/slice.toml slice_read --corner tt`).

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: bitcell, row16, array, rowdec, coldec, wdrv, clamp, pcol, mux4, sa, slice, ctrl with its sense-enable generator saedrv, dout, and the top `sram64x4` |
| benches/ | the macro and slice benches that signoff runs, and `blocks/` |
| layout/ | Magic Tcl scripts of the sense amplifier (sa.tcl) and the read slice (slice.tcl) |
| tools/ | layout picture (`layout_png.py`), trim search, trim bench driver, noise integrator, bench generators, a numpy waveform plotter (`wave_png.py`) for looking at `wrdata` files |
| rtl/ | the trim sequencer, synthesisable SystemVerilog |
| tb/ | the sequencer's cocotb tests, its comparator model, the reset test and the bench driver (`run.py`) |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and script (`run.sh`) |
| tests/ | pytest tests of the measurement code and the bench helpers; tests/faults/ holds the planted faults |
| doc/ | design review, design notes, the slice's layout picture (slice-layout.png, made by `make layout-png`) and the routed sequencer (sequencer-layout.png, made by `bash flow/run.sh --png`) |
| signoff/ | renfold.toml, the locked limits renfold.limits.toml, slice.toml (the drawn slice), pending |
