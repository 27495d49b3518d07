# ----------------------------------------------------------------------------
# bias.py  Vgs/R current reference schematic
# ----------------------------------------------------------------------------

from schematic import Sheet, run

M1_W   = 2.0
M1_L   = 1.0
R_L    = 40.0
PMOS_W = 16.0
PMOS_L = 2.0
PAIR_W = 16.0
CCOMP  = 30.0
CDECAP = 20.0


def build():
    sheet = Sheet("bias", "Vgs/R current reference, 20 uA unit", inputs=["pd"], outputs=["nbias"])

    sheet.section("reference core")
    sheet.pfet("MP1", "vgs", "pg", "vdd", PMOS_W, PMOS_L)
    sheet.nfet("M1", "vgs", "vgs", "vss", M1_W, M1_L, note="size sets the TC against the ring")
    sheet.pfet("MP2", "vr", "pg", "vdd", PMOS_W, PMOS_L)
    sheet.place("res_high_po_0p35", "R1", {"P": "vr", "M": "vss", "B": "vss"}, L=R_L)

    sheet.section("error amplifier")
    sheet.nfet("MA1", "om", "vr",  "tail", PAIR_W, 1, nf=2, note="wide pair keeps tail headroom")
    sheet.nfet("MA2", "pg", "vgs", "tail", PAIR_W, 1, nf=2)
    sheet.pfet("ML1", "om", "om",  "vdd",  4, 1)
    sheet.pfet("ML2", "pg", "om",  "vdd",  4, 1)
    sheet.nfet("MT", "tail", "nbias", "vss", 2, 1)
    sheet.mim("CC", "vdd", "pg", CCOMP, CCOMP, note="dominant pole well below the vr pole near 30 MHz")

    sheet.section("output unit")
    sheet.pfet("MP3", "nbias", "pg", "vdd", PMOS_W, PMOS_L)
    sheet.nfet("MO", "nbias", "nbias", "vss", 2, 1)
    sheet.mim("CN", "nbias", "vss", CDECAP, CDECAP, note="holds nbias against DCA kickback")

    sheet.section("start-up")
    sheet.pfet("MS1", "st", "pd", "vdd", 0.42, 8, note="weak pull-up, about 1 uA")
    sheet.nfet("MS2", "st", "nbias", "vss", 1, 0.5)
    sheet.nfet("MS3", "pg", "st", "vss", 0.42, 1)

    sheet.section("power-down")
    sheet.pfet("MI1", "pdb", "pd", "vdd", 0.84, 0.15)
    sheet.nfet("MI2", "pdb", "pd", "vss", 0.42, 0.15)
    sheet.pfet("MD1", "pg", "pdb", "vdd", 0.84, 0.15)
    sheet.nfet("MD2", "nbias", "pd", "vss", 0.42, 0.15)
    sheet.nfet("MD3", "st", "pd", "vss", 0.42, 0.15)

    sheet.section("estimated wire loads")
    sheet.wire_loads("5f", "pg", "vgs", "vr", "nbias")
    sheet.wire_loads("2f", "om", "tail", "st", "pdb")
    return sheet


if __name__ == "__main__":
    run(build)
