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


def _level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def test_injection_pulses_sit_in_their_cycles():
    points = trim_bench.injection_points(3e-6, -1e-6, 10e-9)
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert _level(points, 1.2e-9) == 3e-6 and _level(points, 11.2e-9) == -1e-6
    assert _level(points, 0.5e-9) == 0.0 and _level(points, 5e-9) == 0.0 and _level(points, 12e-9) == 0.0
    # swapped order gives swapped cycles
    swapped = trim_bench.injection_points(-1e-6, 3e-6, 10e-9)
    assert _level(swapped, 1.2e-9) == -1e-6 and _level(swapped, 11.2e-9) == 3e-6


def test_injection_ends_at_sae():
    sae_time = 2.8e-9
    points = trim_bench.injection_points(3e-6, -1e-6, 10e-9, sae_time)
    assert _level(points, sae_time - 0.4e-9) == 3e-6
    assert _level(points, 10e-9 + sae_time - 0.4e-9) == -1e-6
    assert _level(points, sae_time + 0.1e-9) == 0.0 and _level(points, sae_time - 0.9e-9) == 0.0


def test_deck_fires_through_saedrv():
    deck = trim_bench.deck_text("header.spice", "cells.spice", 1.08, 10e-9)
    print(deck)
    assert "xsaedrv wlon fire w1 sdone san sae vdd 0 saedrv" in deck
    assert "xdsae sae 0 cparasitic c=%gf" % (3 * trim_bench.SAE_AMPLIFIER_FF) in deck
    # sae comes from saedrv alone, never from a source of the bench
    assert not [line for line in deck.splitlines() if line.startswith("v") and " sae" in line]


class FakeSession:
    def __init__(self, values):
        self.values = values
        self.commands = []

    def command(self, line):
        self.commands.append(line)
        return ""

    def value(self, name):
        return self.values[name]


def test_undecided_firing_is_counted():
    session = FakeSession({"tsae": 12.8e-9, "tend": 15.2e-9, "qdiff": -0.05, "din": 1e-3, "vclsae": 0.52})
    bench = trim_bench.SliceBench(session, 1.08, 10e-9)
    q, differential, vcl = bench.run()
    assert q == 0 and differential == 1e-3 and vcl == 0.52
    assert bench.unresolved == 1 and bench.firings == 1
    assert abs(bench.smallest - 0.05) < 1e-12
    assert abs(bench.sae_high - 2.4e-9) < 1e-15
    session.values["qdiff"] = 1.0
    assert bench.run()[0] == 1
    assert bench.unresolved == 1 and bench.firings == 2


def test_firing_is_read_before_sae_falls():
    session = FakeSession({"tsae": 12.8e-9, "tend": 15.2e-9, "qdiff": 1.0, "din": 0.0, "vclsae": 0.5})
    trim_bench.SliceBench(session, 1.08, 10e-9).run()
    reads = [line for line in session.commands if line.startswith("meas tran qdiff")]
    assert reads == ["meas tran qdiff find outputs at=%g" % (15.2e-9 - trim_bench.READ_MARGIN)]
