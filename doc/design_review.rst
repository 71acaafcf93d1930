Design review
=============

The plan of the macro was read against the specification by reviewers who had no part in it.
Each finding below was worked out by hand calculation on a concrete case. The table keeps the
failing case, its severity, the fix taken and the bench or test of this project that covers it.
Every finding came from reading and hand calculation; the "Covered by" column names the run
that now measures it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With only leakage on the clamp diode, ``vcl`` rises to 0.15 V to 0.4 V below VDD. At sf,
       1.08 V, 0 C the long pass devices then sit below threshold, so reads after idle or
       standby and precharge after a write fail, and trim mode runs the pair 0.3 V higher than
       reads do.
     - Blocks residual_offset; risks bit_errors and bitline_split.
     - A long-channel NMOS bleed of a few uA on each clamp, on whenever the macro is awake.
       Pass devices are sized against VDD - vcl at that current. Benches run warm-up cycles.
     - ``read`` bench (read after an opposite write, read after 1 us of men = 0 with the clock
       stopped for 0.96 us of it), ``trim`` bench (``vcl_trim`` beside ``vcl_sae``).
   * - R2
     - A search on the sign of q stops below the crossing: at tt with a 3.75 mV step and
       +5.55 mV offset it ends 3.68 mV off where the next code leaves 0.08 mV.
     - Blocks residual_offset.
     - One unit load (half a step) on the q = 1 side while trm = 1, so the search settles on
       the nearest code; odd-majority firings.
     - ``tests/test_trim_search.py`` (offsets of +(k + 0.4) and -(k + 0.4) steps), the
       ``residual_offset`` row.
   * - R3
     - The trim step follows the pair's Id/gm, 3.5 times apart from ss to ff and 20% to 45%
       from 27 C to the corner temperature, while Vt mismatch does not, so a large correction
       chosen at 27 C is off by several mV hot or cold.
     - Blocks residual_offset.
     - Small offset before trim (pair W L about 8 um2), step at most 2.5 mV at ff.
     - ``trim`` bench (``step_27c_mv`` and ``step_corner_mv``), ``residual_offset`` over 20
       seeds at five corners.
   * - R4
     - In standby a single diode drops only 0.15 V to 0.2 V at leakage current, so leakage
       barely falls, and a short window measures ``vcl`` settling, not leakage.
     - Blocks standby_current.
     - Split clamp: wide diode off in standby, narrow diode always on. The standby bench holds
       12 us from a start in standby and compares two 1 us windows.
     - ``standby`` bench (``array_na``, ``window_change_pct``); the march's read after
       standby.
   * - R5
     - The cell current is the same at sf and ss, but a sae chain of kit inverters is about
       1.6 times faster at sf, so the split at sae is smallest at sf.
     - Risks bitline_split.
     - sae delay from NMOS-limited stages that track the cell.
     - ``read`` bench, ``bitline_split`` row at five corners.
   * - R6
     - The access chain was budgeted 0.6 ns to 1.2 ns short (sense decision at 0.10 V
       overdrive, flip-flop clock to q, pair gate load).
     - Risks access_time; loses the stretch goal.
     - 1.1 ns budgeted for sensing; target 3.3 ns against 4.0 ns; shortest pass lengths from
       the measured Vt(L).
     - ``read`` bench, ``access_time`` and ``access_time_stretch`` rows.
   * - R7
     - The energy budget left out about 0.66 pF of long-channel precharge gates and the mux
       gates, giving 2.3 pJ to 2.7 pJ against 2.5 pJ.
     - Risks read_energy.
     - Precharge widths are the smallest that restore the bitlines at sf; energy measured on
       the first macro.
     - ``read`` bench, ``read_energy`` row at tt.
   * - R8
     - A source line that moves to ``vcl`` while a word line is high can flip the whole row
       (fs, 1.08 V, 85 C).
     - Minor.
     - slp is registered, acted on at a cycle boundary, and accesses are blocked in standby
       and in the wake cycle.
     - ``startup`` bench (slp raised inside a read, data read back after the wake).
   * - R9
     - About 250 CPU minutes of benches and faults exceed 30 minutes on 8 cores, and a 25
       minute march meets the default 30 minute run limit.
     - Minor.
     - The march sets ``minutes = 60``; faults aim at short benches.
     - The wall time that ``.ci/run`` prints.

Second reading of the plan
--------------------------

