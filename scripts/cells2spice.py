#!/usr/bin/env python3
"""Convert a flat Yosys netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

PORTS = {
    "testctl": "G1 G0 CSN SCK SDI RSTN GSEL3 GSEL2 GSEL1 GSEL0 TSEL1 TSEL0 VDD VSS".split(),
}
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"
DECLARATIONS = ("input", "output", "inout", "wire")


class ConversionError(Exception):
    pass


# kit cell library

def read_cells(path):
    """Return {cell: (pins, raw lines, joined lines)} from a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read cell library {path}: {error.strerror}")

    # join continuation lines but keep the raw ones for copying
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1][0] += " " + raw[1:].strip()
            lines[-1][1].append(raw)
        else:
            lines.append([raw.strip(), [raw]])

    cells = {}
    current = None
    for joined, raw in lines:
        words = joined.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = (pins, list(raw), [joined])
        elif current is not None:
            cells[current][1].extend(raw)
            cells[current][2].append(joined)
            if words and words[0].lower() == ".ends":
                current = None
    if not cells:
        raise ConversionError(f"no .subckt found in cell library {path}")
    return cells


def closure(used, cells):
    """The used cells followed by the kit cells that they instantiate."""
    order = []
    pending = list(used)
    while pending:
        name = pending.pop(0)
        if name in order:
            continue
        order.append(name)
        for line in cells[name][2]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "xX" and words[-1] in cells:
                pending.append(words[-1])
    return order


