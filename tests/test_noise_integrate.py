"""Noise integrator"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from tools import noise_integrate

BOLTZMANN = 1.380649e-23


def rc_density(frequency, resistance, capacitance, kelvin):
    """Voltage noise density on a capacitor loaded by a resistor."""
    pole = 1.0 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance / (1 + (frequency / pole) ** 2))


def test_rc_gives_kt_over_c():
    resistance, capacitance, kelvin = 10e3, 100e-15, 300.15
    frequency = np.logspace(0, 14, 1401)
    density = rc_density(frequency, resistance, capacitance, kelvin)
    rms = noise_integrate.integrate(frequency, density, 1e14)
    expected = math.sqrt(BOLTZMANN * kelvin / capacitance)
    print("rms %.4g V against kT/C %.4g V" % (rms, expected))
    assert rms == pytest.approx(expected, rel=0.01)


def test_band_limit_is_applied():
    resistance, capacitance, kelvin = 10e3, 100e-15, 300.15
    frequency = np.logspace(0, 14, 1401)
    density = rc_density(frequency, resistance, capacitance, kelvin)
    pole = 1.0 / (2 * math.pi * resistance * capacitance)
    rms = noise_integrate.integrate(frequency, density, pole)
    # the integral of 1/(1+x^2) up to the pole is pi/4 of pi/2
    expected = math.sqrt(BOLTZMANN * kelvin / capacitance * 0.5)
    assert rms == pytest.approx(expected, rel=0.01)


def test_white_density_between_points():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    density = np.full(4, 2e-9)
    rms = noise_integrate.integrate(frequency, density, 500.0)
    assert rms == pytest.approx(2e-9 * math.sqrt(499.0), rel=1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_rc_spectrum(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc noise\n"
        "vin in 0 dc 0 ac 1\n"
        "r1 in out 10k\n"
        "c1 out 0 100f\n"
        ".control\n"
        "noise v(out) vin dec 50 1 1e13\n"
        "setplot noise1\n"
        "wrdata %s onoise_spectrum\n"
        ".endc\n"
        ".end\n" % (tmp_path / "spectrum.txt"))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path,
                   env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    frequency, density = noise_integrate.read_wrdata(tmp_path / "spectrum.txt")
    rms = noise_integrate.integrate(frequency, density, 1e13)
    expected = math.sqrt(BOLTZMANN * 300.15 / 100e-15)
    print("ngspice rms %.4g V against kT/C %.4g V" % (rms, expected))
    assert rms == pytest.approx(expected, rel=0.02)


def test_factor_two_in_capacitance_is_seen():
    frequency = np.logspace(0, 14, 1401)
    density = rc_density(frequency, 10e3, 200e-15, 300.15)
    rms = noise_integrate.integrate(frequency, density, 1e14)
    assert rms != pytest.approx(math.sqrt(BOLTZMANN * 300.15 / 100e-15), rel=0.2)


@pytest.mark.parametrize("frequency, density, f_high", [
    ([1.0, 10.0], [1e-9, float("nan")], 5.0),
    ([10.0, 1.0], [1e-9, 1e-9], 5.0),
    ([1.0, 10.0], [1e-9, -1e-9], 5.0),
    ([1.0, 10.0], [1e-9, 1e-9], 50.0),
    ([1.0], [1e-9], 0.5),
])
def test_bad_spectrum_fails(frequency, density, f_high):
    with pytest.raises(ValueError):
        noise_integrate.integrate(frequency, density, f_high)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("1.0 2e-9\n10.0 oops\n")
    with pytest.raises(ValueError):
        noise_integrate.read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise_integrate.read_wrdata(tmp_path / "absent.txt")


def test_missing_sense_length_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("something else = 3\n")
    with pytest.raises(ValueError):
        noise_integrate.read_figure(log, "sense_ns")
