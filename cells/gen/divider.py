# ----------------------------------------------------------------------------
# divider.py  TSPC programmable divider schematic
# ----------------------------------------------------------------------------

from schematic import Sheet, bus, run

# widths in um, all at L = 0.15 unless given
CLOCK_1_WN    = 1
CLOCK_1_WP    = 2
CLOCK_2_WN    = 2
CLOCK_2_WP    = 4
NOR_STAGE_WP  = 1.5
NOR_STAGE_WN  = 0.65
NOR_RESET_WN  = 0.42
NAND_STAGE_WP = 1
NAND_RESET_WP = 0.42
NAND_STAGE_WN = 1
SECOND_WP     = 0.84
SECOND_WN     = 1
THIRD_WP      = 1
THIRD_WN      = 0.65
FEEDBACK_WN   = 0.84
FEEDBACK_WP   = 1.5
OUT_A_WN      = 1
OUT_A_WP      = 0.42
OUT_B_WN      = 0.65
OUT_B_WP      = 1.3
DECODE_L      = 0.3

# "nor" stages reset qb low and "nand" stages reset it high
STAGE_RESETS = ["nor", "nand", "nand", "nor", "nand", "nor", "nand", "nor"]


def nor2(sheet, name, a, b, y, wn=0.42, wp=0.84, l=DECODE_L):
    stack = name.lower() + "_pu"
    sheet.nfet("MN%sa" % name, y, a, "vss", wn, l)
    sheet.nfet("MN%sb" % name, y, b, "vss", wn, l)
    sheet.pfet("MP%sa" % name, stack, a, "vdd", wp, l)
    sheet.pfet("MP%sb" % name, y, b, stack, wp, l)


def nand2(sheet, name, a, b, y, wn=0.65, wp=0.42, l=DECODE_L):
    stack = name.lower() + "_pd"
    sheet.nfet("MN%sa" % name, stack, a, "vss", wn, l)
    sheet.nfet("MN%sb" % name, y, b, stack, wn, l)
    sheet.pfet("MP%sa" % name, y, a, "vdd", wp, l)
    sheet.pfet("MP%sb" % name, y, b, "vdd", wp, l)


def stage(sheet, index, reset):
    data = "fb" if index == 0 else "qb%d" % (index - 1)
    first, second, output = "x%d" % index, "y%d" % index, "qb%d" % index
    upper, lower = "s%d_p1" % index, "s%d_n1" % index
    sheet.section("stage %d" % index, columns=6)

    # clocked input and reset
    if reset == "nor":
        sheet.pfet("MP%dd" % index, upper, data, "vdd", NOR_STAGE_WP, 0.15,
                   note="three-high stack, widened" if index == 0 else None)
        sheet.pfet("MP%dr" % index, "s%d_p2" % index, "rst", upper, NOR_STAGE_WP, 0.15,
                   note="stages alternate in polarity, so does the reset level" if index == 0 else None)
        sheet.pfet("MP%dc" % index, first, "ck", "s%d_p2" % index, NOR_STAGE_WP, 0.15)
        sheet.nfet("MN%dd" % index, first, data, "vss", NOR_STAGE_WN, 0.15)
        sheet.nfet("MN%dr" % index, first, "rst", "vss", NOR_RESET_WN, 0.15)
    else:
        sheet.pfet("MP%dd" % index, upper, data, "vdd", NAND_STAGE_WP, 0.15)
        sheet.pfet("MP%dr" % index, upper, "rstb", "vdd", NAND_RESET_WP, 0.15)
        sheet.pfet("MP%dc" % index, first, "ck", upper, NAND_STAGE_WP, 0.15)
        sheet.nfet("MN%dd" % index, first, data, lower, NAND_STAGE_WN, 0.15)
        sheet.nfet("MN%dr" % index, lower, "rstb", "vss", NAND_STAGE_WN, 0.15)

    # precharged middle and clocked output
    sheet.pfet("MP%dp" % index, second, "ck", "vdd", SECOND_WP, 0.15)
    sheet.nfet("MN%de" % index, second, "ck", "s%d_n2" % index, SECOND_WN, 0.15)
    sheet.nfet("MN%dx" % index, "s%d_n2" % index, first, "vss", SECOND_WN, 0.15)
    sheet.pfet("MP%do" % index, output, second, "vdd", THIRD_WP, 0.15)
    sheet.nfet("MN%dc" % index, output, "ck", "s%d_n3" % index, THIRD_WN, 0.15,
               note="narrower than stage 2, so y falls first" if index == 0 else None)
    sheet.nfet("MN%dy" % index, "s%d_n3" % index, second, "vss", THIRD_WN, 0.15)


