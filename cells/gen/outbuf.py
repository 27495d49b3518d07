# ----------------------------------------------------------------------------
# outbuf.py  tapered clock buffer schematic
# ----------------------------------------------------------------------------

from schematic import Sheet, run

# stage widths in um, nmos and pmos
STAGES = [(0.5,  1.2),
          (1.6,  4),
          (4.8,  12),
          (12,   32)]


def build():
    sheet = Sheet("outbuf", "tapered clock buffer for 200 fF", inputs=["in"], outputs=["out"])

    sheet.section("four tapered inverters")
    nodes = ["in", "b1", "b2", "b3", "out"]
    for stage, (wn, wp) in enumerate(STAGES, start=1):
        sheet.inverter(str(stage), nodes[stage - 1], nodes[stage], wn, wp,
                       nfn=max(1, round(wn / 2)), nfp=max(1, round(wp / 4)),
                       note="minimum L for 80 ps edges" if stage == 4 else None)

    sheet.section("estimated wire loads")
    sheet.wire_loads("1f", "b1")
    sheet.wire_loads("2f", "b2")
    sheet.wire_loads("3f", "b3")
    return sheet


if __name__ == "__main__":
    run(build)
