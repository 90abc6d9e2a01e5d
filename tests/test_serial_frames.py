"""Serial stimulus of the test-mode benches."""

import ast
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import serial_frames  # noqa: E402


def test_frame_is_key_then_route_msb_first():
    bits = serial_frames.frame_bits(0xA35C, 0b01, 18)
    assert "".join(map(str, bits)) == "101000110101110001"


def test_short_and_long_frames():
    assert serial_frames.frame_bits(0xA35C, 0b10, 17) == serial_frames.frame_bits(0xA35C, 0b10, 18)[:17]
    long = serial_frames.frame_bits(0xA35C, 0b10, 19)
    assert long[:18] == serial_frames.frame_bits(0xA35C, 0b10, 18) and long[18] == 0


def points(lines, name):
    start = lines.index(f"V{name} {name}S 0 pwl(")
    end = lines.index("+ )", start)
    words = " ".join(line[2:] for line in lines[start + 1:end]).split()
    return [(float(time[:-1]), level) for time, level in zip(words[0::2], words[1::2])]


def test_edges_in_order():
    lines = serial_frames.stimulus([(1, 0xA35C, 0b01, 18)])
    for name in ("CSN", "SCK", "SDI"):
        times = [time for time, _ in points(lines, name)]
        assert times == sorted(times)
    rising = [time for (time, level), (_, before) in zip(points(lines, "SCK")[1:], points(lines, "SCK"))
              if level == "{vdd}" and before == "0"]
    assert len(rising) == 18
    csn = points(lines, "CSN")
    assert csn[2] == (1002.0, "0") and rising[0] > 1002 and rising[-1] < csn[-2][0]


@pytest.mark.parametrize("deck", sorted(serial_frames.DECKS))
def test_deck_is_current(deck):
    text = (ROOT / deck).read_text()
    assert serial_frames.rewrite(text, serial_frames.DECKS[deck]) == text


def test_deck_without_markers_fails():
    with pytest.raises(SystemExit):
        serial_frames.rewrite("* deck\n.end\n", serial_frames.DECKS["benches/test_mode.sp"])


def test_settling_frames_differ_only_in_route():
    """The settling bench's second SDI sends the port's frame, but for the route."""
    (_, [steer], _), (_, [tail], nets) = serial_frames.SETTLE_PORTS
    assert steer[:2] == tail[:2] and steer[3:] == tail[3:]
    assert (steer[2], tail[2]) == (0b01, 0b10) and nets == ("SDI",)
    sdi = points(serial_frames.stimulus([steer]), "SDI")
    sdi_tail = points(serial_frames.stimulus([tail], "_TAIL", ("SDI",)), "SDI_TAIL")
    # the two differ only after the 17th bit is set, 16 periods into the frame
    change = steer[0] * 1000 + 16 * serial_frames.PERIOD_NS
    assert [p for p in sdi if p[0] < change] == [p for p in sdi_tail if p[0] < change]
    assert sdi != sdi_tail




def plot_windows():
    """ROUTES of scripts/test_pin_plot.py, read without importing it (it needs matplotlib)."""
    tree = ast.parse((ROOT / "scripts/test_pin_plot.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and [target.id for target in node.targets] == ["ROUTES"]:
            return {(round(start * 1e6, 3), round(stop * 1e6, 3))
                    for start, stop, _ in ast.literal_eval(node.value).values()}
    raise AssertionError("scripts/test_pin_plot.py has no ROUTES")


def test_plot_and_standin_follow_the_deck():
    """The test-pin plot's windows are the deck's sweep windows, and the
    stand-in switches its routes where the deck's last three frames end."""
    deck = (ROOT / "benches/test_mode.sp").read_text()
    windows = {(float(start), float(stop)) for start, stop in
               re.findall(r"^meas tran \w+_(?:high|low) \w+ v\(atest\) from=([0-9.]+)u to=([0-9.]+)u$",
                          deck, re.M)}
    assert len(windows) == 2 and plot_windows() == windows
    standin = (ROOT / "tests/cases/test_mode_standin.sp").read_text()
    for start_us, _, _, count in serial_frames.FRAMES[-3:]:
        end_ns = serial_frames.frame_end_ns(start_us, count)
        assert f"{(end_ns + serial_frames.EDGE_NS) / 1000:g}u" in standin, start_us


def test_settling_bench_and_standin_follow_the_frame():
    """The settling bench measures from CSN rising at the end of its frame,
    and the stand-in switches there and samples the frame's 17th bit."""
    start_us, _, _, count = serial_frames.SETTLE_PORTS[0][1][0]
    rising = f"{(serial_frames.frame_end_ns(start_us, count) + serial_frames.EDGE_NS) / 1000:g}u"
    deck = (ROOT / "benches/datasheet/test_settle.sp").read_text()
    assert deck.count(f"from={rising}") == 4 and deck.count(f"- {rising})") == 4
    standin = (ROOT / "tests/cases/test_settle_standin.sp").read_text()
    assert standin.count(f"{rising} 0 ") == 1 and standin.count(f"{rising} 1 ") == 1
    bit_set = start_us * 1000 + 16 * serial_frames.PERIOD_NS + serial_frames.SDI_NS + serial_frames.EDGE_NS
    window = re.search(r"^VW W VSS pwl\(0 0 ([0-9.]+)u 0 [0-9.]+u 1 ([0-9.]+)u 1", standin, re.M)
    assert bit_set < float(window.group(1)) * 1000 < float(window.group(2)) * 1000 < bit_set + 98

