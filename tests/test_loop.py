# ----------------------------------------------------------------------------
# test_loop.py  trace reading and start planning of the loop bench
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

import loop

# Logic trace in the form that ngspice's eprvcd writes. It is held here as
# text, because waveform files are kept out of the repository.
TRACE = """\
$date December 20, 2026 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! code_d_2 $end
$var wire 1 " code_d_1 $end
$var wire 1 # code_d_0 $end
$var wire 1 $ locked_d $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#100000
1!
#20000000
1"
1#
#40000000
0!
1$
"""


@pytest.fixture
def trace_file(tmp_path):
    path = tmp_path / "loop_logic.vcd"
    path.write_text(TRACE)
    return path


# ----------------------------------------------------------------------------
# Logic trace
# ----------------------------------------------------------------------------

def test_vcd_bus_values(trace_file):
    trace = loop.read_vcd(trace_file)
    names = ["code_d_2", "code_d_1", "code_d_0"]
    values = loop.bus_at(trace, names, [10e-9, 19.9e-9, 30e-9, 50e-9])
    assert list(values) == [4, 4, 7, 3]


def test_vcd_change_counts_after_its_time(trace_file):
    trace = loop.read_vcd(trace_file)
    names = ["code_d_2", "code_d_1", "code_d_0"]
    assert loop.bus_at(trace, names, [20e-9])[0] == 4
    assert loop.bus_at(trace, names, [20.001e-9])[0] == 7


def test_vcd_first_rise(trace_file):
    trace = loop.read_vcd(trace_file)
    assert loop.first_rise(trace["locked_d"]) == pytest.approx(40e-9)
    assert loop.first_rise(trace["locked_d"], after=41e-9) is None


def test_vcd_unknown_bit_reads_unknown(tmp_path):
    text = TRACE.replace("#40000000\n0!", "#40000000\nx!")
    path = tmp_path / "unknown.vcd"
    path.write_text(text)
    trace = loop.read_vcd(path)
    assert loop.bus_at(trace, ["code_d_2", "code_d_1", "code_d_0"], [50e-9])[0] == -1


def test_vcd_missing_file_raises(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_vcd(tmp_path / "none.vcd")


def test_vcd_garbled_raises(tmp_path):
    path = tmp_path / "garbled.vcd"
    path.write_text(TRACE.replace("1\"", "1?"))
    with pytest.raises(loop.LoopError):
        loop.read_vcd(path)


def test_bus_of_missing_wire_raises(trace_file):
    trace = loop.read_vcd(trace_file)
    with pytest.raises(loop.LoopError):
        loop.bus_at(trace, ["code_d_3"], [1e-9])


# ----------------------------------------------------------------------------
# TDC staircase
# ----------------------------------------------------------------------------

def staircase(tau, offset):
    delays = np.arange(-100e-12, 800e-12, 25e-12)
    codes = np.clip(np.floor((delays - offset) / tau), 0, 16)
    return delays, codes


@pytest.mark.parametrize("tau", [30e-12, 60e-12])
def test_tdc_fit_known_tau(tau):
    found, centre = loop.fit_tdc(*staircase(tau, 45e-12))
    assert found == pytest.approx(tau, rel=0.06)
    assert centre(8) == pytest.approx(45e-12 + 8.5 * tau, abs=0.3 * tau)
    assert centre(15) - centre(8) == pytest.approx(7 * tau, rel=0.06)


def test_tdc_fit_falling_code_raises():
    delays, codes = staircase(30e-12, 45e-12)
    with pytest.raises(loop.LoopError):
        loop.fit_tdc(delays, 16 - codes)


def test_tdc_fit_out_of_range_raises():
    with pytest.raises(loop.LoopError):
        loop.fit_tdc(np.linspace(0, 1e-9, 10), np.full(10, 16))


# ----------------------------------------------------------------------------
# Start plan
# ----------------------------------------------------------------------------

FREE = 600e6
LOCKED = 800e6
CHANGE = 100e-9


def ring_phase(t):
    return np.where(t < CHANGE, FREE * t, FREE * CHANGE + LOCKED * (t - CHANGE))


def ring_edges(stop=260e-9):
    count = int(ring_phase(np.array(stop)))
    phases = np.arange(1, count + 1)
    before = phases / FREE
    after = CHANGE + (phases - FREE * CHANGE) / LOCKED
    return np.where(before < CHANGE, before, after)


def shifted_edges(shift, stop=300e-9):
    # every source later by shift, the ring started at time 0 as before
    t = np.arange(shift + 20e-9, stop, 1e-12)
    phase = ring_phase(t - shift) + shift * FREE
    index = np.flatnonzero(np.diff(np.floor(phase)) > 0)
    return t[index + 1]


@pytest.mark.parametrize("target", [300e-12, 700e-12])
def test_start_plan_lands_first_edge(target):
    ref_edge, latency, count, hold_delay = 185e-9, 150e-12, 16, 80e-12
    shift, release = loop.plan_start(ring_edges(), FREE / 1e6, ref_edge, target, latency, count, hold_delay)
    assert 0 <= shift < 1 / FREE

    edges = shifted_edges(shift)
    fall = release + hold_delay
    after = edges[edges > fall]
    first_div = after[count - 1] + latency
    assert first_div == pytest.approx(ref_edge + shift + target, abs=2e-12)

    # the release sits well clear of a ring edge
    gap = min(abs(edges - fall))
    assert gap > 0.4 / LOCKED


def test_phase_outside_record_raises():
    with pytest.raises(loop.LoopError):
        loop.phase_of(ring_edges(), 1e-6)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_over_whole_cycles():
    time = np.linspace(0, 400e-9, 40001)
    current = -1e-3 - 0.5e-3 * np.sin(2 * math.pi * 50e6 * time)
    power = loop.average_power_mw(time, current, 1.8, 100e-9, 300e-9)
    assert power == pytest.approx(1.8, rel=1e-3)


def test_power_window_outside_raises():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(loop.LoopError):
        loop.average_power_mw(time, -np.ones(101), 1.8, 50e-9, 200e-9)
