# ----------------------------------------------------------------------------
# tdc.py  16-tap inverter-chain TDC schematic
# ----------------------------------------------------------------------------

from schematic import Sheet, bus, run

WN   = 1.4
WP   = 2.8
TAPS = 16


def build():
    sheet = Sheet("tdc", "16-tap inverter-chain TDC sampled on div",
                  inputs=["ref", "div"], outputs=bus("q", TAPS - 1))

    sheet.section("start stage")
    sheet.inverter("S", "ref", "start", WN, WP, note="same size as the chain so that tap 1\nsees a chain-like input edge")
    sheet.wire_loads("1f", "start")

    sheet.section("delay chain")
    sheet.note("minimum L because the chain delay sets tau,\nsized for tau near 33 ps at tt and 26 ps at ff.\n"
               "nf=1 because the ff model gives folded pfets\nof 1.6 um fingers a fifth of their current")
    for tap in range(1, TAPS + 2):
        source = "start" if tap == 1 else "tap_%d" % (tap - 1)
        note = "end stage loads tap_16 like every other tap" if tap == TAPS + 1 else None
        sheet.inverter(str(tap), source, "tap_%d" % tap, WN, WP, note=note)
    sheet.wire_loads("1f", *["tap_%d" % tap for tap in range(1, TAPS + 2)])

    sheet.section("sampling clock")
    sheet.gate("clkbuf_4", "XCLK", A="div", X="clk")
    sheet.wire_loads("15f", "clk", note="spans 16 flip-flops")

    sheet.section("sampling flip-flops")
    sheet.note("even taps fall as the edge passes,\nso their samples are inverted after the flip-flop")
    for bit in range(TAPS):
        sample = "sample_%d" % bit if bit % 2 else "q_%d" % bit
        sheet.gate("dfxtp_1", "XFF%d" % bit, CLK="clk", D="tap_%d" % (bit + 1), Q=sample)
        if bit % 2:
            sheet.gate("inv_1", "XINV%d" % bit, A=sample, Y="q_%d" % bit)
            sheet.wire_loads("0.5f", sample)

    sheet.section("dummy loads")
    sheet.note("clock held low so that the master latch\nloads D as in the sampling flip-flops")
    for name, tap in (("start", "start"), ("end", "tap_%d" % (TAPS + 1))):
        output = "dummy_%s_q" % name
        sheet.gate("dfxtp_1", "XDUMMY_" + name.upper(), CLK="vss", D=tap, Q=output)
        sheet.wire_loads("0.2f", output)
    return sheet


if __name__ == "__main__":
    run(build)
