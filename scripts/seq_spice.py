#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of kit standard cells"""

import argparse
import os
import re
import sys

POWER_PINS = ("VDD", "VSS")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.=:\#])
  | (?P<other>.)
""", re.VERBOSE)


class ConversionError(Exception):
    pass


def default_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")


def read_text(path, what):
    if not path or not os.path.isfile(path):
        raise ConversionError(f"{what} not found: {path}")
    with open(path) as handle:
        return handle.read()


def read_cells(path):
    """Port order of every .subckt in the kit netlist"""
    cells = {}
    lines = read_text(path, "cell SPICE").splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue

        # join continuation lines
        while index < len(lines) and lines[index].startswith("+"):
            line += " " + lines[index][1:]
            index += 1

        fields = [field for field in line.split() if "=" not in field]
        cells[fields[1]] = fields[2:]
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


def tokenize(text):
    # drop comments first; the netlist has no strings
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "space":
            continue
        if kind == "other":
            raise ConversionError(f"unexpected character {value!r}")
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self, offset=0):
        if self.position + offset < len(self.tokens):
            return self.tokens[self.position + offset]
        return ("end", "")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise ConversionError("unexpected end of netlist")
        if value is not None and token[1] != value:
            raise ConversionError(f"expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] != kind:
            raise ConversionError(f"expected a {kind}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def skip_to_semicolon(self):
        words = []
        while self.peek()[1] != ";":
            words.append(self.take())
        self.take(";")
        return words

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = int(self.take(kind="number"))
        self.take(":")
        lsb = int(self.take(kind="number"))
        self.take("]")
        return msb, lsb

    def net(self):
        """A net reference: name or name[index]; anything else can't be mapped"""
        kind, value = self.peek()
        if kind == "number":
            raise ConversionError(f"constant {value} in the netlist (run hilomap)")
        if value == "{":
            raise ConversionError("concatenation in a connection or assign")
        name = self.take(kind="name")
        if self.peek()[1] == "[":
            self.take("[")
            index = self.take(kind="number")
            if self.peek()[1] == ":":
                raise ConversionError(f"part select {name}[{index}:...]")
            self.take("]")
            return name, int(index)
        return name, None


def parse(text):
    parser = Parser(tokenize(text))
    module = None
    ports = []
    widths = {}
    directions = {}
    instances = []
    aliases = []

    parser.take("module")
    module = parser.take(kind="name")
    parser.take("(")
    while parser.peek()[1] != ")":
        ports.append(parser.take(kind="name"))
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    while True:
        kind, word = parser.peek()
        if word == "endmodule":
            parser.take()
            break

        # declarations
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.range()
            while True:
                name = parser.take(kind="name")
                if name in widths and widths[name] != bits:
                    raise ConversionError(f"{name} declared with two widths")
                widths[name] = bits
                if word != "wire":
                    directions[name] = word
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
            continue

        # net aliases
        if word == "assign":
            parser.take()
            left = parser.net()
            parser.take("=")
            right = parser.net()
            if parser.peek()[1] != ";":
                raise ConversionError(f"assign to {left[0]} is not a plain net alias")
            parser.take(";")
            aliases.append((left, right))
            continue

        # cell instances
        if kind == "name":
            cell = parser.take()
            if parser.peek()[1] == "#":
                raise ConversionError(f"parameters on an instance of {cell}")
            name = parser.take(kind="name")
            parser.take("(")
            pins = {}
            while parser.peek()[1] != ")":
                if parser.peek()[1] != ".":
                    raise ConversionError(f"{name}: connections must be by name")
                parser.take(".")
                pin = parser.take(kind="name")
                parser.take("(")
                if parser.peek()[1] == ")":
                    raise ConversionError(f"{name}: pin {pin} is unconnected")
                if pin in pins:
                    raise ConversionError(f"{name}: pin {pin} connected twice")
                pins[pin] = parser.net()
                parser.take(")")
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, name, pins))
            continue

        raise ConversionError(f"can't map statement starting {' '.join(parser.skip_to_semicolon()[:6])}")

    if parser.peek()[0] != "end":
        raise ConversionError("more than one module in the netlist")
    for port in ports:
        if port not in directions:
            raise ConversionError(f"port {port} has no direction")
    return module, ports, widths, instances, aliases


