"""Trim sequencer testbench"""

import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tb.macro_model import Comparators, Macro, codes_of
from tools import trim_search

VOTES = int(os.environ["SEQUENCER_VOTES"])
SETTLE = int(os.environ["SEQUENCER_SETTLE"])
PERIOD_NS = 10.0
STEP = 1.0e-3
MID = 8


async def start(dut):
    dut.q.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    await reset(dut)


async def reset(dut):
    dut.rst.value = 1
    dut.run.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    await RisingEdge(dut.clk)
    dut.rst.value = 0


def fuse_codes(dut):
    return tuple(int(getattr(dut, "fuse%d" % b).value) for b in range(4))


async def search(dut, comparators):
    """Raise run after a rising edge and wait for done; returns the codes to fuse."""
    macro = Macro(dut, comparators)
    limit = SETTLE + 4 * VOTES + 4
    await RisingEdge(dut.clk)
    dut.run.value = 1
    for _ in range(limit):
        await FallingEdge(dut.clk)
        await Timer(1, unit="ps")
        if int(dut.done.value) == 1:
            break
    else:
        macro.stop()
        raise AssertionError("no done within %d cycles" % limit)
    await RisingEdge(dut.clk)
    dut.run.value = 0
    await FallingEdge(dut.clk)
    macro.stop()
    assert not macro.violations, "tc changed while clk was high: %s" % macro.violations[:3]
    assert int(dut.trm.value) == 0, "trm still high after done"
    assert len(comparators.firings) == SETTLE + 4 * VOTES, (
        "%d firings in trim mode, expected %d" % (len(comparators.firings), SETTLE + 4 * VOTES))
    return fuse_codes(dut)


def replay(firings):
    """The Python search on the firings that the sequencer counted, amplifier by amplifier."""
    counted = firings[SETTLE:]
    codes = []
    for amplifier in range(4):
        sequence = iter(counted)

        def fire(code):
            firing = next(sequence)
            assert firing.codes[amplifier] == code, (
                "amplifier %d: sequencer fired code %d where the search tries %d"
                % (amplifier, firing.codes[amplifier], code))
            return firing.q[amplifier]

        codes.append(trim_search.search(fire, votes=VOTES))
        assert next(sequence, None) is None, "the sequencer counted more firings than the search"
    return tuple(codes)


async def search_and_compare(dut, comparators):
    codes = await search(dut, comparators)
    reference = replay(comparators.firings)
    dut._log.info("offsets %s mV: sequencer %s, search %s, unresolved %d",
                  " ".join("%+.2f" % (1e3 * x) for x in comparators.offsets),
                  codes, reference, comparators.unresolved)
    assert codes == reference, "sequencer codes %s, Python search %s" % (codes, reference)
    assert codes_of(dut) == codes, "tc does not carry the found codes after done"
    return codes


@cocotb.test()
async def offsets_of_either_sign(dut):
    await start(dut)
    offsets = (3.3 * STEP, -5.1 * STEP, 0.4 * STEP, -0.2 * STEP)
    codes = await search_and_compare(dut, Comparators(offsets, STEP))
    assert codes == tuple(trim_search.nearest_code(x, STEP) for x in offsets)


@cocotb.test()
async def offsets_on_step_boundaries(dut):
    # The input is exactly zero at one trial, so that firing decides at random
    await start(dut)
    offsets = (0.0, 2 * STEP, -3 * STEP, 7 * STEP)
    comparators = Comparators(offsets, STEP, seed=11)
    codes = await search_and_compare(dut, comparators)
    assert comparators.unresolved > 0
    for offset, code in zip(offsets, codes):
        residual = offset - trim_search.correction(code, STEP)
        assert abs(residual) <= STEP / 2 + 1e-12, "residual %.3f steps" % (residual / STEP)


@cocotb.test()
async def offsets_beyond_both_ends(dut):
    await start(dut)
    offsets = (12 * STEP, -12 * STEP, 7.9 * STEP, -7.9 * STEP)
    codes = await search_and_compare(dut, Comparators(offsets, STEP))
    assert codes == (15, 0, 15, 0)


async def random_searches(dut, draw_seed, trials, span, model_seed, **model):
    """Searches on offsets drawn within +-span steps, each with a comparator model of its own seed."""
    draw = random.Random(draw_seed)
    await start(dut)
    models = []
    for trial in range(trials):
        await reset(dut)
        offsets = tuple(draw.uniform(-span * STEP, span * STEP) for _ in range(4))
        comparators = Comparators(offsets, STEP, seed=model_seed + trial, **model)
        await search_and_compare(dut, comparators)
        models.append(comparators)
    return models


@cocotb.test()
async def seeded_noise(dut):
    await random_searches(dut, 2718, 12, 9, 100, noise=0.4 * STEP)


@cocotb.test()
async def unresolved_firings_at_random(dut):
    # A wide unresolved band makes many firings near the crossing come out random
    models = await random_searches(dut, 31, 4, 4, 200, unresolved_v=1.2 * STEP)
    for comparators in models:
        assert comparators.unresolved > 0


