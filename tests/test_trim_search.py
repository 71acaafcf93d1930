"""Trim search"""

import pytest

from tools import trim_bench, trim_search

STEP = 2.0e-3


@pytest.mark.parametrize("steps", [k + 0.4 for k in range(0, 7)] + [-(k + 0.4) for k in range(0, 7)])
def test_search_finds_nearest_code(steps):
    offset = steps * STEP
    code = trim_search.search(trim_search.model_comparator(offset, STEP))
    residual = offset - trim_search.correction(code, STEP)
    print("offset %+.2f steps: code %d, residual %+.3f steps" % (steps, code, residual / STEP))
    assert code == trim_search.nearest_code(offset, STEP)
    assert abs(residual) <= STEP / 2


@pytest.mark.parametrize("steps", [-7.4, -3.6, -0.1, 0.1, 2.6, 7.4])
def test_residual_within_half_a_step(steps):
    offset = steps * STEP
    code = trim_search.search(trim_search.model_comparator(offset, STEP))
    assert abs(offset - trim_search.correction(code, STEP)) <= STEP / 2 + 1e-15


def test_offset_beyond_range_saturates():
    assert trim_search.search(trim_search.model_comparator(20 * STEP, STEP)) == 15
    assert trim_search.search(trim_search.model_comparator(-20 * STEP, STEP)) == 0


def test_without_half_step_search_stops_below():
    # the same search on a comparator without the trim-mode load leaves up to a whole step
    offset = 1.4 * STEP

    def fire(code):
        return 1 if offset - trim_search.correction(code, STEP) > 0 else 0

    code = trim_search.search(fire)
    assert code != trim_search.nearest_code(offset, STEP)


def test_majority_votes():
    answers = iter([1, 0, 1, 0, 0])
    assert trim_search.majority(lambda code: next(answers), 3, 5) == 0
    answers = iter([0, 1, 1])
    assert trim_search.majority(lambda code: next(answers), 3, 3) == 1


def test_even_votes_refused():
    with pytest.raises(ValueError):
        trim_search.majority(lambda code: 1, 3, 4)


def test_garbled_firing_fails():
    with pytest.raises(ValueError):
        trim_search.search(lambda code: None)
    with pytest.raises(ValueError):
        trim_search.search(lambda code: 0.5)


def test_bisect_crossing_both_orders():
    crossing = 0.3e-6
    low, high = trim_search.bisect_crossing(lambda x: 1 if x > crossing else 0, -2e-6, 2e-6, 12)
    assert low <= crossing <= high and high - low < 2e-9
    crossing = -0.7e-6
    low, high = trim_search.bisect_crossing(lambda x: 1 if x > crossing else 0, -2e-6, 2e-6, 12)
    assert low <= crossing <= high and high - low < 2e-9


def test_bisect_bad_bracket_fails():
    with pytest.raises(ValueError):
        trim_search.bisect_crossing(lambda x: 1, -1.0, 1.0, 5)
    with pytest.raises(ValueError):
        trim_search.bisect_crossing(lambda x: 0, -1.0, 1.0, 5)


def test_bisect_crossing_near_an_end_is_checked():
    calls = []

    def decide(x):
        calls.append(x)
        return 1 if x > -0.999 else 0

    low, high = trim_search.bisect_crossing(decide, -1.0, 1.0, 5)
    assert low == -1.0 and high == -1.0 + 2.0 / 32
    assert calls[-1] == -1.0


def test_bisect_crossing_inside_skips_the_ends():
    calls = []

    def decide(x):
        calls.append(x)
        return 1 if x > 0.1 else 0

    trim_search.bisect_crossing(decide, -1.0, 1.0, 6)
    assert len(calls) == 6 and -1.0 not in calls and 1.0 not in calls


def test_worst_keeps_sign_in_both_orders():
    assert trim_search.worst([1.5, -3.0, 2.0]) == -3.0
    assert trim_search.worst([-3.0, 1.5, 2.0]) == -3.0
    assert trim_search.worst([3.0, -1.5]) == 3.0
    assert trim_search.worst([-1.5, 3.0]) == 3.0


