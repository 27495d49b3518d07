#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# carry_step.py  phase that the ring loses across the fine carry at bit 6
# ----------------------------------------------------------------------------
#
# Reads the ring output that dco_carry_step_tb.spice writes and prints the
# time lost at each of its two code changes: 1087 to 1088 at 100 ns and back
# at 180 ns. Each change is judged from 20 ns of edges ahead of it against
# 38 ns of edges from 40 ns after it, two reference cycles, by which time the
# loop has sampled the phase twice.

import sys

import measure

VDD     = 1.8
CHANGES = {"up": 100e-9, "down": 180e-9}
BEFORE  = 20e-9
SKIP    = 40e-9
AFTER   = 38e-9


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: carry_step.py WAVE")
    try:
        time, values = measure.read_wrdata(arguments[0], ["out", "pctrl"], single_scale=True)
        edges = measure.crossings(time, values["out"], VDD / 2, "rise")
        for name, change in CHANGES.items():
            lost = measure.phase_lost(edges, change, BEFORE, SKIP, AFTER)
            print(f"lost_{name}_ps = {lost * 1e12:.4g}")
    except measure.MeasureError as failure:
        print(f"carry_step.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
