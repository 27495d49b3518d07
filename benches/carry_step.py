#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# carry_step.py  phase kick of fine-code crossings against a twin
# ----------------------------------------------------------------------------

import sys

import numpy as np

import dco
import measure

VDD       = 1.8
CROSSINGS = (512, 1024, 1088, 1536)
TWIN      = 1025
LEVELS    = ("0", "{supply}")

# code changes, seconds
FIRST     = 40e-9
STEP      = 20e-9
CHANGES   = 6
EDGE      = 100e-12
SKIP      = 12e-9


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def code_lines(code):
    """Level of every fine line of the cell at a fine code, in port order."""
    levels = dco.code_levels(0, code)
    names = ([f"fine_{bit}" for bit in reversed(range(dco.BINARY_BITS))]
             + [f"unit_{unit}" for unit in reversed(range(dco.UNITS))])
    return {name: levels[name] for name in names}


def stimulus(upper):
    """Sources of both rings' code lines for the crossing from upper - 1 to upper.

    The ring starts at upper - 1 and its twin at TWIN - 1. Both go up at
    FIRST and toggle every STEP, so every second change is a step down.
    """
    if upper not in CROSSINGS:
        raise ValueError(f"{upper} is not one of the crossings {CROSSINGS}")
    text = [f"* code lines for {upper - 1} to {upper} and the twin's {TWIN - 1} to {TWIN}",
            "* written by carry_step.py"]
    for ring, top in (("ring", upper), ("twin", TWIN)):
        lower = code_lines(top - 1)
        for line, high in code_lines(top).items():
            low = lower[line]
            source = f"V{ring}_{line}  {ring}_{line}_in  0"
            if low == high:
                text.append(f"{source}  {LEVELS[low]}")
            else:
                text.append(f"{source}  pulse({LEVELS[low]} {LEVELS[high]} {FIRST:.6g} "
                            f"{EDGE:.6g} {EDGE:.6g} {STEP - EDGE:.6g} {2 * STEP:.6g})")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Kicks
# ----------------------------------------------------------------------------

def _covered(edges, name, start, stop):
    edges = measure.edge_times_checked(edges, least=4)
    period = np.median(np.diff(edges))
    if edges[0] > start or edges[-1] < stop - 2 * period:
        raise measure.MeasureError(f"{name} edges from {edges[0]:.4e} to {edges[-1]:.4e} s do not "
                                   f"cover {start:.4e} to {stop:.4e} s")
    return edges


def kicks(ring_edges, twin_edges, first=FIRST, step=STEP, count=CHANGES, skip=SKIP):
    """Delay of the ring against its twin at each code change, positive when the ring is late.

    Each ring's edges in every window between changes, from skip after its
    change, are fitted by a line, so that its steady frequency drops out.
    The gap between the lines at a change is the phase that the change
    cost that ring, and the twin's gap, a clean step of one LSB, is taken
    from the ring's.
    """
    if not 0 <= skip < step or count < 1:
        raise measure.MeasureError("skip must lie within a step and at least one change is needed")
    start, stop = first - step + skip, first + count * step
    ring = _covered(ring_edges, "ring", start, stop)
    twin = _covered(twin_edges, "twin", start, stop)

    changes = first + step * np.arange(count)
    return np.array([measure.phase_lost(ring, change, step - skip, skip, step - skip)
                     - measure.phase_lost(twin, change, step - skip, skip, step - skip)
                     for change in changes])


def crossing_kicks(path):
    """Kicks going up and going down, in seconds, from one wave file."""
    time, values = measure.read_wrdata(path, ["ring_out", "twin_out"], single_scale=True)
    if time[-1] < FIRST + STEP * CHANGES - 1e-12:
        raise measure.MeasureError(f"{path}: wave ends at {time[-1]:.4e} s, before the last window")
    ring = measure.crossings(time, values["ring_out"], VDD / 2, "rise")
    twin = measure.crossings(time, values["twin_out"], VDD / 2, "rise")
    each = kicks(ring, twin)
    return each[0::2], each[1::2]


def largest(values):
    return values[np.argmax(np.abs(values))]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = "usage: carry_step.py stimulus CODE | carry_step.py measure CODE WAVE [CODE WAVE ...]"


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "stimulus":
        try:
            sys.stdout.write(stimulus(int(arguments[1])))
        except ValueError as failure:
            print(f"carry_step.py: {failure}", file=sys.stderr)
            return 1
        return 0

    if len(arguments) < 3 or arguments[0] != "measure" or len(arguments) % 2 != 1:
        raise SystemExit(USAGE)
    try:
        for code, path in zip(arguments[1::2], arguments[2::2]):
            if int(code) not in CROSSINGS:
                raise ValueError(f"{code} is not one of the crossings {CROSSINGS}")
            up, down = crossing_kicks(path)
            for name, values in (("up", up), ("down", down)):
                print(f"kick_{code}_{name}_ps = {np.mean(values) * 1e12:.3f}")
                print(f"kick_{code}_{name}_largest_ps = {largest(values) * 1e12:.3f}")
    except (ValueError, OSError) as failure:
        print(f"carry_step.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