@cocotb.test()
async def majority_outvotes_minority(dut):
    # A minority of each bit's firings answer the wrong way on every amplifier
    await start(dut)
    offsets = (1.3 * STEP, -2.6 * STEP, 4.4 * STEP, -6.2 * STEP)
    wrong = {SETTLE + bit * VOTES + 2 * vote for bit in range(4) for vote in range(VOTES // 2)}
    comparators = Comparators(offsets, STEP, inverted=frozenset(wrong))
    codes = await search_and_compare(dut, comparators)
    assert codes == tuple(trim_search.nearest_code(x, STEP) for x in offsets)


@cocotb.test()
async def settling_firings_are_not_counted(dut):
    # Every firing before the settling wait ends answers the wrong way
    await start(dut)
    offsets = (-1.4 * STEP, 2.2 * STEP, -4.6 * STEP, 5.3 * STEP)
    comparators = Comparators(offsets, STEP, inverted=frozenset(range(SETTLE)))
    codes = await search_and_compare(dut, comparators)
    assert codes == tuple(trim_search.nearest_code(x, STEP) for x in offsets)


@cocotb.test()
async def latency_at_both_ends(dut):
    # q settles 4.0 ns after the edge (the access-time limit) or 1.5 ns after it
    await start(dut)
    for latency, invalid_from in ((4.0, 1.0), (1.5, 0.5)):
        await reset(dut)
        offsets = (2.4 * STEP, -0.6 * STEP, -3.7 * STEP, 6.4 * STEP)
        comparators = Comparators(offsets, STEP, latency_ns=latency, invalid_from_ns=invalid_from)
        codes = await search_and_compare(dut, comparators)
        assert codes == tuple(trim_search.nearest_code(x, STEP) for x in offsets)


async def abandon(dut, cycles, use_reset):
    await start(dut)
    comparators = Comparators((2.4 * STEP, -0.6 * STEP, -3.7 * STEP, 6.4 * STEP), STEP)
    macro = Macro(dut, comparators)
    await RisingEdge(dut.clk)
    dut.run.value = 1
    for _ in range(cycles):
        await FallingEdge(dut.clk)
    await RisingEdge(dut.clk)
    if use_reset:
        dut.rst.value = 1
    else:
        dut.run.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
        await Timer(1, unit="ps")
        assert int(dut.trm.value) == 0, "trm still high"
        assert int(dut.done.value) == 0, "done after an abandoned search"
        assert fuse_codes(dut) == (0, 0, 0, 0), "codes reported after an abandoned search"
        assert codes_of(dut) == (MID,) * 4, "tc not back at the mid code"
    macro.stop()
    dut.rst.value = 0
    dut.run.value = 0

    # A full search after it finds the codes again
    await FallingEdge(dut.clk)
    await search_and_compare(dut, Comparators((-5.3 * STEP, 1.1 * STEP, 0.3 * STEP, -7.2 * STEP), STEP))


@cocotb.test()
async def run_dropped_while_settling(dut):
    await abandon(dut, max(SETTLE // 2, 1), use_reset=False)


@cocotb.test()
async def run_dropped_while_searching(dut):
    await abandon(dut, SETTLE + 2 * VOTES + 1, use_reset=False)


@cocotb.test()
async def run_dropped_on_a_last_vote(dut):
    # The votes already counted for bit 3 must not carry into the next search
    await abandon(dut, SETTLE + VOTES, use_reset=False)


@cocotb.test()
async def run_dropped_on_the_final_vote(dut):
    await abandon(dut, SETTLE + 4 * VOTES, use_reset=False)


@cocotb.test()
async def reset_while_searching(dut):
    await abandon(dut, SETTLE + 3 * VOTES - 1, use_reset=True)


@cocotb.test()
async def second_search_after_done(dut):
    await start(dut)
    first = (3.6 * STEP, -1.2 * STEP, 0.1 * STEP, -6.6 * STEP)
    macro = Macro(dut, Comparators(first, STEP))
    await RisingEdge(dut.clk)
    dut.run.value = 1
    for _ in range(SETTLE + 4 * VOTES + 1):
        await FallingEdge(dut.clk)
    await Timer(1, unit="ps")
    assert int(dut.done.value) == 1
    codes = fuse_codes(dut)

    # run held high after done starts nothing
    for _ in range(5):
        await FallingEdge(dut.clk)
        await Timer(1, unit="ps")
        assert int(dut.trm.value) == 0 and int(dut.done.value) == 1 and fuse_codes(dut) == codes
    macro.stop()
    await RisingEdge(dut.clk)
    dut.run.value = 0
    await FallingEdge(dut.clk)
    await Timer(1, unit="ps")
    assert int(dut.done.value) == 1 and fuse_codes(dut) == codes, "codes lost when run fell"

    # done falls when the next search starts
    second = (-2.2 * STEP, 4.8 * STEP, -0.9 * STEP, 1.7 * STEP)
    comparators = Comparators(second, STEP)
    task = cocotb.start_soon(search_and_compare(dut, comparators))
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    await Timer(1, unit="ps")
    assert int(dut.done.value) == 0 and int(dut.trm.value) == 1
    assert await task == tuple(trim_search.nearest_code(x, STEP) for x in second)
