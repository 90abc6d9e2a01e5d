#!/usr/bin/env python3
"""Write the xschem symbol of the top cell, xschem/amprailgain.sym."""

import argparse
from pathlib import Path

LEFT = ["INP", "VREF", "G1", "G0", "CSN", "SCK", "SDI", "RSTN", "G2"]
RIGHT = {"OUT": -30, "ATEST": 30}
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "OUT": "out", "ATEST": "inout"}


def top_ports(spice):
    """Port order of .subckt amprailgain in the SPICE top."""
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "amprailgain":
            return words[2:]
    raise SystemExit(f"no .subckt amprailgain in {spice}")


def pin_place(port):
    if port in LEFT:
        return -120, -70 + 20 * LEFT.index(port), "left"
    if port in RIGHT:
        return 120, RIGHT[port], "right"
    if port == "VDD":
        return 0, -120, "top"
    if port == "VSS":
        return 0, 120, "bottom"
    raise SystemExit(f"no place on the symbol for port {port}")


def symbol(ports):
    lines = [
        "v {xschem version=3.4.5 file_version=1.2",
        "* written by scripts/top_symbol.py from spice/amprailgain.spice",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        'spice_sym_def=".include spice/amprailgain.spice"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        "B 4 -100 -100 100 100 {}",
    ]

    # pin stubs and names
    for port in ports:
        x, y, side = pin_place(port)
        if side == "left":
            lines += [f"L 4 -120 {y} -100 {y} {{}}", f"T {{{port}}} -95 {y - 6} 0 0 0.15 0.15 {{}}"]
        elif side == "right":
            lines += [f"L 4 100 {y} 120 {y} {{}}", f"T {{{port}}} 95 {y - 6} 0 1 0.15 0.15 {{}}"]
        elif side == "top":
            lines += ["L 4 0 -120 0 -100 {}", f"T {{{port}}} 4 -96 0 0 0.15 0.15 {{}}"]
        else:
            lines += ["L 4 0 100 0 120 {}", f"T {{{port}}} 4 84 0 0 0.15 0.15 {{}}"]

    # pins in the order of the .subckt line
    for port in ports:
        x, y, _ = pin_place(port)
        direction = DIRECTIONS.get(port, "in")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")

    lines += ["T {@symname} -40 -20 0 0 0.25 0.25 {}", "T {@name} 100 -120 0 1 0.2 0.2 {}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default="spice/amprailgain.spice")
    parser.add_argument("-o", "--output", default="xschem/amprailgain.sym")
    args = parser.parse_args()
    Path(args.output).write_text(symbol(top_ports(args.spice)))


if __name__ == "__main__":
    main()
