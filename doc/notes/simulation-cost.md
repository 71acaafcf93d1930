# Simulation cost of the macro benches

The whole macro is about 3,100 transistors: 1,536 in the array, 726 in ctrl (17 kit flip-flops
of 32 each), 4 x 129 in the slices, 160 in rowdec and the rest in coldec, wdrv and dout. With
the PSP model's internal nodes the matrix has 10,903 equations. Loading the devices takes 87% of
the time of a transient, so the cost of a bench is its Newton iteration count, about 29 ms an
iteration on one core of this machine with nothing else running.

## What failed

The first `.ci/run` that ran every bench at every corner did not finish in the 120 minutes that
CI allows. Its logs gave these wall times on 8 cores with every core busy: march 46 to 53
minutes a corner, read 20 to 25 minutes a corner, trim 2 to 4 minutes a sample (100 samples),
and the start-up bench at five corners was still running when the run was stopped.

## Measurements

The profile runs are `signoff sim` of the march deck cut short, with `rusage` at the end and
`stop when` at each clock edge, at tt, one core each, schematic.

| Run | Settings | Result |
|---|---|---|
| march, first 14 cycles | gear, `reltol=1e-3`, 200 ps largest step | 11,491 iterations, 2,137 accepted and 560 rejected time points, 337 s |
| same, a cycle at a time | as above | first cycle from `uic` 696 iterations, cycles with men = 0 300 to 380, a write cycle about 985 |
| same | largest step 1 ns | 11,108 iterations: the events set the steps, not the limit |
| same | trapezoidal, largest step 1 ns | 9,064 iterations (21% fewer) |
| same | gear, 1 ns, `trtol=20`; or `reltol=2e-3`, `vntol=1e-4`; or `chgtol=1e-13` | each stopped with "Timestep too small" at the clock buffer's internal node |
| first 6 cycles | `itl4=30` against the default | the same 3,632 iterations |
| trim bench, one 13.2 ns run of the slice | `reltol=1e-4`, 50 ps step | 1,518 iterations, 4.7 s |
| same | largest step 200 ps | 1,203 iterations, 3.1 s, dl - dlb at sae the same to 0.1 uV |
| one trim sample, tt seed 3 | `reltol=1e-3` against `1e-4` | residual 0.10 mV against 0.69 mV: too coarse for a 4 mV limit, kept at `1e-4` |
| read bench, tt | 1 us of men = 0 with the clock stopped for 0.96 us of it, 200 ps step | 13.5 minutes alone; access 2.276 ns, split 387 mV, energy 3.51 pJ against 2.268 ns, 381 mV and 3.52 pJ with the clock running through the idle microsecond |

## Run of the fixes

The `.ci/run` of the commit "Trim residual after a forced q of 1 and of 0, faster trim and read
benches, diode-limited wake pull-down, defined power-up state in the start-up bench", in a clean
clone with the 8 cores to itself: march 43 to 49 minutes a corner, read 15 to 17 minutes a
corner, trim samples 1.2 to 2.1 minutes each. signoff starts the benches in the order of the
rows that name them, so the start-up bench came last; with 20 us of standby it ran 63 minutes
at each corner without finishing, and the run was stopped at about 117 minutes
(doc/notes/startup-power-up.md).

## Fixes

- The read bench stops the clock for all but the first and last two of its hundred idle cycles
  (through a kit AND gate, as in the start-up bench). Precharge and the bleed hold the bitlines
  and `vcl` the same way whether or not the clock runs while men = 0, and the figures moved by
  under 2%.
- The trim bench checks the ends of a bisection bracket only when the search closes on one, and
  narrows its brackets around the expected crossing (the residual on +-1.25 uA, about +-10 mV,
  starting again on the whole range when the crossing lies outside): 21 runs a sample where the
  first cut took 25, with the history of each read now set. A 200 ps largest step saved a fifth
  more, but in that `.ci/run` two of the 100 samples (tt seed 12, fs seed 14) stopped with
  "Timestep too small" at the internal node of the kit buffer that drives pc, so the runs are
  back at a 50 ps step.
- The macro benches keep gear integration, `reltol=1e-3` and a 200 ps largest step, the one
  setting that has run the march at all five corners. The trapezoidal rule saves a fifth and is
  not yet tried at the other corners.

