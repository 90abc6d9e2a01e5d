import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amprail import MeasurementError, read_wrdata
from amprail.thd import main, measure_file, thd
from wrdata import write_wrdata

CASES = Path(__file__).parent / "cases"
F0 = 10e3
AMPLITUDE = 0.65
SECOND = AMPLITUDE * 10 ** (-60 / 20)
THIRD = AMPLITUDE * 10 ** (-66 / 20)
EXPECTED_DB = 10 * np.log10((SECOND ** 2 + THIRD ** 2) / AMPLITUDE ** 2)


def uneven_time(periods, points=3000, seed=7):
    # ngspice-like steps, dense and sparse in turn
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * periods / F0 / time[-1]


def tone(time, amplitude=AMPLITUDE, second=SECOND, third=THIRD):
    w = 2 * np.pi * F0
    return (0.9 + amplitude * np.sin(w * time + 0.4)
            + second * np.sin(2 * w * time + 1.1)
            + third * np.sin(3 * w * time - 0.7))


# known answers

def test_known_thd_on_uneven_grid():
    time = uneven_time(5)
    thd_db, vpp = thd(time, tone(time), F0, periods=2, harmonics=10)
    assert EXPECTED_DB == pytest.approx(-59.03, abs=0.01)
    assert thd_db == pytest.approx(EXPECTED_DB, abs=0.5)
    assert vpp == pytest.approx(2 * AMPLITUDE, rel=0.01)


def test_double_harmonic_moves_six_db():
    time = uneven_time(5)
    single, _ = thd(time, tone(time, third=0), F0)
    double, _ = thd(time, tone(time, second=2 * SECOND, third=0), F0)
    assert single == pytest.approx(-60, abs=0.5)
    assert double - single == pytest.approx(6.02, abs=0.2)


def test_double_amplitude_doubles_vpp():
    time = uneven_time(5)
    _, small = thd(time, tone(time), F0)
    _, large = thd(time, tone(time, amplitude=2 * AMPLITUDE), F0)
    assert large / small == pytest.approx(2, rel=0.01)


def test_highest_harmonic_is_counted():
    time = uneven_time(5)
    only_second, _ = thd(time, tone(time), F0, harmonics=2)
    both, _ = thd(time, tone(time), F0, harmonics=3)
    assert only_second == pytest.approx(-60, abs=0.5)
    assert both == pytest.approx(EXPECTED_DB, abs=0.5)


def test_reference_is_subtracted():
    time = uneven_time(5)
    reference = 0.9 + 0.05 * np.sin(3 * 2 * np.pi * F0 * time)
    signal = tone(time, third=0) - 0.9 + reference
    thd_db, _ = thd(time, signal, F0, reference=reference)
    assert thd_db == pytest.approx(-60, abs=0.5)
    without, _ = thd(time, signal, F0)
    assert without > -40


def test_settling_before_window_is_ignored():
    time = uneven_time(5)
    signal = tone(time)
    settling = time < 3 / F0
    signal[settling] = np.clip(signal[settling], 0.7, 1.1)
    thd_db, _ = thd(time, signal, F0, periods=2)
    assert thd_db == pytest.approx(EXPECTED_DB, abs=0.5)
    whole, _ = thd(time, signal, F0, periods=5)
    assert whole > EXPECTED_DB + 10


def bench_time(seed=11):
    # as the thd bench writes it: 300 us, steps up to 0.5 us, finer at the start
    rng = np.random.default_rng(seed)
    start = np.cumsum([5e-9, 5e-9, 1e-8, 2e-8, 4e-8, 8e-8, 1.6e-7, 3.2e-7])
    steps = np.where(rng.random(1000) < 0.7, 0.5e-6, rng.uniform(0.05e-6, 0.5e-6, 1000))
    time = np.concatenate([[0.0], start, start[-1] + np.cumsum(steps)])
    return np.append(time[time < 300e-6], 300e-6)


def low_harmonic(time, level_db, order=2):
    w = 2 * np.pi * F0
    harmonic = AMPLITUDE * 10 ** (level_db / 20)
    return 0.9 + AMPLITUDE * np.sin(w * time + 0.4) + harmonic * np.sin(order * w * time + 1.1)


def test_pure_sine_floor_on_bench_grid():
    time = bench_time()
    assert np.diff(time).max() <= 0.5e-6 * (1 + 1e-9)
    thd_db, _ = thd(time, tone(time, second=0, third=0), F0, periods=2, harmonics=10)
    assert thd_db < -140


@pytest.mark.parametrize("order", [2, 3, 10])
def test_harmonic_at_110_db_on_bench_grid(order):
    time = bench_time()
    thd_db, vpp = thd(time, low_harmonic(time, -110, order), F0, periods=2, harmonics=10)
    assert thd_db == pytest.approx(-110, abs=0.05)
    assert vpp == pytest.approx(2 * AMPLITUDE, rel=1e-4)
    double, _ = thd(time, low_harmonic(time, -110 + 6.0206, order), F0)
    assert double - thd_db == pytest.approx(6.02, abs=0.05)


