# ----------------------------------------------------------------------------
# test_duty.py  known-answer tests of the duty bench's figures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import duty
import measure
from duty import DutyError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
GRID = 12.5e-12
EDGE = 50e-12
FIRST_STROBE = 210e-9


# ----------------------------------------------------------------------------
# Synthetic bench record
# ----------------------------------------------------------------------------

def steps(t, times, levels, start_level):
    """A trace that takes each level from its time on."""
    trace = np.full_like(t, float(start_level))
    for when, level in zip(times, levels):
        trace[t >= when] = level
    return trace


def clock(t, change_times, duties_pct, period=duty.CLOCK_PERIOD):
    """A clock whose duty in each interval is set by the rise time of its cycles."""
    rises = np.arange(0.4e-9, t[-1] - period, period)
    regime = np.searchsorted(change_times, rises, side="right")
    highs = np.asarray(duties_pct)[regime] / 100.0 * period
    corners_t = np.column_stack([rises, rises + EDGE, rises + highs, rises + highs + EDGE]).ravel()
    corners_v = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return np.interp(t, corners_t, corners_v, right=0.0)


def record(before_pct=47.0, after_pct=(50.1, 49.9, 50.3), strobe_count=None,
           stop=duty.STOP, dca_before=32, zero_times=None):
    t = np.arange(0.0, stop, GRID)
    count = strobe_count or duty.SEARCH_DECISIONS + duty.TRACK_DECISIONS + 1
    strobes = FIRST_STROBE + duty.DECISION_PERIOD * np.arange(count)
    strobes = strobes[strobes < stop - 20e-9]
    changes = strobes + duty.REF_PERIOD / 2

    strobe = np.zeros_like(t)
    for when in strobes:
        strobe[(t >= when) & (t < when + 10e-9)] = 1.0

    searched = duty.SEARCH_DECISIONS
    track_start = changes[searched - 1]
    zero_times = zero_times or [(60e-9, changes[4])]
    zero = np.zeros_like(t)
    for rise, fall in zero_times:
        zero[(t >= rise) & (t < fall)] = 1.0
    tracking = (t >= track_start).astype(float)

    dca_codes = [48, 40, 36, 34, 35, 35] + [35 + (k % 2) for k in range(len(changes))]
    dca = steps(t, changes[5:], dca_codes, dca_before)
    trim = steps(t, changes[:5], [8, 12, 14, 15, 15], 16)

    # Clock: the before duty up to the first DCA decision, then one duty for
    # every tracking interval, search intervals at 45%.
    tracked = list(changes[searched - 1:])
    duty_changes = [changes[5]] + list(changes[6:searched - 1]) + tracked
    duties = [before_pct] + [45.0] * (searched - 6) + list(after_pct)
    duties += [duties[-1]] * (len(duty_changes) + 1 - len(duties))
    clk_out = clock(t, np.asarray(duty_changes), duties[:len(duty_changes) + 1])

    return t, {"clk_out": clk_out, "dca_in": clk_out.copy(), "strobe_trace": strobe, "tracking_trace": tracking,
               "zero_trace": zero, "trim_code": trim, "dca_code": dca}


# ----------------------------------------------------------------------------
# Whole-record figures
# ----------------------------------------------------------------------------

def test_figures_known_answer():
    t, traces = record()
    result = duty.duty_figures(t, traces, VDD)
    assert result["before_pct"] == pytest.approx(47.0, abs=0.01)
    assert result["input_pct"] == pytest.approx(47.0, abs=0.01)
    assert result["after_pct"] == pytest.approx(50.3, abs=0.01)
    assert result["trim_code"] == 15
    assert result["tracking_decisions"] >= duty.TRACK_DECISIONS


def test_figures_swapped_edges():
    t, traces = record()
    traces["clk_out"] = VDD - traces["clk_out"]
    result = duty.duty_figures(t, traces, VDD)
    assert result["before_pct"] == pytest.approx(53.0, abs=0.01)
    assert result["after_pct"] == pytest.approx(49.7, abs=0.01)
    assert result["intervals"] == pytest.approx([49.9, 50.1, 49.7], abs=0.01)