# Verilog netlist

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=\#])
""", re.VERBOSE)


def tokenize(text, path):
    """Return a list of (kind, value, line) with comments removed."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            snippet = text[position:].splitlines()[0][:60]
            raise ConversionError(f"{path}:{line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


def split_statements(tokens, path):
    """Group tokens into statements ending at ';' or at endmodule."""
    statements = []
    current = []
    for token in tokens:
        if token[0] == "name" and token[1] == "endmodule" and not current:
            statements.append([token])
            continue
        current.append(token)
        if token[1] == ";":
            statements.append(current)
            current = []
    if current:
        raise ConversionError(f"{path}:{current[0][2]}: statement not closed by ';'")
    return statements


def constant_bits(text):
    """Bits of a Verilog number, most significant first."""
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", text)
    if match is None:
        width, value = 32, int(text)
        return [f"{(value >> bit) & 1}" for bit in reversed(range(width))]
    width = int(match.group(1)) if match.group(1) else 32
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "").lower()
    if base == "d":
        bits = bin(int(digits))[2:]
    else:
        size = {"b": 1, "o": 3, "h": 4}[base]
        bits = "".join(digit * size if digit in "xz?" else bin(int(digit, 16))[2:].zfill(size)
                       for digit in digits)
    bits = bits[-width:].rjust(width, "0")
    return list(bits)


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.ranges = {}
        self.directions = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, statements, path):
        self.statements = statements
        self.path = path

    def fail(self, statement, message):
        raise ConversionError(f"{self.path}:{statement[0][2]}: {message}")

    def parse(self):
        modules = []
        module = None
        for statement in self.statements:
            head = statement[0][1]
            if head == "module":
                if module is not None:
                    self.fail(statement, "module inside a module")
                module = self.module_header(statement)
            elif module is None:
                self.fail(statement, f"unparsed line starting with '{head}'")
            elif head == "endmodule":
                modules.append(module)
                module = None
            elif head in DECLARATIONS:
                self.declaration(module, statement)
            elif head == "assign":
                self.assign(module, statement)
            elif statement[0][0] == "name":
                self.instance(module, statement)
            else:
                self.fail(statement, f"unparsed line starting with '{head}'")
        if module is not None:
            raise ConversionError(f"{self.path}: module {module.name} has no endmodule")
        return modules

    def module_header(self, statement):
        values = [token[1] for token in statement]
        if len(values) < 3 or statement[1][0] != "name":
            self.fail(statement, "unparsed module header")
        if values[2:] == [";"]:
            return Module(values[1], [])
        if values[2] != "(" or values[-2:] != [")", ";"]:
            self.fail(statement, "unparsed module header")
        inner = statement[3:-2]
        ports = [token[1] for token in inner[0::2]]
        if any(token[0] != "name" for token in inner[0::2]) or \
                any(token[1] != "," for token in inner[1::2]):
            self.fail(statement, "unparsed module port list")
        return Module(values[1], ports)

    def declaration(self, module, statement):
        kind = statement[0][1]
        rest = statement[1:-1]
        if rest and rest[0][1] == "wire" and kind != "wire":
            rest = rest[1:]
        bits = None
        if rest and rest[0][1] == "[":
            values = [token[1] for token in rest[:5]]
            if len(values) < 5 or values[2] != ":" or values[4] != "]" or \
                    not values[1].isdigit() or not values[3].isdigit():
                self.fail(statement, "unparsed range in declaration")
            bits = (int(values[1]), int(values[3]))
            rest = rest[5:]
        if not rest or any(token[0] != "name" for token in rest[0::2]) or \
                any(token[1] != "," for token in rest[1::2]):
            self.fail(statement, f"unparsed {kind} declaration")
        for _, name, _ in rest[0::2]:
            if name in module.ranges and module.ranges[name] != bits:
                self.fail(statement, f"{name} declared with two widths")
            module.ranges[name] = bits
            if kind != "wire":
                module.directions[name] = kind

    def expression(self, module, tokens, statement):
        """Expand an expression into a list of bits, most significant first.

        A bit is ("net", name, index or None) or ("const", "0"/"1"/"x").
        """
        position = 0

        def term():
            nonlocal position
            kind, value, _ = tokens[position]
            if kind == "number":
                position += 1
                return [("const", bit) for bit in constant_bits(value)]
            if value == "{":
                position += 1
                bits = []
                while True:
                    bits.extend(term())
                    if position >= len(tokens):
                        self.fail(statement, "unclosed concatenation")
                    if tokens[position][1] == "}":
                        position += 1
                        return bits
                    if tokens[position][1] != ",":
                        self.fail(statement, "unparsed concatenation")
                    position += 1
            if kind != "name":
                self.fail(statement, f"unexpected '{value}' in a connection")
            position += 1
            if value not in module.ranges:
                self.fail(statement, f"net {value} is not declared")
            span = module.ranges[value]
            if position < len(tokens) and tokens[position][1] == "[":
                selector = [token[1] for token in tokens[position:position + 5]]
                if len(selector) >= 3 and selector[1].isdigit() and selector[2] == "]":
                    high = low = int(selector[1])
                    position += 3
                elif len(selector) == 5 and selector[1].isdigit() and selector[2] == ":" \
                        and selector[3].isdigit() and selector[4] == "]":
                    high, low = int(selector[1]), int(selector[3])
                    position += 5
                else:
                    self.fail(statement, f"unparsed select on {value}")
                if span is None or not (min(span) <= min(high, low) and max(high, low) <= max(span)):
                    self.fail(statement, f"select {value}[{high}] outside its declaration")
            elif span is None:
                return [("net", value, None)]
            else:
                high, low = span
            step = -1 if high >= low else 1
            return [("net", value, index) for index in range(high, low + step, step)]

        if not tokens:
            return []
        bits = term()
        if position != len(tokens):
            self.fail(statement, f"unparsed connection near '{tokens[position][1]}'")
        return bits

    def assign(self, module, statement):
        values = [token[1] for token in statement]
        if "=" not in values:
            self.fail(statement, "unparsed assign")
        equals = values.index("=")
        left = self.expression(module, statement[1:equals], statement)
        right = self.expression(module, statement[equals + 1:-1], statement)
        if len(right) < len(left):
            right = [("const", "0")] * (len(left) - len(right)) + right
        right = right[len(right) - len(left):]
        if not left or any(bit[0] != "net" for bit in left):
            self.fail(statement, "assign to something other than a net")
        module.assigns.append((statement[0][2], list(zip(left, right))))

    def instance(self, module, statement):
        values = [token[1] for token in statement]
        if len(values) < 5 or statement[1][0] != "name" or values[2] != "(" or values[-2:] != [")", ";"]:
            if "#" in values:
                self.fail(statement, f"cell {values[0]} has parameters")
            self.fail(statement, f"unparsed line starting with '{values[0]}'")
        cell, name = values[0], values[1]
        body = statement[3:-2]
        connections = {}
        position = 0
        while position < len(body):
            if body[position][1] != "." or position + 2 >= len(body) or body[position + 2][1] != "(":
                self.fail(statement, f"instance {name} is not connected by pin name")
            pin = body[position + 1][1]
            depth = 0
            end = position + 2
            while end < len(body):
                if body[end][1] == "(":
                    depth += 1
                elif body[end][1] == ")":
                    depth -= 1
                    if depth == 0:
                        break
                end += 1
            if end >= len(body):
                self.fail(statement, f"unclosed pin {pin} of instance {name}")
            if pin in connections:
                self.fail(statement, f"pin {pin} of instance {name} connected twice")
            connections[pin] = self.expression(module, body[position + 3:end], statement)
            position = end + 1
            if position < len(body):
                if body[position][1] != ",":
                    self.fail(statement, f"unparsed pin list of instance {name}")
                position += 1
        module.instances.append((statement[0][2], cell, name, connections))