def test_injection_window_ends_just_after_sae():
    tclk = 10e-9
    low, high, delay, rise, fall, width, period = trim_bench.gate_values(2.8e-9, tclk)
    assert (low, high, period) == (0, 1, tclk)
    assert abs(delay + rise + width - (2.8e-9 + rise)) < 1e-15
    assert abs(width - trim_bench.INJECT_WIDTH) < 1e-18
    assert delay > 0


BITCELL = """.subckt bitcell bl blb wl sl vdda vss
xpd0 q qb vss vss sg13_lv_nmos w=0.25u l=0.13u
xpa0 bl wl q vss sg13_lv_nmos w=0.2u l=0.13u
xpa1 qb wl blb vss sg13_lv_nmos w=0.2u l=0.13u
xpu0 q qb sl vdda sg13_lv_pmos w=0.15u l=0.3u
.ends
"""


def test_access_devices_hold_a_checkerboard(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BITCELL)
    devices = trim_bench.access_devices(str(netlist))
    assert [(pin, storage) for pin, storage, _ in devices] == [("bl", "q"), ("blb", "qb")]
    lines = trim_bench.cell_access_lines(devices, "bl0", "blb0")
    assert len(lines) == 2 * trim_bench.ROWS
    assert lines[:4] == ["xpa0_0 bl0 0 0 0 sg13_lv_nmos w=0.2u l=0.13u",
                         "xpa1_0 sl 0 blb0 0 sg13_lv_nmos w=0.2u l=0.13u",
                         "xpa0_1 bl0 0 sl 0 sg13_lv_nmos w=0.2u l=0.13u",
                         "xpa1_1 0 0 blb0 0 sg13_lv_nmos w=0.2u l=0.13u"]
    # as many cells store 0 on each bitline
    assert sum(" bl0 0 0 " in line for line in lines) == sum(line.startswith("xpa1") and line.split()[1] == "0" for line in lines)


def test_bitcell_without_access_pair_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BITCELL.replace("xpa1 qb wl blb", "xpa1 qb wl q"))
    with pytest.raises(ValueError):
        trim_bench.access_devices(str(netlist))


ACCESS = [("bl", "q", "xpa0 {bitline} {gate} {storage} 0 sg13_lv_nmos w=0.2u l=0.13u"),
          ("blb", "qb", "xpa1 {bitline} {gate} {storage} 0 sg13_lv_nmos w=0.2u l=0.13u")]


WIRE = {"sae": 36.0, "pc": 31.0, "cs0": 9.5}


def test_deck_fires_through_ctrl_window():
    deck = trim_bench.deck_text("header.spice", "cells.spice", 1.08, 10e-9, ACCESS, WIRE)
    print(deck)
    lines = deck.splitlines()
    assert "xwindow ck go acc fire wlgn wde pc cse wle sae w1 sdone wloff vdd 0 window" in lines
    assert "xcoldec ra1 ra0 cse cs0 cs1 cs2 cs3 vdd 0 coldec" in lines
    # the slice draws its mismatch first, whatever follows it
    instances = [line for line in lines if line.startswith("x")]
    assert instances[0].endswith(" slice")
    # sae, pc and the column select come from ctrl's blocks alone, never from a source of the bench
    sources = [line.split() for line in lines if line.startswith("v")]
    assert not [tokens for tokens in sources if tokens[1] in ("sae", "pc", "cs0", "cse", "pcd")]
    # the injection pulls one bitline at a time
    assert "binjp bl0 0 i=1e-6*max(v(inject),0)*v(gate)" in lines
    assert "binjn blb0 0 i=1e-6*max(-v(inject),0)*v(gate)" in lines


def test_deck_loads_other_slices_with_their_wire():
    lines = trim_bench.deck_text("header.spice", "cells.spice", 1.08, 10e-9, ACCESS, WIRE).splitlines()
    load = 3 * (trim_bench.SAE_AMPLIFIER_FF + 36.0) + trim_bench.CONTROL_WIRE_FF
    assert "xwsae sae 0 cparasitic c=%gf" % load in lines


