#!/usr/bin/env python3
"""Writes gradient_array4.spice beside this script: python3 tests/cases/gradient_array4.py."""
import sys
from pathlib import Path

PATH = Path(__file__).resolve().with_suffix(".spice")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# units of the checker's clean 4-bit array
OWNERS = [("top", "b3")] * 8 + [("top", "b2")] * 4 + [("top", "b1")] * 2 + [("top", "b0"), ("top", "vss")] + [("vss", "vss")] * 33

# 1.5 fF of wiring a unit on every bit, so that the wiring alone leaves the steps even; b3's
# share is split over two lines in both net orders, and one value has a scale suffix
CAPACITORS = [
    ("b0", "b1", "2e-15"),
    ("b0", "top", "1.5e-15"),
    ("top", "b1", "3e-15"),
    ("b2", "top", "6e-15"),
    ("b3", "top", "8e-15"),
    ("top", "b3", "4e-15"),
    ("b3", "vss", "1e-14"),
    ("top", "vdd", "0.4f"),
    ("top", "vss", "5e-15"),
]


def text():
    lines = ["* gradient_array4: extracted-style netlist of the checker's clean 4-bit array, "
             "written by tests/cases/gradient_array4.py",
             ".subckt array4 b0 b1 b2 b3 top vdd vss"]
    for index, (top, bottom) in enumerate(OWNERS):
        if index == 20:
            lines += [f"X{index} {top} {bottom} {MIM}", "+ l=4 w=4"]
        else:
            lines.append(f"X{index} {top} {bottom} {MIM} l=4 w=4")
        if index == 10:
            lines.append(f"X{len(OWNERS)} b0 d0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5")
    for index, (first, second, value) in enumerate(CAPACITORS):
        lines.append(f"Cw{index} {first} {second} {value}")
    lines.append(".ends array4")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: gradient_array4.py", file=sys.stderr)
        return 2
    PATH.write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
