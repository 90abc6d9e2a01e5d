import numpy as np
import pytest

from amprail import MeasurementError
from amprail.noise import contributors, main, read_ascii_raw

NMOS = "m.xdut.xamp.xcore.xinput.xmn1.msky130_fd_pr__nfet_01v8_lvt"
PMOS = "m.xdut.xamp.xcore.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt"


def raw_text(variables, points):
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(variables)}", f"No. Points: {len(points)}",
             "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(variables)]
    lines.append("Values:")
    for index, row in enumerate(points):
        lines.append(f" {index}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def spot(tmp_path, nmos=80e-9, pmos=40e-9, resistor=(30e-9, 40e-9), gain=8.0):
    # output densities; the input density follows from the gain
    output = np.sqrt(nmos**2 + pmos**2 + resistor[0]**2 + resistor[1]**2)
    variables = ["frequency", "inoise_spectrum",
                 f"onoise.{NMOS}", f"onoise.{NMOS}.1overf", f"onoise.{NMOS}.id",
                 f"onoise.{PMOS}", f"onoise.{PMOS}.1overf",
                 "onoise_r.xdut.xstring.xr1.x0.rbody", "onoise_r.xdut.xstring.xr1.x0.rbody_thermal",
                 "onoise_r.xdut.xstring.xr1.x0.rhead", "onoise_r.xdut.xstring.xr1.x0.rhead_thermal",
                 "onoise_spectrum"]
    row = [1e4, output / gain, nmos, 0.9 * nmos, 0.4 * nmos, pmos, 0.9 * pmos,
           resistor[0], resistor[0], resistor[1], resistor[1], output]
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(variables, [row]))
    return path, output / gain


def test_density_and_order(tmp_path):
    path, expected = spot(tmp_path)
    density, largest = contributors(read_ascii_raw(path), 1e4)
    assert density == pytest.approx(expected, rel=1e-6)
    names = [name for _, name in largest]
    # resistor pieces add in power: 50 nV at the output, above the PMOS
    assert names == [NMOS, "r.xdut.xstring.xr1", PMOS]
    assert largest[0][0] == pytest.approx(80e-9 / 8, rel=1e-6)
    assert largest[1][0] == pytest.approx(50e-9 / 8, rel=1e-6)


def test_order_follows_values(tmp_path):
    path, _ = spot(tmp_path, nmos=20e-9, pmos=90e-9)
    _, largest = contributors(read_ascii_raw(path), 1e4)
    assert [name for _, name in largest][0] == PMOS


def test_frequency_must_be_a_point(tmp_path):
    path, _ = spot(tmp_path)
    with pytest.raises(MeasurementError):
        contributors(read_ascii_raw(path), 2e4)


def test_missing_values_section(tmp_path):
    path, _ = spot(tmp_path)
    path.write_text(path.read_text().replace("Values:", "Numbers:"))
    with pytest.raises(MeasurementError):
        read_ascii_raw(path)


def test_garbled_value(tmp_path):
    path, _ = spot(tmp_path)
    lines = path.read_text().splitlines()
    lines[-2] = "\tnot-a-number"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_ascii_raw(path)


def test_short_file(tmp_path):
    path, _ = spot(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasurementError):
        read_ascii_raw(path)


def test_command_line(tmp_path, capsys):
    path, expected = spot(tmp_path)
    assert main([str(path), "--frequency", "1e4", "--name", "en_10k_nv"]) == 0
    first = capsys.readouterr().out.splitlines()[0]
    assert first == f"en_10k_nv = {expected * 1e9:.4g}"


def test_command_line_missing_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "none.raw"), "--frequency", "1e4"])
    assert stop.value.code == 1
