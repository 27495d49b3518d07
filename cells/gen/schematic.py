# ----------------------------------------------------------------------------
# schematic.py  xschem writer shared by the cell generators
# ----------------------------------------------------------------------------

import string
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Kit symbols
# ----------------------------------------------------------------------------

JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

STDCELL_SUPPLIES = "VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__"

MOS_PINS_N = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
MOS_PINS_P = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
RES_PINS   = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAP_PINS   = {"c0": (0, -30), "c1": (0, 30)}

# kind: symbol, pin offsets from the symbol origin, attribute template
KINDS = {
    "nfet":             ("sky130_fd_pr/nfet_01v8.sym", MOS_PINS_N,
                         "L={L} W={W} nf={nf} mult={mult} " + JUNCTIONS + " model=nfet_01v8 spiceprefix=X"),
    "pfet":             ("sky130_fd_pr/pfet_01v8.sym", MOS_PINS_P,
                         "L={L} W={W} nf={nf} mult={mult} " + JUNCTIONS + " model=pfet_01v8 spiceprefix=X"),
    "res_high_po":      ("sky130_fd_pr/res_high_po.sym", RES_PINS,
                         "W={W} L={L} model=res_high_po spiceprefix=X mult=1"),
    "res_high_po_0p35": ("sky130_fd_pr/res_high_po_0p35.sym", RES_PINS,
                         "L={L} model=res_high_po_0p35 spiceprefix=X mult=1"),
    "cap_mim_m3_1":     ("sky130_fd_pr/cap_mim_m3_1.sym", CAP_PINS,
                         "model=cap_mim_m3_1 W={W} L={L} MF={MF} spiceprefix=X"),
    "wire_cap":         ("devices/capa.sym", {"p": (0, -30), "m": (0, 30)},
                         "m=1 value={value}"),
    "clkbuf_4":         ("sky130_stdcells/clkbuf_4.sym", {"A": (-40, 0), "X": (40, 0)}, STDCELL_SUPPLIES),
    "inv_1":            ("sky130_stdcells/inv_1.sym", {"A": (-40, 0), "Y": (40, 0)}, STDCELL_SUPPLIES),
    "dfxtp_1":          ("sky130_stdcells/dfxtp_1.sym", {"CLK": (-90, -10), "D": (-90, 10), "Q": (90, -10)},
                         STDCELL_SUPPLIES),
}

PORT_KINDS = ("iopin", "ipin", "opin")

HEADER = """v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}"""

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


# An int is written bare (2) and a float keeps its point (2.0), so the netlist
# spells every size as the cell script does.
def number(value):
    if isinstance(value, (str, int)):
        return str(value)
    text = ("%.4f" % value).rstrip("0")
    text += "0" if text.endswith(".") else ""

    # Four decimals cover every size in um, so a value that needs more is a slip.
    if abs(float(text) - value) > 1e-9 * max(1.0, abs(value)):
        raise ValueError("value %r needs more than four decimals" % value)
    return text


def bus(name, msb):
    return ["%s_%d" % (name, bit) for bit in range(msb, -1, -1)]


def fields(template):
    return {field for _, field, _, _ in string.Formatter().parse(template) if field}


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------


