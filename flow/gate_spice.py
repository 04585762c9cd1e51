#!/usr/bin/env python3
"""Gate-level netlist of the flow to a SPICE subcircuit of kit standard cells.

Reads the flow's structural Verilog (6_final.v: every cell but the
physical-only fill cells, which hold no devices) and writes one .subckt
with the given port order and VDD and VSS last, followed by a copy of each
standard cell it uses, taken unchanged from the kit's SPICE netlist of the
sg13g2 standard cells (transistors sg13_lv_nmos and sg13_lv_pmos).

A bus port or wire ([1:0] range_sel) becomes one net a bit, named as its
bits are written (range_sel[1], range_sel[0]), and --ports names each bit.
Anything it cannot map exactly (a part select, a concatenation, an assign, a
constant, a pin left open, a cell the kit's netlist lacks) stops it with an
error.

    python3 flow/gate_spice.py NETLIST.v OUT.spice --ports "clk range_sel[1] ..."
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")

_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return _TOKEN.findall(text)


def _name(token):
    """An identifier, escaped or not, without its escape."""
    return token[1:] if token.startswith("\\") else token


def _number(token):
    if not token.isdigit():
        raise NetlistError(f"expected a bit index, found {token!r}")
    return int(token)


def parse_verilog(text):
    """Returns (module name, ports, {net}, [(cell, instance, {pin: net})]).

    Bus ports come back as their bits, most significant first as declared."""
    tokens = _tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise NetlistError("netlist ends early")
        token = tokens[position]
        position += 1
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        return token

    def peek():
        if position >= len(tokens):
            raise NetlistError("netlist ends early")
        return tokens[position]

    take("module")
    module = _name(take())
    ports = []
    take("(")
    while True:
        ports.append(_name(take()))
        token = take()
        if token == ")":
            break
        if token != ",":
            raise NetlistError(f"port list: unexpected {token!r}")
    take(";")

    nets = set()
    declared = {}
    directions = {}
    instances = []
    while True:
        token = take()
        if token == "endmodule":
            break
        if token in ("input", "output", "inout", "wire"):
            bits = None
            if peek() == "[":
                take("[")
                first = _number(take())
                take(":")
                last = _number(take())
                take("]")
                step = -1 if first > last else 1
                bits = list(range(first, last + step, step))
            names = []
            while True:
                names.append(_name(take()))
                separator = take()
                if separator == ";":
                    break
                if separator != ",":
                    raise NetlistError(f"declaration: unexpected {separator!r}")
            for name in names:
                members = [name] if bits is None else [f"{name}[{bit}]" for bit in bits]
                if name in declared:
                    # a port may be declared again as a wire of the same width
                    if token == "wire" and name in directions and declared[name] == members:
                        continue
                    raise NetlistError(f"{name} declared twice")
                if nets & set(members):
                    raise NetlistError(f"{name} names a bit of a net already declared")
                declared[name] = members
                nets.update(members)
                if token != "wire":
                    directions[name] = token
            continue
        if token == "assign":
            raise NetlistError("assign statements are not handled")
        cell = _name(token)
        instance = _name(take())
        take("(")
        pins = {}
        while True:
            token = take()
            if token == ")":
                break
            if token == ",":
                continue
            if token != ".":
                raise NetlistError(f"{instance}: connections by position are not handled")
            pin = take()
            take("(")
            net = take()
            if net == ")":
                raise NetlistError(f"{instance}: pin {pin} left open")
            if "'" in net or net.isdigit():
                raise NetlistError(f"{instance}: constant {net} on pin {pin}")
            net = _name(net)
            if peek() == "[":
                take("[")
                bit = _number(take())
                if peek() != "]":
                    raise NetlistError(f"{instance}: part select of {net} on pin {pin}")
                take("]")
                net = f"{net}[{bit}]"
            if net not in nets:
                raise NetlistError(f"{instance}: undeclared net {net}")
            take(")")
            pins[pin] = net
        take(";")
        instances.append((cell, instance, pins))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    ports = [bit for port in ports for bit in declared[port]]
    return module, ports, nets, instances


def read_kit_cells(text):
    """{cell: (pins, lines)} of the kit's SPICE netlist, lines as written."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [line])
        elif current is not None:
            cells[current][1].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return cells


def spice_names(names):
    """A SPICE node name for each net: ngspice folds case, and brackets and
    dollar signs become underscores. Two nets may not fold together."""
    mapping = {}
    taken = {}
    for name in sorted(names):
        node = re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
        if node in taken:
            raise NetlistError(f"nets {taken[node]} and {name} both become {node}")
        taken[node] = name
        mapping[name] = node
    return mapping


def write_subckt(module, ports, nets, instances, kit_cells, order, source):
    if sorted(order) != sorted(ports):
        raise NetlistError(f"ports given {order}, netlist has {ports}")
    supplies = {pin.lower() for pin in SUPPLIES}
    if supplies & {net.lower() for net in nets}:
        raise NetlistError("a net of the netlist is named like a supply")
    node = spice_names(nets)
    lines = [
        f"* generated by flow/gate_spice.py from {source}, do not edit",
        f"* {len(instances)} standard cells of the kit on transistors",
        f".subckt {module} {' '.join(node[p] for p in order)} vdd vss",
    ]
    used = []
    names = set()
    for cell, instance, pins in instances:
        if cell not in kit_cells:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE netlist")
        cell_pins, _ = kit_cells[cell]
        connections = []
        for pin in cell_pins:
            if pin in SUPPLIES:
                connections.append(pin.lower())
            elif pin in pins:
                connections.append(node[pins[pin]])
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} left open")
        extra = set(pins) - set(cell_pins)
        if extra:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(extra)}")
        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance).lower()
        if name in names:
            raise NetlistError(f"instances fold together as {name}")
        names.add(name)
        lines.append(f"{name} {' '.join(connections)} {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(f".ends {module}")
    lines.append("")
    lines.append(f"* the kit's standard cells used above, as in {KIT_SPICE}")
    for cell in sorted(used):
        lines.extend(kit_cells[cell][1])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ports", required=True,
                        help="the subcircuit's port order, VDD and VSS aside")
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("gate_spice: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        module, ports, nets, instances = parse_verilog(args.netlist.read_text())
        kit_cells = read_kit_cells((Path(pdk) / KIT_SPICE).read_text())
        text = write_subckt(module, ports, nets, instances, kit_cells,
                            args.ports.split(), args.netlist.name)
    except (OSError, NetlistError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