A second reading of the plan and the specification found four more cases, again by hand
calculation. Each was then checked against the macro as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a long cold standby (sf, 1.08 V, 0 C) leakage is tiny, so ``vcl`` and the bitlines
       creep up about 0.2 V. A 3 uA bleed alone pulls only 30 fC in the wake cycle, so the
       first read sees bitlines about 0.1 V high and the long mux devices barely conduct.
     - Risks bit_errors after standby.
     - A pull-down on ``vcl`` is on during the wake cycle, on top of the bleed: a 0.3u/0.5u
       switch behind an NMOS diode (0.3u/1u), so that it fades near the awake level. In the
       slice bench ``vcl`` rose to 0.81 V in 3 us of standby at sf and ended the wake cycle at
       0.61 V, against 0.62 V awake; at ss 0.55 V against 0.52 V.
     - ``startup`` bench: 2 us of standby with the clock stopped, wake and read back, at
       every corner; the ``march`` wakes from 0.2 us of standby. The first cut's pull-down, a
       plain switch, left ``vcl`` 90 mV low and the march at ss missed one bit
       (doc/notes/wake-read-ss.md). A standby long enough for ``vcl`` to settle is not
       simulated yet (pending key long-standby).
   * - S2
     - A NAND SR latch on the sense nodes loads them according to the last q, so the offset
       moves by about two trim steps with the previous read.
     - Risks residual_offset.
     - dout puts identical inverters between so/sob and the latch, so the sense nodes see
       the same load whatever q holds. The first version let the reset inverter drive q as
       well, which G1 below mended.
     - ``trim`` bench runs with dout connected and measures the residual in a read that
       follows a firing driven to q = 1 and, separately, to q = 0; ``trim.residual_mv`` is the
       worse (``residual_after_q1_mv``, ``residual_after_q0_mv``).
   * - S3
     - The residual was judged in trim mode, where precharge holds the inputs and ``vcl``
       sits 20 mV to 55 mV higher than at sae in a read, so the trim correction differs from
       the one that a read sees.
     - Risks residual_offset.
     - The code is searched in trim mode, but ``trim.residual_mv`` is measured with trm = 0:
       precharge released, the inputs floating on the bitline loads, and a known differential
       set by a current pulse on the bitline before sae, after one read cycle whose firing is
       driven to a known q.
     - ``trim`` bench (``vcl_sae``), ``trimstep`` bench (``vcl_trim_*`` beside
       ``vcl_sae_*``).
   * - S4
     - If the macro registered tc, a sequencer that reads q in the cycle after it sets a code
       would read the result of the previous code and end two steps off.
     - Risks residual_offset through the sequencer.
     - tc is not registered: the code present at a cycle's sense enable decides that cycle's
       q, and trm is registered like every control input. The README's port table states it.
     - The sequencer and its cocotb bench are not built yet; they are on the pending list
       with this rule.

Review of the first macro
-------------------------

