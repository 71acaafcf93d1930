"""Sequencer bench helpers"""

import pytest

from tb import macro_model, run
from tools import trim_search

STEP = 1.0e-3


def test_unknown_bits_read_once():
    text = "after reset: outputs 0010, 0 unknown\nunknown output bits after reset: 3\n"
    assert run.unknown_bits(text) == 3


@pytest.mark.parametrize("text", [
    "",
    "unknown output bits after reset: x\n",
    "unknown output bits after reset: 0\nunknown output bits after reset: 0\n",
    "unknown output bits after reset: -1\n",
])
def test_unknown_bits_missing_or_garbled_fails(text):
    with pytest.raises(RuntimeError):
        run.unknown_bits(text)


@pytest.mark.parametrize("offset", [-9.3e-3, -2.5e-3, -0.4e-3, 0.6e-3, 3.7e-3, 8.1e-3])
def test_bench_comparator_matches_the_search_model(offset):
    # The cocotb model must decide as the comparator that the search's own tests use
    bench = macro_model.Comparators((offset,) * 4, STEP)
    reference = trim_search.model_comparator(offset, STEP)
    for code in range(trim_search.CODES):
        assert bench.decide(0, code) == reference(code), "code %d" % code


def test_raising_the_code_moves_towards_zero():
    bench = macro_model.Comparators((0.3e-3,) * 4, STEP)
    answers = [bench.decide(0, code) for code in range(trim_search.CODES)]
    print(answers)
    assert answers == sorted(answers, reverse=True) and answers[0] == 1 and answers[-1] == 0


def test_balanced_firing_comes_out_random():
    # offset on a step boundary: the input is zero at code 8
    bench = macro_model.Comparators((0.0,) * 4, STEP, seed=5)
    answers = {bench.decide(0, 8) for _ in range(40)}
    assert answers == {0, 1} and bench.unresolved == 40


def test_inverted_firings_answer_the_wrong_way():
    bench = macro_model.Comparators((4e-3, -4e-3, 4e-3, -4e-3), STEP, inverted=frozenset({0}))
    assert bench.fire((8, 8, 8, 8)) == (0, 1, 0, 1)
    bench.firings.append(None)
    assert bench.fire((8, 8, 8, 8)) == (1, 0, 1, 0)


def test_word_packs_amplifier_zero_first():
    assert macro_model.word((1, 0, 0, 1)) == 0b1001
    assert macro_model.word((0, 1, 1, 1)) == 0b1110
