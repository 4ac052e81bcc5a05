import math
import sys
from pathlib import Path

import pytest

from kilrow.ngspice import NgspiceError, Session, StepLimitError

CASES = Path(__file__).parent / "cases"
TAU = 10e3 * 100e-12


def test_rc_with_altered_source_follows_the_exponential():
    with Session() as session:
        session.load(CASES / "session_rc.sp")
        session.run_until(1e-6)
        first = session.voltage("out")
        assert session.time == pytest.approx(1e-6, rel=1e-9)
        assert first == pytest.approx(1 - math.exp(-1e-6 / TAU), rel=0.01)

        session.alter("v1", 0.25)
        session.run_until(2.5e-6)
        second = session.voltages(["out", "in"])
        assert second["in"] == pytest.approx(0.25, abs=1e-9)
        assert second["out"] == pytest.approx(0.25 + (first - 0.25) * math.exp(-1.5e-6 / TAU), rel=0.01)


def test_point_limit_stops_a_long_step():
    with Session(point_limit=20) as session:
        session.load(CASES / "session_rc.sp")
        with pytest.raises(StepLimitError):
            session.run_until(2e-6)


def test_transient_that_ends_early_raises():
    with Session() as session:
        session.load(CASES / "session_rc.sp")
        with pytest.raises(NgspiceError):
            session.run_until(6e-6)


def test_error_line_and_missing_vector_raise():
    with Session() as session:
        session.load(CASES / "session_rc.sp")
        with pytest.raises(NgspiceError):
            session.alter("vnosuch", 1.0)
    with Session() as session:
        session.load(CASES / "session_rc.sp")
        session.run_until(1e-6)
        with pytest.raises(NgspiceError):
            session.voltage("nosuch")


def test_missing_deck_raises(tmp_path):
    with Session() as session, pytest.raises(NgspiceError):
        session.load(tmp_path / "absent.sp")


def test_dead_process_raises():
    with Session() as session:
        session.load(CASES / "session_rc.sp")
        session.process.kill(9)
        session.process.wait()
        with pytest.raises(NgspiceError):
            session.run_until(1e-6)


@pytest.mark.parametrize("mode", ["garbled", "missing", "twice", "flood", "error", "dies"])
def test_canned_bad_output_raises(mode):
    session = Session(command=(sys.executable, str(CASES / "fake_ngspice.py"), mode), line_limit=500)
    try:
        with pytest.raises(NgspiceError):
            session.voltage("out")
    finally:
        session.close()


def test_canned_good_output_is_read():
    with Session(command=(sys.executable, str(CASES / "fake_ngspice.py"), "good")) as session:
        assert session.voltage("out") == 0.5
