# ----------------------------------------------------------------------------
# comparator.py  StrongARM comparator with input swap schematic
# ----------------------------------------------------------------------------

from schematic import Sheet, run

PAIR_W   = 4
PAIR_L   = 0.5
TAIL_W   = 4
LATCH_WN = 1
LATCH_WP = 1
LATCH_L  = 0.15


def build():
    sheet = Sheet("comparator", "StrongARM comparator with input swap",
                  inputs=["clk", "swap", "inp", "inn"], outputs=["out"])

    sheet.section("swap control")
    sheet.inverter("W", "swap", "swapb", 0.42, 0.84)

    sheet.section("input swap switches")
    for index, source, drain, ngate, pgate in ((1, "inp", "gp", "swapb", "swap"),
                                               (2, "inn", "gn", "swapb", "swap"),
                                               (3, "inp", "gn", "swap",  "swapb"),
                                               (4, "inn", "gp", "swap",  "swapb")):
        sheet.nfet("MNT%d" % index, drain, ngate, source, 1, 0.15)
        sheet.pfet("MPT%d" % index, drain, pgate, source, 2, 0.15)

    sheet.section("StrongARM latch")
    sheet.nfet("MN0", "tail", "clk", "vss",  TAIL_W,   0.15,    nf=2)
    sheet.nfet("MN1", "d1",   "gp",  "tail", PAIR_W,   PAIR_L,  nf=2, note="larger than minimum for offset")
    sheet.nfet("MN2", "d2",   "gn",  "tail", PAIR_W,   PAIR_L,  nf=2, note="larger than minimum for offset")
    sheet.nfet("MN3", "ln",   "lp",  "d1",   LATCH_WN, LATCH_L)
    sheet.nfet("MN4", "lp",   "ln",  "d2",   LATCH_WN, LATCH_L)
    sheet.pfet("MP3", "ln",   "lp",  "vdd",  LATCH_WP, LATCH_L)
    sheet.pfet("MP4", "lp",   "ln",  "vdd",  LATCH_WP, LATCH_L)
    sheet.newline()
    for index, node in enumerate(("ln", "lp", "d1", "d2"), start=1):
        sheet.pfet("MPR%d" % index, node, "clk", "vdd", 0.84, 0.15)

    # Inverters ahead of the set-reset latch keep its state off ln and lp,
    # whose load would otherwise depend on the last decision and add hysteresis.
    sheet.section("latch output inverters")
    sheet.inverter("B1", "ln", "sn", 0.42, 0.84)
    sheet.inverter("B2", "lp", "rn", 0.42, 0.84)

    sheet.section("set-reset latch")
    for first, stack, reset, output, other in ((1, "ps1", "rn", "q", "qb"),
                                               (3, "ps2", "sn", "qb", "q")):
        second = first + 1
        sheet.pfet("MPS%d" % first,  stack,  reset, "vdd", 1.68, 0.15)
        sheet.pfet("MPS%d" % second, output, other, stack, 1.68, 0.15)
        sheet.nfet("MNS%d" % first,  output, reset, "vss", 0.42, 0.15)
        sheet.nfet("MNS%d" % second, output, other, "vss", 0.42, 0.15)

    sheet.section("output inverters")
    sheet.inverter("O1", "q",    "outb", 0.42, 0.84)
    sheet.inverter("O2", "outb", "out",  0.84, 1.68)
    sheet.inverter("O3", "qb",   "qbl",  0.42, 0.84, note="dummy load, balances q and qb")

    sheet.section("estimated wire loads")
    sheet.wire_loads("1f",   "swapb", "gp", "gn", "tail", "ln", "lp", "q", "qb")
    sheet.wire_loads("0.5f", "d1", "d2", "sn", "rn", "outb", "qbl")
    sheet.wire_loads("0.2f", "ps1", "ps2")
    return sheet


if __name__ == "__main__":
    run(build)
