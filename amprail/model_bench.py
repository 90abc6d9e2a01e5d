"""Model bench: fit the Verilog-A model at one corner and compare its gain-8 bandwidth with the transistors."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from amprail import MeasurementError, column, read_wrdata
from amprail import model_fit

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "amprailgain.osdi"
DECKS = ROOT / "benches" / "model"
PINS = "VDD VSS INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2"
LEVELS = ("low", "mid", "high")
SWING = 0.65
LOG_FAILURE = re.compile(r"^\s*error|\berror:|timestep too small|simulation\(s\) aborted", re.I)

# parameters that no bench sets, with the reason for their value
DEFAULTS = {
    "cmedge": "edge of the gm fit, 0.1 V inside each rail",
    "cin": "input and INN capacitance, above the gain-8 bandwidth with the tap's resistance",
    "vos": "offset, 0 in the fit",
    "vosstep": "offset step between the N-only and P-only ends, 0 in the fit",
    "vshare": "centre of the N/P share from VDD/2",
    "wshare": "width of the N/P share",
    "isource": "output source current limit, beyond the THD sweeps' 65 uA",
    "isink": "output sink current limit, beyond the THD sweeps' 65 uA",
    "vlogic": "width of the gain-code threshold",
}


class BenchError(RuntimeError):
    pass


# decks

def hierarchy():
    """The hand-written levels above the leaves, without their includes."""
    text = []
    for name in ("amp.spice", "amprailgain.spice"):
        lines = (ROOT / "spice" / name).read_text().splitlines()
        text += [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(text) + "\n"


def run_deck(folder, deck, files):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    if isinstance(deck, Path):
        shutil.copy(deck, folder / "run.sp")
    else:
        (folder / "run.sp").write_text(deck)
    log_path = folder / "run.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines() if LOG_FAILURE.search(line)]
    if result.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise BenchError(f"ngspice in {folder.name} ({first}), see {log_path}")
    return text


def transistor_files(header, netlist):
    return {
        "header.spice": f".include {header}\n",
        "cells.spice": f".include {netlist}\n" + hierarchy(),
        "dut.spice": (f".subckt dut {PINS}\n"
                      f"Xdut {PINS} amprailgain\n"
                      ".ends dut\n"),
    }


def model_files(vdd, temp, model_line):
    return {
        "header.spice": f".param vdd={vdd}\n.temp {temp}\n",
        "cells.spice": "* the model needs no kit cells\n",
        "dut.spice": (".control\n"
                      f"pre_osdi {OSDI}\n"
                      ".endc\n"
                      f"{model_line}\n"
                      f".subckt dut {PINS}\n"
                      f"Ndut {PINS} amprailgain_fit\n"
                      ".ends dut\n"),
    }


def echoed(text, name, count=1):
    match = re.search(rf"^{re.escape(name)} = (.+)$", text, re.M)
    if not match:
        raise BenchError(f"no {name} in the log")
    try:
        values = [float(field) for field in match.group(1).split()]
    except ValueError:
        raise BenchError(f"{name} is not a number: {match.group(1)!r}") from None
    if len(values) != count or not np.all(np.isfinite(values)):
        raise BenchError(f"{name}: {match.group(1)!r}")
    return values if count > 1 else values[0]


# Miller branches and the gain string, from the schematic

def subckt_lines(netlist, name):
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith(f".subckt {name.lower()} "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            return lines
        elif inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise BenchError(f"no .subckt {name} in {netlist}")


def miller_elements(netlist):
    """Capacitors from OUT and the resistors in series with them, as (name, model, params)."""
    capacitors, resistors = [], []
    lines = [line.split() for line in subckt_lines(netlist, "output_stage") if line[:1] in "Xx"]
    for fields in lines:
        model = next((f for f in fields if "cap_mim" in f or "res_high_po" in f), None)
        if model is None:
            continue
        position = fields.index(model)
        nodes = fields[1:position]
        params = " ".join(fields[position + 1:])
        if "cap_mim" in model and "OUT" in nodes and "VSS" not in nodes:
            capacitors.append((fields[0], model, params, [n for n in nodes if n != "OUT"][0]))
        elif "res_high_po" in model:
            resistors.append((fields[0], model, params, nodes[:2]))
    branches = []
    for cap in capacitors:
        match = [r for r in resistors if cap[3] in r[3]]
        if len(match) != 1:
            raise BenchError(f"Miller capacitor {cap[0]} has {len(match)} series resistors")
        branches.append((cap, match[0]))
    if not branches:
        raise BenchError("no Miller capacitor from OUT in output_stage")
    return branches


def passives_deck(branches):
    lines = ["* passives: Miller branches of output_stage and the gain string at gain 8",
             ".include header.spice", ".include cells.spice", "",
             "VDD VDD 0 {vdd}"]
    for index, (cap, res) in enumerate(branches):
        lines += [f"VC{index} CA{index} 0 dc 0 ac 1",
                  f"XC{index} CA{index} 0 {cap[1]} {cap[2]}",
                  f"VR{index} RA{index} RB{index} dc 0 ac 1",
                  f"VB{index} RB{index} 0 {{vdd/2}}",
                  f"XR{index} RA{index} RB{index} 0 {res[1]} {res[2]}"]
    lines += ["", "* string from OUT at VREF + 0.1 V, gain-8 gate on, 1 A into INN",
              "VOUT OUT 0 {vdd/2 + 0.1}", "VREFS VREF 0 {vdd/2}",
              "IINN 0 INN dc 0 ac 1",
              "RG3 VDD GSEL3 100", "RG2 GSEL2 0 100", "RG1 GSEL1 0 100", "RG0 GSEL0 0 100",
              "Xstring OUT VREF INN GSEL3 GSEL2 GSEL1 GSEL0 VDD 0 fb_string", "",
              ".control", "set num_threads=1", "op",
              "let rstring = 0.1/abs(i(vout))", 'echo "rstring = $&rstring"',
              "ac lin 1 100k 100k"]
    for index in range(len(branches)):
        lines += [f"let c{index} = abs(imag(i(vc{index})))/(2*pi*100k)",
                  f"let r{index} = 1/abs(real(i(vr{index})))",
                  f'echo "branch_{index} = $&c{index} $&r{index}"']
    lines += ["let tap = real(v(inn))", 'echo "tap_resistance = $&tap"', ".endc", ".end", ""]
    return "\n".join(lines)


def subunity_deck():
    """RF with its gate and capacitor, the bypass and the VREF gate of subunity."""
    return "\n".join([
        "* subunity: RF path and its capacitor in the second range, bypass and VREF gate",
        ".include header.spice", ".include cells.spice", "",
        "VDD VDD 0 {vdd}", "VREF VREF 0 {vdd/2}", "",
        "* second range at -1/2, OUT 0.1 V above VREF, INN held at VREF",
        "VOUTA OUTA 0 dc {vdd/2 + 0.1} ac 1", "VINNA INNA VREF dc 0",
        "RBA BYPA 0 100", "RFA VDD RFENA 100", "RS3A RS3A 0 100", "RS2A RS2A 0 100",
        "RS1A RS1A 0 100", "RS0A VDD RS0A 100", "VINPA INPA VREF dc 0",
        "Xranged INPA VREF INAA INNA OUTA BYPA RFENA RS3A RS2A RS1A RS0A VDD 0 subunity", "",
        "* first range, INP 50 mV above INA, INA held at VREF",
        "VINPB INPB 0 {vdd/2 + 0.05}", "VINAB INAB VREF dc 0",
        "RBB VDD BYPB 100", "RFB RFENB 0 100", "RS3B RS3B 0 100", "RS2B RS2B 0 100",
        "RS1B RS1B 0 100", "RS0B RS0B 0 100",
        "Xbypass INPB VREF INAB INNB OUTB BYPB RFENB RS3B RS2B RS1B RS0B VDD 0 subunity",
        "VOUTB OUTB VREF dc 0", "VINNB INNB INPB dc 0", "",
        "* second range again, INA 10 mV above VREF through its gate",
        "VINAC INAC 0 {vdd/2 + 0.01}",
        "RBC BYPC 0 100", "RFC VDD RFENC 100", "RS3C RS3C 0 100", "RS2C RS2C 0 100",
        "RS1C RS1C 0 100", "RS0C VDD RS0C 100", "VINPC INPC VREF dc 0", "VOUTC OUTC VREF dc 0",
        "VINNC INNC VREF dc 0",
        "Xgate INPC VREF INAC INNC OUTC BYPC RFENC RS3C RS2C RS1C RS0C VDD 0 subunity", "",
        ".control", "set num_threads=1", "op",
        "let rf = 0.1/abs(i(vinna))", 'echo "rf_path = $&rf"',
        "let bypass = 0.05/abs(i(vinab))", 'echo "bypass_resistance = $&bypass"',
        "let gate = 0.01/abs(i(vinac))", 'echo "vref_gate_resistance = $&gate"',
        "ac lin 1 100k 100k",
        "let cf = abs(imag(i(vinna)))/(2*pi*100k)", 'echo "rf_capacitance = $&cf"',
        ".endc", ".end", ""])


# fit

def read_gm(text):
    rows = re.findall(r"^level (\d+): cm (\S+) gm (\S+) error (\S+)$", text, re.M)
    expected = int(echoed(text, "levels"))
    if len(rows) != expected or expected < 5:
        raise BenchError(f"gm_cm printed {len(rows)} of {expected} levels")
    table = np.array([[float(v) for v in row[1:]] for row in rows])
    if not np.all(np.isfinite(table)):
        raise BenchError("gm_cm: nan in the levels")
    return table[:, 0], table[:, 1], table[:, 2]


def response(path, numerator, denominator):
    vectors = read_wrdata(path)
    frequency = np.real(next(iter(vectors.values())))
    return frequency, column(vectors, numerator, path) / column(vectors, denominator, path)


def fit(folder, header, netlist, vdd, temp):
    """Every parameter of the model as {name: (value, unit, source)}, and the transistors' figures."""
    files = transistor_files(header, netlist)
    parameters = {}
    figures = {}

    # gm over common mode, extracted core
    text = run_deck(folder / "gm_cm", DECKS / "gm_cm.sp", files)
    cm, gm, _ = read_gm(text)
    gm0, shape, residual = model_fit.fit_gm(cm, gm, vdd)
    parameters["gm0"] = (gm0, "S", "extracted core, gm_cm at VDD/2")
    for index, value in enumerate(shape, start=1):
        parameters[f"gmc{index}"] = (value, "", "extracted core, gm_cm polynomial fit")
    parameters["itail"] = (gm0 * 2 * 1.4 * 8.617e-5 * (temp + 273.15), "A",
                           "model, gm0 times 2 n kT/q with n = 1.4")

    # Miller branches and string, schematic
    branches = miller_elements(netlist)
    text = run_deck(folder / "passives", passives_deck(branches), files)
    capacitance, conductance = 0.0, 0.0
    for index in range(len(branches)):
        c, r = echoed(text, f"branch_{index}", 2)
        capacitance += c
        conductance += 1 / r
    rstring = echoed(text, "rstring")
    parameters["cc"] = (capacitance, "F", f"schematic, {len(branches)} Miller capacitors of output_stage")
    parameters["rz"] = (1 / conductance, "Ohm", "schematic, nulling resistors of output_stage in parallel")
    parameters["rstring"] = (rstring, "Ohm", "schematic, fb_string from OUT to VREF")
    rgate = echoed(text, "tap_resistance") - rstring * (1 / 8) * (7 / 8)
    parameters["rgate"] = (max(rgate, 0.0), "Ohm", "schematic, fb_string gain-8 gate at VREF")

    # range below unity, schematic
    text = run_deck(folder / "subunity", subunity_deck(), files)
    parameters["rf"] = (echoed(text, "rf_path"), "Ohm", "schematic, subunity RF with its gate at -1/2")
    parameters["cf"] = (echoed(text, "rf_capacitance"), "F",
                        "schematic, subunity capacitance from OUT to INN at -1/2, at 100 kHz")
    parameters["rbypass"] = (echoed(text, "bypass_resistance"), "Ohm",
                             "schematic, subunity bypass from INP to INA at VREF")
    parameters["rvref"] = (echoed(text, "vref_gate_resistance"), "Ohm",
                           "schematic, subunity gate from INA to VREF")

    # output stage and first stage, amp with the extracted core at VREF
    text = run_deck(folder / "openloop", DECKS / "openloop.sp", files)
    gm_p, gm_n = echoed(text, "output_gm", 2)
    gds_p, gds_n = echoed(text, "output_gds", 2)
    id_p, id_n = echoed(text, "output_id", 2)
    parameters["gm2"] = (abs(gm_p) + abs(gm_n), "S", "schematic, output_stage at the openloop operating point")
    parameters["ro"] = (1 / (abs(gds_p) + abs(gds_n)), "Ohm", "schematic, output_stage at the openloop operating point")
    parameters["iq"] = (min(abs(id_p), abs(id_n)), "A", "schematic, output_stage at the openloop operating point")
    c1 = sum(abs(value) for value in echoed(text, "output_cgg", 2))
    parameters["c1"] = (c1, "F", "schematic, gate capacitance of the output pair at the openloop operating point")
    frequency, gain = response(folder / "openloop" / "openloop.dat", "v(out)", "error")
    r1, tau1, unity = model_fit.fit_first_stage(
        frequency, gain, gm0, c1, capacitance, 1 / conductance, parameters["gm2"][0], parameters["ro"][0])
    parameters["r1"] = (r1, "Ohm", "extracted core, openloop DC gain")
    parameters["tau1"] = (tau1, "s", "extracted core, openloop response below its unity-gain frequency")
    stage = (gm0, r1, parameters["gm2"][0], parameters["ro"][0], parameters["iq"][0])
    out_low, out_high = vdd / 2 - SWING, vdd / 2 + SWING
    gain_low = echoed(text, "gain_low")
    gain_high = echoed(text, "gain_high")
    parameters["vsatn"] = (model_fit.fit_headroom(out_low, gain_low, vdd, *stage, side="n"), "V",
                           "extracted core, openloop DC gain at the lower full-scale peak")
    parameters["vsatp"] = (model_fit.fit_headroom(out_high, gain_high, vdd, *stage, side="p"), "V",
                           "extracted core, openloop DC gain at the upper full-scale peak")
    figures["openloop_gain_low_db"] = 20 * np.log10(gain_low)
    figures["openloop_gain_high_db"] = 20 * np.log10(gain_high)

    # closed loop and noise of the whole amplifier
    text = run_deck(folder / "transistor", DECKS / "closed_loop.sp", files)
    figures["ugf_openloop_khz"] = unity / 1e3
    for level in LEVELS:
        figures[f"out_{level}_transistor_v"] = echoed(text, f"out_{level}")
        f, h = response(folder / "transistor" / f"closed_{level}.dat", "gain", "v(ins)")
        figures[f"bw_{level}_transistor_khz"] = model_fit.bandwidth_3db(f, h) / 1e3
    noise = read_wrdata(folder / "transistor" / "noise.dat")
    white, flicker = model_fit.fit_noise(np.real(next(iter(noise.values()))),
                                         np.real(column(noise, "en")))
    parameters["enwhite"] = (white, "V/rtHz", "extracted core, closed_loop .noise at gain 8")
    parameters["enflicker"] = (flicker, "V/rtHz", "extracted core, closed_loop .noise at gain 8, at 1 Hz")
    figures["gm_fit_residual_pct"] = 100 * residual
    return parameters, figures


