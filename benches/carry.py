#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# carry.py  fine-code carry steps of the 800 MHz band
# ----------------------------------------------------------------------------

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

TARGET_MHZ     = 800.0
LOW_BITS       = 6
SEGMENT        = 2 ** LOW_BITS
SEGMENTS       = (dco.FINE_MAX + 1) // SEGMENT
CHECK_SPAN     = 256
TOLERANCE      = 0.05


# ----------------------------------------------------------------------------
# Carries
# ----------------------------------------------------------------------------

def segment_carries():
    """Codes c whose step to c + 1 switches the next segmented unit on."""
    return [SEGMENT * t + SEGMENT - 1 for t in range(SEGMENTS - 1)]


def low_carries():
    """Codes c in the first segment whose step to c + 1 carries into bit k, k = 1 to LOW_BITS - 1."""
    return [2 ** bit - 1 for bit in range(1, LOW_BITS)]


def operating_codes(segment):
    """Every code whose control voltage the steps need, with the low carries taken in segment."""
    if not (isinstance(segment, int) and 0 <= segment < SEGMENTS):
        raise ValueError(f"segment {segment!r} is not a fine segment")
    codes = {0, dco.FINE_MAX}
    for code in segment_carries():
        codes.update((code, code + 1))
    base = SEGMENT * segment
    for code in low_carries():
        codes.update((base + code, base + code + 1))
    return sorted(codes)


def _checked(pctrl, codes):
    missing = [c for c in codes if c not in pctrl]
    if missing:
        raise ValueError(f"no control voltage at codes {missing[:4]}")
    values = [pctrl[c] for c in codes]
    if not all(isinstance(v, float) and math.isfinite(v) for v in values):
        raise ValueError("control voltage is not a finite number")


class Scale:
    """Frequency against control voltage through three transient points."""

    def __init__(self, volts, mhz):
        if len(volts) != 3 or len(mhz) != 3 or len(set(volts)) != 3:
            raise ValueError("need three distinct control voltages")
        if not all(math.isfinite(v) for v in volts) or not all(math.isfinite(f) and f > 0 for f in mhz):
            raise ValueError("transient points must be finite, frequencies positive")
        self.coefficients = np.polyfit(np.asarray(volts, dtype=float), np.asarray(mhz, dtype=float), 2)
        slopes = np.polyval(np.polyder(self.coefficients), np.asarray(volts, dtype=float))
        if not (np.all(slopes < 0) or np.all(slopes > 0)):
            raise ValueError("frequency is not monotonic in the control voltage")

    def __call__(self, volts):
        return np.polyval(self.coefficients, volts)


def carry_steps(pctrl, scale, segment):
    """Frequency step in kHz at every carry, as {code: step}.

    A segment carry is taken where it happens. A carry into bit k of the low
    binary bits switches the same units in every segment, so its current
    step is measured once, in segment, and each segment's copy of it is
    that step in control volts scaled by the segment's own span from code
    64t to 64t + 63.
    """
    codes = operating_codes(segment)
    _checked(pctrl, codes)
    steps = {}
    for code in segment_carries():
        steps[code] = 1e3 * float(scale(pctrl[code + 1]) - scale(pctrl[code]))

    def start(t):
        return pctrl[SEGMENT * t]

    spans = [pctrl[SEGMENT * t + SEGMENT - 1] - start(t) for t in range(SEGMENTS)]
    if any(span == 0 for span in spans):
        raise ValueError("a segment's low bits do not move the control voltage")
    base = SEGMENT * segment
    for low in low_carries():
        volts = pctrl[base + low + 1] - pctrl[base + low]
        share = volts / spans[segment]
        for t in range(SEGMENTS):
            code = SEGMENT * t + low
            middle = start(t) + spans[t] * (low + 0.5) / (SEGMENT - 1)
            slope = float(scale(middle + 1e-4) - scale(middle - 1e-4)) / 2e-4
            steps[code] = 1e3 * share * spans[t] * slope
    return dict(sorted(steps.items()))


