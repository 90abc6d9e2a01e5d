#!/usr/bin/env python3
"""Convert a flat Yosys JSON netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

PORTS = {
    "testctl": ("G2 G1 G0 CSN SCK SDI RSTN GSEL3 GSEL2 GSEL1 GSEL0 TSEL1 TSEL0 BYP RFEN "
                "RSEL3 RSEL2 RSEL1 RSEL0 VDD VSS").split(),
}
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"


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


# Yosys netlist

def read_netlist(path, top):
    """Ports, cells and bit names of the flat module top in a Yosys JSON netlist.

    Ports are (name, direction, [(bit name, bit)]) in port order and cells (name,
    hidden, type, {pin: bits}). A bit is a net number or a constant "0", "1", "x"
    or "z", and names maps each net number to the names of the wires on it.
    """
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise ConversionError(f"cannot read netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ConversionError(f"{path}: not a Yosys JSON netlist ({error})")

    try:
        modules = {name: module for name, module in design["modules"].items()
                   if not int(module.get("attributes", {}).get("blackbox", "0"), 2)}
        if top not in modules:
            raise ConversionError(f"{path}: no module {top} (found {', '.join(modules) or 'none'})")
        if len(modules) > 1:
            raise ConversionError(f"{path}: netlist is not flat, modules {', '.join(modules)}")
        module = modules[top]
        ports = [(name, port["direction"], bit_names(name, port))
                 for name, port in module["ports"].items()]
        cells = [(name, bool(cell.get("hide_name", 0)), cell["type"], dict(cell["connections"]))
                 for name, cell in module.get("cells", {}).items()]
        if any(not isinstance(bits, list) for *_, pins in cells for bits in pins.values()) or \
                any(not isinstance(cell, str) for _, _, cell, _ in cells):
            raise TypeError("cell types must be names and connections lists of bits")
        names = {}
        for name, net in module.get("netnames", {}).items():
            if not net.get("hide_name", 0):
                for label, bit in bit_names(name, net):
                    names.setdefault(bit, []).append(label)
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise ConversionError(f"{path}: unexpected JSON structure ({type(error).__name__}: {error})")

    every_bit = [bit for _, _, bits in ports for _, bit in bits] + \
        [bit for _, _, _, pins in cells for bits in pins.values() for bit in bits]
    for bit in every_bit:
        if not (isinstance(bit, int) and not isinstance(bit, bool) or bit in ("0", "1", "x", "z")):
            raise ConversionError(f"{path}: {bit!r} is neither a net number nor a constant")
    for name, direction, _ in ports:
        if direction not in ("input", "output", "inout"):
            raise ConversionError(f"{path}: port {name} has direction {direction!r}")
    return ports, cells, names


def bit_names(name, wire):
    """(name, bit) for each bit of a port or wire, bus bits numbered as declared."""
    bits = wire["bits"]
    if len(bits) == 1:
        return [(name, bits[0])]
    offset = wire.get("offset", 0)
    if wire.get("upto", 0):
        return [(f"{name}{offset + len(bits) - 1 - position}", bit) for position, bit in enumerate(bits)]
    return [(f"{name}{offset + position}", bit) for position, bit in enumerate(bits)]


def node_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(netlist_path, cells_path, top, ports, source_label):
    port_list, instances, names = read_netlist(netlist_path, top)
    cells = read_cells(cells_path)

    # module ports against the expected port line
    expected = [port for port in ports if port not in ("VDD", "VSS")]
    port_bits = [(node_name(label), direction, bit)
                 for _, direction, bits in port_list for label, bit in bits]
    for node, _, _ in port_bits:
        if node not in expected:
            raise ConversionError(
                f"{netlist_path}: port bit {node} of {top} is not in the port line "
                f"'{' '.join(ports)}'")
    port_nodes = {}
    outputs = []
    for node, direction, bit in sorted(port_bits, key=lambda port: expected.index(port[0])):
        if isinstance(bit, str):
            raise ConversionError(
                f"{netlist_path}: {node} is assigned the constant {bit}; "
                "constants must come from tie cells")
        if bit in port_nodes:
            raise ConversionError(
                f"{netlist_path}: ports {port_nodes[bit]} {node} are shorted by assigns; "
                "a buffer cell must separate them")
        port_nodes[bit] = node
        if direction == "output":
            outputs.append((bit, node))
    missing = [port for port in expected if port not in port_nodes.values()]
    if missing:
        raise ConversionError(f"{netlist_path}: {top} lacks ports {' '.join(missing)}")

    # Ports name their nets, then the first visible wire name, then the net number.
    def node(bit):
        if bit in port_nodes:
            return port_nodes[bit]
        if bit in names:
            return node_name(min(names[bit]))
        return f"_{bit}_"

    # cell instances by pin name
    body = []
    used = []
    reached = set()
    instance_names = set()
    for number, (name, hidden, cell, connections) in enumerate(instances):
        where = f"{netlist_path}: instance {name}"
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
            if isinstance(bits[0], str):
                raise ConversionError(
                    f"{where}: pin {pin} of {cell} is tied to {bits[0]}; "
                    "constants must come from tie cells")
            nodes.append(node(bits[0]))
            reached.add(bits[0])
        label = f"X_{number}_" if hidden else "X" + node_name(name)
        if label in instance_names:
            raise ConversionError(f"{where}: instance name {label} used twice")
        instance_names.add(label)
        body.append(" ".join([label] + nodes + [cell]))
        if cell not in used:
            used.append(cell)

    # two different nets must not land on one node name
    roots = {}
    for bit in set(port_nodes) | reached:
        if roots.setdefault(node(bit), bit) != bit:
            raise ConversionError(f"{netlist_path}: two nets map to the SPICE node {node(bit)}")
    if "VDD" in roots or "VSS" in roots:
        raise ConversionError(f"{netlist_path}: a net of {top} is named VDD or VSS")

    # an output that no cell reaches would float
    for bit, name in outputs:
        if bit not in reached:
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
    parser.add_argument("netlist", help="flat netlist from yosys write_json")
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
