#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py  block figures at the corner crossings
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner_table

# ----------------------------------------------------------------------------
# Figures and their targets
# ----------------------------------------------------------------------------

DIVIDE_RATIOS      = (12, 13, 14, 15, 16)
DIVIDER_CLOCKS_MHZ = (800, 1150)

# block, bench, figure, target as printed, test
ROWS = [
    ("bias",       "bias_check",    "unit_ua",             "starts, > 0",   lambda v: v > 0),
    ("bias",       "bias_check",    "restart_ua",          "restarts, > 0", lambda v: v > 0),
    ("dco",        "dco",           "band_low_mhz",        "<= 600",        lambda v: v <= 600),
    ("dco",        "dco",           "band_high_mhz",       ">= 800",        lambda v: v >= 800),
    ("dco",        "dco",           "band_overlap_pct",    ">= 25",         lambda v: v >= 25),
    ("dco",        "dco",           "fine_step_khz",       "<= 250",        lambda v: v <= 250),
    ("tdc",        "tdc_tb",        "tau_ps",              "near 30",       None),
    ("tdc",        "tdc_tb",        "range_ps",            ">= 400",        lambda v: v >= 400),
    ("tdc",        "tdc_tb",        "bubbles",             "0",             lambda v: v == 0),
    ("tdc",        "tdc_tb",        "unsettled",           "0",             lambda v: v == 0),
    ("divider",    "divider_tb",    "ratio_error",         "<= 0.01",       lambda v: v <= 0.01),
    ("dca",        "dca_tb",        "duty_dca_c0_pct",     "<= 49",         lambda v: v <= 49),
    ("dca",        "dca_tb",        "duty_dca_c63_pct",    ">= 51",         lambda v: v >= 51),
    ("dca",        "dca_tb",        "range_pct",           ">= 12",         lambda v: v >= 12),
    ("dca",        "dca_tb",        "step_max_pct",        "<= 0.3",        lambda v: v <= 0.3),
    ("outbuf",     "outbuf_tb",     "rise_2080_ps",        "<= 80",         lambda v: v <= 80),
    ("outbuf",     "outbuf_tb",     "fall_2080_ps",        "<= 80",         lambda v: v <= 80),
    ("averager",   "averager_tb",   "ripple_mv",           "<= 0.5",        lambda v: v <= 0.5),
    ("averager",   "averager_tb",   "settle_ns",           "<= 150",        lambda v: v <= 150),
    ("comparator", "comparator_tb", "decision_ns",         "<= 2",          lambda v: v <= 2),
    ("comparator", "comparator_tb", "errors",              "0",             lambda v: v == 0),
    ("comparator", "comparator_tb", "trim_step_mv",        "<= 4",          lambda v: v <= 4),
    ("comparator", "comparator_tb", "trim_range_low_mv",   "<= -60",        lambda v: v <= -60),
    ("comparator", "comparator_tb", "trim_range_high_mv",  ">= 60",         lambda v: v >= 60),
]


def divider_ratio_error(found):
    """Largest distance of a measured ratio from its N, over every N and clock."""
    names = [f"ratio_n{n}_{mhz}mhz" for mhz in DIVIDER_CLOCKS_MHZ for n in DIVIDE_RATIOS]
    if not all(name in found for name in names):
        return None
    return max(abs(found[f"ratio_n{n}_{mhz}mhz"] - n) for mhz in DIVIDER_CLOCKS_MHZ for n in DIVIDE_RATIOS)


def figure(bench, name, corner):
    log = corner_table.CORNER_DIR / corner / f"{bench}.log"
    if not log.is_file():
        return None
    found = corner_table.figures(bench, corner)
    if name == "ratio_error":
        return divider_ratio_error(found)
    return found.get(name)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def cells_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "cells"], capture_output=True, text=True, check=True)
    commit = head.stdout.strip()
    return commit + (" with uncommitted changes to cells/" if changed.stdout.strip() else "")


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def table(corners):
    misses = []
    rows = [["Block", "Figure", "Target"] + corners]
    for block, bench, name, target, test in ROWS:
        cells = [block, name, target]
        for corner in corners:
            value = figure(bench, name, corner)
            if value is None:
                cells.append("failed")
                misses.append(f"{block} {name} at {corner}: no figure")
            elif test is not None and not test(value):
                cells.append(f"{value:.4g} (miss)")
                misses.append(f"{block} {name} at {corner}: {value:.4g} against {target}")
            else:
                cells.append(f"{value:.4g}")
        rows.append(cells)
    return rows, misses


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: crossings_table.py OUT.rst CORNER...")
    out, corners = Path(arguments[0]), arguments[1:]
    bad = [c for c in corners if not re.fullmatch(r"\w\w_\dv\d\d_m?\d+c(_rc(low|high))?", c)]
    if bad:
        raise SystemExit(f"crossings_table.py: not a corner name: {' '.join(bad)}")

    rows, misses = table(corners)
    commit = cells_commit()
    rule = ".. " + "-" * 75
    lines = [
        rule,
        f".. {out.name}  block figures at the corner crossings",
        rule,
        "",
        ".. Generated by make crossings with benches/crossings_table.py. Do not edit.",
        "",
        f"The table was made by ``make crossings`` from the schematic with estimated wire loads,"
        f" on the cells of commit {commit}. A value outside its target is marked (miss), and a run"
        f" that gave no figure reads failed.",
        "",
    ]
    lines += list_table(rows)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for miss in misses:
        print(f"crossings: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
