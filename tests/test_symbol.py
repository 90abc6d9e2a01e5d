"""The top cell's xschem symbol: up to date, and netlisted in the SPICE top's port order."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import top_symbol  # noqa: E402

# net on each port in tests/cases/place_amprailgain.sch
PLACED = {
    "VDD": "VDDA", "VSS": "VSSA", "INP": "SIG", "VREF": "MID", "OUT": "ADC_IN",
    "G1": "GAIN_MSB", "G0": "GAIN_LSB", "CSN": "TEST_CSN", "SCK": "TEST_SCK",
    "SDI": "TEST_SDI", "RSTN": "POR_N", "ATEST": "PAD_ATEST", "G2": "GAIN_RANGE",
}


def test_symbol_is_current():
    ports = top_symbol.top_ports(ROOT / "spice/amprailgain.spice")
    assert (ROOT / "xschem/amprailgain.sym").read_text() == top_symbol.symbol(ports)


def test_unplaced_port_fails():
    with pytest.raises(SystemExit):
        top_symbol.symbol(["VDD", "VSS", "INN"])


def test_missing_top_fails(tmp_path):
    spice = tmp_path / "top.spice"
    spice.write_text(".subckt amp VDD VSS INP INN OUT\n.ends\n")
    with pytest.raises(SystemExit):
        top_symbol.top_ports(spice)


def test_placed_symbol_netlists_by_port(tmp_path):
    (tmp_path / ".xschem").mkdir()
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    command = [
        "xschem", "-x", "-n", "-s", "-q", "--rcfile", str(rcfile),
        "--tcl", f"set top_is_subckt 0; set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
        "-o", str(tmp_path), "-N", "place.spice", "tests/cases/place_amprailgain.sch",
    ]
    # xschem exits 10 in batch mode whatever happens, so only the netlist is read
    subprocess.run(command, cwd=ROOT, env={**os.environ, "HOME": str(tmp_path)}, capture_output=True)
    netlist = (tmp_path / "place.spice").read_text()
    assert "IS MISSING" not in netlist
    assert ".include spice/amprailgain.spice" in netlist.splitlines()

    instance = [line.split() for line in netlist.splitlines() if line.startswith("xpga ")]
    assert len(instance) == 1 and instance[0][-1] == "amprailgain"
    ports = top_symbol.top_ports(ROOT / "spice/amprailgain.spice")
    assert dict(zip(ports, instance[0][1:-1])) == PLACED
