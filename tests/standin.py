"""A bench's deck run on a stand-in for the amplifier, as the sign-off runs it."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The run's settings as the sign-off writes them into .spiceinit.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_bench(tmp_path, bench, include, vdd=1.8, **params):
    """The figures that benches/BENCH prints with INCLUDE in place of the amplifier, and its log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    body = (ROOT / "benches" / bench).read_text().splitlines()
    header = [f".param vdd={vdd}", f".include {include}"]
    if params:
        header.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    kept = [line for line in body[1:] if line != ".include spice/amprailgain.spice"]
    assert len(kept) == len(body) - 2, f"{bench} no longer includes spice/amprailgain.spice"
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "run.sp").write_text("\n".join([body[0]] + header + kept) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([0-9.eE+-]+)$", log, re.M)}
    return figures, log
