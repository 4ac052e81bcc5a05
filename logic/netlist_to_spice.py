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


def read_spef_loads(text):
    """Total capacitance of each net of a SPEF file in farads, by its unescaped name."""
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
    unit = re.search(r"^\*C_UNIT\s+(\d+(?:\.\d*)?)\s+(\w+)", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in units:
        raise NetlistError("SPEF gives no capacitance unit")
    scale = float(unit.group(1)) * units[unit.group(2).upper()]
    name_map = re.search(r"^\*NAME_MAP[ \t]*\n(.*?)(?:\n[ \t]*\n|\Z)", text, re.MULTILINE | re.DOTALL)
    aliases = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", name_map.group(1), re.MULTILINE)) if name_map else {}
    loads = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        try:
            loads[aliases.get(net, net).replace("\\", "")] = float(total) * scale
        except ValueError:
            raise NetlistError(f"SPEF net {net} has the capacitance {total!r}") from None
    if not loads:
        raise NetlistError("SPEF holds no net")
    return loads


def net_bit(module, name):
    """Bit of a net named as in Verilog, e.g. RA[2] or line[0].driver.Y."""
    nets = {**module["netnames"], **module["ports"]}
    if name in nets and len(nets[name]["bits"]) == 1:
        return nets[name]["bits"][0]
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match and match.group(1) in nets:
        net = nets[match.group(1)]
        offset = net.get("offset", 0)
        index = int(match.group(2)) - offset
        if net.get("upto", 0):
            index = len(net["bits"]) - 1 - index
        if 0 <= index < len(net["bits"]):
            return net["bits"][index]
    raise NetlistError(f"SPEF net {name} is not in the netlist")


def port_nodes(netlist, top):
    """Port node names of module top, in its own order."""
    try:
        module = netlist["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"netlist has no module {top}") from None
    return [node for name, port in module["ports"].items() for node in bit_names(name, port)]


def convert(netlist, top, cell_pins, port_order=None, loads=None):
    """The SPICE subcircuit of module top, its kit cells wired in the library's pin order.

    port_order, when given, must name exactly the module's ports and sets their order.
    loads, when given, maps net names to a capacitance to ground in farads."""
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
        library_ports = netlist["modules"].get(kind, {}).get("ports", {})
        directions = {pin: port["direction"] for pin, port in library_ports.items()}
        directions.update(cell.get("port_directions", {}))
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

    for index, (name, farads) in enumerate(sorted((loads or {}).items()), start=1):
        lines.append(f"C{index} {node(net_bit(module, name))} VSS {farads:.4g}")

    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"ports differ from the reference: {sorted(set(ports) ^ set(port_order))}")
        ports = list(port_order)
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
    parser.add_argument("--ports-like", type=Path,
                        help="Yosys JSON netlist whose top module sets the port order, e.g. the synthesised one")
    parser.add_argument("--spef", type=Path, help="routed parasitics; each net's total becomes one capacitor to VSS")
    parser.add_argument("--origin", default="synthesised", help="how the netlist was made, for the title comment")
    arguments = parser.parse_args(argv)
    try:
        netlist = json.loads(arguments.json.read_text())
        cell_pins = read_cell_pins(arguments.library.read_text())
        if not cell_pins:
            raise NetlistError(f"{arguments.library} holds no .subckt")
        port_order = None
        if arguments.ports_like:
            port_order = port_nodes(json.loads(arguments.ports_like.read_text()), arguments.top)
        loads = read_spef_loads(arguments.spef.read_text()) if arguments.spef else None
        text = convert(netlist, arguments.top, cell_pins, port_order, loads)
    except (OSError, json.JSONDecodeError, NetlistError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    title = f"* {arguments.top} {arguments.origin} from {arguments.source} to sky130_fd_sc_hd; cells are not included\n"
    arguments.output.write_text(title + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
