import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amprail import MeasurementError
from amprail.response import bandwidth, integrated, main, rejection_db
from amprail.transient import main as transient_main
from wrdata import write_wrdata

CASES = Path(__file__).parent / "cases"
SWEEP = np.logspace(1, 8, 7 * 20 + 1)


def second_order(f, gain, corner, zeta):
    s = 1j * f / corner
    return gain / (1 + 2 * zeta * s + s ** 2)


def test_single_pole_bandwidth():
    low, corner, peaking = bandwidth(SWEEP, 8 / (1 + 1j * SWEEP / 125e3))
    assert low == pytest.approx(8, rel=1e-6)
    assert corner == pytest.approx(125e3, rel=2e-3)
    assert peaking == pytest.approx(0, abs=1e-9)


def test_peaking_of_second_order():
    # peak 1/(2 zeta sqrt(1 - zeta^2)) for zeta below 1/sqrt(2)
    zeta = 0.3
    _, corner, peaking = bandwidth(SWEEP, second_order(SWEEP, 1, 1e6, zeta))
    assert peaking == pytest.approx(-20 * np.log10(2 * zeta * np.sqrt(1 - zeta ** 2)), abs=0.05)
    bandwidth_ratio = np.sqrt(1 - 2 * zeta ** 2 + np.sqrt((1 - 2 * zeta ** 2) ** 2 + 1))
    assert corner == pytest.approx(1e6 * bandwidth_ratio, rel=5e-3)


def test_bandwidth_needs_a_flat_start():
    with pytest.raises(MeasurementError):
        bandwidth(SWEEP, 1 / (1 + 1j * SWEEP / 5))


def test_bandwidth_needs_a_corner():
    with pytest.raises(MeasurementError):
        bandwidth(SWEEP, np.ones_like(SWEEP) * 2)


def test_rejection_is_signal_over_supply():
    assert rejection_db([8.0], [8e-4])[0] == pytest.approx(80)
    assert rejection_db([8e-4], [8.0])[0] == pytest.approx(-80)


def test_integrated_white_density():
    assert integrated(SWEEP, np.full_like(SWEEP, 10e-9), 10, 10e3) == pytest.approx(
        10e-9 * np.sqrt(9990), rel=1e-6)


def write_case(folder, name, f, H):
    out = H * 0.1
    write_wrdata(folder / name, ["frequency", "v(out)", "v(out)", "v(inp)", "v(inp)",
                                 "v(vref)", "v(vref)"],
                 [f, out.real, out.imag, np.full_like(f, 0.1), np.zeros_like(f),
                  np.zeros_like(f), np.zeros_like(f)])


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_command_reports_the_narrowest(tmp_path, capsys, order):
    corners = {"wide": 2e6, "narrow": 3e5}
    for name in order:
        write_case(tmp_path, f"{name}.dat", SWEEP, second_order(SWEEP, 1, corners[name], 0.7))
    assert main(["closedloop"] + [f"{name}={tmp_path / (name + '.dat')}" for name in order]) == 0
    out = capsys.readouterr().out
    assert "narrowest bandwidth at narrow" in out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["f3db_narrow_khz"]) < float(printed["f3db_wide_khz"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" frequency v(out) v(out)\n 10 1 nan-ish\n")
    with pytest.raises(SystemExit) as stop:
        main(["closedloop", f"a={path}"])
    assert stop.value.code == 1


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["noise", str(tmp_path / "none.raw"), str(tmp_path / "none.dat")])
    assert stop.value.code == 1


# real ngspice output

@pytest.fixture(scope="module")
def ideal_case(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ideal")
    shutil.copy(CASES / "ideal_gain8.sp", folder)
    result = subprocess.run(["ngspice", "-b", "ideal_gain8.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    assert "Error" not in result.stdout + result.stderr
    return folder


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_ngspice_closed_loop(ideal_case, capsys):
    # f3dB = fp (1 + A0 beta) = 10 Hz x 12501
    assert main(["closedloop", f"g8={ideal_case / 'closedloop_g8.dat'}"]) == 0
    figures = printed(capsys)
    assert figures["gain_g8"] == pytest.approx(8 / (1 + 8e-5), rel=1e-4)
    assert figures["f3db_g8_khz"] == pytest.approx(125.01, rel=2e-3)


def test_ngspice_supply_rejection(ideal_case, capsys):
    # input-referred, the rejection is A/0.1: 80 dB at 1 kHz, 60 dB at 10 kHz
    assert main(["psrr", f"g8={ideal_case / 'closedloop_g8.dat'},"
                 f"{ideal_case / 'supply_g8.dat'}"]) == 0
    figures = printed(capsys)
    assert figures["psrr_g8_1k_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["psrr_g8_10k_db"] == pytest.approx(60.0, abs=0.01)


def test_ngspice_noise_density(ideal_case, capsys):
    # 10 kOhm at 27 C: sqrt(4 k T R) = 12.87 nV/rtHz at every frequency
    assert main(["noise", str(ideal_case / "noise_density.raw"),
                 str(ideal_case / "noise_gain.dat")]) == 0
    figures = printed(capsys)
    expected = 1e9 * np.sqrt(4 * 1.380649e-23 * 300.15 * 10e3)
    assert figures["en_10k_nv"] == pytest.approx(expected, rel=2e-3)
    assert figures["en_rms_10_10k_uv"] == pytest.approx(expected * np.sqrt(9990) / 1e3, rel=2e-3)


def test_ngspice_settling(ideal_case, capsys):
    # one pole at 125 kHz reaches 0.1 % after ln(1000) time constants
    assert transient_main([str(ideal_case / "step.dat"), "--edge", "g8_rise=10e-6,40e-6",
                           "--tolerance-pct", "0.1"]) == 0
    figures = printed(capsys)
    assert figures["settle_g8_rise_us"] == pytest.approx(
        1e6 * np.log(1000) / (2 * np.pi * 125.01e3), rel=2e-3)
    assert figures["overshoot_g8_rise_pct"] == pytest.approx(0, abs=1e-3)