def worst_carry(steps):
    """The carry with the largest step, as (code, kHz)."""
    if not steps:
        raise ValueError("no carry steps")
    values = list(steps.values())
    if not all(isinstance(v, float) and math.isfinite(v) for v in values):
        raise ValueError("a carry step is not a finite number")
    code = max(steps, key=lambda c: abs(steps[c]))
    return code, abs(steps[code])


def check_codes(worst):
    """Codes of the transient check: a code measured for the scale, and one across the worst carry from it."""
    if not (isinstance(worst, int) and 0 <= worst < dco.FINE_MAX):
        raise ValueError(f"carry code {worst!r} is not in the fine range")
    anchor = min(dco.FINE_POINTS, key=lambda code: abs(code - worst - 0.5))
    if anchor <= worst:
        return anchor, min(anchor + max(CHECK_SPAN, worst + 1 - anchor), dco.FINE_MAX)
    return max(anchor - max(CHECK_SPAN, anchor - worst), 0), anchor


def scale_ratio(predicted_mhz, measured_mhz):
    """Predicted over measured frequency change of the transient check."""
    if not all(math.isfinite(v) for v in (predicted_mhz, measured_mhz)) or measured_mhz == 0:
        raise ValueError("transient check needs a finite, nonzero change")
    return predicted_mhz / measured_mhz


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(folder, header, netlist, vdd, corner, temp):
    rig = dco.Rig(folder, header, netlist, vdd, corner, name="carry")
    try:
        rig.set_temperature(temp)

        # band by the logic's search, then the band's own tuning curve
        run = {"count": dco.TUNING_EDGES, "latest": True}
        band, curve, seen = dco.band_curve(rig, TARGET_MHZ, **run)

        def frequency(code, guess):
            if (band, code) not in seen:
                seen[(band, code)] = rig.frequency(band, code, guess_mhz=guess, **run)
            return seen[(band, code)]

        lock = curve.solve(TARGET_MHZ)
        if not math.isfinite(lock):
            raise dco.SimulationError(f"band {band} can't reach {TARGET_MHZ:g} MHz")
        lock = int(min(max(round(lock), 0), dco.FINE_MAX))
        segment = min(lock // SEGMENT, SEGMENTS - 1)

        wanted = sorted(set(operating_codes(segment)) | {dco.FINE_MID})
        pctrl = {code: rig.pctrl(code) for code in wanted}
        scale = Scale([pctrl[c] for c in dco.FINE_POINTS], [seen[(band, c)] for c in dco.FINE_POINTS])
        steps = carry_steps(pctrl, scale, segment)
        worst, step = worst_carry(steps)

        # transient check of the scale across the worst carry
        low, high = check_codes(worst)
        for code in (low, high):
            if code not in pctrl:
                pctrl[code] = rig.pctrl(code)
        change = frequency(high, float(curve(high))) - frequency(low, float(curve(low)))
        ratio = scale_ratio(float(scale(pctrl[high]) - scale(pctrl[low])), change)
        runs = rig.runs
    finally:
        rig.close()

    if abs(ratio - 1.0) > TOLERANCE:
        raise dco.SimulationError(f"transient check: the operating-point scale is {ratio:.3f} of the transient "
                                  f"change from code {low} to {high}")
    return {
        "fine_step_khz": step,
        "worst_code": worst,
        "worst_signed_khz": steps[worst],
        "lsb_khz": float(curve.slope(lock)) * 1e3,
        "lsb_low_khz": float(curve.slope(0)) * 1e3,
        "coarse": band,
        "lock_code": lock,
        "scale_check": ratio,
        "carries": len(steps),
        "transient_runs": runs,
        "operating_points": len(pctrl),
    }


def main(arguments):
    if arguments:
        raise SystemExit("usage: carry.py")
    env = dco.environment("carry.py")
    folder = Path(env["SIGNOFF_DIR"])
    try:
        result = measure(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"],
                         env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"]))
    except (dco.SimulationError, ValueError) as failure:
        print(f"carry.py: {failure}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"carry.py: seed {os.environ.get('SIGNOFF_SEED', 'none')}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
