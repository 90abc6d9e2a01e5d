import pytest

from amprail import MeasurementError
from amprail.margin import follower, main, monitor_deviation, read_margins, residual, worst_margin

HEADER = "cm out cell device vds vdsat id\n"
LEVELS = (0.1, 0.9, 1.7)


def comparison(replica_n=2.0, replica_p=1.0, reference_n=2.0, reference_p=1.0, scale=1e-6):
    """Drain currents of the replica and reference pairs with the given output differences."""
    rows = {}
    for (first, second), difference in (
            (("xmrn2", "xmrn1"), replica_n), (("xmrr1", "xmrr2"), reference_n),
            (("xmrp1", "xmrp2"), replica_p), (("xmrq1", "xmrq2"), reference_p)):
        rows[first] = (5 + difference / 2) * scale
        rows[second] = (5 - difference / 2) * scale
    return rows


def point(cm, overrides=None, monitor_n=5e-6, monitor_p=5e-6, tail_n=20e-6, tail_p=20e-6, out=None):
    out = cm if out is None else out
    devices = {
        ("input_stage", "xmn1"): (0.4, 0.06, tail_n / 2),
        ("input_stage", "xmn2"): (0.4, 0.06, tail_n / 2),
        ("input_stage", "xmp1"): (0.4, 0.08, -tail_p / 2),
        ("input_stage", "xmp2"): (0.4, 0.08, -tail_p / 2),
        ("input_stage", "xmnt"): (0.6, 0.1, 14e-6),
        ("gm_loop", "xmmn"): (0.3, 0.06, monitor_n),
        ("gm_loop", "xmmp"): (0.3, 0.08, monitor_p),
        ("output_stage", "xmop"): (0.6, 0.2, -80e-6),
        ("output_stage", "xmon"): (0.6, 0.15, 80e-6),
        ("bias", "xmfp3"): (0.3, 0.1, 4e-6),
    }
    for name, current in comparison().items():
        devices[("gm_loop", name)] = (0.5, 0.1, current)
    devices.update(overrides or {})
    return "".join(f"{cm} {out} {cell} {device} {vds} {vdsat} {current}\n"
                   for (cell, device), (vds, vdsat, current) in devices.items())


def write(tmp_path, text, name="margins.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def sweep(overrides=None, order=LEVELS, **kwargs):
    overrides = overrides or {}
    return HEADER + "".join(point(cm, overrides.get(cm), **kwargs) for cm in order)


# known answers

def test_worst_margin_found(tmp_path):
    text = sweep({0.9: {("input_stage", "xmn2"): (0.13, 0.1, 10e-6)}})
    margin, device, cm, out = worst_margin(read_margins(write(tmp_path, text)))
    assert margin == pytest.approx(0.03)
    assert device == "input_stage.xmn2" and cm == 0.9 and out == 0.9


@pytest.mark.parametrize("order", [LEVELS, tuple(reversed(LEVELS))])
def test_worst_margin_in_both_orders(tmp_path, order):
    overrides = {0.1: {("gm_loop", "xmmn"): (0.16, 0.06, 5e-6)},
                 1.7: {("gm_loop", "xmmn"): (0.12, 0.06, 5e-6)}}
    margin, device, cm, _ = worst_margin(read_margins(write(tmp_path, sweep(overrides, order))))
    assert margin == pytest.approx(0.06) and cm == 1.7 and device == "gm_loop.xmmn"


def test_off_device_is_left_out(tmp_path):
    # 0.1 uA against 14 uA elsewhere is under 2 %, so its negative margin does not count
    text = sweep({0.1: {("input_stage", "xmnt"): (0.01, 0.1, 0.1e-6)}})
    margin, device, _, _ = worst_margin(read_margins(write(tmp_path, text)))
    assert device != "input_stage.xmnt" and margin > 0


def test_tails_left_out_on_their_own_half_only(tmp_path):
    low = sweep({0.1: {("input_stage", "xmnt"): (0.05, 0.1, 10e-6)}})
    points = read_margins(write(tmp_path, low))
    assert worst_margin(points)[1] == "input_stage.xmnt"
    assert worst_margin(points, low_tails=("xmnt",))[1] != "input_stage.xmnt"
    assert worst_margin(points, high_tails=("xmnt",))[1] == "input_stage.xmnt"

    high = sweep({1.7: {("input_stage", "xmnt"): (0.05, 0.1, 10e-6)}})
    points = read_margins(write(tmp_path, high))
    assert worst_margin(points, low_tails=("xmnt",))[1] == "input_stage.xmnt"


def test_unknown_tail_fails(tmp_path):
    points = read_margins(write(tmp_path, sweep()))
    with pytest.raises(MeasurementError, match="no such tail or driver"):
        worst_margin(points, low_tails=("xmnope",))


def test_residual_known_value(tmp_path):
    balanced = follower(read_margins(write(tmp_path, sweep())))
    assert residual(balanced[0.9]) == pytest.approx(0.0, abs=1e-9)
    rows = {("gm_loop", name): (0.5, 0.1, current)
            for name, current in comparison(replica_n=1.8, replica_p=1.2).items()}
    text = sweep({0.9: rows})
    # references 3 uA, replicas 3 uA: balanced; then replicas 2.7 uA is 10 % short
    assert residual(read_margins(write(tmp_path, text))[(0.9, 0.9)]) == pytest.approx(0.0, abs=1e-9)
    rows = {("gm_loop", name): (0.5, 0.1, current)
            for name, current in comparison(replica_n=1.5, replica_p=1.2).items()}
    assert residual(read_margins(write(tmp_path, sweep({0.9: rows})))[(0.9, 0.9)]) == pytest.approx(10.0)
    rows = {("gm_loop", name): (0.5, 0.1, current)
            for name, current in comparison(replica_n=2.1, replica_p=1.2).items()}
    assert residual(read_margins(write(tmp_path, sweep({0.9: rows})))[(0.9, 0.9)]) == pytest.approx(-10.0)


def test_monitor_deviation_known_value(tmp_path):
    text = HEADER + point(0.1, monitor_n=5.1e-6) + point(0.9) + point(1.7, monitor_p=4.8e-6)
    deviation, side, cm = monitor_deviation(follower(read_margins(write(tmp_path, text))))
    assert deviation == pytest.approx(4.0) and side == "p" and cm == 1.7


def test_monitor_of_a_pair_turned_off_is_left_out(tmp_path):
    # at 0.1 V the N pair carries 2 uA of its 20, so its monitor is not judged there
    text = HEADER + point(0.1, monitor_n=0.3e-6, tail_n=2e-6) + point(0.9) + point(1.7)
    deviation, _, _ = monitor_deviation(follower(read_margins(write(tmp_path, text))))
    assert deviation == pytest.approx(0.0, abs=1e-9)


def test_command_line_prints_figures(tmp_path, capsys):
    text = sweep({0.9: {("input_stage", "xmn2"): (0.13, 0.1, 10e-6)}})
    assert main([str(write(tmp_path, text))]) == 0
    out = capsys.readouterr().out
    assert "min_mv = 30.00" in out
    assert "out_min_mv = 200.00" in out
    assert "residual_max_pct = 0.0000" in out
    assert "monitor_dev_pct = 0.0000" in out


# missing and garbled input

@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("cm device vds\n0.1 xmn1 0.2\n", "no header"),
    ("cm cell device vds vdsat id\n0.1 input_stage xmn1 0.4 0.06 1e-6\n", "no header"),
    (HEADER + "0.1 0.1 input_stage xmn1 0.4 0.06\n", "fields"),
    (HEADER + "0.1 0.1 input_stage xmn1 0.4 abc 1e-6\n", "not a number"),
    (HEADER + "0.1 0.1 input_stage xmn1 0.4 nan 1e-6\n", "nan"),
    (HEADER + point(0.1) + point(0.9) + point(0.9, out=0.1) + point(1.7, out=0.1), "too few"),
    (HEADER + point(0.1) + point(0.9), "too few"),
    (HEADER + point(0.1) + point(0.9) + point(1.7).replace("xmmp", "xmzz"), "differ"),
    (HEADER + point(0.1) + point(0.1) + point(0.9) + point(1.7), "twice"),
])
def test_garbled_input_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_margins(write(tmp_path, text))


