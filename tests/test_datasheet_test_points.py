import csv
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["bit", "gate", "bits_set", "node", "clk", "test_in_p_v", "node_level", "test_out_min_v", "test_out_max_v",
           "condition"]


def subcircuit(path, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    assert match, f"{name} is not in {path}"
    body = [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return match.group(1).split(), body


def chain_gates():
    """Gate of each chain bit, from the enables' assignments in the RTL."""
    rtl = (ROOT / "rtl" / "kr_test_chain.sv").read_text()
    gates = {}
    for name, high, low in re.findall(r"assign (\w+)_EN\s*=\s*chain\[(\d+):(\d+)\]", rtl):
        for index, bit in enumerate(range(int(low), int(high) + 1)):
            gates[bit] = f"{name}[{index}]"
    return gates


def observed_nodes():
    """Node that each OBS net observes, traced through the slice's observation gate and follower."""
    macro_ports, macro = subcircuit(ROOT / "spice" / "kr_macro.spice", "kr_macro")
    slice_ports, slice_body = subcircuit(ROOT / "spice" / "kr_sense_slice.spice", "kr_sense_slice")
    gate_inputs = {line[3]: line[1] for line in slice_body if line[-1] == "kr_obs_gate"}
    follower_gates = {line[3]: line[2] for line in slice_body if line[0].startswith("xf")}
    observed, slices = {}, {}
    inner = {net for line in slice_body for net in line[1:-1]}
    for line in macro:
        if line[-1] != "kr_sense_slice":
            continue
        nets = dict(zip(slice_ports, line[1:-1]))
        slices[line[0]] = nets
        for port, net in nets.items():
            if port.startswith("OBS"):
                gate = follower_gates[gate_inputs[port]]
                observed[net] = nets[gate] if gate in nets else f"{line[0]}.{gate}"
    return observed, slices, macro, inner


@pytest.fixture(scope="module")
def points():
    with open(ROOT / "doc" / "test_points.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        assert reader.fieldnames == COLUMNS
        return list(reader)


def test_every_chain_bit_appears_once(points):
    bits = [int(point["bit"]) for point in points]
    assert sorted(bits) == list(range(24))


def test_gate_names_follow_the_chain_order(points):
    gates = chain_gates()
    assert len(gates) == 24
    for point in points:
        assert point["gate"] == gates[int(point["bit"])]


def test_nodes_exist_and_are_the_ones_observed(points):
    observed, slices, macro, inner = observed_nodes()
    assert len(observed) == 16
    macro_nets = {net for line in macro for net in line[1:-1]}
    gates = chain_gates()
    for point in points:
        node = point["node"]
        if "." in node:
            instance, port = node.split(".")
            assert instance in slices and port in inner, node
        else:
            assert node in macro_nets, node
        bits = [int(bit) for bit in point["bits_set"].split()]
        assert int(point["bit"]) in bits
        watched = [observed[gates[bit].replace("[", "").replace("]", "")] for bit in bits
                   if gates[bit].startswith("OBS")]
        assert watched == [node], f"bit {point['bit']} observes {watched}, the map says {node}"


def test_cut_and_inject_rows_act_on_the_observed_slice(points):
    observed, slices, _, _ = observed_nodes()
    gates = chain_gates()
    for point in points:
        bits = [int(bit) for bit in point["bits_set"].split()]
        controls = {gates[bit].replace("[", "").replace("]", "") for bit in bits if not gates[bit].startswith("OBS")}
        if not controls:
            continue
        slice_name = [name for name, nets in slices.items() if point["node"] in (nets["DL"], f"{name}.INP")]
        assert len(slice_name) == 1, point["node"]
        nets = slices[slice_name[0]]
        assert controls == {nets["CUT"], nets["INJ"]}


def test_levels_are_numbers_in_order(points):
    for point in points:
        low, high = float(point["test_out_min_v"]), float(point["test_out_max_v"])
        assert 0 < low <= high < 1.98
        if point["test_in_p_v"]:
            assert 0 < float(point["test_in_p_v"]) < 1.98
        assert point["clk"] in ("low", "high")
        assert point["condition"]