The first macro on transistors was read from its netlists and benches, with the results of a
clean-clone sign-off run, by a reviewer who had no part in it. Each case below was checked
against the netlists before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The trim bench fired one amplifier from a kit buffer with a flat 1.4 ns sae, while the
       macro's sae ended itself about 0.84 ns after it rose at ss and drove four amplifiers. In
       trim mode at ss every firing of the macro ended undecided, and q kept the previous read.
     - Risks residual_offset; the trim path of a tester was not simulated.
     - sae is held in saedrv until the delay chain clears after the word line (2.3 ns to
       2.5 ns at ss). The trim bench fires through saedrv with ctrl's window flop and
       word-line stop, into the sae wire and three amplifier loads measured by
       ``benches/blocks/sense_saeload.sp``.
     - ``trim`` bench (``unresolved``, ``smallest_split_v``, ``sae_high_ns``),
       ``benches/blocks/macro_trim.sp`` at ss, the ``march_unresolved`` and
       ``read_unresolved`` rows.
   * - F2
     - The latch's mismatch reached the input almost 1:1 at ff (12 mV one sigma before trim),
       and the step at ss was a quarter of the step at ff, so the range at ss was about +-5 mV.
     - Blocks residual_offset.
     - Latch NMOS 4u/0.52u sized from the measured sensitivities, trim units widened for a
       3.1 mV step at ff and 85 C, the half-step unit made exactly half a step
       (doc/notes/sense-sizing.md). With the later fixes G1, G2 and G5 every one of the 100
       samples was within the row in the clean-clone sign-off run of the commit "Sense path:
       MIM kickback capacitors, ...": worst 3.94 mV at sf, 2.02 mV at ff.
     - ``trim`` and ``trimstep`` benches at five corners, the ``residual_offset`` row.
   * - F3
     - Read energy was 3.52 pJ at tt, most of it in the clock, the flip-flops and the pc
       drivers rather than the bitlines.
     - Blocks read_energy.
     - A breakdown by block from separate supplies; data flip-flops and the standby and trim
       registers clocked through kit clock gates only when they change; pc driver sized for
       the 0.3 pC the line takes; write-stretch delays gated by the write flag; minimum
       equalizers. 3.13 pJ, still over the limit after three recorded attempts
       (doc/notes/read-energy.md).
     - ``benches/blocks/energy_read.sp``, the ``read_energy`` row (pending).
   * - F4
     - In standby the write drivers' 2u pull-downs leaked from dl at ``vcl``, and the cells
       alone exceeded 200 nA at ff with the source line 0.24 V below vdda.
     - Blocks standby_current.
     - Stacked write-driver pull-downs, short-channel wake switch and bleed footer, and a
       standby clamp of a PMOS diode over an NMOS diode that puts the source line at 0.785 V
       at ff, 181.3 nA with nominal devices (over 200 nA with device mismatch), with
       retention checked at fs, 85 C over 10 mismatch samples (doc/notes/standby-current.md).
     - ``standby`` bench, ``benches/blocks/standby_slice.sp`` and ``standby_long.sp``, the
       ``wake_*_errors`` rows.
   * - F5
     - dout is a latch, so an amplifier that did not fire shows the previous q, and a quarter
       of the march's checks equal the bit read before them. 192 of the 256 cells, every
       half-selected one, are never read, and the cell is never judged with mismatch.
     - Risks bit_errors.
     - Every firing of the march, the read bench and the wake benches is checked just before
       sae falls (or when q is checked, if sae is still high). A cell bench with 20 seeds
       judges read stability and write margin at the mean less three sigma. The 64-word march
       is a make target whose results are not recorded yet.
     - ``march_unresolved``, ``read_unresolved``, ``cell_read_margin``, ``cell_write_margin``
       rows; pending key march-64-word.
   * - F6
     - Lesser cases: offset before trim is printed at code 8, already half a step from zero;
       at ss the bitline holders never turn on (their source is at 0.52 V); at both ends of a
       write the driver overlapped pc by about one gate.
     - Minor.
     - The write enable now waits for pc to fall and pc waits for wde to fall, so they never
       overlap (cells/ctrl.sp). The code-8 offset and the holders at ss are unchanged.
     - ``benches/blocks/ctrl_timing.sp`` at ss; the other two are not covered.

Found while closing the sense path
----------------------------------

