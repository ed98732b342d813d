#!/usr/bin/env python3
"""Write a Yosys gate netlist (write_json) as a SPICE subcircuit on the kit's standard cells.

The subcircuit's ports go in name order, with bus bits by index (code0 before code10), so the
instance line of a bench does not depend on the order that a tool wrote the module in.

usage: gate_spice.py GATES.json KIT.spice OUT.spice
"""

import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
RESERVED = {"vdd", "vss", "0", "gnd"}


class NetlistError(Exception):
    """A gate netlist or kit netlist that can't be written out as SPICE."""


def kit_ports(text):
    """{cell name in lower case: its ports in order} from the .subckt lines of a SPICE file."""
    joined = re.sub(r"\n\s*\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    if not ports:
        raise NetlistError("the kit netlist holds no .subckt")
    return ports


def top_module(netlist):
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError("not a Yosys JSON netlist: no modules")
    tops = [name for name, module in modules.items() if str(module.get("attributes", {}).get("top", "")).strip("0")]
    if not tops:
        tops = [name for name, module in modules.items() if not module.get("attributes", {}).get("blackbox")]
    if len(tops) != 1:
        raise NetlistError(f"the netlist has {len(tops)} top modules, not one: {', '.join(tops) or 'none'}")
    return tops[0], modules[tops[0]]


def bit_names(name, wire):
    """(name, bit) of each bit of a port or wire in Verilog's order, so [7:0] gives name7 first."""
    bits = wire["bits"]
    if len(bits) == 1:
        return [(name, bits[0])]
    offset, width = wire.get("offset", 0), len(bits)
    indices = [offset + width - 1 - i if wire.get("upto") else offset + i for i in range(width)]
    return [(f"{name}{index}", bit) for index, bit in reversed(list(zip(indices, bits)))]


def name_order(name):
    """Sort key of a port: its name, with a trailing index compared as a number."""
    stem, index = re.fullmatch(r"(.*?)(\d*)", name).groups()
    return stem.lower(), int(index) if index else -1


def library_directions(netlist, top):
    """{cell type: {pin: direction}} of the netlist's black boxes, such as Liberty cells read with -lib."""
    return {name: {pin: port.get("direction") for pin, port in module.get("ports", {}).items()}
            for name, module in netlist["modules"].items() if name != top}


def spice_name(name):
    return re.sub(r"\W", "_", name)


def net_table(module):
    """{bit: net name}: ports by their own names, public wires sanitised, the rest n<bit>."""
    names, taken = {}, set(RESERVED)

    def claim(bit, name):
        if isinstance(bit, str):
            return
        if bit in names or name.lower() in taken or re.fullmatch(r"n\d+|open\d+_\w+", name):
            return
        names[bit] = name
        taken.add(name.lower())

    for name, port in module["ports"].items():
        for bit_name, bit in bit_names(spice_name(name), port):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to the constant {bit}: map constants to tie cells")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {bit_name} are one net: buffer one of them (insbuf)")
            if bit_name.lower() in taken:
                raise NetlistError(f"port name {bit_name} clashes with another port or a supply")
            claim(bit, bit_name)
    for name, wire in module.get("netnames", {}).items():
        if wire.get("hide_name"):
            continue
        for bit_name, bit in bit_names(spice_name(name), wire):
            claim(bit, bit_name)
    return names


def instance_line(index, cell_name, cell, ports, nets, library=None):
    kind = cell.get("type", "")
    pins = ports.get(kind.lower())
    if pins is None:
        raise NetlistError(f"cell {cell_name} is a {kind}, which the kit netlist does not define")
    connections = cell.get("connections", {})
    # A pin left open has no direction in the instance, so the cell's own definition gives it.
    directions = dict((library or {}).get(kind, {}))
    directions.update(cell.get("port_directions", {}))
    if stray := [pin for pin in connections if pin not in pins]:
        raise NetlistError(f"cell {cell_name} ({kind}) connects {', '.join(stray)}, which the kit's {kind} lacks")
    nodes = []
    for pin in pins:
        if pin in SUPPLIES:
            nodes.append(pin)
            continue
        bits = connections.get(pin)
        if not bits:
            if directions.get(pin) != "output":
                raise NetlistError(f"input {pin} of cell {cell_name} ({kind}) is not connected")
            nodes.append(f"open{index}_{pin.lower()}")
            continue
        if len(bits) != 1:
            raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) has {len(bits)} bits")
        if isinstance(bits[0], str):
            raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is tied to the constant {bits[0]}: map constants to tie cells")
        nodes.append(nets.get(bits[0], f"n{bits[0]}"))
    return f"X{index} {' '.join(nodes)} {kind}"


def write_spice(netlist, kit_text, source="the gate netlist"):
    """The SPICE text of the netlist's top module."""
    ports = kit_ports(kit_text)
    name, module = top_module(netlist)
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {name} has no cells")
    nets = net_table(module)
    # Pins go in the kit's .subckt order. The kit's cells themselves are left out, because signoff
    # supplies them from the kit's netlist to every deck and drops a deck's own copies.
    pins = [bit_name for port_name, port in module["ports"].items() for bit_name, _ in bit_names(spice_name(port_name), port)]
    pins.sort(key=name_order)
    library = library_directions(netlist, name)
    lines = [
        f"* {name} on the kit's standard cells, {len(cells)} cells",
        f"* generated by flow/gate_spice.py from {source}; do not edit",
        f".subckt {name} {' '.join(pins)} {' '.join(SUPPLIES)}",
    ]
    lines += [instance_line(index, cell_name, cell, ports, nets, library) for index, (cell_name, cell) in enumerate(cells.items(), 1)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gates, kit, out = map(Path, argv[1:])
    try:
        try:
            text = gates.read_text()
            kit_text = kit.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {error.filename}: {error.strerror}") from None
        if not text.strip():
            raise NetlistError("the gate netlist is empty")
        try:
            netlist = json.loads(text)
        except json.JSONDecodeError as error:
            raise NetlistError(f"not a Yosys JSON netlist: {error}") from None
        try:
            spice = write_spice(netlist, kit_text, gates.name)
        except (KeyError, TypeError, AttributeError) as error:
            raise NetlistError(f"not a Yosys JSON netlist: {type(error).__name__} {error}") from None
    except NetlistError as error:
        print(f"{gates}: {error}", file=sys.stderr)
        return 1
    out.write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
