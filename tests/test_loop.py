import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amprail import MeasurementError
from amprail.loop import main, measure_file, phase_margin, unity_crossing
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