SLICE = """* slice
.subckt slice bl0 blb0 pc sae cs0 vdd vss
X0 a sae vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 sae vss 2.5e-15
Cw1 sae trim 1.5e-15
Cw2 pc sae 1e-15
Cw3 cs0 cs1 4e-16
.ends
.subckt other sae vss
C0 sae vss 9e-15
.ends
"""


def test_slice_wire_adds_the_capacitors_of_each_net(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICE)
    wire = trim_bench.slice_wire(str(netlist))
    assert abs(wire["sae"] - 5.0) < 1e-9
    assert abs(wire["pc"] - 1.0) < 1e-9
    assert abs(wire["cs0"] - 0.4) < 1e-9


def test_schematic_slice_has_no_wire(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice sae vss\nX0 a sae vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert trim_bench.slice_wire(str(netlist)) == {"sae": 0.0, "pc": 0.0, "cs0": 0.0}


class FakeSession:
    def __init__(self, values):
        self.values = values
        self.commands = []

    def command(self, line, tolerate=()):
        self.commands.append(line)
        return ""

    def value(self, name):
        return self.values[name]


def fake_bench(values):
    session = FakeSession(values)
    bench = trim_bench.SliceBench(session, 1.08, 10e-9)
    bench.sae_time = 2.8e-9
    bench.fired = 1
    return session, bench


def firing_values(qdiff, pause=16.0e-9):
    return {"tsae": 12.8e-9, "tend": 15.2e-9, "qdiff": qdiff, "din": 1e-3, "vclsae": 0.52,
            "time[length(time)-1]": pause}


def test_undecided_firing_is_counted():
    pause = 10e-9 + 2.8e-9 + trim_bench.READ_DELAY
    session, bench = fake_bench(firing_values(-0.05, pause))
    q, differential, vcl = bench.fire(0.2e-6)
    assert q == 0 and differential == 1e-3 and vcl == 0.52
    assert bench.unresolved == 1 and bench.firings == 1
    assert abs(bench.smallest - 0.05) < 1e-12
    assert abs(bench.sae_high - 2.4e-9) < 1e-15
    assert "alter vinject dc=0.2" in session.commands
    assert "stop when time = %g" % pause in session.commands
    session.values["qdiff"] = 1.0
    bench.fired = 1
    assert bench.fire()[0] == 1
    assert bench.unresolved == 1 and bench.firings == 2


def test_firing_is_read_before_sae_falls():
    pause = 10e-9 + 2.8e-9 + trim_bench.READ_DELAY
    session, bench = fake_bench(firing_values(1.0, pause))
    bench.fire()
    reads = [line for line in session.commands if line.startswith("meas tran qdiff")]
    assert reads == ["meas tran qdiff find outputs at=%g" % (15.2e-9 - trim_bench.READ_MARGIN)]
    assert "meas tran tsae when v(sae)=0.54 rise=2" in session.commands


def test_stale_measure_fails():
    # a failed measure keeps the edge of the firing before
    pause = 10e-9 + 2.8e-9 + trim_bench.READ_DELAY
    values = firing_values(1.0, pause)
    values["tsae"] = 2.8e-9
    values["tend"] = 5.2e-9
    session, bench = fake_bench(values)
    with pytest.raises(trim_bench.SimulationError):
        bench.fire()


def test_transient_short_of_its_pause_fails():
    session, bench = fake_bench(firing_values(1.0, pause=11.0e-9))
    with pytest.raises(trim_bench.SimulationError):
        bench.fire()


def test_stop_within_a_step_past_its_pause_is_taken():
    pause = 10e-9 + 2.8e-9 + trim_bench.READ_DELAY
    values = firing_values(1.0, pause + 0.5 * trim_bench.MAX_STEP)
    session, bench = fake_bench(values)
    assert bench.fire()[0] == 1


def test_stop_within_a_step_before_its_pause_is_taken():
    pause = 10e-9 + 2.8e-9 + trim_bench.READ_DELAY
    values = firing_values(1.0, pause - 3e-12)
    session, bench = fake_bench(values)
    assert bench.fire()[0] == 1


def test_stop_beyond_a_step_past_its_pause_fails():
    pause = 10e-9 + 2.8e-9 + trim_bench.READ_DELAY
    values = firing_values(1.0, pause + 2 * trim_bench.MAX_STEP)
    session, bench = fake_bench(values)
    with pytest.raises(trim_bench.SimulationError):
        bench.fire()


def test_history_read_must_give_its_q():
    pause = 10e-9 + 2.8e-9 + trim_bench.READ_DELAY
    session, bench = fake_bench(firing_values(1.0, pause))
    with pytest.raises(trim_bench.SimulationError):
        bench.fire_history(0)
    assert "alter vinject dc=%g" % (trim_bench.HISTORY_CURRENT * 1e6) in session.commands


class ModelBench(trim_bench.SliceBench):
    """The bench's searches around a comparator that turns at a fixed current."""

    def __init__(self, crossing):
        super().__init__(FakeSession({}), 1.08, 10e-9)
        self.crossing = crossing
        self.currents = []

    def fire(self, current=0.0):
        self.firings += 1
        q = 0 if current > self.crossing else 1
        self.last_read_q = None if self.trim_mode else q
        self.currents.append(current)
        return q, -8e3 * current, 0.5


def test_offset_inside_its_bracket_takes_its_iterations():
    bench = ModelBench(0.31e-6)
    differential, _, current = bench.offset(8, 1, span=trim_bench.RESIDUAL_RANGE,
                                            iterations=trim_bench.RESIDUAL_ITERATIONS)
    assert abs(current - 0.31e-6) < trim_bench.RESIDUAL_RANGE / 2 ** trim_bench.RESIDUAL_ITERATIONS
    # trials at 0, +0.3125, +0.156, +0.234 and +0.273 uA give q = 1, 0, 1, 1, 1; a history read
    # comes before the first trial and after the one that left q = 0
    assert bench.firings == trim_bench.RESIDUAL_ITERATIONS + 2
    history = -trim_bench.HISTORY_CURRENT
    assert bench.currents[0] == history and bench.currents[3] == history
    assert history not in bench.currents[4:]


def test_every_trial_follows_a_read_that_left_its_history():
    bench = ModelBench(0.31e-6)
    bench.offset(8, 0, span=trim_bench.RESIDUAL_RANGE, iterations=trim_bench.RESIDUAL_ITERATIONS)
    q_before = None
    for current in bench.currents:
        if abs(current) != trim_bench.HISTORY_CURRENT:
            assert q_before == 0
        q_before = 0 if current > bench.crossing else 1


@pytest.mark.parametrize("trim, qdiff, left", [(True, 1.0, None), (False, 0.1, None), (False, 1.0, 1), (False, -1.0, 0)])
def test_only_a_decided_read_serves_as_history(trim, qdiff, left):
    pause = 10e-9 + 2.8e-9 + trim_bench.READ_DELAY
    session, bench = fake_bench(firing_values(qdiff, pause))
    bench.set_mode(trim)
    bench.fire()
    assert bench.last_read_q == left


def test_offset_outside_a_narrow_bracket_searches_wider():
    bench = ModelBench(0.2e-6)
    _, _, current = bench.offset(8, 0, centre=0.0, span=trim_bench.HISTORY_RANGE,
                                 iterations=trim_bench.HISTORY_ITERATIONS)
    assert abs(current - 0.2e-6) < trim_bench.HISTORY_RANGE / 2 ** trim_bench.HISTORY_ITERATIONS
    # the narrow search, its end check, then four times the span; every trial below the crossing
    # leaves q = 1, so each is preceded by a history read
    trials = trim_bench.HISTORY_ITERATIONS + 1 + trim_bench.HISTORY_ITERATIONS + 2
    assert bench.firings > trials
    assert len([c for c in bench.currents if abs(c) != trim_bench.HISTORY_CURRENT]) == trials


def test_offset_beyond_the_range_fails():
    bench = ModelBench(9e-6)
    with pytest.raises(ValueError):
        bench.offset(8, None, span=trim_bench.RESIDUAL_RANGE, iterations=trim_bench.RESIDUAL_ITERATIONS)
