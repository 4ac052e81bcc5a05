import math
import subprocess
from pathlib import Path

import pytest

from kilrow import model_bench
from kilrow.model_bench import BenchError

CASES = Path(__file__).parent / "cases"
TIMING = ["t_wl_rise", "t_wl_fall", "t_sae", "t_pch_off", "wl_peak"]


def fake_runner(log_name, code=0):
    def run(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, code, (CASES / log_name).read_text(), "")
    return run


# BATCH OUTPUT
def test_batch_results_are_read(tmp_path):
    found = model_bench.run_batch(tmp_path, "timing", "deck\n", TIMING, fake_runner("model_batch_good.log"))
    assert found["t_sae"] == pytest.approx(4.01324e-9)
    assert (tmp_path / "timing.sp").read_text() == "deck\n"


def test_failed_measure_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match="t_sae"):
        model_bench.run_batch(tmp_path, "timing", "deck\n", TIMING, fake_runner("model_batch_failed_measure.log"))


def test_garbled_value_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match="t_wl_fall"):
        model_bench.run_batch(tmp_path, "timing", "deck\n", TIMING, fake_runner("model_batch_garbled.log"))


def test_missing_value_and_exit_code_fail_the_run(tmp_path):
    with pytest.raises(BenchError, match="no value for extra"):
        model_bench.run_batch(tmp_path, "timing", "deck\n", TIMING + ["extra"], fake_runner("model_batch_good.log"))
    with pytest.raises(BenchError, match="exited with 1"):
        model_bench.run_batch(tmp_path, "timing", "deck\n", TIMING, fake_runner("model_batch_good.log", code=1))


def test_repeated_value_fails():
    with pytest.raises(BenchError, match="twice"):
        model_bench.parse_results("result a = 1\nresult a = 2\n", ["a"], "deck")


# SPECTRA
def test_noise_spectrum_referred_by_its_flat_band_gain(tmp_path):
    path = tmp_path / "spectrum.txt"
    rows = []
    for k in range(161):
        frequency = 1e3 * 10 ** (k / 20)
        # the gain falls above 1 GHz, which must not raise the referred noise
        gain = 50e-6 / (1 + frequency / 1e9)
        rows.append(f"{frequency:.8e} 1e-11 {frequency:.8e} {1e-11 / gain:.8e}")
    path.write_text("\n".join(rows) + "\n")
    sigma, gain = model_bench.noise_sigma(path, 0.32e-9)
    assert gain == pytest.approx(50e-6, rel=1e-5)
    assert sigma == pytest.approx(1e-11 / 50e-6 / math.sqrt(2 * 0.32e-9), rel=0.03)


@pytest.mark.parametrize("case", ["model_spectrum_garbled.txt", "model_spectrum_short_row.txt", "model_missing.txt"])
def test_bad_spectrum_fails(case):
    with pytest.raises(BenchError):
        model_bench.noise_sigma(CASES / case, 0.32e-9)


# SOLVER
def test_klu_only_in_the_offset_search():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    assert ".option klu" in model_bench.offset_deck(environment, 56e-15).splitlines()
    decks = [model_bench.cell_deck(environment, 1.8), model_bench.capacitance_deck(environment),
             model_bench.timing_deck(environment), model_bench.column_read_deck(environment),
             model_bench.noise_deck(environment, 56e-15), model_bench.integration_deck(environment, 56e-15)]
    for text, _ in decks:
        assert ".option klu" not in text.splitlines()


# WORST CASES
def test_worse_data_value_in_either_order():
    assert model_bench.worse_of_values({0: 3.0, 1: 5.0}) == (1, 5.0)
    assert model_bench.worse_of_values({0: 5.0, 1: 3.0}) == (0, 5.0)
    with pytest.raises(BenchError):
        model_bench.worse_of_values({0: 5.0})


def test_transistor_differential_takes_the_smaller_column_in_either_order():
    column = {"dv_bl_3": 0.30, "dv_bl_11": 0.25, "dv_bl_7": 0.20, "dv_bl_15": 0.22}
    assert model_bench.transistor_differentials(column) == {0: 0.25, 1: 0.20}
    column = {"dv_bl_3": 0.25, "dv_bl_11": 0.30, "dv_bl_7": 0.22, "dv_bl_15": 0.20}
    assert model_bench.transistor_differentials(column) == {0: 0.25, 1: 0.20}


# OFFSET SEARCH
class FakeLatches:
    """Slices with known thresholds: outp is above outn when DL - DLB exceeds the threshold."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.levels = {}
        self.runs = 0

    def alter(self, source, value):
        self.levels[source] = value

    def run_until(self, stop_s):
        self.runs += 1

    def voltages(self, nodes):
        found = {}
        for k, node in enumerate(nodes):
            assert node == f"dout{k}"
            differential = self.levels[f"vdl{k}"] - self.levels[f"vdlb{k}"]
            found[node] = 1.8 if differential > self.thresholds[k] else 0.0
        return found


def test_bisection_finds_each_threshold():
    latches = FakeLatches([5.3e-3, -12.1e-3, 0.0])
    offsets, unresolved = model_bench.bisect_offsets(latches, 1.8, samples=3)
    assert unresolved == 0
    assert latches.runs == model_bench.SEARCH_STEPS
    resolution = model_bench.SEARCH_FIRST_STEP_V / 2 ** (model_bench.SEARCH_STEPS - 1)
    assert resolution < 0.1e-3
    for found, threshold in zip(offsets, latches.thresholds):
        assert found == pytest.approx(threshold, abs=resolution)


def test_bisection_counts_a_metastable_read():
    class Metastable(FakeLatches):
        def voltages(self, nodes):
            found = super().voltages(nodes)
            if self.runs == 1:
                found["dout0"] = 0.9
            return found

    offsets, unresolved = model_bench.bisect_offsets(Metastable([1e-6]), 1.8, samples=1)
    assert unresolved == 1
    assert offsets[0] == pytest.approx(0, abs=0.1e-3)


def test_bisection_fails_at_the_end_of_its_range():
    with pytest.raises(BenchError, match="end of the search range"):
        model_bench.bisect_offsets(FakeLatches([40e-3]), 1.8, samples=1)


def test_bench_without_its_environment_fails(capsys):
    assert model_bench.main([], environment={}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
