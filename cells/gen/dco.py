# ----------------------------------------------------------------------------
# dco.py  three-stage starved ring oscillator schematic
# ----------------------------------------------------------------------------

from schematic import Sheet, bus, run

# ring inverters and starvers
INVERTER_L   = 0.15
INVERTER_WP  = 16
INVERTER_NFP = 4
INVERTER_WN  = 8
INVERTER_NFN = 2
STARVE_WP    = 160
STARVE_NFP   = 32
STARVE_WN    = 32
STARVE_NFN   = 8
STARVE_L     = 0.5

# control diodes
DIODE_WP     = 20
DIODE_NFP    = 4
DIODE_WN     = 4

# mirrors and fine bank
BASE_UNITS   = 5
A_REFERENCE  = 7
B_REFERENCE  = 64
UNIT_W       = 2
UNIT_L       = 1
SWITCH_W     = 0.42
SWITCH_L     = 0.15
DUMP_W       = 6.4
REFERENCE_W  = 2
REFERENCE_L  = 2
A_W          = 1.0
A_L          = 2.0
B_W          = 0.42
B_L          = 8.0
OFF_W        = 0.42
OFF_L        = 0.15

# coarse bank
UNIT_CAP     = 1.9
FIXED_CAP    = 6.3
CAP_SWITCH_W = 1
HOLD_W       = 0.42
HOLD_L       = 0.15


def ring_stage(sheet, stage, source, output):
    upper, lower = "ap%d" % stage, "an%d" % stage
    sheet.section("ring stage %d (%s to %s)" % (stage, source, output))
    sheet.pfet("MSP%d" % stage, upper, "pctrl", "vdd", STARVE_WP, STARVE_L, nf=STARVE_NFP)
    sheet.pfet("MP%d" % stage, output, source, upper, INVERTER_WP, INVERTER_L, nf=INVERTER_NFP,
               note="min L for top-band speed" if stage == 1 else None)
    sheet.nfet("MN%d" % stage, output, source, lower, INVERTER_WN, INVERTER_L, nf=INVERTER_NFN)
    sheet.nfet("MSN%d" % stage, lower, "nctrl", "vss", STARVE_WN, STARVE_L, nf=STARVE_NFN)
    sheet.mim("CF%d" % stage, output, "vss", FIXED_CAP, FIXED_CAP,
              note="fixed load, sets coarse spacing" if stage == 1 else None)

    # An off plate is held at the mean of its own ring node through a pfet
    # across the MIM. Held at vdd instead, its 1.6 V swing would forward-bias
    # the pfet drain by 0.6 V on every cycle.
    sheet.newline()
    for bit in range(4, -1, -1):
        switched = "cb%d_%d" % (stage, bit)
        sheet.mim("CC%d_%d" % (stage, bit), output, switched, UNIT_CAP, UNIT_CAP, mult=2 ** bit)
        sheet.nfet("MC%d_%d" % (stage, bit), switched, "coarse_%d" % bit, "vss", CAP_SWITCH_W, 0.15, mult=2 ** bit)
        sheet.pfet("MH%d_%d" % (stage, bit), switched, "coarse_%d" % bit, output, HOLD_W, HOLD_L,
                   note="min size, its caps slow band 0\none per bit, 16 units settle in 20 ns"
                   if stage == 1 and bit == 4 else None)

    sheet.newline()
    sheet.wire_loads("5f", output)
    sheet.wire_loads("2f", upper, lower)
    sheet.wire_loads("1f", *["cb%d_%d" % (stage, bit) for bit in range(4, -1, -1)])


