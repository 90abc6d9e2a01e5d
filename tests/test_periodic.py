import numpy as np
import pytest

from amprail import MeasurementError
from amprail.periodic import main, periodic_settling
from wrdata import write_wrdata

PERIOD = 100e-6
AMPLITUDE = 0.08
TAU = 0.5e-6


def switched(change=125e-6, stop=400e-6, before=1.0, after=-0.5, offset=0.3e-3, tau=TAU):
    """Sine through a gain that jumps at the change, the new gain reached with a first-order lag."""
    t = np.linspace(0, stop, int(stop * 1e8) + 1)
    sine = AMPLITUDE * np.sin(2 * np.pi * t / PERIOD)
    share = np.where(t < change, 0.0, 1 - np.exp(-np.clip(t - change, 0, None) / tau))
    gain = before + (after - before) * share
    return t, 0.9 + offset + gain * sine


def test_first_order_lag_known_answer():
    # the unsettled part is (before - after) sin e^(-u/tau), inside a band of 1 % of
    # the new amplitude once e^(-u/tau) < 0.01 * 0.5 / 1.5 at the peak of the sine,
    # where the change is made
    t, y = switched()
    settle = periodic_settling(t, y, 125e-6, PERIOD, 20e-6, 0.01 * 0.5 * AMPLITUDE)
    assert settle == pytest.approx(TAU * np.log(1.5 / (0.01 * 0.5)), rel=0.02)


def test_offset_and_gain_do_not_count():
    t, y = switched(tau=1e-12, offset=5e-3)
    assert periodic_settling(t, y, 125e-6, PERIOD, 20e-6, 1e-6) <= 0.02e-6


def test_longer_lag_reads_longer():
    t, y = switched(tau=2 * TAU)
    slow = periodic_settling(t, y, 125e-6, PERIOD, 20e-6, 0.01 * 0.5 * AMPLITUDE)
    t, y = switched()
    fast = periodic_settling(t, y, 125e-6, PERIOD, 20e-6, 0.01 * 0.5 * AMPLITUDE)
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_not_settled_in_the_window_fails():
    t, y = switched(tau=10e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        periodic_settling(t, y, 125e-6, PERIOD, 20e-6, 0.01 * 0.5 * AMPLITUDE)


def test_record_too_short_fails():
    t, y = switched(stop=230e-6)
    with pytest.raises(MeasurementError, match="record to run"):
        periodic_settling(t, y, 125e-6, PERIOD, 20e-6, 1e-3)


def test_garbled_record_fails():
    t, y = switched()
    y[1000] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        periodic_settling(t, y, 125e-6, PERIOD, 20e-6, 1e-3)


def test_command_line_picks_the_worst_in_both_orders(tmp_path, capsys):
    t = np.linspace(0, 700e-6, 70001)
    sine = AMPLITUDE * np.sin(2 * np.pi * t / PERIOD)
    share_a = np.where(t < 125e-6, 0.0, 1 - np.exp(-np.clip(t - 125e-6, 0, None) / TAU))
    share_b = np.where(t < 425e-6, 0.0, 1 - np.exp(-np.clip(t - 425e-6, 0, None) / (2 * TAU)))
    gain = 1.0 + (-0.5 - 1.0) * share_a + (2.0 + 0.5) * share_b
    path = tmp_path / "change.dat"
    write_wrdata(path, ["time", "v(out)"], [t, 0.9 + gain * sine])
    common = [str(path), "--period", "1e-4", "--window", "2e-5", "--amplitude", str(AMPLITUDE),
              "--tolerance-pct", "1"]
    for order in (["a=125e-6,-0.5", "b=425e-6,2"], ["b=425e-6,2", "a=125e-6,-0.5"]):
        args = common + [item for change in order for item in ("--change", change)]
        assert main(args) == 0
        out = capsys.readouterr().out
        assert "worst settle at b" in out
        values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        assert float(values["settle_max_us"]) == pytest.approx(float(values["settle_b_us"]))
        assert float(values["settle_b_us"]) > float(values["settle_a_us"])


@pytest.mark.parametrize("change", ["a=125e-6", "a=x,1", "=125e-6,1", "a=125e-6,0"])
def test_garbled_change_fails(tmp_path, change):
    t, y = switched()
    path = tmp_path / "change.dat"
    write_wrdata(path, ["time", "v(out)"], [t, y])
    with pytest.raises(SystemExit) as exit_info:
        main([str(path), "--period", "1e-4", "--window", "2e-5", "--amplitude", "0.08",
              "--tolerance-pct", "1", "--change", change])
    assert exit_info.value.code == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        main([str(tmp_path / "absent.dat"), "--period", "1e-4", "--window", "2e-5",
              "--amplitude", "0.08", "--tolerance-pct", "1", "--change", "a=1e-4,1"])
    assert exit_info.value.code == 1
