# Tests of scripts/cells2spice.py against the kit's sky130_fd_sc_hd SPICE

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cells2spice.py"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORT_LINE = (".subckt testctl G2 G1 G0 CSN SCK SDI RSTN GSEL3 GSEL2 GSEL1 GSEL0 TSEL1 TSEL0 "
             "BYP RFEN RSEL3 RSEL2 RSEL1 RSEL0 VDD VSS")

HEADER = """module testctl(G2, G1, G0, CSN, SCK, SDI, RSTN, GSEL, TSEL, BYP, RFEN, RSEL);
  input G2;
  input G1;
  wire G1;
  input G0;
  wire G0;
  input CSN;
  input SCK;
  input SDI;
  input RSTN;
  output [3:0] GSEL;
  wire [3:0] GSEL;
  output [1:0] TSEL;
  wire [1:0] TSEL;
  output BYP;
  output RFEN;
  output [3:0] RSEL;
"""

TIES = """  sky130_fd_sc_hd__conb_1 tie1 (.HI(spare1), .LO(TSEL[1]));
  sky130_fd_sc_hd__conb_1 tie0 (.HI(spare0), .LO(TSEL[0]));
  wire spare_bypass, spare_feedback;
  wire [3:0] spare_range;
  sky130_fd_sc_hd__conb_1 tie_bypass (.HI(BYP), .LO(spare_bypass));
  sky130_fd_sc_hd__conb_1 tie_feedback (.HI(spare_feedback), .LO(RFEN));
  sky130_fd_sc_hd__conb_1 tie_range3 (.HI(spare_range[3]), .LO(RSEL[3]));
  sky130_fd_sc_hd__conb_1 tie_range2 (.HI(spare_range[2]), .LO(RSEL[2]));
  sky130_fd_sc_hd__conb_1 tie_range1 (.HI(spare_range[1]), .LO(RSEL[1]));
  sky130_fd_sc_hd__conb_1 tie_range0 (.HI(spare_range[0]), .LO(RSEL[0]));
"""

# one cell for every GSEL bit, with the pins in an order unlike the SPICE one
DECODE = """  wire spare0, spare1;
  sky130_fd_sc_hd__nor2b_1 u2 (.Y(GSEL[2]), .B_N(G1), .A(G0));
  sky130_fd_sc_hd__nor2b_1 u1 (.B_N(G0), .Y(GSEL[1]), .A(G1));
  sky130_fd_sc_hd__nor2_1 u0 (.B(G0), .A(G1), .Y(GSEL[0]));
  sky130_fd_sc_hd__and2_0 u3 (.X(GSEL[3]), .A(G1), .B(G0));
"""


# Each case is written as a Verilog netlist, which Yosys turns into the JSON
# netlist that the converter reads, as syn/testctl.ys does.
def yosys_json(tmp_path, verilog):
    source = tmp_path / "netlist.v"
    source.write_text(verilog)
    netlist = tmp_path / "netlist.json"
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog {source}; write_json {netlist}"],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return netlist


def run_json(tmp_path, netlist, *options):
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "-o", str(output), "--cells", str(CELLS),
         *options],
        capture_output=True, text=True)
    text = output.read_text() if output.exists() else None
    return result, text


def run(tmp_path, verilog, *options):
    return run_json(tmp_path, yosys_json(tmp_path, verilog), *options)


def body_lines(text):
    lines = text.splitlines()
    start = lines.index(PORT_LINE)
    end = lines.index(".ends testctl")
    return lines[start + 1:end]


def converted(tmp_path, verilog):
    result, text = run(tmp_path, verilog)
    assert result.returncode == 0, result.stderr
    return text


def failure(tmp_path, verilog, *options):
    result, text = run(tmp_path, verilog, *options)
    assert result.returncode != 0
    assert text is None
    assert "Traceback" not in result.stderr
    return result.stderr


def test_kit_library_present():
    assert CELLS.is_file(), f"kit cell SPICE not found at {CELLS}"


# pin order, supplies and bus bits

