# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 50e6


def clock62():
    return measure.read_wrdata(CASES / "clock62.txt", ["a", "b"])


def pm_edges(f_carrier, tones, cycles, start=3.7e-9):
    """Rising edges of a clock whose phase carries beta * sin(2 pi f t + offset) per tone."""
    k = np.arange(cycles)
    t = start + k / f_carrier
    for _ in range(8):
        phase = sum(beta * np.sin(2 * np.pi * f * t + offset) for beta, f, offset in tones)
        t = start + (k - phase / (2 * np.pi)) / f_carrier
    return t


def square(f, duty_pct, cycles, points=200):
    t = np.linspace(0, cycles / f, cycles * points + 1)
    v = np.where((t * f) % 1.0 < duty_pct / 100, 1.8, 0.0)
    return t, v


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_wrdata_columns():
    t, values = clock62()
    assert len(t) == 632
    assert t[0] == 0 and t[-1] == pytest.approx(12.6e-9)
    assert values["a"][0] == 0.0
    assert values["b"][0] == 1.8


def test_read_wrdata_header():
    t, values = measure.read_wrdata(CASES / "wrdata_header.txt", ["a", "b"])
    assert len(t) == 8
    assert values["b"][1] == 1.8


@pytest.mark.parametrize("names", [["a"], ["a", "b", "c"]])
def test_read_wrdata_name_count(names):
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "clock62.txt", names)


@pytest.mark.parametrize("case", ["wrdata_short_line.txt", "wrdata_ragged.txt",
                                  "wrdata_text.txt", "wrdata_nan.txt",
                                  "wrdata_scale.txt", "wrdata_empty.txt"])
def test_read_wrdata_garbled(case):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / case, ["a", "b"])


def test_read_wrdata_missing():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "no_such_file.txt", ["a"])


# ----------------------------------------------------------------------------
# Edges, frequency and duty
# ----------------------------------------------------------------------------

def test_crossings_edges():
    t, values = clock62()
    rises = measure.crossings(t, values["a"], 0.9, "rise")
    falls = measure.crossings(t, values["a"], 0.9, "fall")
    assert rises[0] == pytest.approx(125e-12, abs=1e-15)
    assert falls[0] == pytest.approx(900e-12, abs=1e-15)
    assert len(rises) == 10


def test_crossings_bad_edge():
    t, values = clock62()
    with pytest.raises(MeasureError):
        measure.crossings(t, values["a"], 0.9, "up")


def test_frequency_800mhz():
    t, values = clock62()
    assert measure.frequency(t, values["a"], 0.9) == pytest.approx(800e6, rel=1e-9)
    assert measure.frequency(t, values["b"], 0.9, skip=3) == pytest.approx(800e6, rel=1e-9)


def test_frequency_too_few_periods():
    t, values = clock62()
    with pytest.raises(MeasureError):
        measure.frequency(t, values["a"], 0.9, skip=8)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.full_like(t, 0.2), 0.9)


def test_duty_62_not_38():
    t, values = clock62()
    assert measure.duty(t, values["a"], 0.9) == pytest.approx(62.0, abs=1e-6)
    assert measure.duty(t, values["b"], 0.9) == pytest.approx(38.0, abs=1e-6)


def test_duty_synthetic():
    t, v = square(700e6, 45.0, 20)
    assert measure.duty(t, v, 0.9) == pytest.approx(45.0, abs=0.6)
    assert measure.frequency(t, v, 0.9) == pytest.approx(700e6, rel=1e-3)


def test_duty_no_period():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.duty(t, np.where(t > 0.5e-9, 1.8, 0.0), 0.9)


def test_waveform_garbled():
    t, values = clock62()
    with pytest.raises(MeasureError):
        measure.crossings(t[:-1], values["a"], 0.9, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], values["a"], 0.9, "rise")


# ----------------------------------------------------------------------------
# Reference spurs
# ----------------------------------------------------------------------------

def test_spur_beta_001():
    edges = pm_edges(800e6, [(0.01, F_REF, 0.3)], 16 * 20 + 1)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-46.02, abs=1.0)


def test_spur_600mhz_third_harmonic():
    edges = pm_edges(600e6, [(0.02, 3 * F_REF, 1.1)], 12 * 10 + 1)
    lines = measure.spur_lines(edges, F_REF)
    assert max(lines, key=lines.get) == 3
    assert lines[3] == pytest.approx(-40.0, abs=1.0)
    assert max(lines) == 6