def build():
    sheet = Sheet("divider", "TSPC programmable divider, N 12 to 16",
                  inputs=["clk", "rst", *bus("n", 4)], outputs=["div"])

    sheet.section("clock buffer", columns=6)
    sheet.inverter("CK1", "clk", "ckb", CLOCK_1_WN, CLOCK_1_WP, note="minimum L on the whole clocked path, needed at ss")
    sheet.inverter("CK2", "ckb", "ck", CLOCK_2_WN, CLOCK_2_WP)

    sheet.section("reset and ratio decode", columns=6)
    sheet.inverter("RST", "rst", "rstb", 0.42, 0.84)
    sheet.inverter("N4", "n_4", "n4b", 0.42, 0.84, l=DECODE_L)
    nor2(sheet, "EN5", "n_4", "n_1", "en5")
    nor2(sheet, "LOW", "n_1", "n_0", "low")
    nor2(sheet, "EN6", "n_4", "low", "en6")
    nand2(sheet, "BOTH", "n_1", "n_0", "both")
    nand2(sheet, "EN7", "n4b", "both", "en7")

    # fb = !(en5 qb5 + en6 t6 + en7 qb7)
    sheet.section("feedback", columns=6)
    sheet.inverter("T6", "qb6", "t6", 0.42, 0.84, note="odd N reads two adjacent taps")
    pull_up = "vdd"
    for ratio, tap in ((5, "qb5"), (6, "t6"), (7, "qb7")):
        enable, series, stack = "en%d" % ratio, "fb_n%d" % ratio, "fb" if ratio == 7 else "fb_p%d" % ratio
        sheet.nfet("MNFB%da" % ratio, "fb", enable, series, FEEDBACK_WN, 0.15)
        sheet.nfet("MNFB%db" % ratio, series, tap, "vss", FEEDBACK_WN, 0.15)
        sheet.pfet("MPFB%da" % ratio, stack, enable, pull_up, FEEDBACK_WP, 0.15)
        sheet.pfet("MPFB%db" % ratio, stack, tap, pull_up, FEEDBACK_WP, 0.15)
        pull_up = stack

    for index, reset in enumerate(STAGE_RESETS):
        stage(sheet, index, reset)

    sheet.section("output buffer", columns=6)
    sheet.inverter("OA", "qb1", "divb", OUT_A_WN, OUT_A_WP, note="weak pull-up keeps the qb1 edge dip off div")
    sheet.inverter("OB", "divb", "div", OUT_B_WN, OUT_B_WP)

    sheet.section("estimated wire loads", columns=10)
    for index in range(len(STAGE_RESETS)):
        sheet.wire_loads("0.5f", "x%d" % index, "y%d" % index)
        sheet.wire_loads("1f", "qb%d" % index)
    sheet.wire_loads("10f",  "ck")
    sheet.wire_loads("4f",   "rstb")
    sheet.wire_loads("2f",   "ckb", "div")
    sheet.wire_loads("1f",   "en5", "en6", "en7", "fb")
    sheet.wire_loads("0.5f", "n4b", "low", "both", "t6", "divb")
    return sheet


if __name__ == "__main__":
    run(build)