class Sheet:
    left    = 400
    pitch_x = 260
    pitch_y = 200

    def __init__(self, name, title, inputs=(), outputs=(), inouts=("vdd", "vss")):
        self.name = name
        self.title = title
        self.ports = []
        self.items = []
        self.texts = []
        self.labels = 0
        self.columns = 8
        self.column = 0
        self.y = 0
        self.port("iopin", *inouts)
        self.port("ipin", *inputs)
        self.port("opin", *outputs)

    # The .subckt port order is the order of the pin symbols in the file.
    def port(self, kind, *nets):
        if kind not in PORT_KINDS:
            raise ValueError("unknown port kind %s" % kind)
        self.ports += [(kind, net) for net in nets]

    # layout

    def section(self, title, columns=8):
        if self.items:
            self.newline()
            self.y += 100
        self.columns = columns
        self.texts.append(("---- %s ----" % title, self.left - 60, self.y - 90, 0.4))

    def newline(self):
        if self.column:
            self.column = 0
            self.y += self.pitch_y

    def note(self, text):
        x = self.left + self.columns * self.pitch_x + 40
        self.texts.append((text, x, self.y - 60, 0.3))

    def _slot(self):
        x = self.left + self.column * self.pitch_x
        y = self.y
        self.column += 1
        if self.column >= self.columns:
            self.column = 0
            self.y += self.pitch_y
        return x, y

    def _label(self, x, y, net, dx, dy):
        self.labels += 1
        rotation, flip = (0, 1 if dx > 0 else 0) if dx else (3 if dy < 0 else 1, 0)
        self.items.append("C {devices/lab_pin.sym} %d %d %d %d {name=l%d sig_type=std_logic lab=%s}"
                          % (x + dx, y + dy, rotation, flip, self.labels, net))

    # devices

    def place(self, kind, name, pins, note=None, **attributes):
        if kind not in KINDS:
            raise ValueError("%s: unknown device kind %s" % (name, kind))
        symbol, offsets, template = KINDS[kind]

        if set(pins) != set(offsets) or not all(pins.values()):
            raise ValueError("%s: pins %s, the symbol has %s" % (name, sorted(pins), sorted(offsets)))
        if set(attributes) != fields(template):
            raise ValueError("%s: attributes %s, %s needs %s"
                             % (name, sorted(attributes), kind, sorted(fields(template))))

        x, y = self._slot()
        values = {key: number(value) for key, value in attributes.items()}
        self.items.append("C {%s} %d %d 0 0 {name=%s %s}" % (symbol, x, y, name, template.format(**values)))
        for pin, (dx, dy) in offsets.items():
            self._label(x, y, pins[pin], dx, dy)
        if note:
            self.texts.append((note, x + 30, y + 45, 0.2))

    def nfet(self, name, d, g, s, w, l, nf=1, mult=1, body="vss", note=None):
        self.place("nfet", name, {"D": d, "G": g, "S": s, "B": body}, note, W=w, L=l, nf=nf, mult=mult)

    def pfet(self, name, d, g, s, w, l, nf=1, mult=1, body="vdd", note=None):
        self.place("pfet", name, {"D": d, "G": g, "S": s, "B": body}, note, W=w, L=l, nf=nf, mult=mult)

    def inverter(self, suffix, a, y, wn, wp, l=0.15, nfn=1, nfp=1, note=None):
        self.pfet("MP" + suffix, y, a, "vdd", wp, l, nf=nfp, note=note)
        self.nfet("MN" + suffix, y, a, "vss", wn, l, nf=nfn)

    def resistor(self, name, plus, minus, body, w, l, note=None):
        self.place("res_high_po", name, {"P": plus, "M": minus, "B": body}, note, W=w, L=l)

    def mim(self, name, top, bottom, w, l, mult=1, note=None):
        self.place("cap_mim_m3_1", name, {"c0": top, "c1": bottom}, note, W=w, L=l, MF=mult)

    def gate(self, cell, name, note=None, **pins):
        self.place(cell, name, pins, note)

    def wire_loads(self, value, *nets, ground="vss", note=None):
        text = "estimated wire load" + ("\n" + note if note else "")
        for net in nets:
            self.place("wire_cap", "cwire_" + net, {"p": net, "m": ground}, text, value=value)

    # output

    def text(self):
        rule = "-" * 60
        lines = [HEADER,
                 "T {%s\n%s.sch  %s\n%s} 0 -300 0 0 0.4 0.4 {}" % (rule, self.name, self.title, rule),
                 "T {Generated by cells/gen/%s.py (make schematics). Edit the generator, not this file,\n"
                 "which is overwritten on every run.} 0 -180 0 0 0.3 0.3 {}" % self.name]
        lines += ["T {%s} %d %d 0 0 %s %s {}" % (text, x, y, size, size) for text, x, y, size in self.texts]
        lines += ["C {devices/%s.sym} 0 %d 0 0 {name=p%d lab=%s}" % (kind, 20 * index, index + 1, net)
                  for index, (kind, net) in enumerate(self.ports)]
        return "\n".join(lines + self.items) + "\n"

    def write(self, folder):
        path = Path(folder) / (self.name + ".sch")
        path.write_text(self.text())
        return path


def run(build):
    folder = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
    build().write(folder)
