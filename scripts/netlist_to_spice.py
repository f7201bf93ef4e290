#!/usr/bin/env python3
# ------------------------------------------------------------------
# netlist_to_spice.py   gate-level Verilog to kit-cell SPICE
# ------------------------------------------------------------------
import argparse
import os
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
TIE_CELLS = {"sg13g2_tiehi": ("L_HI", "vdd"), "sg13g2_tielo": ("L_LO", "vss")}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


# ==================================================================
# Kit cell library
# ==================================================================
def read_cell_pins(path):
    if not os.path.isfile(path):
        raise NetlistError(f"cell library not found: {path}")
    cells = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


# ==================================================================
# Verilog tokens
# ==================================================================
TOKEN = re.compile(
    r"\\\S+"                      # escaped identifier, ends at white space
    r"|[A-Za-z_][A-Za-z0-9_$]*"   # identifier
    r"|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+"
    r"|\d+"
    r"|[()\[\]{},;.:=#]"
)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20]
            raise NetlistError(f"cannot read Verilog near '{snippet}'")
        token = match.group(0)
        if token.startswith("\\"):
            token = token[1:]
        tokens.append(token)
        position = match.end()
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("unexpected end of netlist")
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}', found '{token}'")
        self.index += 1
        return token


# ==================================================================
# Verilog structure
# ==================================================================
def parse_range(reader):
    if reader.peek() != "[":
        return None
    reader.take("[")
    high = int(reader.take())
    reader.take(":")
    low = int(reader.take())
    reader.take("]")
    return high, low


def bits(name, span):
    if span is None:
        return [name]
    high, low = span
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def parse_expression(reader):
    token = reader.take()
    if token in "{}()[],;.:=#":
        raise NetlistError(f"unsupported connection starting with '{token}'")
    constant = re.fullmatch(r"1'[bBhHdD]([01])", token)
    if constant:
        return ("const", constant.group(1))
    if "'" in token or token.isdigit():
        raise NetlistError(f"unsupported constant '{token}'")
    if reader.peek() == "[":
        reader.take("[")
        index = reader.take()
        if not index.isdigit() or reader.peek() != "]":
            raise NetlistError(f"unsupported bit select on '{token}'")
        reader.take("]")
        return ("net", f"{token}[{index}]")
    return ("net", token)


def parse_module(text):
    reader = Reader(tokenize(text))
    reader.take("module")
    module = {"name": reader.take(), "ports": [], "directions": {},
              "assigns": [], "instances": []}

    header = []
    reader.take("(")
    while reader.peek() != ")":
        header.append(reader.take())
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    while True:
        token = reader.take()
        if token == "endmodule":
            break
        if token in ("input", "output", "wire", "reg"):
            span = parse_range(reader)
            names = [reader.take()]
            while reader.peek() == ",":
                reader.take(",")
                names.append(reader.take())
            reader.take(";")
            if token in ("input", "output"):
                for name in names:
                    module["directions"][name] = (token, bits(name, span))
            continue
        if token == "inout":
            raise NetlistError("inout ports are not supported")
        if token == "assign":
            left = parse_expression(reader)
            reader.take("=")
            right = parse_expression(reader)
            reader.take(";")
            if left[0] != "net":
                raise NetlistError("assign to a constant")
            module["assigns"].append((left[1], right))
            continue
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
            raise NetlistError(f"unexpected '{token}' in module body")

        # cell instance
        cell = token
        if reader.peek() == "#":
            raise NetlistError(f"parameters on instance of {cell} are not supported")
        instance = reader.take()
        reader.take("(")
        pins = {}
        while reader.peek() != ")":
            reader.take(".")
            pin = reader.take()
            reader.take("(")
            if reader.peek() == ")":
                pins[pin] = None
            else:
                pins[pin] = parse_expression(reader)
            reader.take(")")
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        module["instances"].append((cell, instance, pins))

    if reader.peek() is not None:
        raise NetlistError("more than one module in the netlist; flatten it first")
    for name in header:
        if name not in module["directions"]:
            raise NetlistError(f"port '{name}' has no direction")
        module["ports"].extend(module["directions"][name][1])
    return module


# ==================================================================
# Nets
# ==================================================================
def spice_name(net):
    name = re.sub(r"\[(\d+)\]", r"_\1", net)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name[0].isalpha():
        name = "n" + name
    return name.lower()


class NetMap:
    def __init__(self, ports):
        self.ports = set(ports)
        self.parent = {}

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        fixed = [net for net in (first, second)
                 if net in self.ports or net in ("vdd", "vss")]
        if len(fixed) == 2:
            raise NetlistError(f"nets '{first}' and '{second}' are shorted")
        if second in fixed:
            first, second = second, first
        self.parent[second] = first


def convert(verilog_text, cells, source="netlist"):
    module = parse_module(verilog_text)
    ports = module["ports"]
    nets = NetMap(ports)

    # aliases and constants
    for left, right in module["assigns"]:
        target = CONSTANTS[right[1]] if right[0] == "const" else right[1]
        nets.join(left, target)

    # tie cells become the rails
    placed = []
    for cell, instance, pins in module["instances"]:
        if cell in TIE_CELLS:
            pin, rail = TIE_CELLS[cell]
            connection = pins.get(pin)
            if connection is None or connection[0] != "net":
                raise NetlistError(f"tie cell {instance} has no output net")
            nets.join(rail, connection[1])
        else:
            placed.append((cell, instance, pins))

    lines = []
    used = {}
    for cell, instance, pins in placed:
        if cell not in cells:
            raise NetlistError(f"cell '{cell}' ({instance}) is not in the kit library")
        order = cells[cell]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{instance}: pins {sorted(extra)} are not on {cell}")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in pins:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
            connection = pins[pin]
            if connection is None:
                nodes.append(spice_name(f"nc_{instance}_{pin}"))
            elif connection[0] == "const":
                nodes.append(CONSTANTS[connection[1]])
            else:
                net = nets.find(connection[1])
                node = net if net in ("vdd", "vss") else spice_name(net)
                if used.setdefault(node, net) != net:
                    raise NetlistError(f"nets '{net}' and '{used[node]}' both map to {node}")
                nodes.append(node)
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', instance).lower()} {' '.join(nodes)} {cell}")

    for port in ports:
        if nets.find(port) != port:
            raise NetlistError(f"port '{port}' is tied to '{nets.find(port)}'")
    port_nodes = [spice_name(port) for port in ports] + ["vdd", "vss"]

    output = [f"* Generated by scripts/netlist_to_spice.py from {source}. Do not edit.",
              f".subckt {module['name']} {' '.join(port_nodes)}"]
    output += lines
    output += [".ends", ""]
    return "\n".join(output), len(lines)


# ==================================================================
# Command line
# ==================================================================
def main():
    default_cells = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                                 "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser = argparse.ArgumentParser(description="gate-level Verilog to kit-cell SPICE")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", default=default_cells)
    arguments = parser.parse_args()

    try:
        if not os.path.isfile(arguments.verilog):
            raise NetlistError(f"netlist not found: {arguments.verilog}")
        cells = read_cell_pins(arguments.cells)
        with open(arguments.verilog) as handle:
            text, count = convert(handle.read(), cells, arguments.verilog)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(arguments.spice)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.spice, "w") as handle:
        handle.write(text)
    print(f"netlist_to_spice: {count} cells written to {arguments.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
