"""The gm bench's transient method against small-signal AC on the same circuit.

benches/gm.sp reads gm from one transient (a current stepped into X2 and Y2 of
the closed follower), and benches/gm_ac.sp from an AC run at each level, whose
small-signal answer is exact for the circuit as simulated. Both run here on the
schematic netlists at tt, 27 C, 1.8 V with 100 mV steps of common mode.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from standin import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = ["input_stage", "gm_loop", "output_stage", "bias", "testmux"]


# the largest differences allowed: one level's gm, and the deviation over common mode
POINT_PCT = 0.2
DEVIATION_PCT = 0.1


def header():
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/parameters_{part}.spice"
              for part in ("fet_tt", "res_nom", "cap_nom")]
    lines += [f".include {KIT}/continuous/{part}.spice"
              for part in ("models_global", "models_fet", "models_bjt", "models_diodes",
                           "models_resistors", "models_capacitors")]
    lines += [f".include {KIT}/corners/tt.spice", f".include {KIT}/corners/tt/specialized_cells.spice",
              f".include {KIT}/rescap/res_typical__cap_typical.spice",
              f".include {KIT}/rescap/res_typical__cap_typical__lin.spice",
              ".temp 27", ".param vdd=1.8", ".param step=0.1 levels=1"]
    lines += [f".include {ROOT}/build/spice/{cell}.spice" for cell in CELLS]
    return lines


def deck(bench):
    """The bench with the header after its title, its own includes and step dropped."""
    body = (ROOT / "benches" / bench).read_text().splitlines()
    kept = [line for line in body[1:]
            if not line.lower().startswith(".include") and not line.startswith(".param step=")]
    text = "\n".join([body[0]] + header() + kept) + "\n"
    text = text.replace(".include spice/core.spice", "")
    return text.replace("\n.end\n", f"\n.include {ROOT}/spice/core.spice\n.end\n")


def run(tmp_path, bench):
    folder = tmp_path / bench
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(bench))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    points = {}
    for match in re.finditer(r"^atest 0 cm ([0-9.eE+-]+): gm ([0-9.eE+-]+) S$", log, re.M):
        points[round(float(match.group(1)), 3)] = float(match.group(2))
    assert len(points) == 17, f"{bench}: {len(points)} levels in\n{log[-2000:]}"
    return points


def deviation(points):
    levels = sorted(points)
    mid = points[levels[int((len(levels) - 1) / 2 + 0.5)]]
    return max(100 * abs(g / mid - 1) for g in points.values())


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for cell in CELLS:
        assert (ROOT / "build" / "spice" / f"{cell}.spice").is_file(), "run make netlists first"
    tmp = tmp_path_factory.mktemp("gm_method")
    return run(tmp, "gm.sp"), run(tmp, "gm_ac.sp")


def test_same_levels(both):
    transient, ac = both
    assert sorted(transient) == sorted(ac)


def test_each_level_within_limit(both):
    transient, ac = both
    worst = max(abs(100 * (transient[k] / ac[k] - 1)) for k in ac)
    assert worst < POINT_PCT, f"largest difference {worst:.3f} %"


def test_deviation_within_limit(both):
    transient, ac = both
    assert abs(deviation(transient) - deviation(ac)) < DEVIATION_PCT