def test_pins_follow_spice_order(tmp_path):
    text = converted(tmp_path, HEADER + DECODE + TIES + "endmodule\n")
    assert sorted(body_lines(text)) == [
        "Xtie0 VSS VSS VDD VDD spare0 TSEL0 sky130_fd_sc_hd__conb_1",
        "Xtie1 VSS VSS VDD VDD spare1 TSEL1 sky130_fd_sc_hd__conb_1",
        "Xtie_bypass VSS VSS VDD VDD BYP spare_bypass sky130_fd_sc_hd__conb_1",
        "Xtie_feedback VSS VSS VDD VDD spare_feedback RFEN sky130_fd_sc_hd__conb_1",
        "Xtie_range0 VSS VSS VDD VDD spare_range0 RSEL0 sky130_fd_sc_hd__conb_1",
        "Xtie_range1 VSS VSS VDD VDD spare_range1 RSEL1 sky130_fd_sc_hd__conb_1",
        "Xtie_range2 VSS VSS VDD VDD spare_range2 RSEL2 sky130_fd_sc_hd__conb_1",
        "Xtie_range3 VSS VSS VDD VDD spare_range3 RSEL3 sky130_fd_sc_hd__conb_1",
        "Xu0 G1 G0 VSS VSS VDD VDD GSEL0 sky130_fd_sc_hd__nor2_1",
        "Xu1 G1 G0 VSS VSS VDD VDD GSEL1 sky130_fd_sc_hd__nor2b_1",
        "Xu2 G0 G1 VSS VSS VDD VDD GSEL2 sky130_fd_sc_hd__nor2b_1",
        "Xu3 G1 G0 VSS VSS VDD VDD GSEL3 sky130_fd_sc_hd__and2_0",
    ]


def test_swapped_pins_give_different_nodes(tmp_path):
    swapped = DECODE.replace(".B_N(G1), .A(G0)", ".B_N(G0), .A(G1)")
    text = converted(tmp_path, HEADER + swapped + TIES + "endmodule\n")
    assert "Xu2 G1 G0 VSS VSS VDD VDD GSEL2 sky130_fd_sc_hd__nor2b_1" in body_lines(text)


def test_header_port_line_and_cell_copies(tmp_path):
    text = converted(tmp_path, HEADER + DECODE + TIES + "endmodule\n")
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by scripts/cells2spice.py from the Yosys netlist")
    assert lines[1] == PORT_LINE
    copied = [line.split()[1] for line in lines if line.startswith(".subckt ")]
    assert sorted(copied) == ["sky130_fd_sc_hd__and2_0", "sky130_fd_sc_hd__conb_1",
                              "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2b_1", "testctl"]
    assert copied[0] == "testctl"
    assert ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO" in lines
    assert text.count(".ends") == 5


def test_cell_copy_brings_its_own_kit_cells(tmp_path):
    verilog = HEADER + DECODE + TIES + \
        "  wire spare2;\n  sky130_fd_sc_hd__macro_sparecell spare (.LO(spare2));\nendmodule\n"
    text = converted(tmp_path, verilog)
    copied = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt ")]
    for cell in ("macro_sparecell", "nand2_2", "nor2_2", "inv_2"):
        assert f"sky130_fd_sc_hd__{cell}" in copied
    assert len(copied) == len(set(copied))


def test_every_supply_pin_on_its_rail(tmp_path):
    text = converted(tmp_path, HEADER + DECODE + TIES + "endmodule\n")
    for line in body_lines(text):
        words = line.split()
        cell = words[-1]
        spice_pins = next(row.split()[2:] for row in text.splitlines()
                          if row.startswith(f".subckt {cell} "))
        nodes = dict(zip(spice_pins, words[1:-1]))
        assert (nodes["VPWR"], nodes["VPB"], nodes["VGND"], nodes["VNB"]) == \
            ("VDD", "VDD", "VSS", "VSS")


def test_internal_bus_bits(tmp_path):
    verilog = HEADER + """  wire [1:0] inner;
  wire spare0, spare1;
""" + TIES + """  sky130_fd_sc_hd__inv_1 a (.A(G1), .Y(inner[1]));
  sky130_fd_sc_hd__inv_1 b (.A(G0), .Y(inner[0]));
  sky130_fd_sc_hd__nor2_1 u0 (.A(inner[1]), .B(inner[0]), .Y(GSEL[3]));
  sky130_fd_sc_hd__buf_1 u1 (.A(G1), .X(GSEL[2]));
  sky130_fd_sc_hd__buf_1 u2 (.A(G1), .X(GSEL[1]));
  sky130_fd_sc_hd__buf_1 u3 (.A(G1), .X(GSEL[0]));
endmodule
"""
    lines = body_lines(converted(tmp_path, verilog))
    assert "Xa G1 VSS VSS VDD VDD inner1 sky130_fd_sc_hd__inv_1" in lines
    assert "Xu0 inner1 inner0 VSS VSS VDD VDD GSEL3 sky130_fd_sc_hd__nor2_1" in lines


