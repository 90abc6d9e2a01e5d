import shutil

import numpy as np
import pytest

from amprail import MeasurementError
from amprail import model_bench, model_fit

FREQUENCY = np.logspace(3, 8, 201)


def one_pole(corner, gain=8.0):
    return gain / (1 + 1j * FREQUENCY / corner)


# bandwidth

def test_bandwidth_of_one_pole():
    assert model_fit.bandwidth_3db(FREQUENCY, one_pole(470e3)) == pytest.approx(470e3, rel=2e-3)


def test_bandwidth_follows_the_pole():
    low = model_fit.bandwidth_3db(FREQUENCY, one_pole(200e3))
    high = model_fit.bandwidth_3db(FREQUENCY, one_pole(400e3))
    assert high / low == pytest.approx(2, rel=5e-3)


def test_bandwidth_of_two_equal_poles():
    # |1/(1+jx)^2| = 1/2 at x = sqrt(sqrt(2) - 1)
    response = 1 / (1 + 1j * FREQUENCY / 1e6) ** 2
    expected = 1e6 * np.sqrt(np.sqrt(2) - 1)
    assert model_fit.bandwidth_3db(FREQUENCY, response) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_without_a_crossing_fails():
    with pytest.raises(MeasurementError):
        model_fit.bandwidth_3db(FREQUENCY, one_pole(1e9))


def test_bandwidth_of_garbled_records_fails():
    response = one_pole(470e3)
    response[50] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.bandwidth_3db(FREQUENCY, response)
    with pytest.raises(MeasurementError):
        model_fit.bandwidth_3db(FREQUENCY[:-1], one_pole(470e3))
    with pytest.raises(MeasurementError):
        model_fit.bandwidth_3db(FREQUENCY[::-1], one_pole(470e3))


# gm over common mode

def test_gm_fit_recovers_polynomial():
    vdd = 1.8
    cm = np.linspace(0.1, 1.7, 17)
    x = (cm - 0.9) / 0.8
    gm = 330e-6 * (1 + 0.02 * x - 0.03 * x ** 2 + 0.01 * x ** 4)
    gm0, shape, residual = model_fit.fit_gm(cm, gm, vdd)
    assert gm0 == pytest.approx(330e-6, rel=1e-6)
    assert shape == pytest.approx([0.02, -0.03, 0, 0.01], abs=1e-6)
    assert residual < 1e-6


def test_gm_fit_needs_both_ends():
    cm = np.linspace(0.5, 1.7, 13)
    with pytest.raises(MeasurementError):
        model_fit.fit_gm(cm, np.full(cm.size, 330e-6), 1.8)
    with pytest.raises(MeasurementError):
        model_fit.fit_gm(np.linspace(0.1, 1.7, 17), np.full(16, 330e-6), 1.8)


# first stage

STAGE = dict(gm=330e-6, c1=0.2e-12, cc=15.5e-12, rz=2e3, gm2=2.2e-3, ro=21.7e3)


def test_first_stage_fit_recovers_r1_and_tau1():
    frequency = np.logspace(1, 9, 81)
    response = model_fit.open_loop(frequency, r1=5e6, tau1=40e-9, **STAGE)
    r1, tau1, unity = model_fit.fit_first_stage(frequency, response, **STAGE)
    # the lowest point is 0.3 % under the DC gain, with the dominant pole near 130 Hz
    assert r1 == pytest.approx(5e6, rel=0.01)
    assert tau1 == pytest.approx(40e-9, rel=0.05)
    assert 2e6 < unity < 4e6


def test_first_stage_fit_refuses_a_dead_amplifier():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(MeasurementError):
        model_fit.fit_first_stage(frequency, np.full(frequency.size, 0.5 + 0j), **STAGE)


# output headroom

@pytest.mark.parametrize("side, vout", [("p", 1.55), ("n", 0.25)])
def test_headroom_fit_recovers_either_side(side, vout):
    gm2, ro, iq = 2.2e-3, 21.7e3, 80e-6
    pair = (0.17, 0.05) if side == "p" else (0.05, 0.17)
    stage_gm, conductance = model_fit.output_stage(vout, 1.8, gm2, ro, iq, *pair)
    gain = 330e-6 * 5e6 * stage_gm / conductance
    fitted = model_fit.fit_headroom(vout, gain, 1.8, 330e-6, 5e6, gm2, ro, iq, side, other=0.05)
    assert fitted == pytest.approx(0.17, rel=0.01)


def test_headroom_fit_refuses_a_bad_side_or_gain():
    with pytest.raises(MeasurementError):
        model_fit.fit_headroom(1.55, 1e4, 1.8, 330e-6, 5e6, 2.2e-3, 21.7e3, 80e-6, "x")
    with pytest.raises(MeasurementError):
        model_fit.fit_headroom(1.55, np.nan, 1.8, 330e-6, 5e6, 2.2e-3, 21.7e3, 80e-6, "p")


# noise

def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(1, 5, 21)
    density = np.sqrt(20e-9 ** 2 + 1e-6 ** 2 / frequency)
    white, flicker = model_fit.fit_noise(frequency, density)
    assert white == pytest.approx(20e-9, rel=1e-3)
    assert flicker == pytest.approx(1e-6, rel=1e-3)


def test_noise_fit_refuses_zero_density():
    with pytest.raises(MeasurementError):
        model_fit.fit_noise(np.logspace(1, 5, 5), np.zeros(5))


# worst of the levels

def figures(model, transistor):
    result = {}
    for level, a, b in zip(model_bench.LEVELS, model, transistor):
        result[f"bw_{level}_model_khz"] = a
        result[f"bw_{level}_transistor_khz"] = b
    return result


def test_compare_takes_the_worst_level_in_either_order():
    summary, worst = model_bench.compare(figures((460, 450, 300), (460, 450, 400)))
    assert worst == "high" and summary["bw_err_pct"] == pytest.approx(25)
    summary, worst = model_bench.compare(figures((300, 450, 460), (400, 450, 460)))
    assert worst == "low" and summary["bw_err_pct"] == pytest.approx(25)
    assert summary["bw_model_khz"] == 300 and summary["bw_transistor_khz"] == 400


# the bench's own deck on the model with hand-chosen parameters

HAND = (".model amprailgain_fit amprailgain gm0=450u cc=15p rz=10 gm2=100m c1=1f tau1=0"
        " cin=0 rgate=0 rstring=40k ro=100k r1=10meg vsatp=1m vsatn=1m")


def test_model_bandwidth_at_gain_8_against_hand_value(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert model_bench.OSDI.is_file(), f"no {model_bench.OSDI}, run make model"
    result = model_bench.run_model(tmp_path, 1.8, 27, HAND)
    # VREF moves by 100 Ohm / (10 kOhm || 40 kOhm) of OUT, so INN sees
    # 1/8 + 7/8 * 100/8100 of OUT, and the bandwidth is that share of gm0/(2 pi cc)
    share = 1 / 8 + 7 / 8 * 100 / 8100
    expected = 450e-6 / (2 * np.pi * 15e-12) * share / 1e3
    assert expected == pytest.approx(648.4, abs=0.1)
    for level in model_bench.LEVELS:
        assert result[f"bw_{level}_model_khz"] == pytest.approx(expected, rel=0.01)
        swing = {"low": -1, "mid": 0, "high": 1}[level] * model_bench.SWING
        assert result[f"out_{level}_model_v"] == pytest.approx(0.9 + swing, abs=0.02)
