import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings"


def test_figures_are_read_from_the_log():
    figures = crossings.read_figures(CASES / "good.log")
    assert figures == {"errors": 0, "dv_bl_mv": 312.5, "dv_inp_mv": 311.9,
                       "t_clk_q_ns": 2.75, "sae_delay_1_ns": 2.31}


def test_missing_figure_fails():
    with pytest.raises(SystemExit, match="dv_inp_mv"):
        crossings.read_figures(CASES / "missing.log")


@pytest.mark.parametrize("case", ["garbled.log", "not_a_number.log"])
def test_garbled_figure_fails(case):
    with pytest.raises(SystemExit, match="dv_inp_mv"):
        crossings.read_figures(CASES / case)


def test_misses_name_each_bound_that_is_crossed():
    good = {"errors": 0, "dv_bl_mv": 95, "dv_inp_mv": 150, "t_clk_q_ns": 8}
    assert crossings.misses(good) == []
    bad = {"errors": 2, "dv_bl_mv": 89, "dv_inp_mv": 149, "t_clk_q_ns": 8.1}
    assert crossings.misses(bad) == ["errors 2", "dv_bl_mv 89", "dv_inp_mv 149", "t_clk_q_ns 8.1"]


def test_weakest_case_is_found_in_either_order():
    strong = ("tt", "1.98", "-40", {"dv_inp_mv": 320.0})
    weak = ("fs", "1.62", "125", {"dv_inp_mv": 160.0})
    assert crossings.weakest([strong, weak]) is weak
    assert crossings.weakest([weak, strong]) is weak


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        crossings.weakest([])