def test_escaped_names_and_comments(tmp_path):
    decode = DECODE.replace("wire spare0, spare1;", "wire spare0; wire \\spare.high ; // ties")
    ties = TIES.replace("spare1", "\\spare.high ")
    verilog = HEADER + decode + ties + "/* end */ endmodule\n"
    lines = body_lines(converted(tmp_path, verilog))
    assert "Xtie1 VSS VSS VDD VDD spare_high TSEL1 sky130_fd_sc_hd__conb_1" in lines


# assigns

def test_assign_merges_into_port(tmp_path):
    decode = DECODE.replace(".Y(GSEL[1])", ".Y(middle)")
    verilog = HEADER + "  wire middle, other;\n" + decode + TIES + \
        "  assign other = middle;\n  assign GSEL[1] = other;\nendmodule\n"
    lines = body_lines(converted(tmp_path, verilog))
    assert "Xu1 G1 G0 VSS VSS VDD VDD GSEL1 sky130_fd_sc_hd__nor2b_1" in lines
    assert not any("middle" in line or "other" in line for line in lines)


def test_assign_of_concatenation(tmp_path):
    decode = DECODE.replace(".Y(GSEL[1])", ".Y(low[1])").replace(".Y(GSEL[0])", ".Y(low[0])")
    verilog = HEADER + "  wire [1:0] low;\n" + decode + TIES + \
        "  assign {GSEL[1], GSEL[0]} = low;\nendmodule\n"
    outputs = {line.split()[0]: line.split()[-2] for line in body_lines(converted(tmp_path, verilog))}
    assert (outputs["Xu1"], outputs["Xu0"]) == ("GSEL1", "GSEL0")


def test_assign_of_constant_to_port_fails(tmp_path):
    message = failure(tmp_path, HEADER + DECODE + "  assign TSEL = 2'b00;\nendmodule\n")
    assert "constant" in message and "TSEL1" in message


def test_constant_on_cell_pin_fails(tmp_path):
    decode = DECODE.replace(".A(G0)", ".A(1'b0)")
    assert "tie cells" in failure(tmp_path, HEADER + decode + TIES + "endmodule\n")


def test_ports_shorted_by_assign_fail(tmp_path):
    decode = DECODE.replace("  sky130_fd_sc_hd__nor2_1 u0 (.B(G0), .A(G1), .Y(GSEL[0]));\n", "")
    verilog = HEADER + decode + TIES + "  assign GSEL[0] = GSEL[1];\nendmodule\n"
    assert "shorted" in failure(tmp_path, verilog)


# failures

def test_unknown_cell_fails(tmp_path):
    decode = DECODE.replace("sky130_fd_sc_hd__and2_0", "sky130_fd_sc_hd__and2_7")
    message = failure(tmp_path, HEADER + decode + TIES + "endmodule\n")
    assert "unknown cell sky130_fd_sc_hd__and2_7" in message


def test_unknown_pin_fails(tmp_path):
    decode = DECODE.replace(".B_N(G1)", ".B(G1)")
    assert "has no pin B" in failure(tmp_path, HEADER + decode + TIES + "endmodule\n")


def test_missing_pin_fails(tmp_path):
    decode = DECODE.replace(", .B(G0)", "")
    assert "pin B of sky130_fd_sc_hd__and2_0 is not connected" in \
        failure(tmp_path, HEADER + decode + TIES + "endmodule\n")


def test_open_pin_fails(tmp_path):
    ties = TIES.replace(".HI(spare1)", ".HI()")
    assert "pin HI" in failure(tmp_path, HEADER + DECODE + ties + "endmodule\n")


def test_supply_pin_in_netlist_fails(tmp_path):
    decode = DECODE.replace(".A(G0));", ".A(G0), .VPWR(G1));")
    assert "supply pin VPWR" in failure(tmp_path, HEADER + decode + TIES + "endmodule\n")


def test_two_nets_on_one_node_fail(tmp_path):
    verilog = HEADER + "  wire [1:0] n;\n  wire n1;\n" + DECODE + TIES + \
        "  sky130_fd_sc_hd__inv_1 a (.A(G1), .Y(n[1]));\n" + \
        "  sky130_fd_sc_hd__inv_1 b (.A(G0), .Y(n1));\nendmodule\n"
    assert "two nets map to the SPICE node n1" in failure(tmp_path, verilog)


# garbled JSON

