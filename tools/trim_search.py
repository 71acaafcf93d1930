"""Trim search of the sense amplifier"""

import math
import os
import sys

BITS = 4
CODES = 1 << BITS


def majority(fire, code, votes):
    """Decide q at one code by the majority of an odd number of firings."""
    if votes < 1 or votes % 2 == 0:
        raise ValueError("votes must be a positive odd number")
    ones = 0
    for _ in range(votes):
        q = fire(code)
        if q not in (0, 1):
            raise ValueError("a firing must give 0 or 1, not %r" % (q,))
        ones += q
    return 1 if 2 * ones > votes else 0


def search(fire, votes=1, bits=BITS):
    """Successive approximation from the MSB on the sign of q.

    Raising the code moves the decision towards q = 0, so a trial bit is kept while q stays 1.
    With the half-step trim-mode load on the q = 1 side this settles on the nearest code.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if majority(fire, trial, votes):
            code = trial
    return code


def correction(code, step, bits=BITS):
    """Input-referred correction of a code in a read: every unit load sits on one node or the other."""
    centre = ((1 << bits) - 1) / 2.0
    return step * (code - centre)


def trim_input(offset, code, step, bits=BITS):
    """Input that a comparator decides on in trim mode: offset less correction, plus the half-step load."""
    return offset - correction(code, step, bits) + step / 2.0


def model_comparator(offset, step, bits=BITS):
    """Comparator in trim mode with a given offset, trim step and the half-step load."""
    def fire(code):
        return 1 if trim_input(offset, code, step, bits) > 0 else 0
    return fire


def nearest_code(offset, step, bits=BITS):
    """The code whose read residual is smallest, for checking the search."""
    residuals = [abs(offset - correction(code, step, bits)) for code in range(1 << bits)]
    return min(range(1 << bits), key=lambda code: (residuals[code], code))


def bisect_crossing(decide, low, high, iterations):
    """Narrow [low, high] around the input where decide() changes from 0 to 1.

    decide(low) must be 0 and decide(high) must be 1. An end is simulated only when the search
    closes on it, since every other bracket already holds a 0 below and a 1 above; returns the
    last bracket.
    """
    start_low, start_high = low, high
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    if low == start_low and decide(low) != 0:
        raise ValueError("the bracket does not hold the crossing: 1 at its low end")
    if high == start_high and decide(high) != 1:
        raise ValueError("the bracket does not hold the crossing: 0 at its high end")
    return low, high


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
