#!/usr/bin/env python3
# ============================================================================
# verilog_to_spice.py  gate netlist to SPICE subcircuit
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_NODES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------------

def read_subckt_pins(path):
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


CELL_HEADER = re.compile(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{')
PIN_HEADER = re.compile(r'\bpin\s*\(\s*"?([\w$]+)"?\s*\)\s*\{')
DIRECTION = re.compile(r'\bdirection\s*:\s*"?(\w+)"?\s*;')


def read_pin_directions(path, cells):
    text = re.sub(r"/\*.*?\*/", " ", Path(path).read_text(), flags=re.S)
    headers = list(CELL_HEADER.finditer(text))
    directions = {}
    for number, header in enumerate(headers):
        if header.group(1) not in cells:
            continue
        end = headers[number + 1].start() if number + 1 < len(headers) else len(text)
        body = text[header.end():end]
        pin_headers = list(PIN_HEADER.finditer(body))
        pins = {}
        for index, pin in enumerate(pin_headers):
            stop = pin_headers[index + 1].start() if index + 1 < len(pin_headers) else len(body)
            found = DIRECTION.search(body, pin.end(), stop)
            if found is None:
                raise NetlistError(f"{path}: pin {pin.group(1)} of {header.group(1)} has no direction")
            pins[pin.group(1)] = found.group(1)
        directions[header.group(1)] = pins
    return directions


# ----------------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.:{}=#])
""", re.X | re.S)


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return Token("end", "end of file", self.tokens[-1].line if self.tokens else 1)

    def take(self, text=None, kind=None):
        token = self.peek()
        if token.kind == "end":
            raise NetlistError(f"line {token.line}: unexpected end of file")
        if text is not None and token.text != text:
            raise NetlistError(f"line {token.line}: expected {text!r}, found {token.text!r}")
        if kind is not None and token.kind != kind:
            raise NetlistError(f"line {token.line}: expected a {kind}, found {token.text!r}")
        self.position += 1
        return token

    def accept(self, text):
        if self.peek().text == text and self.peek().kind == "symbol":
            self.position += 1
            return True
        return False


def read_range(reader):
    if not reader.accept("["):
        return None
    high = int(reader.take(kind="number").text)
    reader.take(":")
    low = int(reader.take(kind="number").text)
    reader.take("]")
    return (high, low)


def read_names(reader):
    names = [reader.take(kind="name").text]
    while reader.accept(","):
        names.append(reader.take(kind="name").text)
    reader.take(";")
    return names


def read_connection(reader):
    token = reader.peek()
    if token.text == ")" and token.kind == "symbol":
        return None
    if token.kind == "constant" or token.kind == "number":
        raise NetlistError(f"line {token.line}: constant {token.text} on a pin")
    if token.text == "{":
        raise NetlistError(f"line {token.line}: concatenation on a pin")
    name = reader.take(kind="name").text
    if reader.accept("["):
        index = int(reader.take(kind="number").text)
        if reader.peek().text == ":":
            raise NetlistError(f"line {token.line}: part select of {name} on a pin")
        reader.take("]")
        return (name, index, token.line)
    return (name, None, token.line)


def read_instance(reader, cell):
    name_token = reader.take(kind="name")
    reader.take("(")
    pins = {}
    while not reader.accept(")"):
        if pins:
            reader.take(",")
        if not reader.accept("."):
            raise NetlistError(f"line {reader.peek().line}: connection by position in {name_token.text}")
        pin = reader.take(kind="name")
        if pin.text in pins:
            raise NetlistError(f"line {pin.line}: pin {pin.text} of {name_token.text} connected twice")
        reader.take("(")
        pins[pin.text] = read_connection(reader)
        reader.take(")")
    reader.take(";")
    return Instance(cell.text, name_token.text, pins, cell.line)


def read_verilog(text):
    reader = Reader(tokenize(text))
    reader.take("module")
    module = Module(reader.take(kind="name").text)
    reader.take("(")
    if not reader.accept(")"):
        module.ports = [reader.take(kind="name").text]
        while reader.accept(","):
            module.ports.append(reader.take(kind="name").text)
        reader.take(")")
    reader.take(";")

    while True:
        token = reader.peek()
        if token.text == "endmodule":
            reader.take()
            break
        if token.kind != "name":
            raise NetlistError(f"line {token.line}: unexpected {token.text!r}")
        reader.take()
        if token.text in ("input", "output", "inout"):
            span = read_range(reader)
            for name in read_names(reader):
                module.directions[name] = token.text
                module.ranges[name] = span
        elif token.text == "wire":
            span = read_range(reader)
            for name in read_names(reader):
                if name in module.ranges and module.ranges[name] != span:
                    raise NetlistError(f"line {token.line}: {name} declared with two widths")
                module.ranges[name] = span
        elif token.text == "assign":
            raise NetlistError(f"line {token.line}: assign statement")
        elif token.text in ("module", "reg", "always", "initial", "parameter", "localparam",
                            "supply0", "supply1", "tri", "generate", "function", "task"):
            raise NetlistError(f"line {token.line}: unsupported statement {token.text!r}")
        else:
            if reader.peek().text == "#":
                raise NetlistError(f"line {token.line}: parameter override on {token.text}")
            module.instances.append(read_instance(reader, token))

    if reader.peek().kind != "end":
        raise NetlistError(f"line {reader.peek().line}: text after endmodule")
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
    return module


# ----------------------------------------------------------------------------
# Node names
# ----------------------------------------------------------------------------

BIT_NAME = re.compile(r"^(.*)\[(\d+)\]$")


def port_bits(module):
    groups = {}
    for port in module.ports:
        span = module.ranges[port]
        if span is None:
            found = BIT_NAME.match(port)
            base, index = (found.group(1), int(found.group(2))) if found else (port, None)
            groups.setdefault(base, []).append((index, (port, None)))
        else:
            high, low = span
            for index in range(min(high, low), max(high, low) + 1):
                groups.setdefault(port, []).append((index, (port, index)))

    bits = []
    for base, members in groups.items():
        if any(index is None for index, _ in members) and len(members) > 1:
            raise NetlistError(f"port {base} is both a bus and a single bit")
        for index, key in sorted(members, key=lambda member: -1 if member[0] is None else member[0],
                                 reverse=True):
            node = legal_node(base).upper() + ("" if index is None else str(index))
            bits.append((key, node))
    return bits


def legal_node(text):
    node = re.sub(r"[^A-Za-z0-9_]", "_", text.replace("[", "_").replace("]", ""))
    if not node or node[0].isdigit():
        node = "n" + node
    return node


class NodeTable:
    def __init__(self):
        self.nodes = {}
        self.owners = {}

    def claim(self, node, owner):
        folded = node.lower()
        if folded in self.owners and self.owners[folded] != owner:
            raise NetlistError(f"{owner} and {self.owners[folded]} both become node {node}")
        self.owners[folded] = owner
        return node


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(module, subckt_pins, pin_directions):
    table = NodeTable()
    for node in SUPPLY_NODES:
        table.claim(node, f"supply {node}")

    ports = port_bits(module)
    port_nodes = {}
    for key, node in ports:
        port_nodes[key] = table.claim(node, f"port {key[0]}" + ("" if key[1] is None else f"[{key[1]}]"))

    def node_of(connection, where):
        name, index, line = connection
        if name not in module.ranges:
            raise NetlistError(f"line {line}: net {name} in {where} is not declared")
        span = module.ranges[name]
        if index is None and span is not None:
            raise NetlistError(f"line {line}: bus {name} on a single pin in {where}")
        if index is not None:
            if span is None:
                raise NetlistError(f"line {line}: bit select of single net {name} in {where}")
            if not min(span) <= index <= max(span):
                raise NetlistError(f"line {line}: {name}[{index}] out of range in {where}")
        if (name, index) in port_nodes:
            return port_nodes[(name, index)]
        label = name if index is None else f"{name}[{index}]"
        return table.claim(legal_node(label), f"net {label}")

    lines = []
    instance_names = set()
    for instance in module.instances:
        where = f"instance {instance.name}"
        if not instance.cell.startswith(CELL_PREFIX) or instance.cell not in subckt_pins:
            raise NetlistError(f"line {instance.line}: unknown cell {instance.cell} in {where}")
        if instance.cell not in pin_directions:
            raise NetlistError(f"line {instance.line}: cell {instance.cell} missing from the Liberty file")
        kit_pins = subckt_pins[instance.cell]
        directions = pin_directions[instance.cell]

        for pin in instance.pins:
            if pin in SUPPLY_PINS:
                raise NetlistError(f"line {instance.line}: supply pin {pin} connected in {where}")
            if pin not in kit_pins:
                raise NetlistError(f"line {instance.line}: unknown pin {pin} on {instance.cell} in {where}")

        label = "X" + legal_node(instance.name)
        if label.lower() in instance_names:
            raise NetlistError(f"line {instance.line}: instance name {label} used twice")
        instance_names.add(label.lower())

        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in directions:
                raise NetlistError(f"line {instance.line}: pin {pin} of {instance.cell} has no direction")
            connection = instance.pins.get(pin)
            if connection is not None:
                nodes.append(node_of(connection, where))
            elif directions[pin] == "output":
                open_node = legal_node(f"{instance.name}_{pin}_open")
                nodes.append(table.claim(open_node, f"open pin {pin} of {instance.name}"))
            else:
                raise NetlistError(f"line {instance.line}: pin {pin} missing in {where}")
        lines.append(" ".join([label] + nodes + [instance.cell]))

    header = [module.name] + [node for _, node in ports] + list(SUPPLY_NODES)
    return wrap(".subckt " + " ".join(header)) + lines + [f".ends {module.name}"]


def wrap(line, width=100):
    words = line.split()
    out = [words[0]]
    for word in words[1:]:
        if len(out[-1]) + 1 + len(word) > width:
            out.append("+ " + word)
        else:
            out[-1] += " " + word
    return out


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a sky130_fd_sc_hd gate netlist to a SPICE subcircuit.")
    parser.add_argument("netlist", help="flattened Verilog netlist written by Yosys")
    parser.add_argument("--kit-spice", required=True, help="kit cell netlist, for the pin order")
    parser.add_argument("--liberty", required=True, help="kit Liberty file, for the pin directions")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    arguments = parser.parse_args(argv)

    try:
        module = read_verilog(Path(arguments.netlist).read_text())
        subckt_pins = read_subckt_pins(arguments.kit_spice)
        cells = {instance.cell for instance in module.instances}
        pin_directions = read_pin_directions(arguments.liberty, cells)
        lines = convert(module, subckt_pins, pin_directions)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    title = f"* {module.name}  converted from {Path(arguments.netlist).name}"
    Path(arguments.output).write_text("\n".join([title] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
