# ----------------------------------------------------------------------------
# test_crossings.py  figures of the crossings table
# ----------------------------------------------------------------------------

import pytest

import corner_table
import crossings_table

CORNERS = ["ss_1v71_m40c_rchigh", "tt_1v80_27c_rclow"]


def divider_log(errors=None):
    errors = errors or {}
    lines = []
    for mhz in crossings_table.DIVIDER_CLOCKS_MHZ:
        for n in crossings_table.DIVIDE_RATIOS:
            tag = f"n{n}_{mhz}mhz"
            lines.append(f"ratio_{tag} = {n + errors.get(tag, 0.0):.6g}")
            lines.append(f"latency_ps_{tag} = 290.1")
    return "\n".join(lines) + "\n"


@pytest.fixture
def corner_dir(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_table, "CORNER_DIR", tmp_path)
    for corner in CORNERS:
        (tmp_path / corner).mkdir()
    return tmp_path


# ----------------------------------------------------------------------------
# Divider ratio
# ----------------------------------------------------------------------------

def test_exact_ratios_give_zero(corner_dir):
    (corner_dir / CORNERS[0] / "divider_tb.log").write_text(divider_log())
    assert crossings_table.figure("divider_tb", "ratio_error", CORNERS[0]) == 0.0


@pytest.mark.parametrize("first, second", [(0.5, -1.0), (-1.0, 0.5)])
def test_ratio_error_takes_the_worst_in_both_orders(corner_dir, first, second):
    log = divider_log({"n13_800mhz": first, "n16_1150mhz": second})
    (corner_dir / CORNERS[0] / "divider_tb.log").write_text(log)
    assert crossings_table.figure("divider_tb", "ratio_error", CORNERS[0]) == pytest.approx(1.0)


def test_missing_ratio_gives_no_figure(corner_dir):
    log = divider_log().replace("ratio_n15_1150mhz = 15\n", "")
    (corner_dir / CORNERS[0] / "divider_tb.log").write_text(log)
    assert crossings_table.figure("divider_tb", "ratio_error", CORNERS[0]) is None


def test_garbled_ratio_fails(corner_dir):
    log = divider_log().replace("ratio_n12_800mhz = 12", "ratio_n12_800mhz = 1#2")
    (corner_dir / CORNERS[0] / "divider_tb.log").write_text(log)
    with pytest.raises(ValueError):
        crossings_table.figure("divider_tb", "ratio_error", CORNERS[0])


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_marks_misses_and_missing_runs(corner_dir, monkeypatch):
    rows = [row for row in crossings_table.ROWS if row[0] == "outbuf"]
    monkeypatch.setattr(crossings_table, "ROWS", rows)
    (corner_dir / CORNERS[0] / "outbuf_tb.log").write_text("rise_2080_ps = 91.5\nfall_2080_ps = 60.25\n")
    table, misses = crossings_table.table(CORNERS)

    assert table[0] == ["Block", "Figure", "Target"] + CORNERS
    assert table[1] == ["outbuf", "rise_2080_ps", "<= 80", "91.5 (miss)", "failed"]
    assert table[2] == ["outbuf", "fall_2080_ps", "<= 80", "60.25", "failed"]
    assert len(misses) == 3
    assert misses[0] == f"outbuf rise_2080_ps at {CORNERS[0]}: 91.5 against <= 80"


def test_list_table_layout():
    lines = crossings_table.list_table([["Block", "Figure"], ["tdc", "tau_ps"]])
    assert lines == [".. list-table::", "   :header-rows: 1", "",
                     "   * - Block", "     - Figure", "   * - tdc", "     - tau_ps"]
