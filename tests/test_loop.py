import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amprail import MeasurementError, read_wrdata
from amprail.loop import (dc_gain, double_loop_gain, main, measure_file, measure_pair,
                          middlebrook, phase_margin, unity_crossing)
from wrdata import write_wrdata

CASES = Path(__file__).parent / "cases"
SWEEP = np.logspace(0, 9, 9 * 20 + 1)


def two_pole(f, gain, first, second):
    s = 1j * f
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain, first, second):
    # |T| = 1 is a quadratic in f squared
    a, b = first ** 2, second ** 2
    linear = 1 / a + 1 / b
    squared = (-linear + np.sqrt(linear ** 2 - 4 * (1 - gain ** 2) / (a * b))) * a * b / 2
    crossing = np.sqrt(squared)
    margin = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    return crossing, margin


def write_loop(path, T, f=SWEEP):
    write_wrdata(path, ["frequency", "loopgain", "loopgain"], [f, T.real, T.imag])


GATE_SWEEP = np.logspace(1, 8, 7 * 20 + 1)


def gate_loop(f, gm=1e-6, r1=4e6, c1=0.8e-12, rg=200e3, cg=0.2e-12):
    """T, Tv and Ti of tests/cases/gmc_loop.sp, worked out by hand.

    The integrator's current into int is -gm v(gate), which is -G v(intg)
    with G = gm/(1 + s rg cg). With Zs = r1 || c1 behind the break and
    Zl = rg + 1/(s cg) ahead of it, a series voltage source reads
    Tv = G Zs + Zs/Zl, a shunt current source reads Ti = G Zl + Zl/Zs, and
    the return ratio of the integrator is G (Zs || Zl).
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    behind = r1 / (1 + s * r1 * c1)
    ahead = rg + 1 / (s * cg)
    transconductance = gm / (1 + s * rg * cg)
    T = transconductance * behind * ahead / (behind + ahead)
    Tv = transconductance * behind + behind / ahead
    Ti = transconductance * ahead + ahead / behind
    return T, Tv, Ti


def exact_crossing(T_of_f, low, high):
    # bisection on the closed form, independent of the sweep's interpolation
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(T_of_f(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def gate_answer(**values):
    crossing = exact_crossing(lambda f: gate_loop(f, **values)[0], 1e3, 1e8)
    margin = 180 + np.degrees(np.angle(gate_loop(crossing, **values)[0]))
    return crossing, margin


def write_injections(folder, stem, f=GATE_SWEEP, **values):
    # The ngspice layout: vfwd from j to intg carries the voltage injection,
    # and 1 A into j splits into i(vret) from int and i(vfwd) on to intg.
    _, Tv, Ti = gate_loop(f, **values)
    forward = np.full(f.shape, -1.0 + 0j)
    returned = -Tv * forward
    voltage = folder / f"{stem}_v.dat"
    write_wrdata(voltage, ["frequency", "v(int)", "v(int)", "v(intg)", "v(intg)"],
                 [f, returned.real, returned.imag, forward.real, forward.imag])
    forward_current = 1 / (1 + Ti)
    returned_current = -Ti * forward_current
    current = folder / f"{stem}_i.dat"
    write_wrdata(current, ["frequency", "i(vret)", "i(vret)", "i(vfwd)", "i(vfwd)"],
                 [f, returned_current.real, returned_current.imag,
                  forward_current.real, forward_current.imag])
    return voltage, current


DOUBLE = ["--returned", "v(int)", "--injected", "v(intg)",
          "--current-returned", "i(vret)", "--current-injected", "i(vfwd)"]


# known answers

def test_single_pole():
    gain, pole = 1000, 100.0
    T = gain / (1 + 1j * SWEEP / pole)
    crossing = pole * np.sqrt(gain ** 2 - 1)
    assert unity_crossing(SWEEP, T) == pytest.approx(crossing, rel=0.01)
    assert phase_margin(SWEEP, T) == pytest.approx(
        180 - np.degrees(np.arctan(crossing / pole)), abs=0.5)


@pytest.mark.parametrize("second", [3e5, 8e5, 3e6])
def test_two_pole(second):
    T = two_pole(SWEEP, 1e4, 100.0, second)
    crossing, margin = two_pole_answer(1e4, 100.0, second)
    assert unity_crossing(SWEEP, T) == pytest.approx(crossing, rel=0.01)
    assert phase_margin(SWEEP, T) == pytest.approx(margin, abs=0.5)


def test_two_pole_answers_are_distinct():
    margins = [two_pole_answer(1e4, 100.0, second)[1] for second in (3e5, 8e5, 3e6)]
    assert margins[0] < 35 and 45 < margins[1] < 60 and margins[2] > 70


def test_double_gain_doubles_crossing():
    low = unity_crossing(SWEEP, 1000 / (1 + 1j * SWEEP / 100))
    high = unity_crossing(SWEEP, 2000 / (1 + 1j * SWEEP / 100))
    assert high / low == pytest.approx(2, rel=0.01)


def test_integrator_loop():
    T = 1e6 / (1j * SWEEP) / (1 + 1j * SWEEP / 2e6)
    crossing = np.sqrt((np.sqrt(2) - 1) * 2e12)
    assert unity_crossing(SWEEP, T) == pytest.approx(crossing, rel=0.01)
    assert phase_margin(SWEEP, T) == pytest.approx(
        90 - np.degrees(np.arctan(crossing / 2e6)), abs=0.5)


def test_log_log_interpolation_and_first_crossing():
    f = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    magnitude = np.array([10.0, 2.0, 0.5, 3.0, 0.2])
    phase = np.radians([-10.0, -60.0, -120.0, -150.0, -170.0])
    T = magnitude * np.exp(1j * phase)
    assert unity_crossing(f, T) == pytest.approx(np.sqrt(10 * 100), rel=1e-9)
    assert phase_margin(f, T) == pytest.approx(90.0, abs=1e-9)


def test_sign_flipped_loop_fails():
    T = two_pole(SWEEP, 1e4, 100.0, 8e5)
    with pytest.raises(MeasurementError, match="negative-feedback"):
        phase_margin(SWEEP, -T)


def test_conjugate_loop_differs():
    T = two_pole(SWEEP, 1e4, 100.0, 8e5)
    assert abs(phase_margin(SWEEP, np.conj(T)) - phase_margin(SWEEP, T)) > 10


@pytest.mark.parametrize("T, message", [
    (two_pole(SWEEP, 0.5, 100.0, 8e5), "starts below 1"),
    (two_pole(SWEEP, 1e4, 1e8, 1e9) * 1e3, "never falls below 1"),
])
def test_no_crossing_fails(T, message):
    with pytest.raises(MeasurementError, match=message):
        unity_crossing(SWEEP, T)
    with pytest.raises(MeasurementError, match=message):
        phase_margin(SWEEP, T)


def test_bad_sweeps_fail():
    T = two_pole(SWEEP, 1e4, 100.0, 8e5)
    with pytest.raises(MeasurementError, match="rising"):
        unity_crossing(SWEEP[::-1], T[::-1])
    with pytest.raises(MeasurementError, match="equal"):
        unity_crossing(SWEEP[:-1], T)
    broken = T.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        phase_margin(SWEEP, broken)


def test_middlebrook_by_hand():
    assert middlebrook(3.0, 5.0) == pytest.approx((15 - 1) / (3 + 5 + 2), rel=1e-12)
    assert middlebrook(5.0, 3.0) == pytest.approx(1.4, rel=1e-12)
    assert middlebrook(-0.5, 2.0) == pytest.approx(-2.0 / 3.5, rel=1e-12)


def test_middlebrook_recovers_return_ratio():
    T, Tv, Ti = gate_loop(GATE_SWEEP)
    assert np.max(np.abs(middlebrook(Tv, Ti) / T - 1)) < 1e-9
    assert np.max(np.abs(middlebrook(Ti, Tv) / T - 1)) < 1e-9


def test_middlebrook_catches_scale_and_sign():
    T, Tv, Ti = gate_loop(GATE_SWEEP)
    for wrong in (middlebrook(2 * Tv, Ti), middlebrook(Tv, 2 * Ti), middlebrook(Tv, -Ti),
                  middlebrook(-Tv, Ti), middlebrook(-Tv, -Ti)):
        assert np.max(np.abs(wrong / T - 1)) > 0.1


def test_middlebrook_without_load_is_voltage_ratio():
    # a forward side of infinite impedance takes no current, so Ti is infinite
    T = two_pole(SWEEP, 1e4, 100.0, 8e5)
    assert np.max(np.abs(middlebrook(T, np.full(T.shape, 1e18)) / T - 1)) < 1e-9


def test_middlebrook_refuses_mismatch():
    with pytest.raises(MeasurementError, match="lengths"):
        middlebrook(np.ones(4), np.ones(5))
    with pytest.raises(MeasurementError, match="zero"):
        middlebrook(np.array([-1.0, 1.0]), np.array([-1.0, 1.0]))


def test_voltage_injection_alone_reads_high():
    _, Tv, Ti = gate_loop(GATE_SWEEP)
    crossing, margin = gate_answer()
    assert crossing == pytest.approx(153.7e3, rel=1e-3)
    assert margin == pytest.approx(102.7, abs=0.1)

    assert unity_crossing(GATE_SWEEP, Tv) > 1.2 * crossing
    combined = middlebrook(Tv, Ti)
    assert unity_crossing(GATE_SWEEP, combined) == pytest.approx(crossing, rel=2e-3)
    assert phase_margin(GATE_SWEEP, combined) == pytest.approx(margin, abs=0.1)
    assert dc_gain(GATE_SWEEP, combined) == pytest.approx(4.0, rel=1e-6)


def test_dc_gain_of_two_pole():
    assert dc_gain(SWEEP, two_pole(SWEEP, 1e4, 100.0, 8e5)) == pytest.approx(1e4, rel=1e-3)
    assert dc_gain(SWEEP, 2 * two_pole(SWEEP, 1e4, 100.0, 8e5)) == pytest.approx(2e4, rel=1e-3)


def test_dc_gain_refuses_sloping_start():
    with pytest.raises(MeasurementError, match="not flat"):
        dc_gain(SWEEP, 1e6 / (1j * SWEEP))
    with pytest.raises(MeasurementError, match="not flat"):
        dc_gain(SWEEP[40:], two_pole(SWEEP[40:], 1e4, 100.0, 8e5))


# files and command line

def test_file_forms_agree(tmp_path):
    T = two_pole(SWEEP, 1e4, 100.0, 8e5)
    injected = np.full(SWEEP.shape, 1.0 + 0j)
    returned = -T * injected
    path = tmp_path / "loop.dat"
    write_wrdata(path, ["frequency", "loopgain", "loopgain", "v(ret)", "v(ret)", "v(inj)", "v(inj)"],
                 [SWEEP, T.real, T.imag, returned.real, returned.imag,
                  injected.real, injected.imag])
    _, margin = two_pole_answer(1e4, 100.0, 8e5)
    by_gain = measure_file(path, gain="loopgain")
    by_ratio = measure_file(path, returned="v(ret)", injected="v(inj)")
    assert by_gain[0] == pytest.approx(margin, abs=0.5)
    assert by_ratio == pytest.approx(by_gain)


@pytest.mark.parametrize("order", [(3e5, 3e6), (3e6, 3e5)])
def test_command_line_prints_lowest(tmp_path, capsys, order):
    paths = []
    for index, second in enumerate(order):
        path = tmp_path / f"cm{index}.dat"
        write_loop(path, two_pole(SWEEP, 1e4, 100.0, second))
        paths.append(str(path))
    assert main(paths + ["--gain", "loopgain", "--pm-name", "pm_min_deg",
                         "--ugf-name", "ugf_min_khz"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pm_min_deg", "ugf_min_khz"]
    low_crossing, low_margin = two_pole_answer(1e4, 100.0, 3e5)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(low_margin, abs=0.5)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(low_crossing / 1e3, rel=0.01)


@pytest.mark.parametrize("arguments, message", [
    (["--gain", "v(out)"], "no column v\\(out\\)"),
    (["--gain", "loopgain", "--ugf-name", "ugf"], "_hz"),
    (["--returned", "loopgain"], "both returned and injected"),
    ([], "both returned and injected"),
])
def test_command_line_refuses(tmp_path, capsys, arguments, message):
    path = tmp_path / "loop.dat"
    write_loop(path, two_pole(SWEEP, 1e4, 100.0, 8e5))
    with pytest.raises(SystemExit) as stop:
        main([str(path)] + arguments)
    assert stop.value.code != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_real_or_transient_file_fails(tmp_path):
    path = tmp_path / "tran.dat"
    write_wrdata(path, ["time", "v(out)"], [SWEEP, np.ones(SWEEP.shape)])
    with pytest.raises(MeasurementError, match="not frequency"):
        measure_file(path, gain="v(out)")
    path = tmp_path / "real.dat"
    write_wrdata(path, ["frequency", "v(out)"], [SWEEP, np.ones(SWEEP.shape)])
    with pytest.raises(MeasurementError, match="real"):
        measure_file(path, gain="v(out)")


def test_double_injection_files(tmp_path):
    voltage, current = write_injections(tmp_path, "cm0")
    crossing, margin = gate_answer()
    measured = measure_pair(voltage, current, "v(int)", "v(intg)", "i(vret)", "i(vfwd)")
    assert measured[0] == pytest.approx(margin, abs=0.1)
    assert measured[1] == pytest.approx(crossing, rel=2e-3)
    assert measured[2] == pytest.approx(4.0, rel=1e-6)


def gate_figures(tmp_path, stem, **values):
    voltage, current = write_injections(tmp_path, stem, **values)
    return (voltage, current), measure_pair(voltage, current, "v(int)", "v(intg)",
                                            "i(vret)", "i(vfwd)")


@pytest.mark.parametrize("reverse", [False, True])
def test_double_injection_prints_lowest(tmp_path, capsys, reverse):
    # the first loop has the lower margin and crossing, the second the lower DC gain
    first, first_figures = gate_figures(tmp_path, "cm0")
    second, second_figures = gate_figures(tmp_path, "cm1", gm=2e-6, r1=1.5e6)
    assert first_figures[0] < second_figures[0] - 1
    assert first_figures[1] < 0.7 * second_figures[1]
    assert second_figures[2] < 0.8 * first_figures[2]

    pairs = [second, first] if reverse else [first, second]
    voltages = [str(pair[0]) for pair in pairs]
    currents = [str(pair[1]) for pair in pairs]
    assert main(voltages + ["--current-files"] + currents + DOUBLE
                + ["--points", "2", "--pm-name", "pm_min_deg", "--ugf-name", "ugf_min_khz",
                   "--dc-name", "dc_gain_min_db"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pm_min_deg", "ugf_min_khz",
                                                        "dc_gain_min_db"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == pytest.approx(first_figures[0], abs=0.001)
    assert values[1] == pytest.approx(first_figures[1] / 1e3, rel=1e-5)
    assert values[2] == pytest.approx(20 * np.log10(second_figures[2]), abs=0.001)
    assert values[2] == pytest.approx(20 * np.log10(3.0), abs=0.01)


def test_single_injection_prints_dc_gain(tmp_path, capsys):
    path = tmp_path / "loop.dat"
    write_loop(path, two_pole(SWEEP, 1e4, 100.0, 8e5))
    assert main([str(path), "--gain", "loopgain", "--dc-name", "dc_db"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "dc_db = 80.000"


@pytest.mark.parametrize("damage, message", [
    ("missing voltage file", "none_v.dat"),
    ("missing current file", "none_i.dat"),
    ("one current file short", "2 voltage injections against 1 current"),
    ("current columns absent", "no column i\\(vfwd\\)"),
    ("garbled current file", "not a number"),
    ("other sweep", "not the same sweep"),
    ("gain given", "not gain"),
    ("current vector missing", "current-injected"),
    ("current vectors alone", "need current-files"),
    ("dc name", "_db"),
    ("point count", "2 files where the bench writes 3"),
])
def test_double_injection_refuses(tmp_path, capsys, damage, message):
    voltages, currents = [], []
    for index in range(2):
        voltage, current = write_injections(tmp_path, f"cm{index}")
        voltages.append(str(voltage))
        currents.append(str(current))
    options = list(DOUBLE)
    names = ["--dc-name", "dc_gain_min_db"]
    if damage == "missing voltage file":
        voltages[0] = str(tmp_path / "none_v.dat")
    if damage == "missing current file":
        currents[1] = str(tmp_path / "none_i.dat")
    if damage == "one current file short":
        currents = currents[:1]
    if damage == "current columns absent":
        currents[1] = voltages[1]
    if damage == "garbled current file":
        lines = Path(currents[1]).read_text().splitlines()
        lines[30] = lines[30].replace("e-0", "e-?", 1)
        Path(currents[1]).write_text("\n".join(lines) + "\n")
    if damage == "other sweep":
        currents[1] = str(write_injections(tmp_path, "other", f=GATE_SWEEP * 1.01)[1])
    if damage == "gain given":
        options += ["--gain", "v(int)"]
    if damage == "current vector missing":
        options = options[:-2]
    arguments = voltages + ["--current-files"] + currents + options + names
    if damage == "current vectors alone":
        arguments = voltages + options + names
    if damage == "dc name":
        arguments = arguments[:-1] + ["dc_gain_min"]
    if damage == "point count":
        arguments += ["--points", "3"]

    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write_loop(path, two_pole(SWEEP, 1e4, 100.0, 8e5))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e+0", "?+0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        measure_file(path, gain="loopgain")


# real ngspice output

def test_ngspice_ac(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "twopole_loop.sp"
    shutil.copy(CASES / "twopole_loop.sp", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)

    crossing, margin = two_pole_answer(1000, 1e3, 1e6)
    path = tmp_path / "twopole_loop.dat"
    for form in ({"gain": "loopgain"}, {"returned": "v(ret)", "injected": "v(inj)"}):
        measured_margin, measured_crossing = measure_file(path, **form)
        assert measured_margin == pytest.approx(margin, abs=0.5)
        assert measured_crossing == pytest.approx(crossing, rel=0.01)


def test_ngspice_double_injection(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "gmc_loop.sp"
    shutil.copy(CASES / "gmc_loop.sp", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)

    voltage, current = tmp_path / "gmc_loop_v.dat", tmp_path / "gmc_loop_i.dat"
    f, T = double_loop_gain(read_wrdata(voltage), read_wrdata(current),
                            "v(int)", "v(intg)", "i(vret)", "i(vfwd)")
    assert f[0] == pytest.approx(10) and f[-1] == pytest.approx(1e8)
    assert np.max(np.abs(T / gate_loop(f)[0] - 1)) < 1e-5

    crossing, margin = gate_answer()
    measured = measure_pair(voltage, current, "v(int)", "v(intg)", "i(vret)", "i(vfwd)")
    assert measured[0] == pytest.approx(margin, abs=0.1)
    assert measured[1] == pytest.approx(crossing, rel=2e-3)
    assert measured[2] == pytest.approx(4.0, rel=1e-5)

    voltage_only = measure_file(voltage, returned="v(int)", injected="v(intg)")
    assert voltage_only[1] > 1.2 * crossing
