"""ngspice session over a pipe"""

import shutil

import pytest

from tools import spice_session
from tools.spice_session import Session, SimulationError

RC_DECK = """rc step
v1 a 0 dc 1
r1 a b 1k
c1 b 0 1p
.end
"""


def test_print_value_is_read():
    assert spice_session.parse_print("ngspice 3 -> print vb\nvb = 2.500000e-01", "vb") == 0.25


def test_garbled_print_fails():
    with pytest.raises(SimulationError):
        spice_session.parse_print("ngspice 3 -> print vb\nvb = oops", "vb")
    with pytest.raises(SimulationError):
        spice_session.parse_print("", "vb")


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.fixture
def rc_session(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    with Session(str(deck), str(tmp_path)) as session:
        yield session


@needs_ngspice
def test_session_keeps_circuit_between_runs(rc_session):
    rc_session.command("tran 1p 5n")
    rc_session.command("meas tran vend find v(b) at=5n")
    first = rc_session.value("vend")
    rc_session.command("alter v1 dc=2")
    rc_session.command("tran 1p 5n")
    rc_session.command("meas tran vend find v(b) at=5n")
    second = rc_session.value("vend")
    print("v(b) at 5 ns: %.4f V, then %.4f V" % (first, second))
    assert first == pytest.approx(1.0, abs=0.01)
    assert second == pytest.approx(2.0, abs=0.02)


@needs_ngspice
def test_unknown_vector_fails(rc_session):
    rc_session.command("tran 1p 5n")
    with pytest.raises(SimulationError):
        rc_session.command("meas tran vx find v(nowhere) at=1n")


@needs_ngspice
def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nx1 a b nosuchsubckt\n.end\n")
    with pytest.raises(SimulationError):
        with Session(str(deck), str(tmp_path)) as session:
            session.command("tran 1p 1n")
