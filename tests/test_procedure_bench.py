import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from fake_chip import FakeChip  # noqa: E402

from kilrow.procedure import DeckNames  # noqa: E402
from kilrow.procedure_bench import BenchError, build_deck, main, worst_difference  # noqa: E402

CASES = Path(__file__).parent / "cases"
TEMPLATE = CASES / "procedure_template.sp"
OFFSETS = [7.3, -11.9, 30.05, -0.42]


class LoadedChip(FakeChip):
    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.loaded = None
        self.closed = False

    def load(self, path):
        self.loaded = Path(path).read_text()

    def close(self):
        self.closed = True


def environment(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "/run/header.spice",
            "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_SEED": "7", "SIGNOFF_CORNER": "tt"}


def run(tmp_path, capsys, **chip_options):
    chips = []

    def open_session(log, cwd):
        chips.append(LoadedChip(DeckNames(), 1.8, OFFSETS, **chip_options))
        return chips[0]

    code = main(["--template", str(TEMPLATE)], environment(tmp_path), open_session)
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output.out)}
    return code, figures, output, chips


def test_bench_prints_offsets_and_worst_error(tmp_path, capsys):
    code, figures, _, chips = run(tmp_path, capsys)
    assert code == 0
    for k, offset in enumerate(OFFSETS):
        assert figures[f"vos_bitline_{k}_mv"] == pytest.approx(offset, abs=0.06)
        assert figures[f"vos_search_{k}_mv"] == pytest.approx(offset, abs=0.1)
    assert 0 <= figures["err_mv"] < 0.1
    assert set(figures) == {"err_mv"} | {f"vos_{kind}_{k}_mv" for kind in ("bitline", "search") for k in range(4)}
    deck = chips[0].loaded
    assert deck.startswith("Procedure bench template for the command bench tests (corner tt, seed 7)\n")
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert f".include {Path.cwd()}/spice/kr_macro.spice" in deck
    assert chips[0].closed


def test_failed_read_exits_non_zero_without_figures(tmp_path, capsys):
    code, figures, output, chips = run(tmp_path, capsys, dout_stuck=1)
    assert code != 0 and figures == {}
    assert "failed" in output.err and chips[0].closed


def test_missing_environment_exits_non_zero(tmp_path, capsys):
    code = main(["--template", str(TEMPLATE)], {"SIGNOFF_DIR": str(tmp_path)}, None)
    assert code != 0 and "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_template_exits_non_zero(tmp_path, capsys):
    code = main(["--template", str(tmp_path / "absent.sp")], environment(tmp_path), None)
    assert code != 0 and capsys.readouterr().out == ""


def test_template_without_a_source_or_include_is_refused():
    text = TEMPLATE.read_text()
    with pytest.raises(BenchError, match="vtest_in_n"):
        build_deck(text.replace("vtest_in_n ", "vother "), "h", "n", "/root", DeckNames(), "tt")
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        build_deck(text.replace("$SIGNOFF_NETLIST", "cells.spice"), "h", "n", "/root", DeckNames(), "tt")


def test_worst_difference_in_both_orders():
    assert worst_difference([1.0, -2.5, 0.0], [1.2, -0.5, 0.1]) == pytest.approx(2.0)
    assert worst_difference([-0.5, 1.0, 0.1], [-2.5, 1.2, 0.0]) == pytest.approx(2.0)
    assert worst_difference([3.0], [0.0]) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        worst_difference([1.0], [])