def good_json(tmp_path):
    netlist = yosys_json(tmp_path, HEADER + DECODE + TIES + "endmodule\n")
    return netlist, json.loads(netlist.read_text())


def json_failure(tmp_path, netlist, design):
    netlist.write_text(json.dumps(design))
    result, text = run_json(tmp_path, netlist)
    assert result.returncode != 0
    assert text is None
    assert "Traceback" not in result.stderr
    return result.stderr


def test_truncated_json_fails(tmp_path):
    netlist, _ = good_json(tmp_path)
    netlist.write_text(netlist.read_text()[:200])
    result, text = run_json(tmp_path, netlist)
    assert result.returncode != 0 and text is None
    assert "not a Yosys JSON netlist" in result.stderr


@pytest.mark.parametrize("damage", [
    lambda design: design.pop("modules"),
    lambda design: design["modules"]["testctl"].pop("ports"),
    lambda design: design["modules"]["testctl"]["cells"]["u0"].pop("type"),
    lambda design: design["modules"]["testctl"]["cells"]["u0"].update(connections=[1, 2]),
    lambda design: design["modules"]["testctl"]["ports"]["GSEL"].update(bits=3),
])
def test_missing_json_part_fails(tmp_path, damage):
    netlist, design = good_json(tmp_path)
    damage(design)
    assert "unexpected JSON structure" in json_failure(tmp_path, netlist, design)


def test_bit_that_is_no_net_fails(tmp_path):
    netlist, design = good_json(tmp_path)
    design["modules"]["testctl"]["cells"]["u0"]["connections"]["A"] = ["G1"]
    assert "neither a net number nor a constant" in json_failure(tmp_path, netlist, design)


def test_unknown_port_direction_fails(tmp_path):
    netlist, design = good_json(tmp_path)
    design["modules"]["testctl"]["ports"]["G1"]["direction"] = "in"
    assert "direction 'in'" in json_failure(tmp_path, netlist, design)


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent.v"), "-o", str(tmp_path / "out.spice"),
         "--cells", str(CELLS)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read netlist" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_cell_library_fails(tmp_path):
    netlist = yosys_json(tmp_path, HEADER + DECODE + TIES + "endmodule\n")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "-o", str(tmp_path / "out.spice"),
         "--cells", str(tmp_path / "nokit.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read cell library" in result.stderr


def test_extra_port_fails(tmp_path):
    verilog = HEADER.replace("RSEL)", "RSEL, TEST)").replace(
        "  input RSTN;\n", "  input RSTN;\n  input TEST;\n")
    message = failure(tmp_path, verilog + DECODE + TIES + "endmodule\n")
    assert "TEST" in message and "port line" in message


def test_wider_bus_port_fails(tmp_path):
    verilog = HEADER.replace("output [3:0] GSEL;\n  wire [3:0] GSEL;",
                             "output [4:0] GSEL;\n  wire [4:0] GSEL;")
    assert "GSEL4" in failure(tmp_path, verilog + DECODE + TIES + "endmodule\n")


def test_missing_port_fails(tmp_path):
    verilog = HEADER.replace("RSTN, GSEL", "GSEL").replace("  input RSTN;\n", "")
    assert "lacks ports RSTN" in failure(tmp_path, verilog + DECODE + TIES + "endmodule\n")


def test_undriven_output_fails(tmp_path):
    assert "TSEL1" in failure(tmp_path, HEADER + DECODE + TIES.splitlines(True)[1] + "endmodule\n")


def test_second_module_fails(tmp_path):
    verilog = HEADER + DECODE + TIES + "endmodule\nmodule extra(A, Y);\n  input A;\n  output Y;\n" + \
        "  sky130_fd_sc_hd__inv_1 i (.A(A), .Y(Y));\nendmodule\n"
    assert "not flat" in failure(tmp_path, verilog)


def test_other_port_line(tmp_path):
    verilog = """module pair(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 inverter (.Y(Y), .A(A));
endmodule
"""
    result, text = run(tmp_path, verilog, "--top", "pair", "--ports", "A Y VDD VSS")
    assert result.returncode == 0, result.stderr
    assert "Xinverter A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1" in text.splitlines()


@pytest.mark.parametrize("ports", ["A Y", "A Y VDD VSS A"])
def test_bad_port_line_fails(tmp_path, ports):
    verilog = "module pair(A, Y);\n  input A;\n  output Y;\nendmodule\n"
    assert failure(tmp_path, verilog, "--top", "pair", "--ports", ports)