def bit_names(name, bits):
    if bits is None:
        return [(name, None)]
    msb, lsb = bits
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def spice_name(net, is_port):
    name, index = net
    if index is not None:
        name = f"{name}{index}" if is_port else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def check_net(net, widths):
    name, index = net
    if name not in widths:
        raise ConversionError(f"unknown net {name}")
    bits = widths[name]
    if bits is None and index is not None:
        raise ConversionError(f"bit select on scalar net {name}")
    if bits is not None:
        if index is None:
            raise ConversionError(f"whole bus {name} used as one net")
        if not min(bits) <= index <= max(bits):
            raise ConversionError(f"{name}[{index}] is out of range")


def convert(verilog_text, cells):
    module, ports, widths, instances, aliases = parse(verilog_text)

    # port bits in declaration order, then the supplies
    port_bits = [bit for port in ports for bit in bit_names(port, widths[port])]
    port_set = set(port_bits)

    # resolve aliases, preferring a port as the surviving name
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        check_net(left, widths)
        check_net(right, widths)
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in port_set and right in port_set:
            raise ConversionError(f"assign joins two ports, {left[0]} and {right[0]}")
        if right in port_set:
            left, right = right, left
        parent[right] = left

    # name every net once
    names = {}
    used = {}
    for port in port_bits:
        names[port] = spice_name(port, True)

    def node(net):
        check_net(net, widths)
        net = find(net)
        if net not in names:
            names[net] = spice_name(net, False)
        text = names[net]
        if text in POWER_PINS:
            raise ConversionError(f"net {net[0]} clashes with a supply name")
        if used.setdefault(text, net) != net:
            raise ConversionError(f"nets {used[text][0]} and {net[0]} both map to {text}")
        return text

    for port in port_bits:
        node(port)

    # one X line a cell, in the kit port order
    lines = []
    for cell, name, pins in instances:
        if cell not in cells:
            raise ConversionError(f"unknown cell {cell} (instance {name})")
        order = cells[cell]
        for pin in pins:
            if pin not in order or pin in POWER_PINS:
                raise ConversionError(f"unknown pin {pin} on {cell} (instance {name})")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(pin)
            elif pin in pins:
                nodes.append(node(pins[pin]))
            else:
                raise ConversionError(f"pin {pin} of {name} ({cell}) is unconnected")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    if len({line.split()[0] for line in lines}) != len(lines):
        raise ConversionError("two instances map to the same SPICE name")
    header = " ".join([names[port] for port in port_bits] + list(POWER_PINS))
    return module, header, lines


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--verilog", default="build/rtl/kumiko_seq.v")
    arguments.add_argument("--cells", default=default_cells())
    arguments.add_argument("--output", default="build/spice/kumiko_seq.spice")
    options = arguments.parse_args(argv)

    try:
        print(f"seq_spice: reading {options.verilog}")
        verilog = read_text(options.verilog, "gate-level netlist")
        if not options.cells:
            raise ConversionError("PDK_ROOT is not set and --cells is not given")
        print(f"seq_spice: reading cell ports from {options.cells}")
        cells = read_cells(options.cells)
        module, header, lines = convert(verilog, cells)
    except (ConversionError, ValueError) as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1

    # write the subcircuit only; the kit cells come from whoever includes it
    text = [
        f"* {module}: generated by scripts/seq_spice.py from {options.verilog}, do not edit",
        "* kit cells are not included",
        "",
        f".subckt {module} {header}",
        *lines,
        f".ends {module}",
        "",
    ]
    directory = os.path.dirname(options.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(options.output, "w") as handle:
        handle.write("\n".join(text))
    print(f"seq_spice: wrote {len(lines)} instances to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
