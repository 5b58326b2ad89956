#!/usr/bin/env python3
"""Turn a flat Yosys gate-level netlist of kit standard cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
UNMAPPED = {"module", "reg", "logic", "tri", "supply0", "supply1", "always", "initial", "parameter",
            "localparam", "defparam", "generate", "function", "task", "specify", "integer", "real"}

TOKEN = re.compile(
    r"\s*(?:"
    r"(?P<escaped>\\\S+)"
    r"|(?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]{},.;:=]))"
)


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt lines")
    return ports


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    line = 1
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            line += text[position] == "\n"
            position += 1
        if position == len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:].split("\n", 1)[0][:40]
            raise NetlistError(f"line {line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, expected=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of file")
        if (expected is not None and token[1] != expected) or (kind is not None and token[0] != kind):
            want = expected or kind
            raise NetlistError(f"line {token[2]}: expected {want}, found '{token[1]}'")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] != "end":
            self.index += 1
            return True
        return False

    def line(self):
        return self.peek()[2]

    def range(self):
        if not self.accept("["):
            return None
        msb = int(self.take(kind="constant"))
        self.take(":")
        lsb = int(self.take(kind="constant"))
        self.take("]")
        return msb, lsb

    def names(self):
        names = [self.take(kind="name")]
        while self.accept(","):
            names.append(self.take(kind="name"))
        self.take(";")
        return names

    def expression(self):
        """References ('whole', name), ('bit', name, index) or ('const', '0' or '1')."""
        if self.accept("{"):
            bits = self.expression()
            while self.accept(","):
                bits += self.expression()
            self.take("}")
            return bits
        kind, value, line = self.peek()
        if kind == "constant":
            self.index += 1
            return constant_bits(value, line)
        name = self.take(kind="name")
        if self.accept("["):
            bit = int(self.take(kind="constant"))
            self.take("]")
            return [("bit", name, bit)]
        return [("whole", name)]


def constant_bits(text, line):
    match = re.fullmatch(r"(\d+)'([bB])([01_]+)", text)
    if not match:
        match = re.fullmatch(r"(\d+)'([hH])([0-9a-fA-F_]+)", text)
    if not match:
        raise NetlistError(f"line {line}: cannot map constant '{text}'")
    width = int(match.group(1))
    digits = match.group(3).replace("_", "")
    value = int(digits, 2 if match.group(2) in "bB" else 16)
    return [("const", str((value >> bit) & 1)) for bit in reversed(range(width))]


def parse_module(text):
    parser = Parser(tokenize(text))
    parser.take("module")
    module = {"name": parser.take(kind="name"), "ports": [], "wires": {},
              "directions": {}, "assigns": [], "cells": []}

    if parser.accept("("):
        if not parser.accept(")"):
            module["ports"].append(parser.take(kind="name"))
            while parser.accept(","):
                module["ports"].append(parser.take(kind="name"))
            parser.take(")")
    parser.take(";")

    while not parser.accept("endmodule"):
        line = parser.line()
        keyword = parser.take(kind="name")
        if keyword in ("input", "output", "inout", "wire"):
            bus = parser.range()
            for name in parser.names():
                module["wires"][name] = bus
                if keyword != "wire":
                    module["directions"][name] = keyword
        elif keyword == "assign":
            left = parser.expression()
            parser.take("=")
            right = parser.expression()
            parser.take(";")
            module["assigns"].append((left, right, line))
        elif keyword in UNMAPPED:
            raise NetlistError(f"line {line}: cannot map a '{keyword}' statement in a gate netlist")
        else:
            instance = parser.take(kind="name")
            pins = {}
            parser.take("(")
            if not parser.accept(")"):
                while True:
                    if parser.peek()[1] != ".":
                        raise NetlistError(f"line {parser.line()}: only named pin connections are mapped")
                    parser.take(".")
                    pin = parser.take(kind="name")
                    parser.take("(")
                    pins[pin] = None if parser.peek()[1] == ")" else parser.expression()
                    parser.take(")")
                    if not parser.accept(","):
                        break
                parser.take(")")
            parser.take(";")
            module["cells"].append((keyword, instance, pins, line))

    if parser.peek()[0] != "end":
        raise NetlistError(f"line {parser.line()}: only one module is mapped, found more after endmodule")
    return module


def spice_name(name, index=None):
    """Legal SPICE name: ga[1] and bit 1 of bus ga both become ga1."""
    if index is not None:
        name = f"{name}{index}"
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Union of Verilog bits into SPICE nets."""

    def __init__(self, module):
        self.module = module
        self.parent = {}

    def bits(self, reference, line):
        if reference[0] == "const":
            return [("const", reference[1])]
        name = reference[1]
        if name not in self.module["wires"]:
            raise NetlistError(f"line {line}: undeclared net '{name}'")
        bus = self.module["wires"][name]
        if reference[0] == "bit":
            if bus is None or not min(bus) <= reference[2] <= max(bus):
                raise NetlistError(f"line {line}: bit {reference[2]} out of range for '{name}'")
            return [("net", name, reference[2])]
        if bus is None:
            return [("net", name, None)]
        step = -1 if bus[0] >= bus[1] else 1
        return [("net", name, bit) for bit in range(bus[0], bus[1] + step, step)]

    def expand(self, expression, line):
        return [bit for reference in expression for bit in self.bits(reference, line)]

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def port_bits(self):
        bits = []
        for port in self.module["ports"]:
            if port not in self.module["directions"]:
                raise NetlistError(f"port '{port}' has no direction")
            bits += self.bits(("whole", port), 0)
        return bits

    def names(self):
        """Map every bit to its SPICE net name, failing on shorts and clashes."""
        ports = self.port_bits()
        groups = {}
        for bit in list(self.parent) + ports:
            groups.setdefault(self.find(bit), []).append(bit)

        port_set = set(ports)
        names = {}
        tied = set()
        for members in groups.values():
            members = list(dict.fromkeys(members))
            group_ports = [spice_name(*bit[1:]) for bit in members if bit in port_set]
            constants = {bit[1] for bit in members if bit[0] == "const"}
            if len(constants) > 1:
                raise NetlistError("constant 0 and 1 are shorted by assigns")
            if len(group_ports) > 1:
                raise NetlistError(f"ports {', '.join(group_ports)} are shorted by assigns, "
                                   "a buffer cell is needed between them")
            if group_ports and constants:
                raise NetlistError(f"port {group_ports[0]} is tied to a constant, a tie cell is needed")
            if constants:
                name = CONSTANTS[constants.pop()]
                tied.add(self.find(members[0]))
            elif group_ports:
                name = group_ports[0]
            else:
                name = min(spice_name(*bit[1:]) for bit in members)
            for bit in members:
                names[bit] = name

        # ngspice folds case, so clashes are checked in lower case
        seen = {}
        for bit, name in names.items():
            if self.find(bit) in tied:
                continue
            key = name.lower()
            if key in ("vdd", "vss", "0"):
                raise NetlistError(f"net '{spice_name(*bit[1:])}' clashes with supply '{name}'")
            if seen.setdefault(key, self.find(bit)) != self.find(bit):
                raise NetlistError(f"nets clash as '{name}' in SPICE")
        return names, [names[bit] for bit in ports]


