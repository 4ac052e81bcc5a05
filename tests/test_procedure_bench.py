import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from fake_chip import FakeChip, deck_vectors  # noqa: E402

from kilrow.procedure import DeckNames, Procedure  # noqa: E402
from kilrow.procedure_bench import BenchError, build_deck, main, worst_difference  # noqa: E402

CASES = Path(__file__).parent / "cases"
TEMPLATE = CASES / "procedure_template.sp"
CHAIN_TEMPLATE = CASES / "procedure_chain_template.sp"
NAMES = DeckNames()
OFFSETS = [7.3, -11.9, 30.05, -0.42]


class LoadedChip(FakeChip):
    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.deck = None
        self.closed = False

    def load(self, path):
        self.deck = Path(path).read_text()
        super().load(path)

    def close(self):
        self.closed = True


def environment(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "/run/header.spice",
            "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_SEED": "7", "SIGNOFF_CORNER": "tt"}


def run(tmp_path, capsys, arguments=(), **chip_options):
    chips = []

    def open_session(log, cwd):
        chips.append(LoadedChip(DeckNames(), 1.8, OFFSETS, **chip_options))
        return chips[-1]

    code = main(["--template", str(TEMPLATE), "--chain-template", str(CHAIN_TEMPLATE), *arguments],
                environment(tmp_path), open_session)
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output.out)}
    return code, figures, output, chips


def stimulus():
    return Procedure(FakeChip(DeckNames(), 1.8, OFFSETS), DeckNames(), 1.8).stimulus


def test_bench_prints_offsets_and_worst_error(tmp_path, capsys):
    code, figures, _, chips = run(tmp_path, capsys)
    assert code == 0
    for k, offset in enumerate(OFFSETS):
        assert figures[f"vos_bitline_{k}_mv"] == pytest.approx(offset, abs=0.04)
        assert figures[f"vos_search_{k}_mv"] == pytest.approx(offset, abs=0.04)
    assert 0 <= figures["err_mv"] < 0.05
    assert figures["cpu_s"] >= 0
    expected = {"err_mv", "cpu_s"} | {f"vos_{kind}_{k}_mv" for kind in ("bitline", "search") for k in range(4)}
    assert set(figures) == expected
    chain, reads = chips
    assert chain.deck.startswith("Procedure chain template for the command bench tests (corner tt, seed 7)\n")
    deck = reads.deck
    assert deck.startswith("Procedure bench template for the command bench tests (corner tt, seed 7)\n")
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert f".include {Path.cwd()}/spice/kr_macro.spice" in deck
    assert "$STIMULUS" not in deck and "$STIMULUS" not in chain.deck and chain.closed and reads.closed
    assert ("voltages", (NAMES.tso,)) in chain.calls and ("voltages", (NAMES.tso,)) not in reads.calls


def test_decks_carry_the_planned_corners():
    planned = stimulus()
    vectors = deck_vectors(build_deck(TEMPLATE.read_text(), "h", "n", "/root", planned, "tt", NAMES.sources()))
    vectors.update(deck_vectors(build_deck(CHAIN_TEMPLATE.read_text(), "h", "n", "/root", planned, "tt",
                                           NAMES.chain_sources())))
    assert set(vectors) == set(planned.corners)
    for source, corners in planned.corners.items():
        assert [at * 1e-12 for at, _ in corners] == pytest.approx([at for at, _ in vectors[source]], rel=1e-12)
        assert [volts for _, volts in corners] == [volts for _, volts in vectors[source]]


def test_chain_fault_stops_the_bench_before_the_reads(tmp_path, capsys):
    code, figures, output, chips = run(tmp_path, capsys, tso_stuck=1)
    assert code != 0 and not figures.keys() - {"cpu_s"}
    assert "ChainError" in output.err and len(chips) == 1 and chips[0].closed


def test_open_pin_drops_its_resistor_and_capacitor():
    deck = build_deck(TEMPLATE.read_text(), "h", "n", "/root", stimulus(), "tt", NAMES.sources(), open_pin="test_in_p")
    assert not re.search(r"(?m)^[rc]test_in_p ", deck)
    assert re.search(r"(?m)^rtest_in_n ", deck) and re.search(r"(?m)^vtest_in_p ", deck)


