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


def test_altered_pwl_level_lands_on_its_planned_edge():
    with Session() as session:
        session.load(CASES / "session_pwl.sp")
        session.run_until(8e-9)
        session.alter_vector("v1", "pwl", ["0", "0", "10n", "0", "10.1n", "0.5", "20n", "0.5", "20.1n", "0.5"])
        session.run_until(10.05e-9)
        assert session.voltage("in") == pytest.approx(0.25, abs=1e-9)
        session.run_until(18e-9)
        assert session.voltage("out") == pytest.approx(0.5, abs=1e-4)
        session.alter_vector("v1", "pwl", ["0", "0", "10n", "0", "10.1n", "0.5", "20n", "0.5", "20.1n", "0.2"])
        session.run_until(20.1e-9)
        tau = 50 * 2e-12
        expected = 0.2 + 0.3 * tau / 0.1e-9 * (1 - math.exp(-0.1e-9 / tau))
        assert session.voltage("out") == pytest.approx(expected, abs=0.005)


def test_session_keeps_only_the_saved_vectors_across_stops():
    with Session() as session:
        session.load(CASES / "session_rc.sp")
        for stop in (1e-6, 2e-6, 3e-6):
            session.run_until(stop)
        vectors = [line.split()[0] for line in session.command("display") if " : " in line]
        assert sorted(vectors) == ["in", "out", "time"]
        debugs = session.debugs()
        assert len(debugs["save"]) == 2 and len(debugs["stop"]) == 2


def test_deck_without_save_list_is_refused():
    with Session() as session:
        session.load(CASES / "session_nosave.sp")
        with pytest.raises(NgspiceError, match="save"):
            session.run_until(1e-6)


def test_option_changes_the_running_transient():
    with Session() as session:
        session.load(CASES / "session_sine.sp")
        session.run_until(30e-9)
        before = session.points
        session.option("reltol=1e-6 trtol=1")
        session.run_until(60e-9)
        tight = session.points - before
        session.option("reltol=1e-3 trtol=7")
        session.run_until(90e-9)
        after = session.points - before - tight
        assert tight > 5 * before and tight > 5 * after


def test_crossing_after_the_start_time():
    with Session() as session:
        session.load(CASES / "session_sine.sp")
        session.run_until(60e-9)
        lag = math.atan(2 * math.pi * 100e6 * 1e3 * 1e-12) / (2 * math.pi * 100e6)
        assert session.crossing("out", 0.0, "rise", 12e-9, 60e-9) == pytest.approx(20e-9 + lag, abs=0.05e-9)
        assert session.crossing("out", 0.0, "fall", 12e-9, 60e-9) == pytest.approx(15e-9 + lag, abs=0.05e-9)
        with pytest.raises(NgspiceError):
            session.crossing("out", 2.0, "rise", 12e-9, 60e-9)


def test_alter_with_a_negative_entry_is_refused():
    with Session() as session:
        session.load(CASES / "session_pwl.sp")
        with pytest.raises(NgspiceError, match="negative"):
            session.alter_vector("v1", "pwl", ["0", "0", "10n", "-0.5"])


def test_alter_longer_than_ngspice_takes_is_refused():
    with Session() as session:
        session.load(CASES / "session_pwl.sp")
        words = [word for index in range(500) for word in (f"{index}n", "0")]
        with pytest.raises(NgspiceError, match="more than"):
            session.alter_vector("v1", "pwl", words)
    with Session() as session:
        session.load(CASES / "session_pwl.sp")
        with pytest.raises(NgspiceError, match="too many args"):
            session.command("alter @v1[pwl] = [ " + " ".join(words) + " ]")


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