def test_spur_at_nyquist():
    # A tone at half the edge rate is seen only at its sampled phase, so the
    # edges are placed on its peaks.
    offset = np.pi / 2 - 2 * np.pi * 6 * F_REF * 3.7e-9
    edges = pm_edges(600e6, [(0.01, 6 * F_REF, offset)], 12 * 10 + 1)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-46.02, abs=1.0)


@pytest.mark.parametrize("first, second", [(0.01, 0.002), (0.002, 0.01)])
def test_spur_largest_in_both_orders(first, second):
    edges = pm_edges(800e6, [(first, F_REF, 0.0), (second, 2 * F_REF, 0.7)], 16 * 20 + 1)
    lines = measure.spur_lines(edges, F_REF)
    assert lines[1] == pytest.approx(20 * np.log10(first / 2), abs=1.0)
    assert lines[2] == pytest.approx(20 * np.log10(second / 2), abs=1.0)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-46.02, abs=1.0)


def test_spur_clean_clock():
    edges = pm_edges(800e6, [], 16 * 8 + 1)
    assert measure.spur_dbc(edges, F_REF) < -150


def test_spur_short_record():
    edges = pm_edges(800e6, [(0.01, F_REF, 0.0)], 16 * 4)
    with pytest.raises(MeasureError, match="reference periods"):
        measure.spur_dbc(edges, F_REF)
    measure.spur_dbc(pm_edges(800e6, [(0.01, F_REF, 0.0)], 16 * 4 + 1), F_REF)


def test_spur_garbled_edges():
    edges = pm_edges(800e6, [], 16 * 8 + 1)
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges[::-1], F_REF)
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.append(edges, np.nan), F_REF)


# ----------------------------------------------------------------------------
# Lock trace
# ----------------------------------------------------------------------------

def test_lock_index_first_full_window():
    codes = [0] * 5 + [8] * 31 + [12] + [6, 10, 8, 9, 7] * 7
    assert measure.lock_index(codes) == 37
    assert measure.lock_index(codes, window=31) == 5


@pytest.mark.parametrize("outside", [11, 5])
def test_lock_band_edges(outside):
    codes = [10, 6] * 20
    assert measure.lock_index(codes) == 0
    codes[35] = outside
    assert measure.lock_index(codes) == 0
    assert not measure.held(codes, 0)
    codes[10] = outside
    assert measure.lock_index(codes) is None


def test_lock_index_never():
    assert measure.lock_index([8] * 31) is None
    assert measure.lock_index([8] * 32) == 0


def test_held():
    codes = [3] * 4 + [8] * 40
    assert measure.held(codes, 4)
    assert not measure.held(codes, 3)
    assert measure.held(codes[:-1] + [10], 4)
    assert not measure.held(codes[:-1] + [11], 4)


@pytest.mark.parametrize("codes", [[8, 17, 8], [8, -1, 8], [8, 8.5, 8], []])
def test_lock_bad_codes(codes):
    with pytest.raises(MeasureError):
        measure.lock_index(codes)
    if codes:
        with pytest.raises(MeasureError):
            measure.held(codes, 0)


# ----------------------------------------------------------------------------
# Phase lost across a code change
# ----------------------------------------------------------------------------

CHANGE = 100e-9


def stepped_edges(f_before, f_after, glitch=None, start=0.3e-9, stop=200e-9):
    """Rising edges of a clock whose frequency steps at CHANGE; glitch(t) adds delay after it."""
    at_change = f_before * (CHANGE - start)
    n = np.arange(int(at_change + f_after * (stop - CHANGE)))
    edges = np.where(n < at_change, start + n / f_before, CHANGE + (n - at_change) / f_after)
    if glitch is not None:
        edges = edges + np.where(edges > CHANGE, glitch(edges - CHANGE), 0.0)
    return edges


def test_phase_lost_clean_step():
    edges = stepped_edges(800e6, 801e6)
    assert abs(measure.phase_lost(edges, CHANGE, 20e-9, 40e-9, 38e-9)) < 0.01e-12


@pytest.mark.parametrize("delay", [30e-12, -30e-12, 60e-12])
def test_phase_lost_delay_and_sign(delay):
    # edges after the change come later by delay (earlier when negative)
    edges = stepped_edges(800e6, 800.5e6, glitch=lambda t: np.full_like(t, delay))
    assert measure.phase_lost(edges, CHANGE, 20e-9, 40e-9, 38e-9) == pytest.approx(delay, abs=0.5e-12)


