#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corner_table.py  table of one bench's figures at each corner
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CORNER_DIR = Path("build/corners")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(bench, corner):
    log = CORNER_DIR / corner / f"{bench}.log"
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    bench, names = sys.argv[1], sys.argv[2:]
    corners = [name for name in names if re.fullmatch(r"\w\w_\dv\d\d_m?\d+c", name)]
    wanted = [name for name in names if name not in corners]
    table = {corner: figures(bench, corner) for corner in corners}

    # a figure missing at any corner fails the run
    missing = [f"{corner}:{name}" for corner in corners for name in wanted
               if name not in table[corner]]
    if missing:
        print(f"{bench}: figures missing: {' '.join(missing)}")
        return 1

    width = max(len(name) for name in wanted)
    print(f"{bench:<{width}}" + "".join(f"{corner:>15}" for corner in corners))
    for name in wanted:
        print(f"{name:<{width}}" + "".join(f"{table[corner][name]:>15.4g}" for corner in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
