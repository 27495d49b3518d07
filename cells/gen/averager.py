# ----------------------------------------------------------------------------
# averager.py  RC averager and mid-supply reference schematic
# ----------------------------------------------------------------------------

from schematic import Sheet, run


def build():
    sheet = Sheet("averager", "two-pole RC averager and mid-supply reference",
                  inputs=["in"], outputs=["avg", "half"])

    sheet.section("two-pole filter", columns=4)
    sheet.resistor("R1", "in",   "filt", "vss", 0.35, 24.5, note="about 25 kohm")
    sheet.mim("C1",      "filt", "vss",         17,   17,   note="about 600 fF")
    sheet.resistor("R2", "filt", "avg",  "vss", 0.35, 123,  note="5x R1 to keep the poles apart")
    sheet.mim("C2",      "avg",  "vss",         7.5,  7.5,  note="about 120 fF")

    sheet.section("mid-supply reference", columns=4)
    sheet.resistor("R3", "vdd",  "half", "vss", 0.35, 246,  note="matches the avg source impedance")
    sheet.resistor("R4", "half", "vss",  "vss", 0.35, 246)
    sheet.mim("C3",      "half", "vdd",         5.5,  5.5,  note="split to both rails to hold VDD/2")
    sheet.mim("C4",      "half", "vss",         5.5,  5.5)

    sheet.section("estimated wire loads", columns=4)
    sheet.wire_loads("2f", "filt")
    sheet.wire_loads("3f", "avg", "half")
    return sheet


if __name__ == "__main__":
    run(build)
