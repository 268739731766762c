#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

SUPPLIES = ("VDD", "VSS")
RESERVED_NODES = {"0", "gnd", "vdd", "vss"}


class NetlistError(Exception):
    pass


# KIT CELLS

def read_cell_pins(path):
    """Port order of every .subckt in a SPICE library, continuation lines joined."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell library")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# TOKENS

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<number>\d*'[sS]?[bBhHdD][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.=])
  | (?P<other>\S)
""", re.VERBOSE | re.DOTALL)


class Tokens:
    def __init__(self, text, source):
        self.source = source
        self.items = []
        position, line = 0, 1
        while position < len(text):
            match = TOKEN.match(text, position)
            kind = match.lastgroup
            value = match.group()
            if kind == "attribute":
                raise NetlistError(f"{source}:{line}: attribute {value!r} (write the netlist with -noattr)")
            if kind == "escaped":
                kind, value = "name", value[1:]
            if kind not in ("space", "comment"):
                self.items.append((kind, value, line))
            line += value.count("\n") if kind in ("space", "comment") else 0
            position = match.end()
        self.index = 0

    def peek(self):
        if self.index < len(self.items):
            return self.items[self.index]
        return ("end", "", self.items[-1][2] if self.items else 1)

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind == "end":
            raise NetlistError(f"{self.source}: unexpected end of file")
        if expected is not None and value != expected:
            raise NetlistError(f"{self.source}:{line}: expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value, line

    def name(self):
        kind, value, line = self.take()
        if kind != "name":
            raise NetlistError(f"{self.source}:{line}: expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value, line = self.take()
        if kind != "number" or "'" in value:
            raise NetlistError(f"{self.source}:{line}: expected an index, found {value!r}")
        return int(value)

    def error(self, message):
        raise NetlistError(f"{self.source}:{self.peek()[2]}: {message}")


# STRUCTURAL VERILOG

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.widths = {}          # name -> (msb, lsb), or None for a scalar
        self.assigns = []         # (left bits, right bits, line)
        self.instances = []       # (cell, name, {pin: bit}, line)


def parse_range(tokens):
    tokens.take("[")
    msb = tokens.integer()
    tokens.take(":")
    lsb = tokens.integer()
    tokens.take("]")
    return msb, lsb


def range_bits(msb, lsb):
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def parse_constant(text, tokens, line):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdD])([0-9a-fA-FxXzZ_?]+)", text)
    width = int(match.group(1)) if match.group(1) else 32
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"{tokens.source}:{line}: undefined constant {text!r}")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[match.group(2).lower()])
    return [("const", value >> bit & 1) for bit in reversed(range(width))]


def parse_expression(tokens, module):
    """A list of bits, most significant first; a bit is (net, index or None) or ('const', 0/1)."""
    kind, value, line = tokens.peek()
    if value == "{":
        tokens.take("{")
        bits = parse_expression(tokens, module)
        while tokens.peek()[1] == ",":
            tokens.take(",")
            bits += parse_expression(tokens, module)
        tokens.take("}")
        return bits
    if kind == "number":
        tokens.take()
        if "'" not in value:
            raise NetlistError(f"{tokens.source}:{line}: unsized constant {value!r}")
        return parse_constant(value, tokens, line)
    net = tokens.name()
    if net not in module.widths:
        raise NetlistError(f"{tokens.source}:{line}: undeclared net {net!r}")
    width = module.widths[net]
    if tokens.peek()[1] == "[":
        tokens.take("[")
        first = tokens.integer()
        if tokens.peek()[1] == ":":
            tokens.take(":")
            second = tokens.integer()
            indices = range_bits(first, second)
        else:
            indices = [first]
        tokens.take("]")
        if width is None:
            raise NetlistError(f"{tokens.source}:{line}: {net!r} is a scalar, not a bus")
        low, high = sorted(width)
        for index in indices:
            if not low <= index <= high:
                raise NetlistError(f"{tokens.source}:{line}: {net}[{index}] is outside [{width[0]}:{width[1]}]")
        return [(net, index) for index in indices]
    if width is None:
        return [(net, None)]
    return [(net, index) for index in range_bits(*width)]


def parse_declaration(tokens, module, keyword):
    tokens.take(keyword)
    if tokens.peek()[1] in ("wire", "reg"):
        tokens.take()
    if tokens.peek()[1] == "signed":
        tokens.take()
    width = parse_range(tokens) if tokens.peek()[1] == "[" else None
    while True:
        kind, value, line = tokens.peek()
        net = tokens.name()
        if keyword == "wire":
            if net in module.widths and module.widths[net] != width:
                raise NetlistError(f"{tokens.source}:{line}: {net!r} redeclared with another width")
            module.widths[net] = width
        else:
            if net not in module.port_order:
                raise NetlistError(f"{tokens.source}:{line}: {net!r} is declared {keyword} but is not a port")
            if net in module.directions:
                raise NetlistError(f"{tokens.source}:{line}: {net!r} has two directions")
            if net in module.widths and module.widths[net] != width:
                raise NetlistError(f"{tokens.source}:{line}: {net!r} redeclared with another width")
            module.directions[net] = keyword
            module.widths[net] = width
        if tokens.peek()[1] == "=":
            tokens.error(f"initialiser on {net!r} is not supported")
        if tokens.peek()[1] == ";":
            tokens.take(";")
            return
        tokens.take(",")


