# ----------------------------------------------------------------------------
# test_startup.py  known-answer tests of the start-up line errors
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import startup
from measure import MeasureError

SUPPLY = 1.8
F_FINAL = 600e6
COUNT_START = 2e-6


def ring(start, stop, frequency, points=40):
    """Ring output with steep edges, flat lines, and pctrl with a ripple of mean 20 mV."""
    time = np.arange(start, stop, 1 / (frequency * points))
    phase = (time * frequency) % 1.0
    values = {"out": SUPPLY / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * phase)))}
    for index, name in enumerate(startup.LINES):
        values[name] = np.full_like(time, 0.5 + 0.01 * index)
    # from 20 mV below its mean to 10.6 mV above
    ripple = 0.02 + 0.015 * np.sin(2 * np.pi * phase) + 0.005 * np.cos(4 * np.pi * phase)
    values["pctrl"] = values["pctrl"] + ripple
    return time, values


def write(path, time, values, columns=startup.COLUMNS):
    header = " time " + " ".join(columns[name] for name in columns)
    table = np.column_stack([time] + [values[name] for name in columns])
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")
    return path


def final_run():
    return ring(0.0, 3e-6, F_FINAL)


def count_run(offsets, frequency=F_FINAL):
    time, values = ring(COUNT_START - 50e-9, COUNT_START + 300e-9, frequency)
    for name, volts in offsets.items():
        values[name] = values[name] + volts
    return time, values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settled_run_has_no_error():
    figures = startup.errors(count_run({}), final_run(), COUNT_START, SUPPLY)
    assert figures["worst_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["final_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["final_mhz"] == pytest.approx(600, rel=1e-6)
    assert figures["frequency_error_pct"] == pytest.approx(0, abs=1e-4)


def test_error_size_and_sign():
    figures = startup.errors(count_run({"nfa": -0.0008, "nbias": 0.0003}), final_run(),
                             COUNT_START, SUPPLY)
    assert figures["nfa_error_mv"] == pytest.approx(-0.8, abs=1e-6)
    assert figures["nbias_error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["nbf_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [("nfa", "pctrl"), ("pctrl", "nfa")])
def test_worst_in_both_orders(first, second):
    figures = startup.errors(count_run({first: -0.0012, second: 0.0005}), final_run(),
                             COUNT_START, SUPPLY)
    assert figures["worst_error_mv"] == pytest.approx(1.2, abs=1e-6)


def test_slow_ring_reads_negative():
    figures = startup.errors(count_run({}, frequency=0.99 * F_FINAL), final_run(),
                             COUNT_START, SUPPLY)
    assert figures["frequency_error_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["count_mhz"] == pytest.approx(594, rel=1e-5)


def test_ripple_mean_over_whole_cycles():
    time, values = final_run()
    first, last = startup.cycle_window(time, values["out"], SUPPLY / 2, start=1e-6)
    index = startup.LINES.index("pctrl")
    mean = startup.window_mean(time, values["pctrl"], first, last)
    assert mean == pytest.approx(0.5 + 0.01 * index + 0.02, abs=1e-5)
    assert (last - first) * F_FINAL == pytest.approx(startup.WINDOW_CYCLES, abs=1e-3)


def test_drift_in_final_run():
    time, values = final_run()
    values["nfa"] = values["nfa"] + 1e-3 * time / 3e-6
    figures = startup.errors(count_run({}), (time, values), COUNT_START, SUPPLY)
    assert figures["final_drift_mv"] == pytest.approx(0.595, abs=0.005)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_files_round_trip(tmp_path):
    path = write(tmp_path / "final.txt", *final_run())
    time, values = startup.read_columns(path)
    assert values["nfa"][0] == pytest.approx(0.5 + 0.01 * startup.LINES.index("nfa"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        startup.read_columns(tmp_path / "count.txt")


def test_swapped_columns_fail(tmp_path):
    columns = dict(startup.COLUMNS)
    columns["nfa"], columns["nfb"] = columns["nfb"], columns["nfa"]
    path = write(tmp_path / "final.txt", *final_run(), columns=columns)
    with pytest.raises(MeasureError, match="header"):
        startup.read_columns(path)


def test_missing_column_fails(tmp_path):
    columns = {name: column for name, column in startup.COLUMNS.items() if name != "pdump"}
    path = write(tmp_path / "final.txt", *final_run(), columns=columns)
    with pytest.raises(MeasureError, match="header"):
        startup.read_columns(path)


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "final.txt", *final_run())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        startup.read_columns(path)


def test_stopped_ring_fails():
    time, values = count_run({})
    values["out"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="whole cycles"):
        startup.errors((time, values), final_run(), COUNT_START, SUPPLY)


def test_window_after_the_data_fails():
    with pytest.raises(MeasureError, match="whole cycles"):
        startup.errors(count_run({}), final_run(), COUNT_START + 1e-6, SUPPLY)


def test_timing_file(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("count_start_s = 0.0001025\nsupply_v = 1.71\n")
    assert startup.read_figures(path, startup.TIMING_KEYS) == {"count_start_s": 1.025e-4,
                                                               "supply_v": 1.71}
    path.write_text("count_start_s = 0.0001025\n")
    with pytest.raises(MeasureError, match="supply_v missing"):
        startup.read_figures(path, startup.TIMING_KEYS)
    path.write_text("count_start_s = 0.0001025\nsupply_v = 1.7l\n")
    with pytest.raises(MeasureError, match="not a number"):
        startup.read_figures(path, startup.TIMING_KEYS)