def test_search_only_prints_no_error_figure(tmp_path, capsys):
    code, figures, _, _ = run(tmp_path, capsys, ["--no-reference", "--amplifiers", "2"])
    assert code == 0
    assert set(figures) == {"vos_search_2_mv", "cpu_s"}
    assert figures["vos_search_2_mv"] == pytest.approx(OFFSETS[2], abs=0.04)


def test_failed_read_exits_non_zero_without_figures(tmp_path, capsys):
    code, figures, output, chips = run(tmp_path, capsys, dout_stuck=1)
    assert code != 0 and "err_mv" not in figures
    assert "failed" in output.err and all(chip.closed for chip in chips)


def test_missing_environment_exits_non_zero(tmp_path, capsys):
    code = main(["--template", str(TEMPLATE)], {"SIGNOFF_DIR": str(tmp_path)}, None)
    assert code != 0 and "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_template_exits_non_zero(tmp_path, capsys):
    code = main(["--template", str(tmp_path / "absent.sp")], environment(tmp_path), lambda log, cwd: LoadedChip(DeckNames(), 1.8, OFFSETS))
    assert code != 0 and capsys.readouterr().out == ""


def test_template_without_a_stimulus_or_include_is_refused():
    text = TEMPLATE.read_text()
    with pytest.raises(BenchError, match="vtest_in_n"):
        build_deck(text.replace("vtest_in_n test_in_n_source 0 pwl($STIMULUS)", "vtest_in_n test_in_n_source 0 0"),
                   "h", "n", "/root", stimulus(), "tt", NAMES.sources())
    with pytest.raises(BenchError, match="vother"):
        build_deck(text + "vother x 0 pwl($STIMULUS)\n", "h", "n", "/root", stimulus(), "tt", NAMES.sources())
    with pytest.raises(BenchError, match="vtclk"):
        build_deck(text + "vtclk x 0 pwl($STIMULUS)\n", "h", "n", "/root", stimulus(), "tt", NAMES.sources())
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        build_deck(text.replace("$SIGNOFF_NETLIST", "cells.spice"), "h", "n", "/root", stimulus(), "tt", NAMES.sources())
    with pytest.raises(BenchError, match="rtest_in_p"):
        build_deck(text.replace("rtest_in_p ", "rother "), "h", "n", "/root", stimulus(), "tt", NAMES.sources(),
                   open_pin="test_in_p")


def test_worst_difference_in_both_orders():
    assert worst_difference([1.0, -2.5, 0.0], [1.2, -0.5, 0.1]) == pytest.approx(2.0)
    assert worst_difference([-0.5, 1.0, 0.1], [-2.5, 1.2, 0.0]) == pytest.approx(2.0)
    assert worst_difference([3.0], [0.0]) == pytest.approx(3.0)
    assert worst_difference([0.0], [3.0]) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        worst_difference([1.0], [])


# OPEN TEST_IN_P ON TRANSISTORS
# This case runs real sessions: the chain deck, then the warm-up and one search
# on TEST_IN in the read deck.
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
SCHEMATICS = ["kr_precharge", "kr_colmux", "kr_write_driver", "kr_timing", "kr_sense_amp", "kr_obs_gate",
              "kr_sense_slice", "kr_test_bus", "kr_test_buffer"]


def test_open_test_in_p_reports_an_error_not_an_offset(tmp_path, capsys, monkeypatch):
    root = Path(__file__).parent.parent
    monkeypatch.chdir(root)
    assert (KIT / "libs.tech/combined/sky130.lib.spice").exists(), "PDK_ROOT must hold sky130A"
    chain = root / "build/logic/kr_test_chain.spice"
    assert chain.exists(), "make logic builds the test chain netlist that the deck includes"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT}/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n.param vdd5=5.0\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".include {root}/spice/{name}.spice\n" for name in SCHEMATICS)
                     + f".include {KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
                "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    code = main(["--template", str(root / "bench/procedure.sp"), "--chain-template", str(root / "bench/procedure_chain.sp"),
                 "--no-reference", "--amplifiers", "0", "--open-pin", "test_in_p"], settings)
    output = capsys.readouterr()
    assert code != 0 and "vos_search_0_mv" not in output.out
    assert re.search(r"procedure bench failed: (EndOfRange|Confirmation|Repeatability)Error: amplifier 0 on TEST_IN",
                     output.err), output.err