def test_repeated_and_crowded_points():
    time = bench_time()
    signal = low_harmonic(time, -110)
    # a repeated point and a near pair with a microvolt of solver error
    crowded = np.insert(time, [301, 421], [time[300], time[420] + 1e-15])
    values = np.insert(signal, [301, 421], [signal[300], signal[420] + 1e-6])
    thd_db, _ = thd(crowded, values, F0)
    assert thd_db == pytest.approx(-110, abs=0.05)


# bad records

def test_dead_output_fails():
    time = uneven_time(5)
    hum = 0.9 + 1e-4 * np.sin(2 * np.pi * F0 * time) + 0.1 * np.sin(2 * np.pi * 2 * F0 * time)
    with pytest.raises(MeasurementError, match="dead"):
        thd(time, hum, F0)


def test_short_record_fails():
    time = uneven_time(1.5)
    with pytest.raises(MeasurementError, match="periods"):
        thd(time, tone(time), F0, periods=2)


def test_time_going_backwards_fails():
    time = uneven_time(5)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasurementError, match="backwards"):
        thd(time, tone(time), F0)


def test_sparse_record_fails():
    time = np.linspace(0, 5 / F0, 30)
    with pytest.raises(MeasurementError, match="too few"):
        thd(time, tone(time), F0)


# files and command line

def test_file_and_command_line(tmp_path, capsys):
    time = uneven_time(5)
    path = tmp_path / "thd.dat"
    write_wrdata(path, ["time", "v(out)", "v(vref)"], [time, tone(time), np.full_like(time, 0.9)])
    thd_db, vpp = measure_file(path, F0, signal="v(out)", reference="v(vref)")
    assert thd_db == pytest.approx(EXPECTED_DB, abs=0.5)

    assert main([str(path), "--f0", "10e3", "--reference", "v(vref)"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["thd_db", "thd_vpp"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(thd_db, abs=0.001)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(vpp, rel=1e-4)


def test_default_file_from_signoff_dir(tmp_path, monkeypatch, capsys):
    time = uneven_time(5)
    write_wrdata(tmp_path / "thd.dat", ["time", "v(out)"], [time, tone(time)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--f0", "10e3"]) == 0
    assert capsys.readouterr().out.startswith("thd_db = ")


def test_no_file_and_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        main(["--f0", "10e3"])
    assert stop.value.code != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    ("missing column", "no column v\\(vref\\)"),
    ("garbled line", "not a number"),
    ("short line", "fields"),
    ("short record", "periods"),
    ("no header", "header"),
    ("scale repeated", "wr_singlescale"),
    ("empty", "empty"),
])
def test_damaged_file_fails(tmp_path, capsys, damage, message):
    time = uneven_time(5)
    path = tmp_path / "thd.dat"
    names = ["time", "v(out)", "v(vref)"]
    columns = [time, tone(time), np.full_like(time, 0.9)]
    if damage == "missing column":
        names, columns = names[:2], columns[:2]
    if damage == "short record":
        keep = time < 1.5 / F0
        columns = [values[keep] for values in columns]
    if damage == "scale repeated":
        names = ["time", "v(out)", "time", "v(vref)"]
        columns = [time, tone(time), time, columns[2]]
    write_wrdata(path, names, columns)

    lines = path.read_text().splitlines()
    if damage == "garbled line":
        lines[200] = lines[200].replace("e-0", "x-0", 1)
    if damage == "short line":
        lines[200] = lines[200].rsplit(" ", 2)[0]
    if damage == "no header":
        lines = lines[1:]
    if damage == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasurementError, match=message):
        measure_file(path, F0, reference="v(vref)")
    with pytest.raises(SystemExit) as stop:
        main([str(path), "--f0", "10e3", "--reference", "v(vref)"])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "none.dat"), "--f0", "10e3"])
    assert stop.value.code != 0
    assert "none.dat" in capsys.readouterr().err


# real ngspice output

def test_ngspice_transient(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "harmonics.sp"
    shutil.copy(CASES / "harmonics.sp", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)

    vectors = read_wrdata(tmp_path / "harmonics.dat")
    assert list(vectors) == ["time", "v(out)", "v(ref)"]
    assert np.ptp(np.diff(vectors["time"])) > 0

    thd_db, vpp = measure_file(tmp_path / "harmonics.dat", F0, reference="v(ref)")
    assert thd_db == pytest.approx(EXPECTED_DB, abs=0.5)
    assert vpp == pytest.approx(AMPLITUDE, rel=0.01)


def test_ngspice_harmonic_at_110_db(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "harmonic110.sp"
    shutil.copy(CASES / "harmonic110.sp", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)

    vectors = read_wrdata(tmp_path / "harmonic110.dat")
    assert np.diff(vectors["time"]).max() <= 0.5e-6 * (1 + 1e-9)
    assert np.ptp(np.diff(vectors["time"])) > 0

    thd_db, vpp = measure_file(tmp_path / "harmonic110.dat", F0, reference="v(ref)")
    assert thd_db == pytest.approx(-110, abs=0.05)
    assert vpp == pytest.approx(AMPLITUDE, rel=1e-4)