The cases below were found by testbench runs while the residual offset and the hot crossings
were worked on. Each was reproduced with the amplifier or slice alone before the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - dout's reset inverter drove both the NOR latch and q, so at ff, where a near-balanced
       firing holds so and sob near 0.45 V in the inverters' gain region, so carried more load
       than sob (+7 mV to +10 mV of systematic offset) and the load followed the last q (3.6 mV
       between a read after q = 1 and after q = 0). The first fix (S2) did not cover it.
     - Blocked residual_offset at ff.
     - Two inverters a side, a NAND latch and a dummy NAND that loads the reset side as the q
       driver loads the set side (doc/notes/dout-history-offset.md).
     - ``trim`` bench (``residual_after_q1_mv``, ``residual_after_q0_mv``) and ``trimstep``
       (``systematic_27c_mv``, ``systematic_corner_mv``) at five corners.
   * - G2
     - The 2u/2u NMOS kickback devices carried about 2 mV one sigma of offset that trim mode,
       with precharge holding the inputs, never saw, and at ff they returned almost no charge.
     - Risked residual_offset.
     - MIM capacitors of about 10 fF from sae to each input (doc/notes/slice-sense-kickback.md).
     - ``trim`` bench at five corners; slice_read at ss for the decision time.
   * - G3
     - The trim bench's operating point needed source stepping in every run, because gmin
       stepping could not settle saedrv's gate-load nodes; a few samples stopped with
       "Transient op failed" or "timestep too small" and gave no value.
     - Left samples of residual_offset without a value.
     - The bench starts the delay pairs' nodes, dout's latch and the column's cells from
       ``.ic`` values, and gmin stepping then settles at once.
     - ``trim`` bench samples at five corners (a sample without a value fails the row).
   * - G4
     - At the hot crossings precharge left the columns 5 mV to 8 mV under ``vcl``, because
       ``vcl`` had no capacitance of its own and dipped 0.37 V when pc returned.
     - Risked the restore budget at the crossings.
     - A 1 pF MIM capacitor from ``vcl`` to vdda in each slice (doc/notes/vcl-restore-hot.md).
     - slice_restore and slice_read at the four crossings (doc/notes/crossings.md), outside CI.
   * - G5
     - pc returned about 0.25 ns after sae at ff, while a firing near its crossing was still
       deciding, so the dl precharge and equalizer, whose own mismatch then set how fast each
       input was pulled back to ``vcl``, moved the offset. In seed 2 at ff they moved it by
       0.12 mV at 27 C and by 3.5 mV at 85 C, which the code chosen at 27 C could not follow.
     - Blocked residual_offset at ff.
     - Each slice holds its dl precharge off while sae is high (pcd = pc and not sae), so an
       amplifier decides on floating inputs in reads and in trim mode alike
       (doc/notes/dl-precharge-decision.md).
     - ``trim`` bench at five corners.
   * - G6
     - The cell bench's read slice ran with its precharge off and its mux off, so its columns and
       dl had no DC path once the kickback devices became capacitors. fs seed 10 took its DC
       sweep past 15 minutes, and sf seeds 10 and 16 reported a write margin of -500 mV.
     - Left the bitcell margin rows without a valid value.
     - The read slice of benches/cell.sp keeps its precharge on; seed 9 at fs gave the same
       figures as before, and the three seeds converge.
     - ``cell`` bench at fs and sf, 20 seeds each.
   * - G7
     - sae from the third delay pair together with the held dl precharge read four bits wrong
       in the wake benches at ss and sf. The waveforms show dl and dlb still 126 mV apart with
       the previous read's data at the next read, because those decks started the vcl MIM
       uncharged, so vcl stood near 1.0 V in standby and the NMOS dl precharge, with its gate at
       vdd, could not bring the lines back to vcl (doc/notes/wake-dl-residue.md).
     - Broke wake_ss_errors and wake_sf_errors.
     - The wake decks start the MIM at its standby level, and there the third pair reads every
       bit. On the extraction the split on dl at ff rules out the third pair (3.8 mV) and leaves
       19.3 mV with the fourth. A build copy of saedrv with sae from the fourth pair gave 3.51 ns
       at ss and passed read, wake, trimstep, march, burst and start-up. In the power-up bench
       at ss 15 cells came up against their 10 mV power-up bias and were read as they stood, so
       that bench now checks each read against its cell's own node, and saedrv takes the fourth
       pair. The residue also bounds ``vcl`` at the wake: with the fourth pair wake_ss fails
       from a standby 0.2 V above its settled level at ss, where the sixth pair reads every bit.
     - ``wake_ss`` and ``wake_sf`` benches; ``read`` (split_dl_mv) and ``powerup`` benches.
   * - G8
     - The first drawing of the amplifier, extracted into the slice, cut the trim step at ff
       from 2.45 mV to 1.37 mV and gave -1.6 mV of systematic offset at 27 C and -2.9 mV at
       85 C, because x1 and x2 carry about 14 fF of wire each and coupled unequally to the
       tail (2.79 fF against 1.46 fF), and dl and dlb coupled unequally to pc, pcd, vcl and
       trim by up to 2.3 fF.
     - Blocks the extracted slice in the macro benches (residual_offset range at ss).
     - The pair's drain lines and the dl and dlb routes are mirrored (x1 and x2 to the tail,
       and dl and dlb to pc, pcd, vcl and trim, now under 0.05 fF apart; dl and dlb to sae still
       0.12 fF). Each trim group is now one PMOS strip, which brought x1 and x2 to 5.7 fF of
       wire with 0.80 fF between them, every coupling of inp, inn, x1 and x2 within 0.04 fF of
       its mirror, and node a of a unit to 0.40u for the step, and every macro bench simulates
       the extraction (doc/notes/slice-layout.md, doc/notes/slice-trim-extracted.md).
     - trimstep and trim on the extraction; ``signoff/slice.toml``.

Review of the trim sequencer
----------------------------