def test_phase_lost_decaying_slowdown():
    # 12 ps of extra delay a period, falling by half each period: 24 ps in all
    def glitch(t):
        periods = np.floor(t * 800e6)
        return 12e-12 * (2 - 2 * 0.5 ** (periods + 1))
    edges = stepped_edges(800e6, 800e6, glitch=glitch)
    assert measure.phase_lost(edges, CHANGE, 20e-9, 40e-9, 38e-9) == pytest.approx(24e-12, abs=0.5e-12)


def test_phase_lost_too_few_edges():
    edges = stepped_edges(800e6, 800e6, stop=130e-9)
    with pytest.raises(MeasureError, match="at least 4"):
        measure.phase_lost(edges, CHANGE, 20e-9, 40e-9, 38e-9)


@pytest.mark.parametrize("bad", [[1e-9, np.nan, 3e-9], [1e-9, 3e-9, 2e-9], [1e-9]])
def test_phase_lost_garbled_edges(bad):
    with pytest.raises(MeasureError):
        measure.phase_lost(bad, CHANGE, 20e-9, 40e-9, 38e-9)


# ----------------------------------------------------------------------------
# Phase-step agreement
# ----------------------------------------------------------------------------

PERIOD     = 20e-9
TAU        = 34e-12
CORRECTION = np.array([0, 0, 9, 22, 38, 55, 70, 81]) * 1e-12


def step_edges(correction, start=207.3e-9, before=8 * TAU):
    """Reference and divider edges from the first cycle after a 4 tau step."""
    refs = start + PERIOD * np.arange(len(correction))
    return refs, refs + before - 4 * TAU + correction


def test_edge_errors_known():
    refs, divs = step_edges(CORRECTION)
    errors = measure.edge_errors(refs, divs, PERIOD)
    assert errors == pytest.approx(4 * TAU + CORRECTION, abs=1e-16)


def test_agreement_exact_match():
    refs, divs = step_edges(CORRECTION)
    model_refs, model_divs = step_edges(CORRECTION, start=0.0, before=7.6 * TAU)
    assert measure.step_agreement_pct(refs, divs, model_refs, model_divs, PERIOD, 8) == pytest.approx(0, abs=1e-6)


def test_agreement_half_correction():
    refs, divs = step_edges(CORRECTION)
    model = step_edges(CORRECTION / 2)
    assert measure.step_agreement_pct(refs, divs, *model, PERIOD, 8) == pytest.approx(50, abs=1e-6)
    doubled = step_edges(CORRECTION * 2)
    assert measure.step_agreement_pct(refs, divs, *doubled, PERIOD, 8) == pytest.approx(100, abs=1e-6)


def test_agreement_swapped_sign():
    refs, divs = step_edges(CORRECTION)
    model = step_edges(-CORRECTION)
    assert measure.step_agreement_pct(refs, divs, *model, PERIOD, 8) == pytest.approx(200, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3, 6), (6, 3)])
def test_agreement_largest_in_both_orders(first, second):
    refs, divs = step_edges(CORRECTION)
    moved = CORRECTION.copy()
    moved[first] += 8.1e-12
    moved[second] -= 4.05e-12
    model = step_edges(moved)
    assert measure.step_agreement_pct(refs, divs, *model, PERIOD, 8) == pytest.approx(10, abs=1e-6)


def test_agreement_over_the_given_cycles():
    refs, divs = step_edges(CORRECTION)
    moved = CORRECTION.copy()
    moved[7] += 40.5e-12
    model = step_edges(moved)
    assert measure.step_agreement_pct(refs, divs, *model, PERIOD, 7) == pytest.approx(0, abs=1e-6)
    assert measure.step_agreement_pct(refs, divs, *model, PERIOD, 8) == pytest.approx(50, abs=1e-6)


def test_agreement_too_few_cycles():
    refs, divs = step_edges(CORRECTION)
    model = step_edges(CORRECTION[:5])
    with pytest.raises(MeasureError):
        measure.step_agreement_pct(refs, divs, *model, PERIOD, 8)
    with pytest.raises(MeasureError):
        measure.step_agreement_pct(refs[:2], divs[:2], *model, PERIOD, 2)


