"""Noise integrator for the sense amplifier's estimate

Integrates an input-referred noise density from ngspice's .noise up to one over twice the
length of the sensing phase, and prints the rms value as an estimate.
"""

import os
import re
import sys

import numpy as np


def integrate(frequency, density, f_high):
    """rms of a density (V/sqrt(Hz)) from the lowest frequency to f_high, trapezoids in log f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal vectors of two or more points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise ValueError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")
    if not frequency[0] < f_high <= frequency[-1]:
        raise ValueError("f_high %.4g Hz lies outside the spectrum %.4g to %.4g Hz"
                         % (f_high, frequency[0], frequency[-1]))

    power = density ** 2
    inside = frequency < f_high
    edge = np.interp(np.log(f_high), np.log(frequency), power)
    f = np.append(frequency[inside], f_high)
    p = np.append(power[inside], edge)

    # integrate each segment as a power law, exact for white, 1/f and roll-off slopes
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        ratio = f2 / f1
        slope = np.log(p2 / p1) / np.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(ratio)
        else:
            total += p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return float(np.sqrt(total))

def read_wrdata(path):
    """Frequency and one density column from an ngspice wrdata file."""
    rows = []
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            fields = text.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError("%s line %d is not numeric: %r" % (path, number, text.strip()))
            if len(values) != 2:
                raise ValueError("%s line %d has %d columns, not 2" % (path, number, len(values)))
            rows.append(values)
    if len(rows) < 2:
        raise ValueError("%s holds no spectrum" % path)
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def read_figure(path, name):
    """The last 'name = number' line of a log."""
    pattern = re.compile(r"^\s*%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(name))
    value = None
    with open(path) as handle:
        for text in handle:
            match = pattern.match(text)
            if match:
                value = float(match.group(1))
    if value is None:
        raise ValueError("%s has no line '%s = number'" % (path, name))
    return value


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    frequency, density = read_wrdata(os.path.join(folder, "noise_spectrum.txt"))
    sense_ns = read_figure(os.path.join(folder, "run.log"), "sense_ns")
    if not sense_ns > 0:
        raise ValueError("the sensing phase must have a positive length, not %g ns" % sense_ns)
    f_high = 1.0 / (2.0 * sense_ns * 1e-9)
    rms = integrate(frequency, density, f_high)
    print("noise estimate: input-referred density integrated to %.4g Hz" % f_high)
    print("noise_fhigh_ghz = %.4f" % (f_high / 1e9))
    print("input_mv = %.5f" % (rms * 1e3))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print("noise integration failed: %s" % error, file=sys.stderr)
        sys.exit(1)
