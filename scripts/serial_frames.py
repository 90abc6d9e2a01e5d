#!/usr/bin/env python3
"""Write the serial-port stimulus of the test-mode benches between their frame markers."""

import argparse
import sys
from pathlib import Path

KEY = 0xA35C
PERIOD_NS = 100
EDGE_NS = 2
# SDI takes each bit this long after its period starts
SDI_NS = 5
NETS = ("CSN", "SCK", "SDI")
BEGIN = "* serial frames: written by scripts/serial_frames.py, do not edit by hand"
END = "* end of serial frames"

# start in us, key, route, number of bits sent
FRAMES = [
    (26, KEY ^ 0x0001, 0b01, 18),
    (29, KEY, 0b01, 19),
    (32, KEY, 0b01, 18),
    (360, KEY, 0b10, 18),
    (688, KEY, 0b00, 18),
]

# the frame of benches/datasheet/test_settle.sp: route 01 on the port, and on a second
# SDI alone the same frame with route 10, which the deck joins in its place
SETTLE_US = 30
SETTLE_PORTS = [
    ("", [(SETTLE_US, KEY, 0b01, 18)], NETS),
    ("_TAIL", [(SETTLE_US, KEY, 0b10, 18)], ("SDI",)),
]

# each deck's serial sources: the suffix of their nets, the frames, and the nets written
DECKS = {
    "benches/test_mode.sp": [("", FRAMES, NETS)],
    "benches/datasheet/test_settle.sp": SETTLE_PORTS,
}


def frame_bits(key, route, count):
    """MSB first: the key, the route, then zeros past 18 bits; a short frame stops early."""
    word = (key << 2) | route
    bits = [(word >> (17 - index)) & 1 for index in range(18)]
    return (bits + [0] * count)[:count]


def pwl(points):
    text = []
    for time_ns, high in points:
        level = "{vdd}" if high else "0"
        text.append(f"{time_ns:g}n {level}")
    lines = []
    for start in range(0, len(text), 6):
        lines.append("+ " + " ".join(text[start:start + 6]))
    return lines


def frame_end_ns(start_us, count):
    """When CSN starts to rise after a frame of COUNT bits: half a period after its last SCK fall."""
    return start_us * 1000 + count * PERIOD_NS + PERIOD_NS // 2


def stimulus(frames, suffix="", nets=NETS):
    """Sources of one serial port for the nets asked for, named CSN, SCK and SDI with the suffix."""
    csn = [(0, 1)]
    sck = [(0, 0)]
    sdi = [(0, 0)]
    for start_us, key, route, count in frames:
        start = start_us * 1000
        csn += [(start, 1), (start + EDGE_NS, 0)]
        for index, bit in enumerate(frame_bits(key, route, count)):
            change = start + index * PERIOD_NS + SDI_NS
            if bit != sdi[-1][1]:
                sdi += [(change, sdi[-1][1]), (change + EDGE_NS, bit)]
            rise = start + index * PERIOD_NS + PERIOD_NS // 2
            fall = start + (index + 1) * PERIOD_NS
            sck += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
        end = frame_end_ns(start_us, count)
        csn += [(end, 0), (end + EDGE_NS, 1)]
        if sdi[-1][1]:
            sdi += [(end, 1), (end + EDGE_NS, 0)]

    lines = []
    for name, points in (("CSN", csn), ("SCK", sck), ("SDI", sdi)):
        if name not in nets:
            continue
        net = name + suffix
        lines.append(f"V{net} {net}S 0 pwl(")
        lines += pwl(points)
        lines.append("+ )")
        lines.append(f"R{net} {net}S {net} 100")
    return lines


def rewrite(deck_text, ports):
    lines = deck_text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise SystemExit("the deck must hold the frame markers exactly once")
    first, last = lines.index(BEGIN), lines.index(END)
    if last < first:
        raise SystemExit("the end marker comes before the begin marker")
    block = [BEGIN]
    for suffix, frames, nets in ports:
        block += stimulus(frames, suffix, nets)
    block.append(END)
    return "\n".join(lines[:first] + block + lines[last + 1:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", default=list(DECKS), help="decks to rewrite, of " + ", ".join(DECKS))
    args = parser.parse_args()
    for deck in args.decks:
        if deck not in DECKS:
            raise SystemExit(f"serial_frames: no frames for {deck}")
        path = Path(deck)
        path.write_text(rewrite(path.read_text(), DECKS[deck]))


if __name__ == "__main__":
    sys.exit(main())