def parse_instance(tokens, module):
    _, cell, line = tokens.take()
    name = tokens.name()
    tokens.take("(")
    pins = {}
    while tokens.peek()[1] != ")":
        if tokens.peek()[1] != ".":
            tokens.error(f"positional connection on {name!r}; only .PIN(net) is supported")
        tokens.take(".")
        pin = tokens.name()
        tokens.take("(")
        if tokens.peek()[1] == ")":
            raise NetlistError(f"{tokens.source}:{tokens.peek()[2]}: pin {pin} of {name} ({cell}) is unconnected")
        bits = parse_expression(tokens, module)
        tokens.take(")")
        if len(bits) != 1:
            raise NetlistError(f"{tokens.source}:{line}: pin {pin} of {name} gets {len(bits)} bits, not one")
        if pin in pins:
            raise NetlistError(f"{tokens.source}:{line}: pin {pin} of {name} connected twice")
        pins[pin] = bits[0]
        if tokens.peek()[1] == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")
    module.instances.append((cell, name, pins, line))


def parse_verilog(text, source):
    tokens = Tokens(text, source)
    modules = {}
    while tokens.peek()[0] != "end":
        tokens.take("module")
        module = Module(tokens.name())
        if module.name in modules:
            tokens.error(f"module {module.name!r} defined twice")
        tokens.take("(")
        while tokens.peek()[1] != ")":
            module.port_order.append(tokens.name())
            if tokens.peek()[1] == ",":
                tokens.take(",")
        tokens.take(")")
        tokens.take(";")
        while True:
            kind, value, line = tokens.peek()
            if value == "endmodule":
                tokens.take()
                break
            if value in ("input", "output", "inout", "wire"):
                parse_declaration(tokens, module, value)
            elif value == "assign":
                tokens.take()
                left = parse_expression(tokens, module)
                tokens.take("=")
                right = parse_expression(tokens, module)
                tokens.take(";")
                if any(bit[0] == "const" for bit in left):
                    raise NetlistError(f"{source}:{line}: constant on the left of assign")
                if len(left) != len(right):
                    raise NetlistError(f"{source}:{line}: assign of {len(right)} bits to {len(left)} bits")
                module.assigns.append((left, right, line))
            elif kind == "name" and value not in ("module", "reg", "always", "initial", "parameter",
                                                   "localparam", "function", "task", "generate"):
                parse_instance(tokens, module)
            else:
                tokens.error(f"statement {value!r} is not structural Verilog")
        missing = [port for port in module.port_order if port not in module.directions]
        if missing:
            raise NetlistError(f"{source}: module {module.name}: no direction for port(s) {', '.join(missing)}")
        modules[module.name] = module
    if not modules:
        raise NetlistError(f"{source}: no module found")
    return modules


# NODE NAMES

def expand_ports(spec):
    """'CLK Q[0:15] TAP[0:2]' -> [('CLK', None), ('Q', 0), ... ] in the order given."""
    bits = []
    for word in spec.split():
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+):(\d+)\])?", word)
        if not match:
            raise NetlistError(f"port list: cannot read {word!r}")
        if match.group(1).upper() in SUPPLIES:
            raise NetlistError(f"port list: {word} is a supply; supplies are added last")
        if match.group(2) is None:
            bits.append((match.group(1), None))
        else:
            bits += [(match.group(1), index) for index in range_bits(int(match.group(2)), int(match.group(3)))]
    return bits


def sanitise(text):
    clean = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not clean or not clean[0].isalpha() and clean[0] != "_":
        clean = "n" + clean
    if clean.lower() in RESERVED_NODES:
        clean = "n_" + clean
    return clean