def test_missing_file_fails_on_the_command_line(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        main([str(tmp_path / "absent.dat")])
    assert exit_info.value.code == 1


def test_missing_comparison_device_fails(tmp_path):
    text = sweep().replace("xmrq1", "xmrqx")
    with pytest.raises(SystemExit) as exit_info:
        main([str(write(tmp_path, text))])
    assert exit_info.value.code == 1


# output level

def test_worst_margin_at_an_output_end(tmp_path):
    text = (sweep() + point(0.9, {("input_stage", "xmnt"): (0.16, 0.1, 14e-6)}, out=0.1)
            + point(0.9, {("input_stage", "xmnt"): (0.14, 0.1, 14e-6)}, out=1.7))
    margin, device, cm, out = worst_margin(read_margins(write(tmp_path, text)))
    assert margin == pytest.approx(0.04) and device == "input_stage.xmnt"
    assert (cm, out) == (0.9, 1.7)


def test_drivers_left_out_on_their_own_half_of_the_output_range_only(tmp_path):
    ends = (point(0.9, {("output_stage", "xmon"): (0.1, 0.15, 180e-6)}, out=0.1)
            + point(0.9, {("output_stage", "xmop"): (0.1, 0.2, -180e-6)}, out=1.7))
    points = read_margins(write(tmp_path, sweep() + ends))
    assert worst_margin(points)[1] == "output_stage.xmop"
    judged = worst_margin(points, low_drivers=("xmon",), high_drivers=("xmop",))
    assert judged[1] not in ("output_stage.xmon", "output_stage.xmop")
    # each driver is judged at the other end
    swapped = worst_margin(points, low_drivers=("xmop",), high_drivers=("xmon",))
    assert swapped[1] == "output_stage.xmop" and swapped[3] == 1.7


def test_cells_judged_apart(tmp_path):
    text = sweep({0.9: {("bias", "xmfp3"): (0.12, 0.1, 4e-6),
                        ("input_stage", "xmn2"): (0.15, 0.1, 10e-6)}})
    points = read_margins(write(tmp_path, text))
    assert worst_margin(points, cells=("input_stage", "gm_loop"))[1] == "input_stage.xmn2"
    assert worst_margin(points, cells=("output_stage", "bias"))[1] == "bias.xmfp3"
    with pytest.raises(MeasurementError, match="no devices of"):
        worst_margin(points, cells=("nocell",))


def test_follower_points_only(tmp_path):
    text = sweep() + point(0.9, out=0.1)
    points = read_margins(write(tmp_path, text))
    assert sorted(follower(points)) == list(LEVELS)
