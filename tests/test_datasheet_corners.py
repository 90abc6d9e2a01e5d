"""Datasheet table of every row at every corner."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_corners  # noqa: E402

ROWS = [
    {"name": "noise", "figure": "noise.en", "max": 40, "unit": "nV/rtHz", "about": "noise"},
    {"name": "pm", "figure": "stability.pm", "min": 55, "unit": "deg", "about": "margin"},
    {"name": "supply", "figure": "supply.idd", "max": 360, "corners": ["tt"], "about": "supply"},
    {"name": "seeds", "figure": "offset.vos", "max": 5, "samples": 30, "about": "offset"},
    {"name": "bw", "figure": "model.bw", "max": 15, "about": "model"},
]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return datasheet_corners.read_values(path)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_either_order(tmp_path, order):
    lines = [f"noise,tt cm={k},{20 + k},nV/rtHz,schematic" for k in order]
    lines += [f"pm,ss_cold cm={k},{60 + k},deg,schematic" for k in order]
    text = datasheet_corners.table(ROWS[:2], write_values(tmp_path / "values.csv", lines))
    assert "| noise | at most 40 | nV/rtHz | 22 | no value | no value | extracted core |" in text
    assert "| margin | at least 55 | deg | no value | 61 | no value | extracted core |" in text


def test_rows_not_run_and_sources(tmp_path):
    values = write_values(tmp_path / "values.csv", [
        "supply,tt,350.8,uA,schematic",
        '"seeds","tt cmpoint=1, sigma of 30 samples",0.86,mV,schematic',
        "bw,ff_hot,3.2,%,schematic",
    ])
    text = datasheet_corners.table(ROWS[2:], values)
    assert "| supply | at most 360 |  | 350.8 | not run | not run | extracted core |" in text
    assert "| offset | at most 5 |  | 0.86 | not run | not run | extracted core |" in text
    assert "| 3.2 | model against extracted core |" in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        write_values(tmp_path / "values.csv", ["noise,tt,abc,nV/rtHz,schematic"])


def test_empty_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        write_values(tmp_path / "values.csv", [])


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_corners.main(["--run", str(tmp_path / "none")])


def test_block_replaced_between_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- corners begin -->\nold\n<!-- corners end -->\ntail\n")
    datasheet_corners.write_block(page, datasheet_corners.BEGIN, datasheet_corners.END, "new", "test")
    assert page.read_text() == "head\n<!-- corners begin -->\nnew\n<!-- corners end -->\ntail\n"


def test_page_without_markers_fails(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("no markers\n")
    with pytest.raises(SystemExit):
        datasheet_corners.write_block(page, datasheet_corners.BEGIN, datasheet_corners.END, "new", "test")
