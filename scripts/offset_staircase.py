#!/usr/bin/env python3
"""Type out the offset_cm bench's staircase source (benches/offset_staircase.spice)."""

import sys
from pathlib import Path

LEVELS = 86
START_US = 3.0
DWELL_US = 0.5
EDGE_US = 0.02


def staircase():
    points = ["0 0.1", f"{START_US:g}u 0.1"]
    for level in range(1, LEVELS):
        edge = START_US + (level - 1) * DWELL_US
        value = f"{{0.1+{level}*step}}"
        points.append(f"{edge + EDGE_US:.2f}u {value}")
        points.append(f"{edge + DWELL_US:.2f}u {value}")
    lines = [
        "* offset_cm staircase, typed out by scripts/offset_staircase.py; do not edit",
        f"* level 0 until {START_US:g} us, then {LEVELS - 1} steps of {{step}}, {DWELL_US:g} us each with {EDGE_US * 1000:g} ns edges",
        "vsrc src 0 pwl(",
    ]
    lines += [f"+ {a} {b}" for a, b in zip(points[0::2], points[1::2])]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1] / "benches" / "offset_staircase.spice"
    target.write_text(staircase(), encoding="ascii")


if __name__ == "__main__":
    main()
