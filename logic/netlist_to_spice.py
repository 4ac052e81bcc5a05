import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ["VDD", "VSS"]


class NetlistError(Exception):
    pass


def read_cell_pins(spice_text):
    """Pin order of every .subckt in a cell library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", spice_text)
    pins = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def bit_names(name, port_or_net, separator=""):
    bits = port_or_net["bits"]
    if len(bits) == 1:
        return [name]
    offset = port_or_net.get("offset", 0)
    indices = range(offset, offset + len(bits))
    if port_or_net.get("upto", 0):
        indices = reversed(indices)
    return [f"{name}{separator}{index}" for index in indices]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def name_nets(module):
    """Node name for each net bit: port names first, then public wires, then n<bit>."""
    names, used = {}, set(SUPPLY_PORTS)
    ports = []
    for port_name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {port_name} is {port['direction']}, only inputs and outputs are supported")
        for bit, node in zip(port["bits"], bit_names(port_name, port)):
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {node} is the constant {bit!r}; it needs a driver cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} are the same net; buffer one of them")
            if node in used:
                raise NetlistError(f"port name {node} is taken twice")
            names[bit] = node
            used.add(node)
            ports.append(node)
    public = sorted((net_name, net) for net_name, net in module["netnames"].items() if not net.get("hide_name", 0))
    for net_name, net in public:
        for bit, node in zip(net["bits"], bit_names(spice_name(net_name), net, "_")):
            if isinstance(bit, int) and bit not in names and node and node not in used:
                names[bit] = node
                used.add(node)
    return ports, names


def convert(netlist, top, cell_pins):
    """The SPICE subcircuit of module top, its kit cells wired in the library's pin order."""
    try:
        module = netlist["modules"][top]
        ports, names = name_nets(module)
        cells = module["cells"]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"netlist has no readable module {top}: {error!r}") from None

    def node(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"a cell pin is tied to {bit!r}; map constants to conb cells first")
        return names.setdefault(bit, f"n{bit}")

    lines = []
    for index, (cell_name, cell) in enumerate(cells.items(), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the cell library does not hold")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        instance = f"X{index}"
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} that the library lacks")
        wired = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                wired.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
                wired.append(node(bits[0]))
            elif directions.get(pin) == "output":
                wired.append(f"{instance}_{pin}_open")
            else:
                raise NetlistError(f"input pin {pin} of cell {cell_name} ({kind}) is not connected")
        lines.append(" ".join([instance, *wired, kind]))

    header = wrap(".subckt " + top, ports + SUPPLY_PORTS)
    return "\n".join([*header, *lines, f".ends {top}", ""])


def wrap(first, words, width=100):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as one SPICE subcircuit.")
    parser.add_argument("json", type=Path)
    parser.add_argument("library", type=Path, help="SPICE file of the kit cells, for their pin order")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="kr_logic")
    parser.add_argument("--source", default="rtl/", help="named in the title comment")
    arguments = parser.parse_args(argv)
    try:
        netlist = json.loads(arguments.json.read_text())
        cell_pins = read_cell_pins(arguments.library.read_text())
        if not cell_pins:
            raise NetlistError(f"{arguments.library} holds no .subckt")
        text = convert(netlist, arguments.top, cell_pins)
    except (OSError, json.JSONDecodeError, NetlistError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    title = f"* {arguments.top} synthesised from {arguments.source} to sky130_fd_sc_hd; cells are not included\n"
    arguments.output.write_text(title + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
