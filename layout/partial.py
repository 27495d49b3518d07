"""Partial schematics of the DCO, one for each drawn part.

The DCO is drawn as parts (the ring, a coarse bank, the fine bank's
units, its binary weights and the fine bias), each a cell of its own that is checked for DRC and LVS before the
top cell joins them. This script cuts the part's devices out of the DCO's
schematic netlist (build/netlist/dco.spice) and writes them as a subcircuit
whose ports are the part's nets that the rest of the DCO or the DCO's own
ports use. It is a generator: its outputs are build files, never committed.

usage: python3 layout/partial.py NETLIST PART OUT
"""
import re
import sys

# Device names of each part. The coarse bank is drawn once for stage 1 and
# placed three times; its partial schematic is stage 1's.
PARTS = {
    "dco_ring": r"X(MBASE|MPD|MPM|MND|MSP\d|MP\d|MN\d|MSN\d|CF\d|MOP\d|MON\d)$",
    "dco_coarse": r"X(CC1_\d|MC1_\d|MH1_\d)$",
    "dco_units": r"X(MFU\d+|MFUL\d+|MFSU\d+|MFDU\d+|MPFIU\d+|MNFIU\d+|MFC\d+)$",
    "dco_binary": r"X(MF\d|MFL\d|MFS\d|MFD\d|MPFI\d|MNFI\d|MFCB\d)$",
    "dco_bias": r"X(MFR|MFRD|MFA|MFAD|MFADL|MFB|MFBD|MFBDL|MFCD|MFCBD|MFCB|MFCR"
                r"|MFCRU|MFCRL|MCN|MDT|MDA|MDB|MDLA|MDLB|MPDX|MKA|RDZ|CDC"
                r"|RNB\d|CNB|RNA\d|CNA)$",
}

SUPPLIES = ["vdd", "vss"]


def read(path):
    """Top subcircuit of an xschem netlist: (name, ports, device lines)."""
    text = open(path).read().replace("\n+", " ")
    name, ports, devs = None, [], []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], [w for w in words[2:] if "=" not in w]
        elif words[0][0] in "XxCcRrMm" and name:
            devs.append(line)
    if name is None:
        sys.exit("partial: no .subckt in %s" % path)
    return name, ports, devs


def nets_of(line):
    """Terminal nets of one device line (everything before the model name)."""
    words = line.split()
    nets = []
    for w in words[1:]:
        if w.startswith("sky130_fd_pr__") or "=" in w:
            break
        nets.append(w)
    return nets


def partial(path, part):
    """The part's subcircuit text."""
    if part not in PARTS:
        sys.exit("partial: unknown part %s (known: %s)" % (part, ", ".join(PARTS)))
    _, top_ports, devs = read(path)
    pick = re.compile(PARTS[part])
    inside = [d for d in devs if pick.match(d.split()[0])]
    outside = [d for d in devs if not pick.match(d.split()[0])]
    if not inside:
        sys.exit("partial: no device of %s in %s" % (part, path))
    used_in = []
    for d in inside:
        for n in nets_of(d):
            if n not in used_in:
                used_in.append(n)
    used_out = {n for d in outside for n in nets_of(d)}
    ports = [n for n in SUPPLIES if n in used_in]
    ports += [n for n in used_in
              if n not in SUPPLIES and (n in used_out or n in top_ports)]
    lines = ["* partial schematic of %s, cut from %s by layout/partial.py" % (part, path),
             ".subckt %s %s" % (part, " ".join(ports))]
    lines += inside
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    text = partial(argv[1], argv[2])
    with open(argv[3], "w") as f:
        f.write(text)


if __name__ == "__main__":
    main(sys.argv)
