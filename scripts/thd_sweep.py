"""THD of the fitted model over gain and frequency at the sign-off corners, against the transistors' thd bench."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from amprail import MeasurementError  # noqa: E402
from amprail.model_bench import OSDI, BenchError, run_deck  # noqa: E402
from amprail.thd import measure_file  # noqa: E402

CONFIG = "signoff/amprailgain.toml"
LIMITS = ROOT / "signoff" / "amprailgain.limits.toml"
GAINS = (1, 2, 4, 8, -1 / 2, -1 / 4, -1 / 8, -1 / 16)
NAMES = {1: "1", 2: "2", 4: "4", 8: "8", -1 / 2: "-1/2", -1 / 4: "-1/4", -1 / 8: "-1/8", -1 / 16: "-1/16"}
FREQUENCIES = (100, 1e3, 5e3, 10e3, 20e3)
FULL_SCALE = 1.3

DECK = """thd_model: the fitted model at gain {gain}, {f0:g} Hz, {vpp} Vpp at {where}
.param vdd={vdd}
.temp {temp}
.control
pre_osdi {osdi}
.endc
{model}
.options reltol=1e-5 vntol=1e-7
VDD VDD 0 {{vdd}}
VREFS VREFS 0 {{vdd/2}}
RVREF VREFS VREF 100
VIN INS 0 sin({{vdd/2}} {amplitude} {f0})
RINP INS INP 1k
VG1 G1S 0 {g1}
VG0 G0S 0 {g0}
RG1 G1S G1 100
RG0 G0S G0 100
VG2 G2S 0 {g2}
RG2 G2S G2 100
VCSN CSNS 0 {{vdd}}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100
RRST RSTN 0 100
Ndut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2 amprailgain_fit
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref)
tran {step} {stop} 0 {step}
wrdata thd.dat v(out) v(vref)
.endc
.end
"""


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def signoff_sim(bench, corner, out, log):
    # no mismatch samples: the sweep compares the nominal circuit
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out)]
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return " ".join(command)


def fitted_model(corner, folder):
    """Run the model bench at the corner and return its .model line."""
    signoff_sim("model", corner, folder, folder.with_suffix(".log"))
    path = folder / "spec" / "model" / corner / "amprailgain_fit.model"
    if not path.is_file():
        raise BenchError(f"the model bench wrote no fit at {corner}, see {folder.with_suffix('.log')}")
    lines = [line for line in path.read_text().splitlines() if line.startswith(".model")]
    if len(lines) != 1:
        raise BenchError(f"{path} holds {len(lines)} .model lines")
    return lines[0]


def transistor_thd(corner, folder):
    signoff_sim("thd", corner, folder, folder.with_suffix(".log"))
    text = ""
    for name in ("post.log", "run.log"):
        path = folder / "spec" / "thd" / corner / name
        if path.is_file():
            text += path.read_text()
    match = re.search(r"^thd_db = (\S+)$", text, re.M)
    if not match:
        raise BenchError(f"no thd_db from the thd bench at {corner}, see {folder.with_suffix('.log')}")
    return float(match.group(1))


def model_thd(folder, corner, model, gain, f0):
    vdd, temp = corner["vdd"], corner["temp"]
    # First range: 1.3 Vpp at OUT - VREF, where VREF moves by 100 Ohm / (10 kOhm
    # || 40 kOhm) of it. Second range: 1.3 Vpp at INP, the artefact it is for.
    if gain > 0:
        amplitude = FULL_SCALE / 2 * (1 / gain + 100 / 8000)
        where = "OUT"
    else:
        amplitude = FULL_SCALE / 2
        where = "INP"
    code = {1: (0, 0, 0), 2: (0, 0, vdd), 4: (0, vdd, 0), 8: (0, vdd, vdd),
            -1 / 2: (vdd, 0, 0), -1 / 4: (vdd, 0, vdd), -1 / 8: (vdd, vdd, 0),
            -1 / 16: (vdd, vdd, vdd)}[gain]
    step = 1 / (200 * f0)
    deck = DECK.format(gain=NAMES[gain], f0=f0, vpp=FULL_SCALE, where=where, vdd=vdd, temp=temp,
                       osdi=OSDI, model=model, amplitude=f"{amplitude:.6g}", g2=code[0],
                       g1=code[1], g0=code[2], step=f"{step:.6g}", stop=f"{3 / f0:.6g}")
    run_folder = folder / f"gain{NAMES[gain].replace('/', '_')}_{f0:g}"
    run_deck(run_folder, deck, {})
    return measure_file(run_folder / "thd.dat", f0, periods=2, harmonics=10,
                        signal="v(out)", reference="v(vref)")


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/thd_sweep", help="run folder")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--table", default="model/thd_sweep.md")
    parser.add_argument("--csv", default="model/thd_sweep.csv")
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        print(f"FAIL no {OSDI.relative_to(ROOT)}, run make model")
        return 1

    # the state of the sources, read before this script writes its own files
    commit = git("rev-parse", "--short", "HEAD")
    dirty = " (with uncommitted changes)" if git("status", "--porcelain") else ""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    known = corners()
    rows, checks, failures = [], [], []
    for name in args.corners:
        corner = known[name]
        try:
            model = fitted_model(name, folder / f"fit_{name}")
        except BenchError as error:
            failures.append(f"{name}: fit failed, {error}")
            continue
        for gain in GAINS:
            for f0 in FREQUENCIES:
                try:
                    thd_db, vpp = model_thd(folder / name, corner, model, gain, f0)
                    rows.append({"corner": name, "gain": NAMES[gain], "frequency_hz": f0,
                                 "thd_db": round(thd_db, 2), "vpp": round(vpp, 4)})
                except (BenchError, MeasurementError, OSError) as error:
                    failures.append(f"{name} gain {NAMES[gain]} {f0:g} Hz: {error}")
                    rows.append({"corner": name, "gain": NAMES[gain], "frequency_hz": f0,
                                 "thd_db": "", "vpp": ""})
        try:
            checks.append((name, transistor_thd(name, folder / f"thd_{name}")))
        except BenchError as error:
            failures.append(f"{name}: transistor thd bench failed, {error}")
            checks.append((name, None))

    with open(ROOT / args.csv, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "gain", "frequency_hz", "thd_db", "vpp"])
        writer.writeheader()
        writer.writerows(rows)

    command = "make thd-sweep"
    lines = ["# THD of the model over gain and frequency", "",
             f"Written by scripts/thd_sweep.py (`{command}`) at commit {commit}{dirty} on {date}.",
             "Each corner's parameters come from the model bench's fit at that corner. In the first range",
             f"(gains 1 to 8) the output is a {FULL_SCALE} Vpp sine around VREF, and in the second range",
             f"(gains -1/2 to -1/16) the input is a {FULL_SCALE} Vpp sine around VREF, into 10 kOhm and",
             "10 pF. THD is over harmonics 2 to 10 of the last two of three periods, simulated with",
             "reltol 1e-5.", ""]
    for name in args.corners:
        lines += [f"## {name}", "", "| Gain | " + " | ".join(f"{f / 1e3:g} kHz" for f in FREQUENCIES) + " |",
                  "|---|" + "---|" * len(FREQUENCIES)]
        for gain in GAINS:
            cells = []
            for f0 in FREQUENCIES:
                match = [r for r in rows if r["corner"] == name and r["gain"] == NAMES[gain]
                         and r["frequency_hz"] == f0]
                cells.append(f"{match[0]['thd_db']} dB" if match and match[0]["thd_db"] != "" else "failed")
            lines.append(f"| {NAMES[gain]} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["## Against the transistors", "",
              "The thd bench (gain 1, 10 kHz, 1.3 Vpp) at each corner, from "
              f"`signoff sim {CONFIG} thd --corner CORNER --samples 0`, against the model at the same point.", "",
              "| Corner | Transistors | Model | Model less transistors |", "|---|---|---|---|"]
    for name, transistor in checks:
        match = [r for r in rows if r["corner"] == name and r["gain"] == "1" and r["frequency_hz"] == 10e3]
        model_value = match[0]["thd_db"] if match else ""
        if transistor is None or model_value == "":
            lines.append(f"| {name} | {transistor if transistor is not None else 'failed'} | "
                         f"{model_value or 'failed'} | |")
        else:
            lines.append(f"| {name} | {transistor:.2f} dB | {model_value} dB | "
                         f"{model_value - transistor:+.2f} dB |")
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    (ROOT / args.table).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.table} and {args.csv}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
