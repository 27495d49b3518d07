#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py  bias line errors at the first band count
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

# column of each watched node in the deck's wrdata files
COLUMNS = {
    "out":   "v(out)",
    "nbias": "v(nbias)",
    "pg":    "v(xbias.pg)",
    "nbr1":  "v(xdco.nbr1)",
    "nbf":   "v(xdco.nbf)",
    "nfd":   "v(xdco.nfd)",
    "nfr1":  "v(xdco.nfr1)",
    "nfa":   "v(xdco.nfa)",
    "pfr":   "v(xdco.pfr)",
    "nfb":   "v(xdco.nfb)",
    "ncas":  "v(xdco.ncas)",
    "pdump": "v(xdco.pdump)",
    "dt":    "v(xdco.dt)",
    "da":    "v(xdco.da)",
    "dg":    "v(xdco.dg)",
    "pctrl": "v(xdco.pctrl)",
    "nctrl": "v(xdco.nctrl)",
}
LINES = [name for name in COLUMNS if name != "out"]

WINDOW_CYCLES = 128
DRIFT_START   = 1e-6
TIMING_KEYS   = ("count_start_s", "supply_v")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_columns(path, columns=COLUMNS):
    """Read a wrdata file whose header names exactly the given columns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    with path.open() as handle:
        header = handle.readline().split()
    expected = ["time"] + list(columns.values())
    if header != expected:
        raise MeasureError(f"{path}: header {' '.join(header)} is not {' '.join(expected)}")
    time, values = measure.read_wrdata(path, list(columns), single_scale=True)
    return time, values


def read_figures(path, keys):
    """name = number lines, every key present exactly once."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in keys:
            continue
        if match.group(1) in found:
            raise MeasureError(f"{path}: {match.group(1)} given twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"{path}: {' '.join(missing)} missing")
    return found


# ----------------------------------------------------------------------------
# Windows of whole ring cycles
# ----------------------------------------------------------------------------

def cycle_window(time, out, level, start=None, stop=None, cycles=WINDOW_CYCLES):
    """First and last rising edge of whole cycles from start, or up to stop."""
    rises = measure.crossings(time, out, level, "rise")
    if start is not None:
        rises = rises[rises >= start][:cycles + 1]
    if stop is not None:
        rises = rises[rises <= stop][-(cycles + 1):]
    if len(rises) < cycles + 1:
        raise MeasureError(f"{len(rises) - 1 if len(rises) else 0} whole cycles in the window, "
                           f"{cycles} needed")
    return rises[0], rises[-1]


def window_mean(time, value, first, last):
    """Time average of value from first to last, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= first < last <= time[-1]:
        raise MeasureError(f"window {first:.6e} to {last:.6e} s outside the data")
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    samples = np.concatenate(([np.interp(first, time, value)], value[inside],
                              [np.interp(last, time, value)]))
    return np.trapezoid(samples, grid) / (last - first)


def window_values(time, values, first, last, cycles=WINDOW_CYCLES):
    means = {name: window_mean(time, values[name], first, last) for name in LINES}
    return means, cycles / (last - first)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def errors(count, final, count_start, supply, cycles=WINDOW_CYCLES, drift_start=DRIFT_START):
    """Line errors at the first count against the final run, in mV.

    count and final are (time, values) pairs. The count window holds the
    whole cycles that follow count_start. The final value is the mean over
    the last whole cycles of the final run, and the drift is that mean less
    the mean over the cycles from drift_start on.
    """
    level = supply / 2

    time, values = count
    first, last = cycle_window(time, values["out"], level, start=count_start, cycles=cycles)
    at_count, count_hz = window_values(time, values, first, last, cycles)

    time, values = final
    first, last = cycle_window(time, values["out"], level, stop=time[-1], cycles=cycles)
    settled, final_hz = window_values(time, values, first, last, cycles)
    early_first, early_last = cycle_window(time, values["out"], level, start=drift_start,
                                           cycles=cycles)
    if early_last > first:
        raise MeasureError("the final run is too short for two separate windows")
    early, _ = window_values(time, values, early_first, early_last, cycles)

    figures = {f"{name}_error_mv": 1e3 * (at_count[name] - settled[name]) for name in LINES}
    figures["worst_error_mv"] = max(abs(figures[f"{name}_error_mv"]) for name in LINES)
    figures["final_drift_mv"] = max(1e3 * abs(settled[name] - early[name]) for name in LINES)
    figures["count_mhz"] = count_hz / 1e6
    figures["final_mhz"] = final_hz / 1e6
    figures["frequency_error_pct"] = 100 * (count_hz / final_hz - 1)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the corner's run folder")
    args = parser.parse_args(argv)

    timing = read_figures(args.run / "timing.txt", TIMING_KEYS)
    cpu = read_figures(args.run / "bias_startup_tb.time", ("cpu_user_s", "cpu_system_s"))
    figures = errors(read_columns(args.run / "count.txt"), read_columns(args.run / "final.txt"),
                     timing["count_start_s"], timing["supply_v"])
    figures["cpu_s"] = cpu["cpu_user_s"] + cpu["cpu_system_s"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