The trim sequencer, its README section and trim procedure, the Python search, the cocotb bench,
the reset test, the flow constraints and the trim gating of ctrl were read by a reviewer who had
no part in them. The reviewer ran the bench, seven more parameter sets (VOTES and SETTLE of 1 and
0, 1 and 1, 7 and 1, 7 and 3, 5 and 1, 3 and 2, 1 and 20, 84 tests, all passed), a trace bench
with run toggling every cycle and reset with run held high, Yosys synthesis, and five mutants of
the sequencer against the bench. The flow and the transistor benches were not part of it. No
fault was found in the sequencer. The findings below are holes in the bench and in the README,
each shown on a patched copy or worked through the netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A sequencer that clears its vote counts after each bit's last vote but not when run
       falls passes all 24 tests, because no test abandoned a search in the middle of a bit.
       Dropped at bit 3's last vote, amplifiers 0 and 3 carry four votes of 1 into the next
       search, and amplifier 0 (-5.3 steps) keeps bit 3 whatever it fires.
     - Risks sequencer_bench (a hole in the bench).
     - A test that drops run on the falling edge of bit 3's last vote and then runs a full
       search.
     - ``run_dropped_on_a_last_vote`` in tb/test_trim_sequencer.py; the mutant now fails 4
       tests.
   * - S2
     - A sequencer that lets the final vote finish the search while run is already low reports
       done on an abandoned search and passes all 24 tests.
     - Risks sequencer_bench (a hole in the bench).
     - A test that drops run on the falling edge of bit 0's last vote.
     - ``run_dropped_on_the_final_vote``; the mutant now fails 2 tests.
   * - S3
     - The trim procedure said that run must fall and rise again for a second search, but after
       rst a search starts at the first falling edge on which run is 1, which the reset test
       relies on.
     - Minor (documentation).
     - The procedure states both cases.
     - tb/reset_test.sv (reset with run held high).
   * - S4
     - The trim procedure did not ask for slp = 0. ctrl opens the window only on trm with slp and
       stby low and fires only without stby and prev, so in standby and in the wake cycle
       nothing fires and q keeps its last value while the sequencer counts the cycles. With slp
       held at 1 a search ends with done = 1 on a stale q. Worked through ctrl's netlist, not
       simulated.
     - Minor (documentation); a search under slp = 1 gives wrong codes.
     - The procedure requires slp = 0 and the macro awake before run rises and until done.
     - Not simulated; the procedure in README.md.

Review of the sense path and the drawn slice
--------------------------------------------

