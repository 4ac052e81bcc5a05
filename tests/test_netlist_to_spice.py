import copy
import importlib.util
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("netlist_to_spice", ROOT / "logic" / "netlist_to_spice.py")
converter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(converter)

LIBRARY = """* two kit-like cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB
+ VPB VPWR Q
.ends
"""

NETLIST = {"modules": {"top": {
    "ports": {"CLK": {"direction": "input", "bits": [2]},
              "D": {"direction": "input", "bits": [3, 4]},
              "Q": {"direction": "output", "bits": [5, 6]}},
    "cells": {
        "$abc$1": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                   "connections": {"A": [3], "Y": [7]}},
        "$abc$2": {"type": "sky130_fd_sc_hd__dfxtp_1", "port_directions": {"CLK": "input", "D": "input", "Q": "output"},
                   "connections": {"CLK": [2], "D": [7], "Q": [5]}},
        "$abc$3": {"type": "sky130_fd_sc_hd__dfxtp_1", "port_directions": {"CLK": "input", "D": "input", "Q": "output"},
                   "connections": {"CLK": [2], "D": [4], "Q": [6]}}},
    "netnames": {"inverted": {"hide_name": 0, "bits": [7]}}}}}


def test_library_pins_join_continuations():
    pins = converter.read_cell_pins(LIBRARY)
    assert pins["sky130_fd_sc_hd__dfxtp_1"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_cells_follow_library_pin_order():
    text = converter.convert(NETLIST, "top", converter.read_cell_pins(LIBRARY))
    lines = text.splitlines()
    assert lines[0] == ".subckt top CLK D0 D1 Q0 Q1 VDD VSS"
    assert lines[1] == "X1 D0 VSS VSS VDD VDD inverted sky130_fd_sc_hd__inv_1"
    assert lines[2] == "X2 CLK inverted VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1"
    assert lines[3] == "X3 CLK D1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1"
    assert lines[-1] == ".ends top"


@pytest.mark.parametrize("change, message", [
    (lambda m: m["cells"]["$abc$1"]["connections"].update(A=["0"]), "tied"),
    (lambda m: m["cells"]["$abc$1"]["connections"].pop("A"), "not connected"),
    (lambda m: m["cells"]["$abc$1"].update(type="sky130_fd_sc_hd__nosuch_1"), "does not hold"),
    (lambda m: m["ports"]["Q"].update(bits=[5, 5]), "same net"),
    (lambda m: m["ports"]["Q"].update(bits=[5, "1"]), "constant"),
])
def test_bad_netlists_raise(change, message):
    netlist = copy.deepcopy(NETLIST)
    change(netlist["modules"]["top"])
    with pytest.raises(converter.NetlistError, match=message):
        converter.convert(netlist, "top", converter.read_cell_pins(LIBRARY))


def test_garbled_json_fails(tmp_path):
    (tmp_path / "bad.json").write_text('{"modules": {"top": ')
    (tmp_path / "cells.spice").write_text(LIBRARY)
    assert converter.main([str(tmp_path / "bad.json"), str(tmp_path / "cells.spice"), str(tmp_path / "out.spice"),
                           "--top", "top"]) == 1
    assert not (tmp_path / "out.spice").exists()


PORTS = ("CLK A0 A1 A2 A3 A4 A5 WE DIN0 DIN1 DIN2 DIN3 TEST_EN TCLK TSI RA0 RA1 RA2 RA3 RA4 RA5 RWE "
         "RDIN0 RDIN1 RDIN2 RDIN3 CSEL0 CSEL1 CSEL2 CSEL3 TSO " + " ".join(f"OBS{i}" for i in range(16))
         + " CUT0 CUT1 CUT2 CUT3 INJ0 INJ1 INJ2 INJ3 PARK VDD VSS").split()


def test_synthesised_logic_has_the_macro_port_order(tmp_path):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    environment = dict(os.environ, KR_LOGIC_OUT=str(tmp_path), TMPDIR="/tmp")
    subprocess.run(["yosys", "-q", "-c", "logic/synth.tcl"], cwd=ROOT, env=environment, check=True)
    assert converter.main([str(tmp_path / "kr_logic.json"), str(library), str(tmp_path / "kr_logic.spice")]) == 0

    text = (tmp_path / "kr_logic.spice").read_text()
    assert ".include" not in text.lower() and not re.search(r"(?m)^[vi]", text, re.I)
    joined = re.sub(r"\n\+", " ", text)
    header = next(line for line in joined.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == PORTS
    pins = converter.read_cell_pins(library.read_text())
    cells = [line.split() for line in joined.splitlines() if line.startswith("X")]
    assert len(cells) > 60
    for words in cells:
        assert len(words) - 2 == len(pins[words[-1]])
    kinds = {words[-1] for words in cells}
    assert sum(words[-1] == "sky130_fd_sc_hd__buf_2" for words in cells) == 15
    assert "sky130_fd_sc_hd__dfrtp_1" in kinds and "sky130_fd_sc_hd__nor2b_4" in kinds
