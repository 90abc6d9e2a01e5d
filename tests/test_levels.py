import numpy as np
import pytest

from amprail import MeasurementError
from amprail.levels import cmrr, linear_range, main, read_gm_log, staircase
from wrdata import write_wrdata


def test_cmrr_of_a_known_slope():
    # 100 uV over 1.6 V is 84.08 dB; one steeper segment sets the local figure
    cm = np.linspace(0.1, 1.7, 17)
    offset = 1e-4 * (cm - 0.1) / 1.6
    offset[10:] += 50e-6
    whole, lowest, where = cmrr(cm, offset)
    assert whole == pytest.approx(20 * np.log10(1.6 / 150e-6), abs=1e-6)
    assert lowest == pytest.approx(20 * np.log10(0.1 / (50e-6 + 1e-4 / 16)), abs=1e-6)
    assert where == pytest.approx(1.05)


def test_cmrr_sign_does_not_matter():
    cm = np.linspace(0.1, 1.7, 9)
    assert cmrr(cm, -1e-4 * cm)[0] == pytest.approx(cmrr(cm, 1e-4 * cm)[0])


def test_cmrr_refuses_falling_levels():
    with pytest.raises(MeasurementError):
        cmrr(np.array([0.1, 0.5, 0.3]), np.array([0.0, 1e-5, 2e-5]))


def test_staircase_levels():
    t = np.linspace(0, 50e-6, 5001)
    level = np.floor((t - 10e-6) / 10e-6).clip(0) * 0.1
    cm, = staircase(t, [level], 10e-6, 10e-6, 2e-6)
    assert cm == pytest.approx([0.0, 0.1, 0.2, 0.3], abs=1e-3)


def test_linear_range_of_a_clipped_follower():
    # gain 1 up to 1.70 V, then a slope of 0.9 above it
    x = np.linspace(0.0, 1.8, 3601)
    y = np.where(x < 1.70, x, 1.70 + 0.9 * (x - 1.70))
    low, high = linear_range(x, y, 1.0, 0.9)
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(1.70, abs=0.006)


def test_linear_range_gain_eight():
    x = np.linspace(-0.11, 0.11, 4401)
    y = 8 * np.clip(x, -0.1, 0.1)
    low, high = linear_range(x, y, 8.0, 0.0, width=0.025 / 8)
    assert 8 * low == pytest.approx(-0.8, abs=0.006)
    assert 8 * high == pytest.approx(0.8, abs=0.006)


def test_range_command_reads_each_end(tmp_path, capsys):
    t = np.linspace(0, 80e-6, 8001)
    vref = np.full_like(t, 0.9)
    inp = np.where(t < 40e-6, 0.35 - 0.35 * t / 40e-6, 1.45 + 0.35 * (t - 40e-6) / 40e-6)
    out = np.clip(inp, 0.05, 1.72)
    path = tmp_path / "range.dat"
    write_wrdata(path, ["time", "v(out)", "v(inp)", "v(vref)"], [t, out, inp, vref])
    assert main(["range", str(path), "--vdd", "1.8", "--ramp", "in_low,1,1e-6,39e-6",
                 "--ramp", "in_high,1,41e-6,79e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["in_low_v"]) == pytest.approx(0.05, abs=0.006)
    assert float(printed["in_high_headroom_v"]) == pytest.approx(0.08, abs=0.006)


def test_cmrr_command_needs_the_whole_range(tmp_path):
    t = np.linspace(0, 60e-6, 6001)
    cm = 0.5 + 0.1 * np.floor(t / 10e-6)
    path = tmp_path / "cmrr.dat"
    write_wrdata(path, ["time", "v(out)", "v(inp)"], [t, cm + 1e-5 * cm, cm])
    with pytest.raises(SystemExit) as stop:
        main(["cmrr", str(path), "--start", "0", "--period", "10e-6", "--vdd", "1.8"])
    assert stop.value.code == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cmrr.dat"
    path.write_text(" time v(out) v(inp)\n 0 0.1\n")
    with pytest.raises(SystemExit) as stop:
        main(["cmrr", str(path), "--start", "0", "--period", "10e-6", "--vdd", "1.8"])
    assert stop.value.code == 1


def test_gm_log():
    text = "\n".join(["noise", "atest 0 cm 0.1: gm 0.000101 S", "atest 0 cm 0.15: gm 0.000102 S",
                      "atest 1 cm 0.1: gm 0.0002 S", "atest 0 cm 0.2: gm 9.9e-05 S"])
    cm, gm = read_gm_log(text)
    assert list(cm) == [0.1, 0.15, 0.2]
    assert list(gm) == [101e-6, 102e-6, 99e-6]
    with pytest.raises(MeasurementError):
        read_gm_log(text, atest=1)


def test_gm_log_garbled():
    with pytest.raises(MeasurementError):
        read_gm_log("atest 0 cm 0.1: gm 1e-4 S\natest 0 cm 0.2: gm oops S\natest 0 cm 0.3: gm 1e-4 S")
    with pytest.raises(MeasurementError):
        read_gm_log("atest 0 cm 0.1: gm 1e-4 S")
