"""Parallel fingers of an extracted netlist joined into one device each.

Magic extracts every finger of a transistor and every MIM unit as a device of
its own, which makes the DCO's extracted netlist several times slower to
simulate than its schematic. Devices of one model and size on the same nets
are exact parallel copies, so each group is written as one instance with
mult=N m=N (the kit's models scale mismatch by mult and ngspice multiplies
the instance by m), with the mean junction areas and perimeters of the group.
A transistor's drain and source are symmetric in the kit's models, and Magic
names them by the finger's own orientation, so each transistor is first
written with the lower net name as its drain (its ad and as, pd and ps
swapped with them). Capacitors between the same two nets are summed.
Nothing else is changed.

usage: python3 layout/merge.py EXTRACTED OUT
"""
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5u, 20f, 3meg)."""
    scales = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
              ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
    low = text.strip().lower()
    for suffix, scale in scales:
        if low.endswith(suffix):
            try:
                return float(low[:-len(suffix)]) * scale
            except ValueError:
                break
    try:
        return float(low)
    except ValueError:
        raise MergeError(f"not a number: {text!r}") from None


def parse_device(words):
    """(name, nets, model, parameters) of an X line."""
    split = next((k for k, w in enumerate(words) if "=" in w), len(words))
    if split < 3:
        raise MergeError(f"device line too short: {' '.join(words)}")
    params = OrderedDict()
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise MergeError(f"garbled parameter {word!r} in {words[0]}")
        params[key.lower()] = value
    return words[0], tuple(words[1:split - 1]), words[split - 1], params


def merge(text):
    """The merged netlist text of one extracted subcircuit."""
    lines = text.replace("\n+", " ").splitlines()
    head, devices, caps, tail = [], OrderedDict(), OrderedDict(), []
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            if inside:
                raise MergeError("nested .subckt")
            inside = True
            head.append(line)
        elif first.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            inside = False
            tail.append(line)
        elif line.startswith("*"):
            if not inside:
                head.append(line)
        elif not inside:
            raise MergeError(f"line outside the subcircuit: {line}")
        elif first.startswith("x"):
            name, nets, model, params = parse_device(words)
            if "m" in params or "mult" in params:
                raise MergeError(f"{name} is already multiplied")
            if "fet" in model and len(nets) == 4 and nets[0] > nets[2]:
                nets = (nets[2], nets[1], nets[0], nets[3])
                for a, b in (("ad", "as"), ("pd", "ps")):
                    if a in params or b in params:
                        params[a], params[b] = params.pop(b, None), params.pop(a, None)
                params = OrderedDict((k, v) for k, v in params.items() if v is not None)
            size = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
            devices.setdefault((model, nets, size), []).append((name, params))
        elif first.startswith("c"):
            if len(words) != 4:
                raise MergeError(f"capacitor line not 'C a b value': {line}")
            pair = tuple(sorted(words[1:3]))
            caps[pair] = caps.get(pair, 0.0) + spice_number(words[3])
        elif first.startswith("r"):
            tail.insert(0, line)
        else:
            raise MergeError(f"unknown line: {line}")
    if inside or not tail:
        raise MergeError("no complete subcircuit")

    body = []
    for index, ((model, nets, size), group) in enumerate(devices.items()):
        words = [f"X{index}", *nets, model]
        words += [f"{k}={v}" for k, v in size]
        for key in JUNCTION:
            values = [spice_number(p[key]) for _, p in group if key in p]
            if values:
                words.append(f"{key}={sum(values) / len(values):.6g}")
        count = len(group)
        if count > 1:
            words += [f"mult={count}", f"m={count}"]
        body.append(" ".join(words))
    for index, ((a, b), farads) in enumerate(caps.items()):
        body.append(f"Cw{index} {a} {b} {farads:.6g}")
    ends = [line for line in tail if line.split()[0].lower().startswith(".ends")]
    others = [line for line in tail if line not in ends]
    return "\n".join(head + body + others + ends) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        text = merge(open(argv[1]).read())
    except (OSError, MergeError) as failure:
        sys.exit(f"merge.py: {failure}")
    with open(argv[2], "w") as out:
        out.write("* fingers joined by layout/merge.py\n" + text)


if __name__ == "__main__":
    main(sys.argv)