def build():
    sheet = Sheet("dco", "three-stage starved ring with coarse and fine banks",
                  inputs=["nbias", *bus("coarse", 4), *bus("fine", 10)], outputs=["out"])

    sheet.section("control current, base plus fine bank")
    sheet.nfet("MBASE", "pctrl", "nbias", "vss", UNIT_W * BASE_UNITS, UNIT_L, nf=BASE_UNITS,
               note="base current, 5 units")
    sheet.pfet("MPD", "pctrl", "pctrl", "vdd", DIODE_WP, STARVE_L, nf=DIODE_NFP, note="1/8 of a starver")
    sheet.pfet("MPM", "nctrl", "pctrl", "vdd", DIODE_WP, STARVE_L, nf=DIODE_NFP)
    sheet.nfet("MND", "nctrl", "nctrl", "vss", DIODE_WN, STARVE_L, note="1/8 of a starver")

    sheet.section("fine segment references")
    sheet.nfet("MFR",  "pfr", "nbias", "vss", UNIT_W,      UNIT_L)
    sheet.pfet("MFRD", "pfr", "pfr",   "vdd", REFERENCE_W, REFERENCE_L, mult=A_REFERENCE)
    sheet.pfet("MFA",  "nfa", "pfr",   "vdd", REFERENCE_W, REFERENCE_L, mult=A_REFERENCE)
    sheet.nfet("MFAD", "nfa", "nfa",   "vss", A_W,         A_L,         mult=A_REFERENCE,
               note="7 units, 2.9 uA each")
    sheet.pfet("MFB",  "nfb", "pfr",   "vdd", REFERENCE_W, REFERENCE_L, note="one seventh of the reference")
    sheet.nfet("MFBD", "nfb", "nfb",   "vss", B_W,         B_L,         mult=B_REFERENCE,
               note="64 units, one fine LSB each")

    # An off bit steers its unit current into pdump, a diode held near the
    # voltage of pctrl, rather than leave MF in triode. Moving 55 nfb units
    # from triode into saturation kicked nfb by 42 mV, and nfb takes about
    # 40 ns to recover. Dumped to vdd instead, an off bit's fs sat at 1.07 V
    # against 0.50 V on, and a carry of 63 units, each with its own switch,
    # moved pctrl by 34 mV for 3 ns and cost the ring 375 ps of phase. Minimum
    # switches, one a bit on nfb and one a unit on nfa, and a dump node near
    # pctrl remove most of that charge. A single switch for bit 10 dropped
    # its 46 uA enough to cost MF10 1.7% of its current.
    sheet.section("fine bank, bits 10 to 6 on nfa and 5 to 0 on nfb")
    sheet.pfet("MPDX", "pdump", "pdump", "vdd", DUMP_W, STARVE_L, nf=2,
               note="MPD scaled to the off current\nat mid code: pdump = pctrl there")
    for bit in range(10, -1, -1):
        if bit >= 6:
            gate, mult, width, length = "nfa", 2 ** (bit - 6), A_W, A_L
            switches = mult
        else:
            gate, mult, width, length = "nfb", 2 ** bit, B_W, B_L
            switches = 1
        sheet.nfet("MF%d" % bit, "fs%d" % bit, gate, "vss", width, length, mult=mult,
                   note="long B unit keeps the A:B ratio over T" if bit == 0 else None)
        sheet.nfet("MFS%d" % bit, "pctrl", "fine_%d" % bit, "fs%d" % bit, SWITCH_W, SWITCH_L, mult=switches,
                   note="min switch, one a bit on nfb\n(1.4 uA at most): least charge" if bit == 0 else
                   "one a unit on nfa: 2.9 uA drops\nabout 5 mV, so MF keeps its Vds" if bit == 6 else None)
        sheet.nfet("MFD%d" % bit, "pdump", "fine_off_%d" % bit, "fs%d" % bit, SWITCH_W, SWITCH_L, mult=switches,
                   note="same as MFS, keeps MF saturated\nand fs near pctrl when off" if bit == 0 else None)
        sheet.inverter("FI%d" % bit, "fine_%d" % bit, "fine_off_%d" % bit, OFF_W, OFF_W, OFF_L,
                       note="min size, gates one bit's dump" if bit == 0 else None)

    nodes = ["n3", "n1", "n2", "n3"]
    for stage in range(1, 4):
        ring_stage(sheet, stage, nodes[stage - 1], nodes[stage])

    sheet.section("output inverter pair")
    sheet.pfet("MOP1", "ob",  "n3", "vdd", 2, 0.15)
    sheet.nfet("MON1", "ob",  "n3", "vss", 1, 0.15)
    sheet.pfet("MOP2", "out", "ob", "vdd", 6, 0.15, nf=2)
    sheet.nfet("MON2", "out", "ob", "vss", 3, 0.15)

    sheet.section("estimated wire loads")
    sheet.wire_loads("1f",  *["fs%d" % bit for bit in range(10, -1, -1)])
    sheet.wire_loads("1f",  *["fine_off_%d" % bit for bit in range(10, -1, -1)])
    sheet.wire_loads("2f",  "ob")
    sheet.wire_loads("10f", "out", "pctrl", "nctrl", "pdump")
    sheet.wire_loads("5f",  "pfr", "nfa", "nfb")
    return sheet


if __name__ == "__main__":
    run(build)
