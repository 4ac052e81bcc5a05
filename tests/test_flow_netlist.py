import copy
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("netlist_to_spice", ROOT / "logic" / "netlist_to_spice.py")
converter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(converter)

LIBRARY = """.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
"""

# A routed netlist as Yosys reads it: ports in the flow's order, a dummy clock
# load whose output is open, and the kit cells as blackbox modules.
ROUTED = {"modules": {
    "top": {
        "ports": {"RA": {"direction": "output", "bits": [3]},
                  "CLK": {"direction": "input", "bits": [2]},
                  "A": {"direction": "input", "bits": [4]}},
        "cells": {
            "clkload0": {"type": "sky130_fd_sc_hd__clkinv_1", "port_directions": {"A": "input"},
                         "connections": {"A": [2]}},
            "line.driver.buffer": {"type": "sky130_fd_sc_hd__buf_2",
                                   "port_directions": {"A": "input", "X": "output"},
                                   "connections": {"A": [4], "X": [3]}}},
        "netnames": {}},
    "sky130_fd_sc_hd__clkinv_1": {
        "attributes": {"blackbox": "00000000000000000000000000000001"},
        "ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}},
        "cells": {}, "netnames": {}},
}}

SYNTHESISED = {"modules": {"top": {
    "ports": {"CLK": {"direction": "input", "bits": [2]},
              "A": {"direction": "input", "bits": [3]},
              "RA": {"direction": "output", "bits": [4]}},
    "cells": {}, "netnames": {}}}}


def test_open_output_found_from_library_module():
    text = converter.convert(ROUTED, "top", converter.read_cell_pins(LIBRARY))
    assert "X1 CLK VSS VSS VDD VDD X1_Y_open sky130_fd_sc_hd__clkinv_1" in text.splitlines()


def test_open_pin_of_unknown_direction_fails():
    netlist = copy.deepcopy(ROUTED)
    del netlist["modules"]["sky130_fd_sc_hd__clkinv_1"]
    with pytest.raises(converter.NetlistError, match="not connected"):
        converter.convert(netlist, "top", converter.read_cell_pins(LIBRARY))


def test_ports_follow_the_reference():
    order = converter.port_nodes(SYNTHESISED, "top")
    text = converter.convert(ROUTED, "top", converter.read_cell_pins(LIBRARY), order)
    assert text.splitlines()[0] == ".subckt top CLK A RA VDD VSS"
    unordered = converter.convert(ROUTED, "top", converter.read_cell_pins(LIBRARY))
    assert unordered.splitlines()[0] == ".subckt top RA CLK A VDD VSS"


def test_reference_with_other_ports_fails():
    with pytest.raises(converter.NetlistError, match="differ"):
        converter.convert(ROUTED, "top", converter.read_cell_pins(LIBRARY), ["CLK", "A", "RB"])


def test_reference_without_the_module_fails():
    with pytest.raises(converter.NetlistError):
        converter.port_nodes({"modules": {}}, "top")


# ROUTED WIRE CAPACITANCE
ROUTED_BUS = copy.deepcopy(ROUTED)
ROUTED_BUS["modules"]["top"]["ports"]["RA"] = {"direction": "output", "bits": [3, 6]}
ROUTED_BUS["modules"]["top"]["netnames"]["line[0].driver.A"] = {"hide_name": 0, "bits": [4]}


# A routed SPEF cut down to three nets, written here as text
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "top"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 CLK
*2 RA[0]
*3 line\\[0\\]\\.driver\\.A

*PORTS
*1 I
*2 O

*D_NET *1 0.0066
*CONN
*P *1 I
*END

*D_NET *2 0.0005
*CONN
*P *2 O
*END

*D_NET *3 0.012
*CONN
*END
"""


def test_spef_loads_known():
    loads = converter.read_spef_loads(SPEF)
    assert loads == pytest.approx({"CLK": 6.6e-15, "RA[0]": 0.5e-15, "line[0].driver.A": 12e-15})


def test_spef_loads_become_capacitors():
    loads = converter.read_spef_loads(SPEF)
    lines = converter.convert(ROUTED_BUS, "top", converter.read_cell_pins(LIBRARY), loads=loads).splitlines()
    assert "C1 CLK VSS 6.6e-15" in lines
    assert "C2 RA0 VSS 5e-16" in lines
    assert "C3 A VSS 1.2e-14" in lines


def test_spef_in_femtofarads():
    text = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert converter.read_spef_loads(text)["CLK"] == pytest.approx(6.6e-18)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("*C_UNIT 1 PF\n", ""),
    lambda text: text.replace("*D_NET *1 0.0066", "*D_NET *1 0,0066"),
    lambda text: text.split("*D_NET")[0],
])
def test_garbled_spef_fails(change):
    text = change(SPEF)
    with pytest.raises(converter.NetlistError):
        converter.read_spef_loads(text)


def test_spef_net_missing_from_netlist_fails():
    with pytest.raises(converter.NetlistError, match="not in the netlist"):
        converter.convert(ROUTED, "top", converter.read_cell_pins(LIBRARY), loads={"RB[3]": 1e-15})
