# ----------------------------------------------------------------------------
# dca.py  duty-cycle adjuster schematic
# ----------------------------------------------------------------------------

from schematic import Sheet, bus, run

LEG_W        = 0.5
LEG_L        = 4
REFERENCE_WN = 4
STARVE_L     = 0.5
FINGER_WP    = 2
FINGER_WN    = 1.2
DIODE_WP     = 2.8
DIODE_WN     = 1.7
CODE_FINGERS = 2
SWITCH_WP    = 16
SWITCH_WN    = 8
STANDING     = 8

# fixed fingers of each stage, pmos and nmos
FIXED_FINGERS = {"1": (19, 18),
                 "2": (17, 18)}


def dac(sheet, name, node, gate):
    tag = name.lower()
    sheet.section("DAC %s, binary legs into %s" % (name, node), columns=6)
    for bit in range(6):
        note = {0: "long unit leg, near 1.3 uA", 5: "unit repeated, bins go by total W"}.get(bit)
        sheet.nfet("MN%sL%d" % (name, bit), node, "nbias", "s%s_%d" % (tag, bit), LEG_W, LEG_L,
                   mult=2 ** bit, note=note)
    sheet.nfet("MN%sL6" % name, node, "nbias", "vss", LEG_W, LEG_L, mult=STANDING,
               note="standing units keep the diode out of cut-off at code 0")
    for bit in range(6):
        sheet.nfet("MN%sS%d" % (name, bit), "s%s_%d" % (tag, bit), "%s_%d" % (gate, bit), "vss", 0.42, 0.15,
                   mult=2 ** bit)


def starved_inverter(sheet, tag, source, output, pcode, ncode):
    sheet.section("starved inverter %s (%s to %s)" % (tag, source, output), columns=6)
    upper, lower = "xp" + tag, "xn" + tag
    fixed_p, fixed_n = FIXED_FINGERS[tag]
    sheet.pfet("MP%sS" % tag, upper, source, "vdd", SWITCH_WP, 0.15, nf=SWITCH_WP // 4,
               note="wide, its drop starves the pmos")
    sheet.pfet("MP%sF" % tag, output, "vpref", upper, FINGER_WP * fixed_p, STARVE_L, nf=fixed_p,
               note="fixed part, sets the edge rate")
    sheet.pfet("MP%sC" % tag, output, pcode, upper, FINGER_WP * CODE_FINGERS, STARVE_L, nf=CODE_FINGERS,
               note="code part, sets the range")
    sheet.nfet("MN%sS" % tag, lower, source, "vss", SWITCH_WN, 0.15, nf=SWITCH_WN // 2)
    sheet.nfet("MN%sF" % tag, output, "vnref", lower, FINGER_WN * fixed_n, STARVE_L, nf=fixed_n,
               note="fixed part, sets the edge rate")
    sheet.nfet("MN%sC" % tag, output, ncode, lower, FINGER_WN * CODE_FINGERS, STARVE_L, nf=CODE_FINGERS,
               note="code part, sets the range")


def build():
    sheet = Sheet("dca", "duty-cycle adjuster, two coded starved inverters",
                  inputs=["nbias", "in", *bus("code", 5)], outputs=["out"])

    sheet.section("code complement", columns=6)
    for bit in range(6):
        sheet.pfet("MPI%d" % bit, "codeb_%d" % bit, "code_%d" % bit, "vdd", 0.84, 0.15)
    for bit in range(6):
        sheet.nfet("MNI%d" % bit, "codeb_%d" % bit, "code_%d" % bit, "vss", 0.42, 0.15)

    sheet.section("bias reference", columns=6)
    sheet.nfet("MNR1", "vpref", "nbias", "vss", REFERENCE_WN, 1, note="two 20 uA units")
    sheet.pfet("MPR1", "vpref", "vpref", "vdd", FINGER_WP, STARVE_L)
    sheet.pfet("MPR2", "vnref", "vpref", "vdd", FINGER_WP, STARVE_L)
    sheet.nfet("MNR2", "vnref", "vnref", "vss", FINGER_WN, STARVE_L)

    dac(sheet, "A", "vpa", "code")
    dac(sheet, "B", "vpb", "codeb")

    sheet.section("code diodes and copies", columns=6)
    for name in "AB":
        upper, lower = "vp" + name.lower(), "vn" + name.lower()
        sheet.pfet("MP%s1" % name, upper, upper, "vdd", DIODE_WP, STARVE_L,
                   note="wider than the 2 um code fingers, trims the range" if name == "A" else None)
        sheet.pfet("MP%s2" % name, lower, upper, "vdd", DIODE_WP, STARVE_L)
        sheet.nfet("MN%s1" % name, lower, lower, "vss", DIODE_WN, STARVE_L)

    # The rising edge of mid and the falling edge of out lengthen the high
    # time as the code drops.
    starved_inverter(sheet, "1", "in", "mid", "vpb", "vna")
    sheet.note("A higher code strengthens the mid pull-down and the out pull-up and weakens the other two edges,\n"
               "so the high time of out grows with the code.")
    starved_inverter(sheet, "2", "mid", "out", "vpa", "vnb")

    sheet.section("bias decoupling", columns=6)
    for node, rail in (("vpref", "vdd"), ("vpa", "vdd"), ("vpb", "vdd"),
                       ("vnref", "vss"), ("vna", "vss"), ("vnb", "vss")):
        sheet.mim("C" + node, node, rail, 10, 10)

    sheet.section("estimated wire loads")
    sheet.wire_loads("3f",   "mid", "out")
    sheet.wire_loads("1f",   "xp1", "xn1", "xp2", "xn2")
    sheet.wire_loads("5f",   "vpref", "vnref", "vpa", "vpb", "vna", "vnb")
    sheet.wire_loads("0.5f", *["s%s_%d" % (side, bit) for side in "ab" for bit in range(6)])
    sheet.wire_loads("1f",   *["codeb_%d" % bit for bit in range(6)])
    return sheet


if __name__ == "__main__":
    run(build)
