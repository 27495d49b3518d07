#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py  top band of the drawn ring over temperature
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco

# four 20 uA units into the bias cell's output diode (dco.REFERENCE_LINES)
REFERENCE_UA = 80.0


def band_high(frequency_at):
    """Lowest top-band frequency over the temperatures, with each one's figure.

    frequency_at(temp) is the frequency at coarse 0 and fine full scale.
    """
    figures = {}
    for temp in dco.TEMPERATURES:
        mhz = frequency_at(temp)
        if not (isinstance(mhz, float) and mhz > 0):
            raise ValueError(f"no frequency at {temp:g} C")
        figures[temp] = mhz
    return min(figures.values()), figures


def label(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def main():
    env = dco.environment("ring.py")
    rig = dco.Rig(Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"],
                  env["SIGNOFF_CORNER"], name="ring", reference_ua=REFERENCE_UA)

    def frequency_at(temp):
        rig.set_temperature(temp)
        return float(rig.frequency(0, dco.FINE_MAX, guess_mhz=1300.0))

    try:
        lowest, figures = band_high(frequency_at)
    except (dco.SimulationError, ValueError) as failure:
        print(f"ring.py: {failure}", file=sys.stderr)
        return 1
    finally:
        rig.close()
    for temp, mhz in figures.items():
        print(f"band_high_{label(temp)}_mhz = {mhz:.4g}")
    print(f"band_high_mhz = {lowest:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