def test_figures_worst_interval_either_side():
    t, traces = record(after_pct=(48.9, 50.3, 50.1))
    assert duty.duty_figures(t, traces, VDD)["after_pct"] == pytest.approx(48.9, abs=0.01)
    t, traces = record(after_pct=(50.1, 50.3, 48.9))
    assert duty.duty_figures(t, traces, VDD)["after_pct"] == pytest.approx(48.9, abs=0.01)


def test_figures_missing_trace():
    t, traces = record()
    del traces["dca_code"]
    with pytest.raises(DutyError, match="dca_code"):
        duty.duty_figures(t, traces, VDD)


def test_figures_nan_sample():
    t, traces = record()
    traces["clk_out"][1000] = np.nan
    with pytest.raises(measure.MeasureError):
        duty.duty_figures(t, traces, VDD)


def test_figures_short_record():
    t, traces = record(stop=duty.STOP - duty.DECISION_PERIOD)
    with pytest.raises(DutyError, match="tracking decisions"):
        duty.duty_figures(t, traces, VDD)


def test_figures_dca_not_at_mid():
    t, traces = record(dca_before=31)
    with pytest.raises(DutyError, match="not at 32"):
        duty.duty_figures(t, traces, VDD)


def test_figures_zero_twice():
    t, traces = record(zero_times=[(60e-9, 300e-9), (400e-9, 900e-9)])
    with pytest.raises(DutyError, match="zero asserted 2 times"):
        duty.duty_figures(t, traces, VDD)


def test_figures_code_out_of_range():
    t, traces = record()
    traces["dca_code"][-10:] = 70.0
    with pytest.raises(DutyError, match="outside"):
        duty.duty_figures(t, traces, VDD)


# ----------------------------------------------------------------------------
# Window duty and the worst pick
# ----------------------------------------------------------------------------

def test_window_duty_known_answer():
    t = np.arange(0.0, 200e-9, GRID)
    v = clock(t, np.array([100e-9]), [40.0, 60.0])
    assert duty.window_duty(t, v, VDD / 2, 10e-9, 95e-9) == pytest.approx(40.0, abs=0.01)
    assert duty.window_duty(t, v, VDD / 2, 105e-9, 195e-9) == pytest.approx(60.0, abs=0.01)


def test_window_duty_half_frequency_same_duty():
    t = np.arange(0.0, 200e-9, GRID)
    v = clock(t, np.array([]), [40.0], period=2 * duty.CLOCK_PERIOD)
    assert duty.window_duty(t, v, VDD / 2, 10e-9, 190e-9) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("start, stop", [(50e-9, 50e-9), (60e-9, 40e-9), (-1e-9, 50e-9), (10e-9, 300e-9)])
def test_window_duty_bad_window(start, stop):
    t = np.arange(0.0, 200e-9, GRID)
    v = clock(t, np.array([]), [50.0])
    with pytest.raises(DutyError):
        duty.window_duty(t, v, VDD / 2, start, stop)


@pytest.mark.parametrize("values, worst", [
    ([49.0, 51.5], 51.5), ([51.5, 49.0], 51.5),
    ([48.0, 51.5], 48.0), ([51.5, 48.0], 48.0),
])
def test_farthest_from_half_both_orders(values, worst):
    assert duty.farthest_from_half(values) == worst


@pytest.mark.parametrize("values", [[], [50.0, float("nan")]])
def test_farthest_from_half_bad_input(values):
    with pytest.raises(DutyError):
        duty.farthest_from_half(values)


# ----------------------------------------------------------------------------
# Reading the trace file
# ----------------------------------------------------------------------------

def test_trace_file_garbled():
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        measure.read_wrdata(CASES / "duty_traces_garbled.txt", duty.TRACES, single_scale=True)


def test_trace_file_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "duty_traces.txt", duty.TRACES, single_scale=True)
