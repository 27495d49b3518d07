# ----------------------------------------------------------------------------
# test_layout.py  finger merging and partial schematics of the drawn DCO
# ----------------------------------------------------------------------------

import pytest

import merge
import partial

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15
X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.2 ps=2 w=1 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=2 l=0.15
X3 b a sky130_fd_pr__cap_mim_m3_1 l=1.57 w=1.57
X4 b a sky130_fd_pr__cap_mim_m3_1 l=1.57 w=1.57
Cw0 a b 1e-15
Cw1 b a 2f
Cw2 a vss 3e-16
Rfloat0 g 0 1e15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_equal_fingers_join_with_mean_junctions():
    merged = devices(merge.merge(EXTRACTED))
    narrow = [d for d in merged if "w=1" in d]
    assert len(narrow) == 1
    assert "mult=2" in narrow[0] and "m=2" in narrow[0]
    assert "ad=0.3" in narrow[0] and "ps=3" in narrow[0]


def test_other_sizes_and_mim_units_stay_apart():
    merged = devices(merge.merge(EXTRACTED))
    wide = [d for d in merged if "w=2" in d]
    assert len(wide) == 1 and not any(w.startswith("m=") for w in wide[0])
    mim = [d for d in merged if "sky130_fd_pr__cap_mim_m3_1" in d]
    assert len(mim) == 1 and "m=2" in mim[0] and mim[0][1:3] == ["b", "a"]


def test_capacitors_between_one_pair_add_in_both_orders():
    text = merge.merge(EXTRACTED)
    caps = {tuple(sorted(l.split()[1:3])): float(l.split()[3]) for l in text.splitlines() if l.startswith("Cw")}
    assert caps[("a", "b")] == pytest.approx(3e-15)
    assert caps[("a", "vss")] == pytest.approx(3e-16)


def test_suffixes_are_read():
    assert merge.spice_number("20f") == pytest.approx(2e-14)
    assert merge.spice_number("3meg") == pytest.approx(3e6)
    assert merge.spice_number("1.5u") == pytest.approx(1.5e-6)


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace("w=2 l=0.15", "w=2 l="),
    EXTRACTED.replace(".ends cell\n", ""),
    EXTRACTED.replace("Cw2 a vss 3e-16", "Cw2 a vss"),
    EXTRACTED.replace("Cw2 a vss 3e-16", "Cw2 a vss 3x"),
    EXTRACTED.replace("X4", "X4 a b sky130_fd_pr__cap_mim_m3_1 m=2\nX5"),
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(merge.MergeError):
        merge.merge(broken)


SCHEMATIC = """** sch_path: dco.sch
.subckt dco vdd vss nbias out
XMA x nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XMB out x vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XCF1 out vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends
"""


def test_partial_ports_are_the_shared_nets(tmp_path, monkeypatch):
    path = tmp_path / "dco.spice"
    path.write_text(SCHEMATIC)
    monkeypatch.setitem(partial.PARTS, "part_a", r"XMA$")
    text = partial.partial(str(path), "part_a")
    assert ".subckt part_a vss x nbias" in text
    assert "XMB" not in text


def test_partial_without_devices_fails(tmp_path, monkeypatch):
    path = tmp_path / "dco.spice"
    path.write_text(SCHEMATIC)
    monkeypatch.setitem(partial.PARTS, "part_b", r"XMZ$")
    with pytest.raises(SystemExit):
        partial.partial(str(path), "part_b")


REVERSED = """* cell, extracted by Magic
.subckt cell d s g vss
X0 s g d vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.5 ps=5 w=1 l=0.15
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.2 ps=2 w=1 l=0.15
X2 b a sky130_fd_pr__cap_mim_m3_1 l=1.57 w=1.57
.ends cell
"""


def test_fingers_of_both_orientations_join_with_their_junctions_swapped():
    merged = devices(merge.merge(REVERSED))
    fets = [d for d in merged if "nfet" in d[5]]
    assert len(fets) == 1
    assert fets[0][1:5] == ["d", "g", "s", "vss"]
    # drain areas 0.5 (X0's source side) and 0.3, source areas 0.1 and 0.2
    assert "ad=0.4" in fets[0] and "as=0.15" in fets[0]
    assert "pd=4" in fets[0] and "ps=1.5" in fets[0]
    assert "m=2" in fets[0]


def test_capacitor_terminals_keep_their_order():
    merged = devices(merge.merge(REVERSED))
    mim = [d for d in merged if "cap_mim" in d[3]]
    assert mim[0][1:3] == ["b", "a"]