def model_line(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, (value, _, _) in parameters.items())
    return f".model amprailgain_fit amprailgain {values}"


def run_model(folder, vdd, temp, line):
    text = run_deck(folder / "model", DECKS / "closed_loop.sp", model_files(vdd, temp, line))
    figures = {}
    for level in LEVELS:
        figures[f"out_{level}_model_v"] = echoed(text, f"out_{level}")
        f, h = response(folder / "model" / f"closed_{level}.dat", "gain", "v(ins)")
        figures[f"bw_{level}_model_khz"] = model_fit.bandwidth_3db(f, h) / 1e3
    return figures


def compare(figures):
    errors = {}
    for level in LEVELS:
        model = figures[f"bw_{level}_model_khz"]
        transistor = figures[f"bw_{level}_transistor_khz"]
        errors[level] = 100 * abs(model - transistor) / transistor
    worst = max(errors, key=errors.get)
    return {
        "bw_err_pct": errors[worst],
        "bw_model_khz": min(figures[f"bw_{level}_model_khz"] for level in LEVELS),
        "bw_transistor_khz": min(figures[f"bw_{level}_transistor_khz"] for level in LEVELS),
    }, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amprail.model_bench", description=__doc__)
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"FAIL model bench: corner not given ({error})")
        return 1
    if not OSDI.is_file():
        print(f"FAIL model bench: no {OSDI.relative_to(ROOT)}, run make model first")
        return 1

    try:
        parameters, figures = fit(folder, header, netlist, vdd, temp)
        for name, reason in DEFAULTS.items():
            parameters.setdefault(name, (None, "", f"model default, {reason}"))
        fitted = {name: entry for name, entry in parameters.items() if entry[0] is not None}
        line = model_line(fitted)
        (folder / "amprailgain_fit.model").write_text(
            f"* written by amprail/model_bench.py at {os.environ.get('SIGNOFF_CORNER', '?')}\n{line}\n")
        figures.update(run_model(folder, vdd, temp, line))
        summary, worst = compare(figures)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"FAIL model bench: {error}")
        return 1

    for name, (value, unit, source) in parameters.items():
        shown = "see model/amprailgain.va" if value is None else f"{value:.4g} {unit}".strip()
        print(f"parameter {name}: {shown}, from the {source}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"worst level: {worst}")
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