def test_agreement_without_correction():
    refs, divs = step_edges(np.zeros(8))
    with pytest.raises(MeasureError):
        measure.step_agreement_pct(refs, divs, *step_edges(CORRECTION), PERIOD, 8)


def garbled(kind):
    refs, divs = step_edges(CORRECTION)
    if kind == "missing":
        divs = np.delete(divs, 4)
    elif kind == "extra":
        divs = np.sort(np.append(divs, refs[4] + 5e-9))
    elif kind == "nan":
        divs = divs.copy()
        divs[2] = np.nan
    elif kind == "unordered":
        refs = refs[::-1]
    return refs, divs


@pytest.mark.parametrize("kind", ["missing", "extra", "nan", "unordered"])
def test_agreement_garbled_edges(kind):
    model = step_edges(CORRECTION)
    with pytest.raises(MeasureError):
        measure.step_agreement_pct(*garbled(kind), *model, PERIOD, 8)
    with pytest.raises(MeasureError):
        measure.step_agreement_pct(*model, *garbled(kind), PERIOD, 8)


# ----------------------------------------------------------------------------
# Start phase inside a TDC bin
# ----------------------------------------------------------------------------

THRESHOLDS = [60e-12 + (k + 0.5) * TAU for k in range(16)]
SHIFT      = 71e-12


def reads(phase, shift=SHIFT, early=((7, -0.002), (9, 1.002))):
    """Alignment reads just outside the lock code's bin, then two loop cycles at phase inside it."""
    lower = THRESHOLDS[7] + shift
    delays = [lower + where * TAU for _, where in early] + [lower + (phase + 0.02) * TAU, lower + phase * TAU]
    return np.array(delays), np.array([code for code, _ in early] + [8, 8])


def test_bin_phase_known():
    assert measure.bin_phase(THRESHOLDS[7] + 0.25 * TAU, 8, THRESHOLDS) == pytest.approx(0.25, abs=1e-9)
    assert measure.bin_phase(THRESHOLDS[3] + SHIFT + 0.75 * TAU, 4, THRESHOLDS, SHIFT) == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("code", [0, 16])
def test_bin_phase_needs_two_edges(code):
    with pytest.raises(MeasureError):
        measure.bin_phase(200e-12, code, THRESHOLDS)


def test_offset_range_of_reads():
    delays, codes = reads(0.3)
    low, high = measure.offset_range(delays, codes, THRESHOLDS)
    assert (low, high) == pytest.approx((SHIFT - 0.002 * TAU, SHIFT + 0.002 * TAU), abs=1e-16)
    assert measure.offset_range([], [], THRESHOLDS) == (-np.inf, np.inf)


@pytest.mark.parametrize("phase", [0.2, 0.8])
def test_start_phase_known(phase):
    delays, codes = reads(phase)
    found = measure.start_phase(delays, codes, 2, THRESHOLDS)
    assert found["code"] == 8
    assert found["phase"] == pytest.approx(phase, abs=0.005)
    assert found["offset"] == pytest.approx(SHIFT, abs=0.005 * TAU)
    assert found["misfit"] == pytest.approx(0, abs=1e-18)


def test_start_phase_of_the_last_held_read():
    delays, codes = reads(0.4)
    delays[2] = delays[3] + 0.3 * TAU
    assert measure.start_phase(delays, codes, 2, THRESHOLDS)["phase"] == pytest.approx(0.4, abs=0.005)


def test_start_phase_without_alignment_reads_centres_the_held_reads():
    delays, codes = reads(0.1)
    found = measure.start_phase(delays[2:], codes[2:], 2, THRESHOLDS)
    assert found["phase"] == pytest.approx(0.49, abs=1e-6)


def test_start_phase_bounded_by_reads_after_the_step():
    # held reads alone centre the phase; a read 4.5 tau earlier in delay
    # that reads code 4 puts the edge in the upper half of the lock bin,
    # and one that reads code 3 in the lower half
    delays, codes = reads(0.8)
    alone = measure.start_phase(delays[2:], codes[2:], 2, THRESHOLDS)
    assert alone["phase"] == pytest.approx(0.49, abs=0.02)
    upper = measure.start_phase(delays[2:], codes[2:], 2, THRESHOLDS, after=([delays[-1] - 4.5 * TAU], [4]))
    assert upper["phase"] == pytest.approx(0.75, abs=0.02)
    lower = measure.start_phase(delays[2:], codes[2:], 2, THRESHOLDS, after=([delays[-1] - 4.5 * TAU], [3]))
    assert lower["phase"] == pytest.approx(0.25, abs=0.02)
    with pytest.raises(MeasureError):
        measure.start_phase(delays[2:], codes[2:], 2, THRESHOLDS, after=([1e-10], [17]))


