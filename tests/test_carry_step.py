# ----------------------------------------------------------------------------
# test_carry_step.py  crossing kicks against a twin ring
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

import carry_step
from carry_step import CHANGES, FIRST, STEP
from measure import MeasureError

RING_MHZ = 740.0
TWIN_MHZ = 800.0
STOP     = FIRST + STEP * CHANGES


def edge_train(mhz, lsb_mhz, kick_up, kick_down, settle=1.5e-9, stop=STOP):
    """Rising edges of a ring stepped up and down by lsb_mhz at every change.

    The ring is late by kick_up after each step up and by kick_down after
    each step down, reached along 1 - exp(-t / settle).
    """
    time = np.arange(0.3e-9, stop + 5e-9, 1e-12)
    changes = FIRST + STEP * np.arange(CHANGES)
    high = np.zeros_like(time, dtype=bool)
    for index, change in enumerate(changes):
        high = np.where(time >= change, index % 2 == 0, high)
    frequency = 1e6 * (mhz + lsb_mhz * high)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    for index, change in enumerate(changes):
        kick = kick_up if index % 2 == 0 else kick_down
        after = 1e6 * (mhz + lsb_mhz * (index % 2 == 0))
        share = np.where(time > change, 1 - np.exp(-(time - change) / settle), 0.0)
        phase -= kick * after * share
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, time)


def write_wave(path, ring, twin, stop=STOP, spacing=20e-12):
    time = np.arange(0.0, stop + spacing / 2, spacing)

    def wave(edges):
        phase = np.interp(time, edges, np.arange(len(edges)), left=-1.0)
        return 0.9 + 0.9 * np.sin(2 * np.pi * phase)

    np.savetxt(path, np.column_stack((time, wave(ring), wave(twin))), fmt="%.9e",
               header="time v(ring_out) v(twin_out)", comments="")


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def codes(text, prefix):
    """Lower and upper codes of one ring from the stimulus text."""
    lower = upper = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith(f"V{prefix}_"):
            continue
        kind, number = fields[0].split("_")[1:]
        weight = 2 ** int(number) if kind == "fine" else 64
        source = " ".join(fields[3:])
        if source.startswith("pulse("):
            first, second = source[6:].split()[:2]
        else:
            first = second = source
        lower += weight * (first == "{supply}")
        upper += weight * (second == "{supply}")
    return lower, upper


def test_code_lines():
    for code in range(2048):
        lines = carry_step.code_lines(code)
        assert len(lines) == 37
        units = [lines[f"unit_{unit}"] for unit in range(31)]
        assert units == sorted(units, reverse=True)
        assert sum(lines[f"fine_{bit}"] << bit for bit in range(6)) + 64 * sum(units) == code
    assert list(carry_step.code_lines(1024))[:8] == ["fine_5", "fine_4", "fine_3", "fine_2", "fine_1",
                                                      "fine_0", "unit_30", "unit_29"]
    with pytest.raises(ValueError):
        carry_step.code_lines(2048)


@pytest.mark.parametrize("upper", carry_step.CROSSINGS)
def test_stimulus_codes(upper):
    text = carry_step.stimulus(upper)
    assert codes(text, "ring") == (upper - 1, upper)
    assert codes(text, "twin") == (1024, 1025)

    # six binary bits and one unit, and the twin's bit 0
    assert text.count("pulse(") == 8


def test_stimulus_timing():
    line = [row for row in carry_step.stimulus(1024).splitlines() if row.startswith("Vtwin_fine_0")][0]
    assert "pulse(0 {supply} 4e-08 1e-10 1e-10 1.99e-08 4e-08)" in line


def test_deck_runs_to_the_last_window():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "dco_carry_step_tb.spice").read_text()
    step, stop = re.search(r"^tran (\S+)p (\S+)n 0 \S+$", deck, re.MULTILINE).groups()
    assert float(stop) * 1e-9 == pytest.approx(STOP)
    assert 1.25e-9 / (float(step) * 1e-12) >= 50


def test_stimulus_refuses_other_codes():
    with pytest.raises(ValueError):
        carry_step.stimulus(1023)


# ----------------------------------------------------------------------------
# Kicks
# ----------------------------------------------------------------------------

def test_no_kick():
    ring = edge_train(RING_MHZ, 0.3, 0.0, 0.0)
    twin = edge_train(TWIN_MHZ, 0.12, 0.0, 0.0)
    assert np.max(np.abs(carry_step.kicks(ring, twin))) < 0.01e-12


@pytest.mark.parametrize("up, down", [(2e-12, -12e-12), (-12e-12, 2e-12)])
def test_ring_kicks_up_and_down(up, down):
    ring = edge_train(RING_MHZ, 0.3, up, down)
    twin = edge_train(TWIN_MHZ, 0.12, 0.0, 0.0)
    each = carry_step.kicks(ring, twin)
    assert each[0::2] == pytest.approx(np.full(3, up), abs=0.02e-12)
    assert each[1::2] == pytest.approx(np.full(3, down), abs=0.02e-12)


def test_twin_kick_counts_against():
    ring = edge_train(RING_MHZ, 0.3, 5e-12, 0.0)
    twin = edge_train(TWIN_MHZ, 0.12, 1e-12, -3e-12)
    each = carry_step.kicks(ring, twin)
    assert each[0::2] == pytest.approx(np.full(3, 4e-12), abs=0.02e-12)
    assert each[1::2] == pytest.approx(np.full(3, 3e-12), abs=0.02e-12)


def test_short_record_fails():
    ring = edge_train(RING_MHZ, 0.3, 0.0, 0.0, stop=STOP - 9e-9)
    twin = edge_train(TWIN_MHZ, 0.12, 0.0, 0.0)
    with pytest.raises(MeasureError):
        carry_step.kicks(ring, twin)


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0)])
def test_largest_keeps_sign(values, worst):
    assert carry_step.largest(np.array(values)) == worst


# ----------------------------------------------------------------------------
# Wave files
# ----------------------------------------------------------------------------

def test_wave_file(tmp_path, capsys):
    path = tmp_path / "wave.txt"
    write_wave(path, edge_train(RING_MHZ, 0.3, 0.5e-12, 12e-12), edge_train(TWIN_MHZ, 0.12, 0.0, 0.0))
    up, down = carry_step.crossing_kicks(path)
    assert up == pytest.approx(np.full(3, 0.5e-12), abs=0.1e-12)
    assert down == pytest.approx(np.full(3, 12e-12), abs=0.1e-12)

    assert carry_step.main(["measure", "1024", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["kick_1024_up_ps"]) == pytest.approx(0.5, abs=0.1)
    assert float(figures["kick_1024_down_ps"]) == pytest.approx(12.0, abs=0.1)
    assert float(figures["kick_1024_down_largest_ps"]) == pytest.approx(12.0, abs=0.1)


def test_missing_wave_fails(tmp_path):
    assert carry_step.main(["measure", "1024", str(tmp_path / "absent.txt")]) == 1


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, edge_train(RING_MHZ, 0.3, 0.0, 0.0), edge_train(TWIN_MHZ, 0.12, 0.0, 0.0))
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert carry_step.main(["measure", "1024", str(path)]) == 1


def test_truncated_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, edge_train(RING_MHZ, 0.3, 0.0, 0.0), edge_train(TWIN_MHZ, 0.12, 0.0, 0.0),
               stop=STOP - 3e-9)
    with pytest.raises(MeasureError):
        carry_step.crossing_kicks(path)