The march is one job a corner, 38 to 53 minutes in the runs so far with the other cores busy,
and it sets the floor of a sign-off run: about an hour on 8 cores, against the 30 minutes aimed
at. What is left to gain is in the device count (ctrl's flip-flops at half their transistors)
and in the write cycle, which costs three times a cycle with men = 0.

## Run of the sense, energy and standby changes

The `.ci/run` of the commit "Unresolved-firing counts, bitcell margins under mismatch, wake
benches from a settled standby", in a clean clone with the 8 cores to itself, took 5394 s, over
the 75 minutes planned for the run with the extracted slice. The table gives the wall time of
each run with the other cores busy, from the times of the files in its run folder, added over
the runs of a bench.

| Bench | Runs | Total | Longest run |
|---|---|---|---|
| trim | 100 | 389 min | 6.5 min |
| march | 5 | 159 min | 32.7 min |
| read | 5 | 53 min | 11.3 min |
| startup | 5 | 43 min | 8.9 min |
| wake_ss, wake_sf, wake_fs, wake_ff | 4 | 24 min | 6.1 min |
| cell | 40 | 18 min | 0.6 min |
| trimstep | 1 | 6.5 min | 6.5 min |
| standby, noise | 2 | 2.3 min | 2.2 min |

The trim bench now costs about twice a sample what it did (3.5 to 6.5 minutes, against 1.2 to
2.1), because each firing runs through saedrv with ctrl's window flop and its kit delay gate,
and at ff two of every five samples fall outside their narrow residual brackets and search the
whole range again. It is now the largest share of the run. Shortening the start-up bench's
standby to 0.2 us brought it from about 20 minutes a corner to under 9.

## Sequencer and flow benches

The two logic benches add little to a run. `signoff sim signoff/renfold.toml sequencer` took
1.9 s of wall time (28 cocotb tests at two parameter sets and the reset test on Icarus), and
`signoff sim signoff/renfold.toml flow` took 69 s of wall time and 63 s of CPU time, synthesis
to the final report with both slack sessions, with the other cores idle. The flow sets
NUM_CORES to the machine's core count, so in a sign-off run it shares the cores with the
transistor benches for about a minute.

The clean-clone `.ci/run` of the commit "Trim sequencer in SystemVerilog with its cocotb bench,
reset test, OpenROAD flow and planted logic fault" took 5289 s on 8 cores (spec check 5206 s),
against 4568 s for that of the commit "README: read at ss on the commit with saedrv taken back"
without the two logic benches. The logic benches account for under two minutes of the
difference; the rest was not traced to a bench in this run. It leaves about 2 minutes under the
90-minute bound. The clean-clone run of the commit "Trim search: one trim_input ...", which
changed only the sequencer bench's comparator model, took 5386 s with the same figures, 14 s under
the bound, so the run time varies by about 100 s between runs of one tree and the extracted slice
has to come with a cheaper trim bench.

## Trim bench on one transient a temperature

The trim bench used to start a fresh transient for every trial, two cycles long: a firing driven
to the history q, then the measured firing. Each run paid for an operating point and for the
history cycle, about 4,150 Newton iterations, and a sample took 21 such runs. The bench now runs
one transient at 27 C for the search and one at the corner's temperature for the offsets. The
transient pauses after every firing (`stop when time`), reads it with `meas`, and sets the next
firing's code, mode and injection with `alter` on DC sources, which ngspice takes up when the
transient resumes. The injection is a B source, a DC level in uA times a 0.8 ns window that ends
at sae in every cycle. A firing costs about 1,950 iterations (sf seed 8, 27 C, by `rusage
totiter` at the pauses), and the operating point is paid twice a sample.

The sixteen cells of the measured column were the next cost. With the same iterations, six
firings took 36.1 s with the sixteen cells and 23.0 s with two (ff seed 2, one process, the other
cores lightly loaded). Two cells moved the residual of ff seed 2 by 0.11 mV, because the other
fourteen cells' access devices carry leakage and capacitance at 85 C. The column now carries the
sixteen cells' access devices alone, taken from the bitcell in the netlist, with their storage
nodes held where a checkerboard keeps them.

A sample is now 28 firings: one to start and four trials at 27 C, then at the corner one to start,
five trials each after a read driven to q = 1, two after a read driven to q = 0, four in trim
mode and four at mid code. The runs below are by hand (`python3 tools/trim_bench.py` with the
header and netlist that signoff writes, schematic), each beside the earlier bench on the same
netlist with the slice placed first in both decks, several runs sharing the 8 cores.

| Sample | Earlier bench: residual after q = 1, q = 0 | This bench | CPU time, earlier and this |
|---|---|---|---|
| ff seed 2 | -1.689, -1.620 mV | -1.665, -1.602 mV | 204 s, 93 s |
| ff seed 3 | +0.101, +0.175 mV | +0.125, +0.201 mV | 200 s, 116 s |
| ff seed 7 | +1.361, +1.430 mV | +1.368, +1.436 mV | 191 s, 110 s |
| sf seed 3 | +1.082, +1.178 mV | +1.084, +1.181 mV | 183 s, 112 s |
| sf seed 8 | +0.417, +0.494 mV | +0.409, +0.474 mV | 181 s, 94 s |
| sf seed 14 | +0.641, +0.722 mV | +0.632, +0.704 mV | 191 s, 109 s |

Every sample kept its code, and the residual moved by at most 0.026 mV (ff seed 3), inside the
0.04 uA brackets of both benches. The CPU times of this bench were taken with 9 to 11 processes
on the 8 cores, the earlier bench's with about 6, so they overstate its cost against the earlier
one. ss seed 1 took 90 s. ff seed 6 took 35 firings and 117 s, because two of its trials near the
crossing were still undecided when sae fell at ff (sae high for about 1.0 ns there) and one
search closed on the end of its bracket and ran again four times wider.

## Power-up, burst and trim-wake benches

The two benches added to CI with the standby hold-off run at the corners that their rows name.
CPU times are from `/usr/bin/time` around `signoff sim`, one bench a core while other
simulations ran on the machine.

| Bench | Corners | Cycles | CPU a corner |
|---|---|---|---|
| powerup | ss, sf | 31 | 211 s (ss), 228 s (sf) |
| burst | ss | 30 | 299 s |
| trim_wake_tt, trim_wake_ff (benches/blocks, outside CI) | tt, ff | 45 | 791 s (tt), 858 s (ff) |

Together the CI benches add about 12 CPU-minutes, about a minute and a half of a run on 8 cores.
The burst bench's standby and wake cycles cost about three times an idle cycle, and it was cut
from four reads to two and from eight settling cycles to four to stay near 5 minutes.


## Runs with the extracted slice

With the slice's `layout` key every macro bench simulates its extraction: 156 devices and about
830 capacitors a slice, four slices in a macro deck. `signoff sim signoff/renfold.toml read
--corner ss -j 1` took 8 min 40 s of wall time alone on the machine.

The clean-clone `.ci/run` of the commit "Trim units of 0.49u for the half-step load at ff, sae
held one delay gate past the chain's clear ..." took 3923 s on 8 cores and failed on one run:
the start-up bench at fs stopped with "Timestep too small" in its supply ramp (the fix is the
next commit's 200 ps largest step). The table gives each bench's wall time in that run with the
other cores busy, from the times of the files in its run folders, added over the runs of a bench.

| Bench | Runs | Total | Longest run |
|---|---|---|---|
| trim | 100 | 206 min | 3.6 min |
| march | 5 | 145 min | 30.3 min |
| read | 5 | 46 min | 9.6 min |
| startup | 5 | 35 min | 8.8 min |
| cell | 40 | 19 min | 0.6 min |
| trimstep | 1 | 14 min | 14.0 min |
| wake_ss, wake_sf, wake_fs, wake_ff | 4 | 25 min | 6.4 min |
| powerup, burst | 3 | 12.5 min | 5.0 min |

The trim bench printed 2.04 CPU-minutes a sample on average and 3.56 at the most (100 samples,
every core busy). The run was shorter than the 4721 s of the last schematic run: the
march, the longest single run, took at most 30 minutes a corner here.

The clean-clone `.ci/run` of the next commit, with the start-up deck at a 200 ps largest step,
passed in 4700 s; its start-up runs took about 10 minutes a corner against 8.8 at most before.

## Trim bench at fewer firings

In the run above most samples at ff took 35 to 61 firings against 28 elsewhere. At 85 C the step
is about 3 mV at ff, so the residual and the half-step load of trim mode reach past brackets
sized for 27 C and below (+-0.625 uA on the residual, +-0.4 uA on the offset in trim mode, at
about 2.1 to 2.7 mV of dl - dlb a uA in the extraction). Each miss ran its bisection, then four
times the span with two iterations more. Two changes, in tools/trim_bench.py:

- Above 60 C the brackets of a sample start four times as wide with two iterations more, the
  bracket that a miss searched next, so the resolution in current is the same.
- A trial that follows a decided read (so and sob at least 0.3 V apart when sae fell) that left
  q at the trial's history takes that read as its history read, instead of firing one more read
  driven to that q. A trim-mode firing or an undecided read never counts.

The bench also sums the drawn wire of the three other slices on sae, pc and cs0 from the slice's
subcircuit in $SIGNOFF_NETLIST (35.9, 30.6 and 9.5 fF in the extraction, none in a schematic run),
where it carried the figures of one extraction as constants.

`signoff sim signoff/renfold.toml trim --corner C --samples 3 -j 1` (extracted) on the tree before
and after, with 8 to 9 simulations sharing the 8 cores:

| Sample | Before: after a q of 1 / of 0 | After | Firings | CPU minutes |
|---|---|---|---|---|
| ff seed 1 | +2.147 / +2.164 mV | +2.122 / +2.160 mV | 53, 36 | 2.81, 1.93 |
| ff seed 2 | +1.354 / +1.396 mV | +1.354 / +1.426 mV | 45, 36 | 2.43, 1.89 |
| ff seed 3 | +1.401 / +1.425 mV | +1.408 / +1.425 mV | 45, 37 | 2.40, 1.97 |
| sf seed 1 | +1.214 / +1.155 mV | +1.216 / +1.117 mV | 30, 26 | 1.64, 1.41 |
| sf seed 2 | +1.588 / +1.541 mV | +1.566 / +1.520 mV | 38, 25 | 2.06, 1.34 |
| sf seed 3 | +0.055 / -0.046 mV | +0.073 / +0.022 mV | 38, 24 | 2.10, 1.31 |

Every code stayed, and the residual (the worse of the two) moved by at most 0.030 mV (ff seed 2),
the offset after a q of 0 at sf seed 3 by 0.068 mV. After the change, fs seeds 1 to 3 took 35 to
36 firings and 1.79 to 1.89 CPU minutes, tt 25 to 26 firings and 1.36 to 1.44, and ss 25 to 27
firings and 1.36 to 1.46, so the 15 samples average 1.59 CPU minutes, 1.97 at most. The
waveforms of ss seed 1 (so, sob, dl, dlb, sae and q written out at the end of a hand run of the
bench) show q at the trial's history before every trial of the two read searches, whether a
history read or the trial before set it.

The clean-clone `.ci/run` of the commit "Trim bench tests: which firings serve as a history read,
in one table" (sae from the fourth pair, one strip a trim group, the trim bench above) passed in
3866 s on 8 cores. Wall time of each bench with the other cores busy, from the times of the files
in its run folders, added over the runs:

| Bench | Runs | Total | Longest run |
|---|---|---|---|
| trim | 100 | 182 min | 2.5 min |
| march | 5 | 159 min | 33.3 min |
| read | 5 | 50 min | 10.7 min |
| startup | 5 | 43 min | 8.8 min |
| wake_ss, wake_sf, wake_fs, wake_ff | 4 | 25 min | 6.4 min |
| cell | 40 | 13 min | 0.4 min |
| powerup, burst | 3 | 12.6 min | 5.1 min |
| trimstep | 1 | 11.2 min | 11.2 min |
| standby, noise, flow, sequencer | 4 | 3.5 min | 1.9 min |

The trim bench printed 1.80 CPU minutes a sample on average and 2.52 at the most (tt seed 19, 32
firings after a bracket miss). By corner the averages were ff 2.25 (35 firings), fs 1.87 (35), tt
1.85 (27), ss 1.55 (25) and sf 1.50 (25) CPU minutes. With every core busy a firing costs about
4 s of CPU time, against 3.2 s to 3.4 s in the runs by hand above with 8 to 9 simulations on the
machine, so the average of a sign-off run came out above those runs (1.80 against 1.59 CPU
minutes).