class Nodes:
    """Union of nets joined by assign statements, each class named once."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def classes(self):
        groups = {}
        for bit in list(self.parent):
            groups.setdefault(self.find(bit), []).append(bit)
        return list(groups.values())


def bit_text(bit):
    if bit[0] == "const":
        return f"1'b{bit[1]}"
    return bit[0] if bit[1] is None else f"{bit[0]}[{bit[1]}]"


def convert(module, cells, port_bits, source):
    declared = []
    for port in module.port_order:
        width = module.widths[port]
        declared += [(port, None)] if width is None else [(port, index) for index in range_bits(*width)]
    if sorted(declared, key=bit_text) != sorted(port_bits, key=bit_text):
        extra = sorted(set(map(bit_text, declared)) - set(map(bit_text, port_bits)))
        absent = sorted(set(map(bit_text, port_bits)) - set(map(bit_text, declared)))
        raise NetlistError(f"{source}: ports of {module.name} do not match the port list"
                           f" (not listed: {' '.join(extra) or '-'}; not in module: {' '.join(absent) or '-'})")

    nodes = Nodes()
    for left, right, _ in module.assigns:
        for first, second in zip(left, right):
            nodes.join(first, second)

    # CLASS NAMES
    names = {}
    for group in nodes.classes():
        ports = [bit for bit in group if bit in port_bits]
        constants = sorted({bit[1] for bit in group if bit[0] == "const"})
        if len(ports) > 1:
            raise NetlistError(f"{source}: assign joins ports {' and '.join(map(bit_text, ports))};"
                               " insert a buffer in synthesis")
        if ports and constants:
            raise NetlistError(f"{source}: port {bit_text(ports[0])} is tied to a constant;"
                               " use a tie cell in synthesis")
        if len(constants) > 1:
            raise NetlistError(f"{source}: assign joins 1'b0 and 1'b1")
        if ports:
            name = port_name(ports[0])
        elif constants:
            name = SUPPLIES[1] if constants[0] == 0 else SUPPLIES[0]
        else:
            name = min(internal_name(bit) for bit in group)
        for bit in group:
            names[bit] = name

    def node(bit):
        if bit in names:
            return names[bit]
        if bit[0] == "const":
            return SUPPLIES[0] if bit[1] else SUPPLIES[1]
        return port_name(bit) if bit in port_bits else internal_name(bit)

    # INSTANCES
    lines = []
    used = {}
    instance_names = {}
    for cell, name, pins, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"{source}:{line}: unknown cell {cell!r} (instance {name})")
        order = cells[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"{source}:{line}: {cell} has no pin {pin!r} (instance {name})")
        missing = [pin for pin in order if pin not in pins and pin not in SUPPLIES]
        if missing:
            raise NetlistError(f"{source}:{line}: pin(s) {', '.join(missing)} of {name} ({cell}) unconnected")
        connections = []
        for pin in order:
            if pin in pins:
                connections.append(node(pins[pin]))
                used[connections[-1]] = used.get(connections[-1], 0) + 1
            else:
                connections.append(pin)
        instance = "X" + sanitise(name)
        if instance.lower() in instance_names:
            raise NetlistError(f"{source}:{line}: instances {instance_names[instance.lower()]} and {name}"
                               f" both become {instance}")
        instance_names[instance.lower()] = name
        lines.append(" ".join([instance] + connections + [cell]))

    unused = [port_name(bit) for bit in port_bits if node(bit) not in used]
    if unused:
        raise NetlistError(f"{source}: port(s) {' '.join(unused)} reach no cell pin")
    return lines


def port_name(bit):
    return sanitise(bit[0] if bit[1] is None else f"{bit[0]}{bit[1]}")


def internal_name(bit):
    return sanitise(bit[0] if bit[1] is None else f"{bit[0]}_{bit[1]}")


def check_unique_internal(module, port_bits, source):
    """Two distinct nets must not sanitise to one node."""
    seen = {}
    for net, width in module.widths.items():
        bits = [(net, None)] if width is None else [(net, index) for index in range_bits(*width)]
        for bit in bits:
            name = port_name(bit) if bit in port_bits else internal_name(bit)
            key = name.lower()
            if key in seen and seen[key] != bit:
                raise NetlistError(f"{source}: nets {bit_text(seen[key])} and {bit_text(bit)} both become {name}")
            seen[key] = bit


def wrap(words, width=100):
    lines, current = [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Structural Verilog on kit cells to a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("--cells", required=True, help="SPICE library with the cells' .subckt lines")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit port order, buses as NAME[first:last]")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        source = pathlib.Path(args.verilog)
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        cells = read_cell_pins(args.cells)
        modules = parse_verilog(source.read_text(), str(source))
        if args.top not in modules:
            raise NetlistError(f"{source}: no module {args.top!r}")
        others = [name for name in modules if name != args.top]
        if others:
            raise NetlistError(f"{source}: modules besides {args.top}: {', '.join(others)} (flatten the design)")
        module = modules[args.top]
        port_bits = expand_ports(args.ports)
        if len(set(port_bits)) != len(port_bits):
            raise NetlistError("port list names a bit twice")
        check_unique_internal(module, port_bits, str(source))
        body = convert(module, cells, port_bits, str(source))
    except NetlistError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    header = [f"* Generated by tools/verilog_to_spice.py from {source.name}; do not edit"]
    subckt = wrap([".subckt", args.top] + [port_name(bit) for bit in port_bits] + list(SUPPLIES))
    text = "\n".join(header + subckt + body + [f".ends {args.top}"]) + "\n"
    pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