# net naming and merging

def node_name(bit):
    _, name, index = bit
    text = name if index is None else f"{name}{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nets:
    """Union-find over net bits that assigns join."""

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

    def groups(self):
        result = {}
        for bit in list(self.parent):
            result.setdefault(self.find(bit), []).append(bit)
        return result.values()


def convert(netlist_path, cells_path, top, ports, source_label):
    netlist_path = Path(netlist_path)
    try:
        text = netlist_path.read_text()
    except OSError as error:
        raise ConversionError(f"cannot read netlist {netlist_path}: {error.strerror}")

    statements = split_statements(tokenize(text, netlist_path), netlist_path)
    modules = Parser(statements, netlist_path).parse()
    names = [module.name for module in modules]
    if top not in names:
        raise ConversionError(f"{netlist_path}: no module {top} (found {', '.join(names) or 'none'})")
    if len(modules) > 1:
        raise ConversionError(f"{netlist_path}: netlist is not flat, modules {', '.join(names)}")
    module = modules[0]
    cells = read_cells(cells_path)

    # module ports against the expected port line
    expected = [port for port in ports if port not in ("VDD", "VSS")]
    port_nodes = {}
    for port in module.ports:
        if port not in module.directions:
            raise ConversionError(f"{netlist_path}: port {port} has no direction")
        span = module.ranges[port]
        indices = [None] if span is None else range(max(span), min(span) - 1, -1)
        for index in indices:
            bit = ("net", port, index)
            node = node_name(bit)
            if node not in expected:
                raise ConversionError(
                    f"{netlist_path}: port bit {node} of {top} is not in the port line "
                    f"'{' '.join(ports)}'")
            port_nodes[bit] = node
    missing = [port for port in expected if port not in port_nodes.values()]
    if missing:
        raise ConversionError(f"{netlist_path}: {top} lacks ports {' '.join(missing)}")

    # merge assigned nets
    nets = Nets()
    for line, pairs in module.assigns:
        for left, right in pairs:
            if right[0] == "const":
                raise ConversionError(
                    f"{netlist_path}:{line}: {node_name(left)} is assigned the constant "
                    f"{right[1]}; constants must come from tie cells")
            nets.join(left, right)

    node_of = {}
    for group in nets.groups():
        on_ports = sorted({port_nodes[bit] for bit in group if bit in port_nodes})
        if len(on_ports) > 1:
            raise ConversionError(
                f"{netlist_path}: ports {' '.join(on_ports)} are shorted by assigns; "
                "a buffer cell must separate them")
        name = on_ports[0] if on_ports else min(node_name(bit) for bit in group)
        for bit in group:
            node_of[bit] = name

    def node(bit):
        return node_of.get(bit) or port_nodes.get(bit) or node_name(bit)

    # cell instances by pin name
    body = []
    used = []
    reached = set()
    instance_names = set()
    for line, cell, name, connections in module.instances:
        where = f"{netlist_path}:{line}: instance {name}"
        if not cell.startswith(CELL_PREFIX) or cell not in cells:
            raise ConversionError(f"{where}: unknown cell {cell}")
        pins = cells[cell][0]
        for pin in connections:
            if pin not in pins:
                raise ConversionError(f"{where}: cell {cell} has no pin {pin}")
            if pin in SUPPLIES:
                raise ConversionError(f"{where}: supply pin {pin} is connected in the netlist")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise ConversionError(f"{where}: pin {pin} of {cell} is not connected")
            if len(bits) != 1:
                raise ConversionError(f"{where}: pin {pin} of {cell} takes {len(bits)} bits")
            if bits[0][0] == "const":
                raise ConversionError(
                    f"{where}: pin {pin} of {cell} is tied to {bits[0][1]}; "
                    "constants must come from tie cells")
            nodes.append(node(bits[0]))
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if label in instance_names:
            raise ConversionError(f"{where}: instance name {label} used twice")
        instance_names.add(label)
        reached.update(nodes)
        body.append(" ".join([label] + nodes + [cell]))
        if cell not in used:
            used.append(cell)

    # two different nets must not land on one node name
    bits = set(port_nodes) | {bit for _, pairs in module.assigns for pair in pairs for bit in pair}
    for _, _, _, connections in module.instances:
        bits.update(bit for pin_bits in connections.values() for bit in pin_bits)
    roots = {}
    for bit in bits:
        if bit[0] == "net" and roots.setdefault(node(bit), nets.find(bit)) != nets.find(bit):
            raise ConversionError(f"{netlist_path}: two nets map to the SPICE node {node(bit)}")
    if "VDD" in roots or "VSS" in roots:
        raise ConversionError(f"{netlist_path}: a net of {top} is named VDD or VSS")

    # an output that no cell reaches would float
    for bit, name in port_nodes.items():
        if module.directions[bit[1]] == "output" and name not in reached:
            raise ConversionError(f"{netlist_path}: output {name} of {top} is not driven by any cell")

    output = [f"* Generated by scripts/cells2spice.py from the Yosys netlist {source_label}",
              f".subckt {top} {' '.join(ports)}"]
    output += body
    output += [f".ends {top}", ""]
    library = str(cells_path)
    kit = os.environ.get("PDK_ROOT")
    if kit and library.startswith(kit.rstrip("/") + "/"):
        library = "$PDK_ROOT" + library[len(kit.rstrip("/")):]
    output.append(f"* sky130_fd_sc_hd cells used above, copied from {library}")
    for cell in closure(used, cells):
        output.append("")
        output.extend(line.rstrip() for line in cells[cell][1] if line.strip())
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist from yosys write_verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="testctl", help="module to convert")
    parser.add_argument("--ports", help="subcircuit port line, default the known one for --top")
    parser.add_argument("--cells", help="kit cell SPICE library, default from PDK_ROOT")
    args = parser.parse_args(argv)

    cells = args.cells
    if cells is None:
        if "PDK_ROOT" not in os.environ:
            print("cells2spice: give --cells or set PDK_ROOT", file=sys.stderr)
            return 2
        cells = os.path.join(os.environ["PDK_ROOT"],
                             "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if args.ports is not None:
        ports = args.ports.split()
    elif args.top in PORTS:
        ports = PORTS[args.top]
    else:
        print(f"cells2spice: no port line known for {args.top}, give --ports", file=sys.stderr)
        return 2
    if ports[-2:] != ["VDD", "VSS"] or len(set(ports)) != len(ports):
        print("cells2spice: the port line must hold distinct names and end in VDD VSS",
              file=sys.stderr)
        return 2

    try:
        text = convert(args.netlist, cells, args.top, ports, args.netlist)
    except ConversionError as error:
        print(f"cells2spice: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so that a failed run never leaves a
    # partial netlist that make would take as up to date.
    output = Path(args.output)
    partial = output.with_name(output.name + ".partial")
    try:
        partial.write_text(text)
        partial.replace(output)
    except OSError as error:
        print(f"cells2spice: cannot write {output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