The macro of the commit "Design review G8 and slice layout note ..." was read from its netlists
and notes by a reviewer who had no part in it, and a short macro deck was run at ss, 1.08 V, 0 C
(schematic, mid code, no mismatch: a write, a read, four trim-mode firings and a read) with its
waveforms read. Each case below was checked against the netlists or the waveforms before it was
kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - In trim mode acc = 0 kept pc high and the trim term kept pcd = pc, so the dl precharge
       and equalizer held dl and dlb through the decision with no bitline attached, while reads
       decide on dl and the bitline floating. At ss the sae kick lifted dl and dlb by 0.17 V and
       the precharge pulled them back while the amplifier decided. The trim bench carried its
       own copy of ctrl's window logic.
     - Blocked residual_offset on the extracted slice.
     - A trim firing is a read with the word lines off: the window drives pc and cse from w1
       alone, pcd = pc and not sae in both modes, and the trim bench instantiates ctrl's window
       block with the column decoder (doc/notes/trim-calibration.md).
     - ``trim`` bench at five corners, rows residual_offset and trim_calibration; a
       ``macro_trim`` block run at ss (pc, pcd and cs0 fall and rise in each trim firing, wle
       stays at 0 V).
   * - H2
     - The word line waits 0.9 ns after pc is down, behind the delay gate on wlon, and the read
       bench gives 3.80 ns at ss on the schematic, so the extraction (about 14 fF more on x1
       and x2, a dl split of 84 mV against 205 mV at ss in the slice bench) has about 0.2 ns
       left.
     - Risks access_time on the extracted slice.
     - With the extraction in the macro benches the read gave 4.52 ns at ss: each drawn slice
       puts 36 fF of wire on sae, which then rose in 0.6 ns. saedrv now drives sae with an inv_8,
       and a dlygate4sd1_1 on wlon brings the word line to 0.55 ns after pc at ss; sae is held
       one delay gate past the chain's clear so that the slowest march firings resolve, which
       gave 3.93 ns at ss on the extraction (doc/notes/extracted-read-path.md). With the cause of
       G7 found at the bench's start, sae now comes from the fourth delay pair, held through two
       delay gates, and with the compact drawing of ``sa`` the read gives 3.44 ns at ss
       (doc/notes/wake-dl-residue.md). dout's read of 0 keeps its fourth gate: a q driver on the
       second stage brought back 1.2 mV of history offset and slowed the read of 1
       (doc/notes/dout-history-offset.md).
     - ``read`` bench at five corners (extracted slice).
   * - H3
     - vcl was not settled after a power-up with slp = 0 (the 1 pF MIM lifted it to 1.07 V at
       ss and the bleed alone had brought it to 0.72 V by the first access 40 ns later), and
       after a settled standby the wake cycle left vcl 62 mV under its awake level at tt and
       123 mV at ff for about 180 ns, while the sequencer's SETTLE of 20 firings rested on an
       estimate.
     - Risked reads after power-up and residual_offset through the trim procedure.
     - The port table gives two power-up rules (slp held at 1 through the ramp and three rising
       edges, or 20 cycles of men = 0 with slp at 0). Entering trim mode with the wake, vcl was
       within 2 mV of its settled level from the 9th firing at tt and the 11th at ff, so
       SETTLE = 20 stands (doc/notes/power-up-slp0.md, doc/notes/trim-wake-settle.md).
     - ``powerup`` bench at ss and sf (rows powerup_errors); ``trim_wake_tt`` and
       ``trim_wake_ff`` in benches/blocks/trim_wake.toml, outside CI.
   * - H4
     - One-cycle standbys in a row ratcheted vcl up: at ss six of them, each with its wake
       cycle, lifted it about 25 mV each, and the reads right after came with vcl 90 mV high.
       Nothing bounded the climb short of the standby level.
     - Risked reads after bursts of standby at ss.
     - ctrl holds standby off in the wake cycle and the cycle after it, so every wake is
       followed by at least two awake cycles; six standbys as close as ctrl allows now leave
       vcl 51 mV over its awake level at the first read at ss (doc/notes/burst-standby.md).
     - ``burst`` bench at ss (rows burst_errors, burst_unresolved, burst_vcl_rise).
   * - H5
     - The wake decks set only vcl by ``.ic``, and in the ``uic`` start the 1 pF MIM took its
       charge from its internal node and vdda, so the decks began standby with vcl near vdda
       (1.078 V at ss against the settled 0.631 V). Found while the burst bench was written.
     - Left the wake benches on another start than they name.
     - The decks set the MIM's internal node and vdda as well; the four wake benches read 0
       errors before and after the correction (doc/notes/long-standby.md).
     - ``wake_ss``, ``wake_sf``, ``wake_fs``, ``wake_ff``.
   * - H6
     - In near-balanced firings at ss so and sob both sat at 0.42 V for about 1 ns, under the
       dout inverters' threshold, so q went 0, 1, 0 within the firing; its value at the clock
       edge was right.
     - Minor; a user sampling q early would see it.
     - Not fixed. The access time is still taken at q's first crossing; taking it at the last
       crossing and stating q's invalid window belong with the time-back work of H2 and the
       datasheet.
     - Not covered yet.
   * - H7
     - When sae fell in a read at ss, the 10 fF kick capacitors pulled dl0 to -30 mV and dlb0 to
       0.28 V, and the dl precharge restores both from vcl, at an estimated 0.1 pJ a read on the
       sae line and as much in the restore.
     - Minor (read energy).
     - Not changed; read_energy stays pending after its three recorded attempts.
     - ``read`` bench (read_energy at tt).
   * - H8
     - men, wen, slp and trm reach the clock-gate latches through two or three gates, so d is
       clocked one clock-gate delay after the address, and the port table states no setup or
       hold for any pin.
     - Minor (documentation).
     - Not done yet; setup and hold of every input from a bench at ss and ff belong with the
       datasheet.
     - Not covered yet.
   * - H9
     - The wake pull-down lowers vcl under its awake level at tt and ff (0.639 V against
       0.701 V at tt) and helps only at ss and sf.
     - Minor; the trim procedure's settling covers it.
     - Not changed; the trim-mode settling from a wake at tt and ff is measured (H3).
     - ``trim_wake_tt`` and ``trim_wake_ff``.