def test_start_phase_from_the_held_reads_when_the_bins_moved():
    # an alignment read of 7 above the held reads fits no bins that also
    # fit them, so the held reads alone place the phase
    delays, codes = reads(0.1, early=((7, 0.3), (9, 1.002)))
    found = measure.start_phase(delays, codes, 2, THRESHOLDS)
    alone = measure.start_phase(delays[2:], codes[2:], 2, THRESHOLDS)
    assert found["phase"] == pytest.approx(alone["phase"], abs=1e-9)
    assert found["phase"] == pytest.approx(0.49, abs=1e-6)

    # the misfit is that of the best offset, 0.2 tau past the edge
    assert found["misfit"] == pytest.approx(0.2 * TAU, abs=1e-15)

    # within a tolerance above that misfit the alignment reads still count
    kept = measure.start_phase(delays, codes, 2, THRESHOLDS, tolerance=0.25 * TAU)
    assert kept["phase"] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("early, phase", [(((7, 0.31), (9, 1.5)), 0.01), (((9, 0.31), (7, -1.5)), 0.98)])
def test_start_phase_keeps_alignment_reads_inside_the_tolerance(early, phase):
    # held reads at 0.32 and 0.3 of the bin, and an alignment read of 7
    # above or of 9 below them by 0.01 tau
    delays, codes = reads(0.3, early=early)
    kept = measure.start_phase(delays, codes, 2, THRESHOLDS, tolerance=0.02 * TAU)
    dropped = measure.start_phase(delays, codes, 2, THRESHOLDS, tolerance=0.005 * TAU)
    assert kept["misfit"] == pytest.approx(0.01 * TAU, abs=1e-16)
    assert dropped["misfit"] == pytest.approx(0.01 * TAU, abs=1e-16)
    assert kept["phase"] == pytest.approx(phase, abs=1e-6)
    assert dropped["phase"] == pytest.approx(0.49, abs=1e-6)


def test_start_phase_of_held_reads_across_an_edge():
    lower = THRESHOLDS[8] + SHIFT
    delays = np.array([lower - 0.01 * TAU, lower + 0.01 * TAU])
    found = measure.start_phase(delays, [8, 9], 2, THRESHOLDS)
    assert found["code"] == 9
    assert found["phase"] == pytest.approx(0.01, abs=1e-6)


def test_start_phase_catches_a_swapped_sign_or_code():
    delays, codes = reads(0.3)
    assert measure.start_phase(delays, codes, 2, THRESHOLDS)["misfit"] < 1e-15
    assert measure.start_phase(delays, codes[[1, 0, 2, 3]], 2, THRESHOLDS)["misfit"] > 0.9 * TAU
    assert measure.start_phase(-delays + 2 * delays[3], codes, 2, THRESHOLDS)["misfit"] > 0.9 * TAU


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_misfit_largest_in_both_orders(first, second):
    delays = np.array([THRESHOLDS[7] - first * TAU, THRESHOLDS[8] + second * TAU])
    assert measure.misfit(delays, [8, 8], THRESHOLDS, 0.0) == pytest.approx(0.5 * TAU, abs=1e-16)


@pytest.mark.parametrize("case", ["short codes", "nan", "code 17", "half code", "held 0", "held 5",
                                  "thresholds", "code 0 last"])
def test_start_phase_garbled(case):
    delays, codes = reads(0.3)
    thresholds = THRESHOLDS
    held = 2
    if case == "short codes":
        codes = codes[:-1]
    elif case == "nan":
        delays[1] = np.nan
    elif case == "code 17":
        codes[0] = 17
    elif case == "half code":
        codes = codes + 0.5
    elif case == "held 0":
        held = 0
    elif case == "held 5":
        held = 5
    elif case == "thresholds":
        thresholds = THRESHOLDS[::-1]
    elif case == "code 0 last":
        codes[-1] = 0
    with pytest.raises(MeasureError):
        measure.start_phase(delays, codes, held, thresholds)