def convert(text, cell_ports):
    module = parse_module(text)
    nets = Nets(module)

    for left, right, line in module["assigns"]:
        left_bits = nets.expand(left, line)
        right_bits = nets.expand(right, line)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"line {line}: assign widths differ ({len(left_bits)} and {len(right_bits)})")
        for first, second in zip(left_bits, right_bits):
            nets.join(first, second)

    cells = []
    for cell, instance, pins, line in module["cells"]:
        if cell not in cell_ports:
            raise NetlistError(f"line {line}: unknown cell '{cell}' (instance {instance})")
        order = cell_ports[cell]
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"line {line}: cell {cell} has no pin {', '.join(extra)}")
        connections = []
        for pin in order:
            if pin in pins:
                if pins[pin] is None:
                    connections.append(("float", spice_name(f"{instance}_{pin}_open")))
                    continue
                bits = nets.expand(pins[pin], line)
                if len(bits) != 1:
                    raise NetlistError(f"line {line}: pin {instance}.{pin} is {len(bits)} bits wide")
                nets.find(bits[0])
                connections.append(bits[0])
            elif pin in SUPPLY_PINS:
                connections.append(("supply", SUPPLY_PINS[pin]))
            else:
                raise NetlistError(f"line {line}: instance {instance} of {cell} misses pin {pin}")
        cells.append((instance, cell, connections))

    names, ports = nets.names()
    net_names = {name.lower() for name in names.values()}

    lines = [f".subckt {module['name']} {' '.join(ports + ['vdd', 'vss'])}"]
    used = set()
    for instance, cell, connections in cells:
        label = "X" + spice_name(instance)
        if label.lower() in used:
            raise NetlistError(f"instances clash as '{label}' in SPICE")
        used.add(label.lower())
        nodes = []
        for connection in connections:
            if connection[0] == "float" and connection[1].lower() in net_names:
                raise NetlistError(f"open pin net '{connection[1]}' clashes with a design net")
            nodes.append(connection[1] if connection[0] in ("float", "supply") else names[connection])
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module['name']}")
    return "\n".join(lines) + "\n"


def main():
    pdk_cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                             "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", default=pdk_cells, help="SPICE file with the cells' .subckt lines")
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        spice = convert(text, read_cell_ports(args.cells))
    except (NetlistError, OSError) as error:
        sys.exit(f"verilog_to_spice: {args.netlist}: {error}")

    header = f"* {os.path.basename(args.output)} from {os.path.basename(args.netlist)}\n"
    with open(args.output, "w") as handle:
        handle.write(header + spice)


if __name__ == "__main__":
    main()
