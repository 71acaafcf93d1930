"""Trim-mode model of the macro's four sense amplifiers"""

import random
from dataclasses import dataclass

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from tools import trim_search


@dataclass
class Firing:
    codes: tuple
    q: tuple


@dataclass
class Comparators:
    """Amplifiers of the macro as seen from its pins in trim mode.

    q of amplifier b is the sign of offset - correction(code) + half a step + noise, so raising
    the code moves the decision towards q = 0, as the trim-mode load does in the macro. An input
    within `unresolved_v` of zero decides at random, as a firing that has not resolved when sae
    falls would leave q.
    """

    offsets: tuple
    step: float = 1.0e-3
    noise: float = 0.0
    unresolved_v: float = 1.0e-9
    latency_ns: float = 3.8
    invalid_from_ns: float = 1.5
    seed: int = 1
    inverted: frozenset = frozenset()

    def __post_init__(self):
        self.random = random.Random(self.seed)
        self.firings = []
        self.unresolved = 0

    def decide(self, amplifier, code):
        level = (trim_search.trim_input(self.offsets[amplifier], code, self.step)
                 + self.random.gauss(0.0, self.noise))
        if abs(level) < self.unresolved_v:
            self.unresolved += 1
            return self.random.randint(0, 1)
        return 1 if level > 0 else 0

    def fire(self, codes):
        # A firing in `inverted` answers the wrong way, as one on an unsettled vcl or a noisy one
        q = tuple(self.decide(b, codes[b]) for b in range(4))
        if len(self.firings) in self.inverted:
            q = tuple(1 - bit for bit in q)
        return q


def word(bits):
    return sum(bit << position for position, bit in enumerate(bits))


def codes_of(dut):
    return tuple(int(getattr(dut, "tc%d" % b).value) for b in range(4))


class Macro:
    """Drives q from the firings of a Comparators model and watches the trim pins."""

    def __init__(self, dut, comparators):
        self.dut = dut
        self.comparators = comparators
        self.violations = []
        self.dut.q.value = 0
        self.running = True
        cocotb.start_soon(self._fire())
        for amplifier in range(4):
            cocotb.start_soon(self._watch_code(getattr(dut, "tc%d" % amplifier)))

    def stop(self):
        self.running = False

    async def _fire(self):
        # trm is registered on the rising edge, and the firing of that cycle drives q
        while True:
            await RisingEdge(self.dut.clk)
            if not self.running:
                return
            if int(self.dut.trm.value) != 1:
                continue
            codes = codes_of(self.dut)
            q = self.comparators.fire(codes)
            self.comparators.firings.append(Firing(codes, q))
            cocotb.start_soon(self._drive(q))

    async def _drive(self, q):
        # q can glitch while a near-balanced firing decides, then settles at the latency
        await Timer(self.comparators.invalid_from_ns, unit="ns", round_mode="round")
        self.dut.q.value = word(1 - bit for bit in q)
        await Timer(self.comparators.latency_ns - self.comparators.invalid_from_ns, unit="ns", round_mode="round")
        self.dut.q.value = word(q)

    async def _watch_code(self, pin):
        # tc reaches the amplifiers directly, so it may change only while clk is low
        while True:
            await pin.value_change
            if not self.running:
                return
            if int(self.dut.clk.value) == 1:
                self.violations.append((get_sim_time(unit="ns"), codes_of(self.dut)))
