import numpy as np
import pytest

from amprail import MeasurementError
from amprail.transient import average, main, settling, slew_rate
from wrdata import write_wrdata

TAU = 0.5e-6


def first_order(edge=10e-6, stop=40e-6, step=1.0, start=0.2):
    t = np.linspace(0, stop, 40001)
    y = start + step * (1 - np.exp(-np.clip(t - edge, 0, None) / TAU))
    return t, y


def test_first_order_settling():
    # an RC reaches 0.1 % after ln(1000) time constants, without overshoot
    t, y = first_order()
    settle, overshoot, step = settling(t, y, 10e-6, 40e-6, 1e-3)
    assert settle == pytest.approx(TAU * np.log(1000), rel=2e-3)
    assert overshoot == pytest.approx(0, abs=1e-9)
    assert step == pytest.approx(1.0, rel=1e-6)


def test_falling_step_and_overshoot():
    # underdamped second order: overshoot exp(-pi zeta / sqrt(1 - zeta^2))
    zeta, omega = 0.5, 2 * np.pi * 1e6
    t = np.linspace(0, 30e-6, 60001)
    u = np.clip(t - 5e-6, 0, None)
    damped = omega * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * u) * (np.cos(damped * u)
                                               + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * u))
    y = 1.5 - 0.8 * response
    settle, overshoot, step = settling(t, y, 5e-6, 30e-6, 1e-2)
    assert step == pytest.approx(-0.8, rel=1e-6)
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), rel=1e-3)
    assert 0 < settle < 5 / (zeta * omega) + 1e-6


def test_slew_of_a_ramp():
    # 2 V/us ramp over 1 V: the same rate both ways
    t = np.linspace(0, 10e-6, 10001)
    rising = np.clip((t - 2e-6) * 2e6, 0, 1)
    assert slew_rate(t, rising, 2e-6, 10e-6) == pytest.approx(2e6, rel=1e-3)
    assert slew_rate(t, 1 - 0.5 * rising, 2e-6, 10e-6) == pytest.approx(1e6, rel=1e-3)


def test_unsettled_step_fails():
    t, y = first_order(stop=12e-6)
    with pytest.raises(MeasurementError):
        settling(t, y, 10e-6, 12e-6, 1e-3)


def test_command_picks_the_slower_edge(tmp_path, capsys):
    t = np.linspace(0, 40e-6, 40001)
    fast = 0.5 + np.where(t > 10e-6, 1 - np.exp(-(t - 10e-6) / 0.2e-6), 0)
    slow = np.where(t > 25e-6, -(1 - np.exp(-(t - 25e-6) / 0.6e-6)), 0)
    path = tmp_path / "step.dat"
    for order in (("rise", "fall"), ("fall", "rise")):
        write_wrdata(path, ["time", "v(out)"], [t, fast + slow])
        edges = {"rise": "g1_rise=10e-6,25e-6", "fall": "g1_fall=25e-6,40e-6"}
        arguments = [str(path), "--tolerance-pct", "0.1"]
        for name in order:
            arguments += ["--edge", edges[name]]
        assert main(arguments) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                       if " = " in line)
        assert float(printed["settle_g1_max_us"]) == pytest.approx(0.6 * np.log(1000), rel=5e-3)
        assert float(printed["settle_g1_rise_us"]) == pytest.approx(0.2 * np.log(1000), rel=5e-3)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text(" time v(out)\n 0 0.1\n 1e-6 oops\n")
    with pytest.raises(SystemExit) as stop:
        main([str(path), "--edge", "a=0,1e-6", "--tolerance-pct", "0.1"])
    assert stop.value.code == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "none.dat"), "--edge", "a=0,1e-6", "--tolerance-pct", "0.1"])
    assert stop.value.code == 1


def test_window_to_the_last_point():
    # 30 + 19 x 12 us lands a rounding error past the last time point
    t = np.linspace(0, 30e-6 + 19 * 12e-6, 1001)
    t[-1] = 2.5799999999999997e-4
    assert average(t, np.ones_like(t), 256e-6, 30e-6 + 19 * 12e-6) == pytest.approx(1.0)
