# ----------------------------------------------------------------------------
# test_loop.py  trace reading, alignment and lock figures of the loop bench
# ----------------------------------------------------------------------------

import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

import dco
import loop
import measure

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
# Fine code lines
# ----------------------------------------------------------------------------

def lines_trace(code, time=0.0):
    """Lines of an 11-bit code: binary bits 5 to 0, and unit k on while code >> 6 exceeds k."""
    trace = {f"fine_d_{k}": [(time, code >> k & 1)] for k in range(6)}
    trace.update({f"unit_d_{k}": [(time, int(code >> 6 > k))] for k in range(31)})
    return trace


def test_lines_of_a_known_code():
    trace = lines_trace(1059)
    assert [k for k in range(31) if trace[f"unit_d_{k}"][0][1]] == list(range(16))
    assert [k for k in range(6) if trace[f"fine_d_{k}"][0][1]] == [0, 1, 5]


@pytest.mark.parametrize("code", [0, 1, 64, 1023, 1024, 1059, 2047])
def test_fine_code_sums_the_lines(code):
    assert loop.fine_code_at(lines_trace(code), [1e-9])[0] == code


def test_fine_code_weighs_a_unit_as_64():
    # a unit line alone, out of thermometer order, still adds 64
    trace = lines_trace(35)
    trace["unit_d_20"] = [(0.0, 1)]
    assert loop.fine_code_at(trace, [1e-9])[0] == 99


def test_fine_code_follows_the_lines_in_time():
    trace = {name: [(0.0, 0)] for name in loop.code_lines("_d")}
    trace["unit_d_0"] = [(0.0, 0), (10e-9, 1)]
    trace["fine_d_0"] = [(0.0, 1), (20e-9, 0)]
    assert list(loop.fine_code_at(trace, [5e-9, 15e-9, 25e-9])) == [1, 65, 64]


def test_fine_code_unknown_or_missing_line():
    trace = lines_trace(1059)
    trace["unit_d_30"] = [(0.0, -1)]
    assert loop.fine_code_at(trace, [1e-9])[0] == -1
    del trace["unit_d_30"]
    with pytest.raises(loop.LoopError):
        loop.fine_code_at(trace, [1e-9])
    with pytest.raises(loop.LoopError):
        loop.fine_code_at({k: v for k, v in lines_trace(5).items() if k != "fine_d_2"}, [1e-9])


def subckt_ports(name):
    """Port names of one subcircuit of the top netlist."""
    words, inside = [], False
    for line in loop.CLKGEN.read_text().splitlines():
        if line.startswith(f".subckt {name} "):
            words, inside = line.split()[2:], True
        elif inside and line.startswith("+"):
            words += line[1:].split()
        elif inside:
            return words
    raise AssertionError(f"no subcircuit {name}")


def instance_words(lines, name):
    words = []
    for line in lines:
        if line.startswith(name + " "):
            words = line.split()[1:]
        elif words and line.startswith("+"):
            words += line[1:].split()
        elif words:
            break
    return words


def test_transistor_deck_fills_every_clkgen_port():
    words = instance_words(loop.blocks_lines("transistor", None), "Xclkgen")
    ports = subckt_ports("clkgen")
    assert words[-1] == "clkgen" and len(words) - 1 == len(ports)
    assert words[ports.index("fine_logic_5")] == "fine_logic_5"
    assert words[ports.index("unit_logic_0")] == "unit_logic_0"


def test_settling_deck_fills_every_interface_port():
    fitted = {"f_fit": 800.0, "code_fit": 1024, "slope": 0.1, "bend": 0.0, "latency": 1e-10, "ramp": 6e-11}
    words = instance_words(loop.blocks_lines("settling", fitted), "Xinterface")
    ports = subckt_ports("loop_interface")
    assert words[-1] == "loop_interface" and len(words) - 1 == len(ports)
    assert [words[ports.index(name)] for name in loop.code_lines()] == loop.code_lines()
    assert [words[ports.index(name)] for name in loop.code_lines("_logic")] == loop.code_lines("_logic")


def test_logic_vector_holds_the_harness_bits():
    lines = loop.logic_lines()
    output = next(line for line in lines if line.startswith("+ [code_d_4"))
    names = output.split("[")[1].split("]")[0].split()
    assert len(names) == 53
    assert names[16:47] == loop.bits("unit_d", 31) and names[47:] == loop.bits("fine_d", 6)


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


@pytest.mark.parametrize("tau", [30e-12, 40e-12])
def test_tdc_fit_ignores_samples_past_the_line(tau):
    delays, codes = staircase(tau, 45e-12)
    wrapped = codes.copy()
    wrapped[-1] = 15
    wrapped[-3] = 12
    found, _ = loop.fit_tdc(delays, wrapped)
    assert found == pytest.approx(loop.fit_tdc(delays, codes)[0], rel=1e-9)
    assert found == pytest.approx(tau, rel=0.06)


def test_tdc_fit_ignores_samples_before_the_line():
    delays, codes = staircase(40e-12, 145e-12)
    early = codes.copy()
    early[0] = 3
    found, centre = loop.fit_tdc(delays, early)
    assert found == pytest.approx(40e-12, rel=0.06)
    assert centre(8) == pytest.approx(145e-12 + 8.5 * 40e-12, abs=12e-12)


def test_tdc_fit_falling_code_raises():
    delays, codes = staircase(30e-12, 45e-12)
    with pytest.raises(loop.LoopError):
        loop.fit_tdc(delays, 16 - codes)


def test_tdc_fit_out_of_range_raises():
    with pytest.raises(loop.LoopError):
        loop.fit_tdc(np.linspace(0, 1e-9, 10), np.full(10, 16))


# ----------------------------------------------------------------------------
# TDC thresholds from the tap times
# ----------------------------------------------------------------------------

TAPS_AT = 80e-12 + 40e-12 * np.arange(16)


def flop_staircase(offsets, step=5e-12):
    thresholds = TAPS_AT + np.where(np.arange(16) % 2, offsets[1], offsets[0])
    delays = np.arange(-300e-12, 700e-12, step)
    codes = np.array([np.count_nonzero(delay >= thresholds) for delay in delays])
    return thresholds, delays, codes


@pytest.mark.parametrize("offsets", [(-250e-12, -225e-12), (-225e-12, -250e-12)])
def test_thresholds_from_taps_and_staircase(offsets):
    truth, delays, codes = flop_staircase(offsets)
    thresholds, found = loop.fit_thresholds(TAPS_AT, delays, codes)
    assert found == pytest.approx(offsets, abs=3e-12)
    assert thresholds == pytest.approx(list(truth), abs=3e-12)
    widths = np.diff(thresholds)
    assert widths[0] == pytest.approx(40e-12 + offsets[1] - offsets[0], abs=6e-12)


def test_thresholds_with_equal_offsets_are_tau_apart():
    _, delays, codes = flop_staircase((-240e-12, -240e-12))
    thresholds, _ = loop.fit_thresholds(TAPS_AT, delays, codes)
    assert np.diff(thresholds) == pytest.approx(np.full(15, 40e-12), abs=6e-12)


def test_thresholds_fail_on_garbled_input():
    _, delays, codes = flop_staircase((-250e-12, -225e-12))
    broken = TAPS_AT.copy()
    broken[3] = np.nan
    with pytest.raises(loop.LoopError):
        loop.fit_thresholds(broken, delays, codes)
    with pytest.raises(loop.LoopError):
        loop.fit_thresholds(TAPS_AT[::-1], delays, codes)
    with pytest.raises(loop.LoopError):
        loop.fit_thresholds(TAPS_AT[:15], delays, codes)
    with pytest.raises(loop.LoopError):
        loop.fit_thresholds(TAPS_AT, delays, 16 - codes)
    with pytest.raises(loop.LoopError, match="unbounded"):
        loop.fit_thresholds(TAPS_AT, delays[:3], codes[:3])


def test_thresholds_fail_when_taps_and_staircase_disagree():
    # taps 40 ps apart against a staircase of 60 ps bins
    delays = np.arange(-300e-12, 700e-12, 5e-12)
    codes = np.clip(np.floor((delays + 150e-12) / 60e-12), 0, 16)
    with pytest.raises(loop.LoopError, match="fits no offset"):
        loop.fit_thresholds(TAPS_AT, delays, codes)


def tap_waves(moved):
    """Reference edges every 2 ns and taps that move at the given delays after each, alternating in sense."""
    time = np.arange(0, 8e-9, 1e-12)
    phase = np.mod(time - 0.5e-9, 2e-9)
    values = {"ref": np.where(phase < 1e-9, 1.8, 0.0)}
    for k, name in enumerate(loop.TAP_NODES):
        high = (phase >= moved[k]) & (phase < 1e-9 + moved[k])
        values[name] = np.where(high ^ bool(k % 2), 1.8, 0.0)
    return time, values


def test_tap_times_known_delays():
    moved = 90e-12 + 41e-12 * np.arange(16)
    time, values = tap_waves(moved)
    refs = measure.crossings(time, values["ref"], 0.9, "rise")
    found = loop.tap_times(time, values, refs, 1.8)
    assert found == pytest.approx(moved, abs=2e-12)


def test_tap_times_missing_tap_fails():
    time, values = tap_waves(90e-12 + 41e-12 * np.arange(16))
    values["tap_7"] = np.zeros_like(time)
    refs = measure.crossings(time, values["ref"], 0.9, "rise")
    with pytest.raises(loop.LoopError, match="tap_7"):
        loop.tap_times(time, values, refs, 1.8)


# ----------------------------------------------------------------------------
# Divider release and alignment
# ----------------------------------------------------------------------------

RING = 1.25e-9


def test_release_count_and_latency():
    ring = 3e-9 + RING * np.arange(40)
    release = 3e-9 + 2.5 * RING
    div_edge = ring[2 + 16] + 150e-12
    count, latency = loop.release_count(ring, release, div_edge)
    assert count == 16
    assert latency == pytest.approx(150e-12, abs=1e-15)


def test_release_count_without_edge_raises():
    with pytest.raises(loop.LoopError):
        loop.release_count(RING * np.arange(10), 5.1 * RING, 5.2 * RING)


def divider_run(divide, runs=3, latency=430e-12):
    """Clock edges, a release before clock edge 8 and div edges every divide edges after it."""
    clocks = 0.43e-9 + RING * np.arange(10 + runs * divide)
    release = clocks[7] + 0.85 * RING
    divs = [clocks[0] + latency] + [clocks[7 + k * divide] + latency for k in range(1, runs + 1)]
    return clocks, release, np.array(divs), clocks[-1] + 0.9 * RING


@pytest.mark.parametrize("divide", [12, 16])
def test_release_division_known_count(divide):
    clocks, release, divs, end = divider_run(divide)
    assert loop.release_division(clocks, release, divs, end, divide, RING) == divide


def test_release_division_rejects_the_other_ratio():
    clocks, release, divs, end = divider_run(12)
    with pytest.raises(loop.LoopError):
        loop.release_division(clocks, release, divs, end, 16, RING)


@pytest.mark.parametrize("shift", [-1, 1])
def test_release_division_off_by_one_raises(shift):
    clocks, release, divs, end = divider_run(16)
    first = divs.copy()
    first[1:] += shift * RING
    later = divs.copy()
    later[2:] += shift * RING
    for moved in (first, later):
        with pytest.raises(loop.LoopError):
            loop.release_division(clocks, release, moved, end, 16, RING)


def test_release_division_needs_three_edges_after_the_release():
    clocks, release, divs, end = divider_run(16, runs=2)
    with pytest.raises(loop.LoopError):
        loop.release_division(clocks, release, divs, end, 16, RING)


def test_release_division_sees_a_divider_that_stops():
    clocks, release, divs, end = divider_run(12)
    more = clocks[-1] + RING * np.arange(1, 12)
    assert loop.release_division(np.append(clocks, more[:10]), release, divs, end + 10 * RING, 12, RING) == 12
    with pytest.raises(loop.LoopError):
        loop.release_division(np.append(clocks, more), release, divs, end + 11 * RING, 12, RING)


def free_divs(edges, cycles=48):
    clocks = 0.43e-9 + RING * np.arange(cycles + 1)
    return clocks, clocks[np.linspace(0, cycles - 1, edges).astype(int)] + 430e-12


def test_free_edges_known_count():
    clocks, divs = free_divs(21)
    assert loop.free_edges(clocks, np.append(divs, clocks[-1] + 430e-12), 48, 16) == 21


@pytest.mark.parametrize("edges", [3, 5])
def test_free_edges_near_the_count_cycle_raise(edges):
    clocks, divs = free_divs(edges)
    with pytest.raises(loop.LoopError):
        loop.free_edges(clocks, divs, 48, 16)


def test_free_edges_need_the_whole_run():
    clocks, divs = free_divs(21)
    with pytest.raises(loop.LoopError):
        loop.free_edges(clocks[:-1], divs, 48, 16)


def write_divider_wave(path, release=10.2e-9, start=0.0):
    time = np.arange(0, 30e-9, 5e-12)
    clk = np.where((time - 0.3e-9) % RING < RING / 2, 1.8, 0.0)
    rst = np.where(time < release, 1.8, 0.0)
    div = np.where((time > 4e-9) & (time < 20e-9), 1.8, 0.0)
    qb = [np.where(time < 1e-9, start, 1.8 * (k % 2)) for k in range(8)]
    np.savetxt(path, np.column_stack((time, clk, rst, div, *qb)))


def test_divider_edges_from_wave(tmp_path):
    path = tmp_path / "divider.txt"
    write_divider_wave(path)
    edges = loop.divider_edges(path, 1.8)
    assert edges["clk"].size == 24
    assert edges["clk"][0] == pytest.approx(0.3e-9, abs=5e-12)
    assert list(edges["release"]) == pytest.approx([10.2e-9], abs=5e-12)
    assert list(edges["div"]) == pytest.approx([4e-9], abs=5e-12)


@pytest.mark.parametrize("start", [0.3, 1.76])
def test_divider_edges_need_every_qb_low_at_the_start(tmp_path, start):
    path = tmp_path / "divider.txt"
    write_divider_wave(path, start=start)
    with pytest.raises(loop.LoopError):
        loop.divider_edges(path, 1.8)


def test_divider_deck_writes_the_qb_nodes(tmp_path):
    deck = tmp_path / "divider.spice"
    loop.write_divider_deck(deck, "header.spice", "cells.spice", "tt_1v80_27c", "wave.txt", 16, held=False)
    line = next(line for line in deck.read_text().splitlines() if line.startswith("wrdata"))
    assert line.split()[2:] == ["v(clk)", "v(rst)", "v(div)"] + [f"v(xdivider.qb{k})" for k in range(8)]


def test_divider_edges_missing_or_garbled(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.divider_edges(tmp_path / "none.txt", 1.8)
    path = tmp_path / "divider.txt"
    path.write_text("0 0 1.8 0\n5e-12 0 1.8\n")
    with pytest.raises(ValueError):
        loop.divider_edges(path, 1.8)


@pytest.mark.parametrize("divide, levels", [(16, "10000"), (12, "01100")])
def test_divider_deck_ratio_and_start(tmp_path, divide, levels):
    deck = tmp_path / "divider.spice"
    loop.write_divider_deck(deck, "header.spice", "cells.spice", "tt_1v80_27c", "wave.txt", divide, held=True)
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("*")
    found = "".join("1" if f"Vn{k} n_{k} 0 {{vdd}}" in lines else "0" for k in reversed(range(5)))
    assert found == levels
    assert ".ic " + " ".join(f"v(xdivider.qb{k})=0" for k in range(8)) in lines
    assert "set num_threads=1" in lines
    assert "Vhold hold_source 0 PWL(" in text


def test_free_deck_holds_no_reset(tmp_path):
    deck = tmp_path / "divider.spice"
    loop.write_divider_deck(deck, "header.spice", "cells.spice", "tt_1v80_27c", "wave.txt", 16, held=False)
    lines = deck.read_text().splitlines()
    assert "Vhold hold_source 0 0" in lines
    stop = float(next(line for line in lines if line.startswith("tran")).split()[2])
    assert stop == pytest.approx((loop.FREE_CYCLES + 1) * RING)


def test_ring_period_from_window():
    ring = 1e-9 + RING * np.arange(100)
    period, last = loop.ring_period(ring, 20e-9, 60e-9)
    assert period == pytest.approx(RING, rel=1e-9)
    assert last == ring[ring <= 60e-9][-1]


@pytest.mark.parametrize("chirp", [1e-2, -1e-2])
def test_ring_period_rejects_a_drifting_ring(chirp):
    k = np.arange(100)
    ring = 1e-9 + RING * k * (1 + chirp * k / 100)
    with pytest.raises(loop.LoopError):
        loop.ring_period(ring, 20e-9, 60e-9)
    slow = 1e-9 + RING * k * (1 + 0.1 * chirp * k / 100)
    assert loop.ring_period(slow, 20e-9, 60e-9)[0] == pytest.approx(RING, rel=2e-3)


def test_ring_period_needs_edges():
    with pytest.raises(loop.LoopError):
        loop.ring_period(1e-9 + RING * np.arange(100), 20e-9, 25e-9)


@pytest.mark.parametrize("target", [280e-12, 520e-12])
@pytest.mark.parametrize("last_ring", [100.03e-9, 100.91e-9])
def test_alignment_lands_div_edge(target, last_ring):
    count, latency, last_ref = 16, 430e-12, 105.1e-9
    shift, release, div_edge = loop.plan_alignment(last_ring, RING, last_ref, count, latency, target, 123e-9)
    assert 0 <= shift < RING
    assert release > 123e-9

    # the count-th ring edge after the release, then the latency
    ring = last_ring + RING * np.arange(200)
    after = ring[ring > release]
    assert after[count - 1] + latency == pytest.approx(div_edge, abs=1e-15)

    # that edge sits target after a reference edge moved by the shift
    refs = last_ref + loop.REF_PERIOD * np.arange(1, 10) + shift
    nearest = refs[np.argmin(np.abs(div_edge - target - refs))]
    assert div_edge - nearest == pytest.approx(target, abs=1e-15)
    assert min(abs(ring - release)) == pytest.approx(RING / 2, rel=1e-6)


# bins of 70 and 13 ps, as the TDC bench measured them at ss_1v71_125c
ALTERNATING = 1e-12 * np.array([-166.9, -96.6, -83.3, -13.1, 0.3, 70.5, 83.9, 154.1,
                                167.4, 237.7, 251.1, 321.4, 334.6, 405.0, 418.5, 488.8])


def aligned_phase(thresholds, offset, first, checks, noise=0.0, seed=3):
    """Phase inside the lock code's bin of the loop's TDC after the alignment's checks."""
    generator = np.random.default_rng(seed)
    delay, delays, reads = first, [], []
    for cycle in range(checks):
        delays.append(delay)
        reads.append(int(np.count_nonzero(delay > thresholds + offset)))
        aim = loop.best_aim(delays, reads, thresholds, loop.LOCK_CODE, final=cycle == checks - 1)
        delay = aim + generator.normal(0.0, noise)
    lower = thresholds[loop.LOCK_CODE - 1] + offset
    return (delay - lower) / (thresholds[loop.LOCK_CODE] - thresholds[loop.LOCK_CODE - 1])


@pytest.mark.parametrize("offset", [-97e-12, -31e-12, 12e-12, 58e-12, 113e-12])
@pytest.mark.parametrize("first", [40e-12, 190e-12])
def test_alignment_checks_centre_a_narrow_bin(offset, first):
    phase = aligned_phase(ALTERNATING, offset, first, loop.CODE_CHECKS, noise=0.7e-12)
    assert 0.25 < phase < 0.75


def test_alignment_checks_centre_equal_bins():
    thresholds = 40e-12 * np.arange(16)
    assert aligned_phase(thresholds, 23e-12, 100e-12, loop.CODE_CHECKS) == pytest.approx(0.5, abs=0.1)


def test_alignment_aim_without_bounds_is_none():
    assert loop.best_aim([900e-12], [16], ALTERNATING, loop.LOCK_CODE, final=False) is None
    with pytest.raises(loop.LoopError):
        loop.best_aim([100e-12], [5], ALTERNATING, 16, final=True)


def test_alignment_aim_takes_the_last_read_when_reads_disagree():
    aim = loop.best_aim([0.0, 0.0], [3, 12], ALTERNATING, loop.LOCK_CODE, final=True)
    low, high = measure.offset_range([0.0], [12], ALTERNATING)
    middle = 0.5 * (ALTERNATING[7] + ALTERNATING[8])
    assert aim == pytest.approx(middle + 0.5 * (low + high))


def test_alignment_needs_a_count():
    with pytest.raises(loop.LoopError):
        loop.plan_alignment(100e-9, RING, 105e-9, 0, 400e-12, 300e-12, 123e-9)


# ----------------------------------------------------------------------------
# Progress of a long run
# ----------------------------------------------------------------------------

LOCK_AT = 63e-9


def vcd_text(levels):
    """eprvcd text of the transistor run's wires, each held from t = 0 at the given level."""
    names = loop.trace_names("transistor")
    ids = {name: f"w{k}" for k, name in enumerate(names)}
    lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {ids[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"{levels.get(name, 0)}{ids[name]}" for name in names]
    return "\n".join(lines + ["$end", ""])


class FakeSession:
    """Stand-in for ngspice: time moves in 0.1 ns steps to the first stop that holds, and the lock flag rises at LOCK_AT."""

    def __init__(self, levels):
        self.ticks = 0
        self.stops = []
        self.levels = levels
        self.commands = []

    def value(self, node, ticks):
        return ticks / 1e4 if node == "clock_us" else float(ticks * 1e-10 >= LOCK_AT)

    def command(self, text):
        self.commands.append(text)
        found = re.fullmatch(r"stop when v\((\w+)\) > ([-0-9.e]+)", text)
        if text == "delete all":
            self.stops = []
        elif found:
            self.stops.append((found[1], float(found[2])))
        elif text == "resume" or text.startswith("tran "):
            while not any(self.value(node, self.ticks) > level for node, level in self.stops):
                self.ticks += 1
        elif text.startswith("eprvcd "):
            Path(text.split("> ")[1]).write_text(vcd_text(self.levels))
        elif text == "print time[length(time) - 1]":
            return f"time[length(time) - 1] = {self.ticks * 1e-10:.6e}\n"
        elif text.startswith("print v("):
            node = text.split("(")[1].split(")")[0]
            return f"{text[6:]} = {self.value(node, self.ticks):.6e}\n"
        return ""


def fake_run(tmp_path, report):
    run = object.__new__(loop.WarmStart)
    levels = {"code_d_3": 1, "locked_d": 1, "fine_d_0": 1, "unit_d_0": 1}
    run.folder, run.kind, run.vdd, run.report, run.started, run.step = tmp_path, "transistor", 1.8, report, False, 25e-12
    run.session = FakeSession(levels)
    return run


def test_run_reports_progress_until_the_condition(tmp_path, capsys):
    run = fake_run(tmp_path, loop.PROGRESS_STEP)
    assert run.run_to("v(locked_trace) > 0.5") == pytest.approx(LOCK_AT)
    lines = capsys.readouterr().err.splitlines()
    # each stop comes on the first step past its mark, 0.1 ns later here
    assert [line.split(" at ")[1].split(" ns")[0] for line in lines] == ["10.1", "20.2", "30.3", "40.4", "50.5",
                                                                         "60.6", "63.0"]
    assert lines[-1] == "loop.py: transistor run at 63.0 ns, code 8, fine 65, locked 1, loss 0"
    assert capsys.readouterr().out == ""


def test_quiet_run_stops_once(tmp_path, capsys):
    run = fake_run(tmp_path, None)
    assert run.run_to("v(clock_us) > 0.045") == pytest.approx(45.1e-9)
    assert sum(text.startswith("stop when") for text in run.session.commands) == 1
    assert capsys.readouterr().err == ""


def test_progress_needs_a_plain_condition(tmp_path):
    run = fake_run(tmp_path, loop.PROGRESS_STEP)
    with pytest.raises(loop.LoopError):
        run.holds("v(locked_trace) > 0.5 and v(clock_us) > 1")


def test_progress_needs_the_trace(tmp_path):
    run = fake_run(tmp_path, loop.PROGRESS_STEP)
    run.session.levels = {}
    run.session.command = lambda text: ""
    with pytest.raises(loop.LoopError):
        run.progress(10e-9)


def test_heartbeat_names_the_stage(capsys):
    with loop.Heartbeat("measuring the ring codes", every=0.02) as beat:
        time.sleep(0.1)
        beat.stage = "measuring the TDC"
        time.sleep(0.1)
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("loop.py: measuring the ring codes, ")
    assert lines[-1].startswith("loop.py: measuring the TDC, ")
    assert len(lines) >= 3
    time.sleep(0.05)
    assert capsys.readouterr().err == ""


# ----------------------------------------------------------------------------
# Loop cycles and lock
# ----------------------------------------------------------------------------

WARM = 155e-9


def busy_trace(rise):
    trace = {name: [(0.0, 0)] for name in loop.code_lines("_d") + loop.bits("code_d", 5)}
    for k in range(7):
        trace[f"unit_d_{k}"] = [(0.0, 1)]
    trace["fine_d_5"] = [(0.0, 1)]
    trace["busy_d"] = [(0.0, 0), (rise, 1)]
    return trace


def test_loop_cycles_start_two_and_a_half_cycles_after_the_warm_start():
    refs = 5.2e-9 + loop.REF_PERIOD * np.arange(30)
    cycles, preset = loop.loop_cycles(busy_trace(WARM + 0.1e-9), refs, WARM, 400e-9)
    assert cycles[0] == pytest.approx(205.2e-9)
    assert cycles[-1] < 400e-9 - 1.75 * loop.REF_PERIOD
    assert preset == 7 * 64 + 32


@pytest.mark.parametrize("rise", [WARM - 10e-9, WARM + 20e-9])
def test_loop_cycles_reject_a_late_or_early_warm_start(rise):
    refs = 5.2e-9 + loop.REF_PERIOD * np.arange(30)
    with pytest.raises(loop.LoopError):
        loop.loop_cycles(busy_trace(rise), refs, WARM, 400e-9)


# The warm start of the deck is taken on the logic edge at 335 ns, after the
# idle cycles, and the logic releases div_rst on the reference edge a cycle
# and a half later.
DECK_WARM = 335e-9


def test_logic_release_found_between_warm_start_and_handover():
    changes = [(0.0, 1), (DECK_WARM + 30.3e-9, 0)]
    assert loop.logic_release(changes, DECK_WARM) == pytest.approx(DECK_WARM + 30.3e-9)


@pytest.mark.parametrize("changes", [
    [(0.0, 0)],                                                  # never held
    [(0.0, 1), (DECK_WARM - 35e-9, 0)],                          # released before the warm start
    [(0.0, 1)],                                                  # never released
    [(0.0, 1), (DECK_WARM + 42e-9, 0)],                          # released too close to the handover
    [(0.0, 1), (DECK_WARM + 30.3e-9, 0), (DECK_WARM + 50e-9, 1)],  # raised again across the handover
    [],                                                          # no trace
])
def test_logic_release_rejects_a_wrong_hold(changes):
    with pytest.raises(loop.LoopError):
        loop.logic_release(changes, DECK_WARM)


def test_handover_follows_the_warm_start_by_two_cycles_and_a_quarter():
    warm = loop.REF_DELAY + loop.REF_PERIOD / 2 + (loop.IDLE_CYCLES + 4) * loop.REF_PERIOD
    assert warm == pytest.approx(DECK_WARM)
    assert loop.HANDOVER - warm == pytest.approx(2.25 * loop.REF_PERIOD)


def lock_trace(cycles_after=25, lock_at=30):
    codes = np.array([15, 14, 12, 11, 10] + [9] * 5 + [8] * (lock_at - 10 + cycles_after))
    locked = (np.arange(codes.size) >= lock_at).astype(int)
    return codes, locked, np.zeros(codes.size, dtype=int)


def test_settled_lock_holds():
    codes, locked, lost = lock_trace()
    assert loop.settled_lock(codes, locked, lost) == (True, 30)


def test_settled_lock_needs_twenty_cycles_after():
    codes, locked, lost = lock_trace(cycles_after=19)
    assert loop.settled_lock(codes, locked, lost) == (False, 30)
    codes, locked, lost = lock_trace(cycles_after=20)
    assert loop.settled_lock(codes, locked, lost) == (True, 30)


def test_settled_lock_fails_on_a_loss_pulse():
    codes, locked, lost = lock_trace()
    lost[40] = 1
    assert loop.settled_lock(codes, locked, lost)[0] is False


def test_settled_lock_fails_on_a_code_off_by_three():
    codes, locked, lost = lock_trace()
    codes[45] = 11
    assert loop.settled_lock(codes, locked, lost)[0] is False
    codes[45] = 10
    assert loop.settled_lock(codes, locked, lost)[0] is True


def test_settled_lock_fails_when_the_flag_drops():
    codes, locked, lost = lock_trace()
    locked[50] = 0
    assert loop.settled_lock(codes, locked, lost)[0] is False


def test_settled_lock_without_flag():
    codes, locked, lost = lock_trace()
    assert loop.settled_lock(codes, np.zeros_like(locked), lost) == (False, None)


def test_settled_lock_unequal_traces_raise():
    codes, locked, lost = lock_trace()
    with pytest.raises(loop.LoopError):
        loop.settled_lock(codes[:-1], locked, lost)


@pytest.mark.parametrize("mhz, error", [(800.0, 0.0), (800.4, 5e-4), (400.0, -0.5), (1600.0, 1.0)])
def test_frequency_error_known(mhz, error):
    edges = np.arange(0, 400e-9, 1e-6 / mhz)
    found, measured = loop.frequency_error(edges, 0.0, 400e-9)
    assert found == pytest.approx(error, abs=1e-9)
    assert measured == pytest.approx(mhz, rel=1e-9)


def test_frequency_error_needs_edges():
    with pytest.raises(loop.LoopError):
        loop.frequency_error(np.array([1e-9, 2e-9]), 0.0, 1e-6)


def judged(first_code, mhz=800.0):
    codes, locked, lost = lock_trace()
    codes[0] = first_code
    cycles = 205e-9 + loop.REF_PERIOD * np.arange(codes.size)
    loop_result = {"codes": codes, "locked": locked, "lost": lost, "cycles": cycles}
    return loop.judge_lock(loop_result, np.arange(0, 2e-6, 1e-6 / mhz))


def test_judge_lock_from_the_planned_error():
    assert judged(15)["locked"] == 1
    assert judged(14)["locked"] == 1


@pytest.mark.parametrize("first_code", [8, 1, 12])
def test_judge_lock_rejects_another_start(first_code):
    assert judged(first_code)["locked"] == 0


def test_judge_lock_rejects_a_wrong_frequency():
    assert judged(15, mhz=800.5)["locked"] == 0
    assert judged(15, mhz=800.3)["locked"] == 1


# ----------------------------------------------------------------------------
# Reference step
# ----------------------------------------------------------------------------

CODES = [8, 8, 9, 8, 4, 4, 5, 5, 6, 6]


def test_step_response_right():
    fines = [900, 900, 900, 900, 900, 897, 896, 895, 895, 894]
    assert loop.step_response(CODES, fines, 4, -4) == (-4, -6, True, True)


def test_step_response_wrong_sign():
    fines = [900, 900, 900, 900, 900, 903, 904, 905, 905, 906]
    jump, moved, count_right, sign_right = loop.step_response(CODES, fines, 4, -4)
    assert (jump, moved, count_right, sign_right) == (-4, 6, True, False)


def test_step_response_wrong_count():
    codes = [8, 8, 9, 8, 6, 6, 7, 7, 8, 8]
    fines = [900, 900, 900, 900, 900, 898, 897, 897, 896, 896]
    assert loop.step_response(codes, fines, 4, -4)[2] is False
    assert loop.step_response(codes, fines, 4, -2)[2] is True


def test_step_response_without_correction():
    assert loop.step_response(CODES, [900] * 10, 4, -4)[3] is False


def test_step_outside_the_record_raises():
    with pytest.raises(loop.LoopError):
        loop.step_response(CODES, [900] * 10, 9, -4)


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


# ----------------------------------------------------------------------------
# Transistor run figures
# ----------------------------------------------------------------------------

TAU_TDC = 34e-12
STEP    = 4 * TAU_TDC


def pulses(time, rises, width, vdd=1.8, ramp=20e-12):
    """Clock with 20 ps ramps whose rising crossings of vdd/2 fall on the given times."""
    points_t, points_v = [time[0]], [0.0]
    for rise in rises:
        points_t += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    return np.interp(time, points_t, points_v)


def run_waves(stop, out_mhz, step_at=None, correction=()):
    """Reference, divider and output of a warm start, with the reference moved by STEP at step_at."""
    time = np.arange(0, stop, 5e-12)
    refs = 5e-9 + loop.REF_PERIOD * np.arange(int(stop / loop.REF_PERIOD))
    divs = refs + 8 * TAU_TDC
    if step_at is not None:
        after = refs > step_at - 1e-9
        refs = np.where(after, refs + STEP, refs)
        divs[after] = refs[after] + 4 * TAU_TDC + np.resize(np.asarray(correction, dtype=float), after.sum())
    outs = 1e-9 + np.arange(0, stop - 2e-9, 1e-6 / out_mhz)
    values = {"ref": pulses(time, refs, 10e-9), "div": pulses(time, divs, 10e-9),
              "out": pulses(time, outs, 0.5e-6 / out_mhz),
              "idd": np.full(time.size, -2e-3), "iddd": np.full(time.size, -5e-6)}
    return time, values, refs, divs


def step_loop(refs):
    cycles = refs[(refs > 140e-9)][:loop.CYCLES_SHORT]
    codes = np.array([8, 8, 4, 4, 5, 5, 6, 6, 7, 7])
    fines = np.array([1013, 1013, 1013, 1013, 1010, 1008, 1007, 1006, 1006, 1005])
    ref_codes = np.where(refs < 100e-9, -1, 8)
    ref_codes[np.isin(refs, cycles)] = codes
    return {"cycles": cycles, "codes": codes, "fines": fines, "ref_edges": refs, "ref_codes": ref_codes}


# divider released for a first edge 8 tau after the reference edge at 85 ns
ALIGNED = {"ring_mhz": 800.4, "first_div": 85e-9 + 8 * TAU_TDC}


def test_transistor_step_figures():
    step_at = 185e-9 + STEP
    correction = [0, 0, 9e-12, 22e-12, 38e-12, 55e-12, 70e-12, 81e-12]
    time, values, refs, divs = run_waves(400e-9, 800.4, step_at, correction)
    run = step_loop(refs)
    result = loop.evaluate_transistor(time, values, run, ALIGNED, step_at, 1.8)
    assert (result["step_jump"], result["step_correction"], result["step_right"]) == (-4, -8, 1)
    assert result["freq_mhz"] == pytest.approx(800.4, rel=1e-6)
    assert result["offset_hz"] == pytest.approx(400e3, abs=1e3)
    assert result["power_mw"] == pytest.approx(3.6 + 0.009, rel=1e-6)
    assert result["boundary_mw"] == pytest.approx(0.009, rel=1e-6)
    assert result["spur_dbc"] < -100
    assert result["step_refs"] == pytest.approx(run["cycles"][2:], abs=1e-13)
    assert result["step_divs"] - result["step_refs"] == pytest.approx(4 * TAU_TDC + np.array(correction), abs=2e-13)
    assert result["before_delays"] == pytest.approx(np.full(4, 8 * TAU_TDC), abs=2e-13)
    assert list(result["before_codes"]) == [8, 8, 8, 8]


def test_transistor_step_needs_two_cycles_before():
    step_at = 165e-9 + STEP
    time, values, refs, _ = run_waves(400e-9, 800.0, step_at)
    with pytest.raises(loop.LoopError):
        loop.evaluate_transistor(time, values, step_loop(refs), ALIGNED, step_at, 1.8)


def test_spur_window_ends_on_the_step():
    refs = 5e-9 + loop.REF_PERIOD * np.arange(20)
    assert loop.spur_window(refs, refs[9] + 0.2e-9) == (refs[5], refs[9])
    with pytest.raises(loop.LoopError):
        loop.spur_window(refs, refs[3])
    with pytest.raises(loop.LoopError):
        loop.spur_window(refs, refs[9] + 5e-9)


def test_reads_before_leave_out_the_first_after_the_release():
    refs = 5e-9 + loop.REF_PERIOD * np.arange(12)
    divs = refs + np.array([0, 0, 0, 0, 126, 193, 226, 194, 193, 59, 60, 63]) * 1e-12
    codes = np.array([-1, -1, 16, 16, 6, 7, 9, 8, 8, 4, 4, 4])
    chosen, delays, read = loop.reads_before(refs, codes, divs, divs[4], refs[9])
    assert chosen == pytest.approx(refs[5:9], abs=1e-18)
    assert delays == pytest.approx(np.array([193, 226, 194, 193]) * 1e-12, abs=1e-16)
    assert list(read) == [7, 9, 8, 8]


def test_reads_before_missing_or_unknown():
    refs = 5e-9 + loop.REF_PERIOD * np.arange(8)
    divs = refs + 190e-12
    codes = np.full(8, 8)
    with pytest.raises(loop.LoopError):
        loop.reads_before(refs, np.where(np.arange(8) == 4, -1, codes), divs, divs[1], refs[6])
    with pytest.raises(loop.LoopError):
        loop.reads_before(refs, codes, np.delete(divs, 4), divs[1], refs[6])
    with pytest.raises(loop.LoopError):
        loop.reads_before(refs, codes, divs, divs[5], refs[6])
    with pytest.raises(loop.LoopError):
        loop.reads_before(refs, codes[:7], divs, divs[1], refs[6])


def test_paired_edges_one_a_cycle():
    refs = 5e-9 + loop.REF_PERIOD * np.arange(6)
    divs = refs + np.array([0.3, 0.1, -0.2, 0.4, 0.0, 0.2]) * 1e-9
    assert loop.paired_edges(refs, divs) == pytest.approx(divs, abs=1e-18)
    with pytest.raises(loop.LoopError):
        loop.paired_edges(refs, np.delete(divs, 3))
    with pytest.raises(loop.LoopError):
        loop.paired_edges(refs, np.sort(np.append(divs, refs[2] + 3e-9)))


def test_transistor_long_run_figures():
    time, values, refs, _ = run_waves(700e-9, 800.0)
    cycles = refs[refs > 140e-9][:26]
    codes = np.array([15, 14, 12, 10, 9] + [8] * 21)
    locked = (np.arange(codes.size) >= 5).astype(int)
    run = {"cycles": cycles, "codes": codes, "fines": np.full(codes.size, 1013), "locked": locked,
           "lost": np.zeros(codes.size, dtype=int)}
    result = loop.evaluate_transistor(time, values, run, {"ring_mhz": 800.0}, None, 1.8)
    assert (result["locked"], result["lock_cycles"], result["start_code"]) == (1, 5, 15)
    assert result["power_mw"] == pytest.approx(3.609, rel=1e-6)
    run["lost"][12] = 1
    assert loop.evaluate_transistor(time, values, run, {"ring_mhz": 800.0}, None, 1.8)["locked"] == 0


def test_step_record_round_trip(tmp_path):
    refs = 185e-9 + loop.REF_PERIOD * np.arange(8)
    result = {"step_refs": refs, "step_divs": refs + 0.2e-9}
    loop.write_step(tmp_path / "step_edges.csv", result)
    read_refs, read_divs = loop.read_step(tmp_path / "step_edges.csv")
    assert read_refs == pytest.approx(refs, abs=1e-15)
    assert read_divs == pytest.approx(refs + 0.2e-9, abs=1e-15)


@pytest.mark.parametrize("text", ["", "ref_ns,div_ns\n185.0,185.2\n", "ref_ns,div_ns\n1,2\n3,x\n5,6\n"])
def test_step_record_garbled(tmp_path, text):
    path = tmp_path / "step_edges.csv"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.read_step(path)
    with pytest.raises(loop.LoopError):
        loop.read_step(tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# Model comparison
# ----------------------------------------------------------------------------

def ring_codes(alpha=1.43e-4, fine=900):
    def mhz(code):
        return 800.0 * (1 + alpha * (code - fine))
    curve = dco.Quadratic((0, 1024, 2047), [mhz(0), mhz(1024), mhz(2047)])
    return {"coarse": 14, "fine": fine, "curve": curve}


# The transistors' TDC reads about two bins later than the taps that the
# model takes from the TDC bench, as the loop's own TDC does at tt.
TDC_SHIFT  = 71e-12
TRUE_PHASE = 0.2


def model_thresholds(shift=0.0, skew=0.0):
    """Thresholds tau apart, or with the odd flops skew later, as the loop's TDC has them."""
    return [60e-12 + (k + 0.5) * TAU_TDC + shift + (skew if k % 2 else 0.0) for k in range(16)]


def model_as_transistors(folder, alpha, offset_hz, phase=TRUE_PHASE, skew=0.0):
    """Step record of a model run standing in for the transistors, with the reads of an alignment.

    The alignment read codes 7 and 9 just outside the bin that the loop
    cycles before the step sit in, as the bench's code checks do.
    """
    import model
    thresholds = model_thresholds(TDC_SHIFT, skew)
    params = {"latency": 150e-12, "alpha": alpha, "thresholds": thresholds}
    after = loop.CYCLES_SHORT - loop.CYCLES_BEFORE
    step = model.phase_step(params, folder, loop.DIVIDE, 14, 900, offset_hz, STEP, loop.CYCLES_BEFORE, after,
                            start_phase=phase)
    first = step["step_index"]
    held = step["div_edges"][:first] - step["ref_edges"][:first]
    checks = [thresholds[7] - 0.002 * TAU_TDC, thresholds[8] + 0.002 * TAU_TDC]
    return {"offset_hz": offset_hz, "step_refs": step["ref_edges"][first:], "step_divs": step["div_edges"][first:],
            "codes": step["codes"],
            "before_delays": np.concatenate((checks, held)),
            "before_codes": np.concatenate(([7, 9], step["codes"][:first]))}


def agreement(folder, result, skew=0.0):
    return loop.model_agreement(folder, ring_codes(), 150e-12, TAU_TDC, model_thresholds(0.0, skew), result)


def test_transistor_stand_in_starts_where_asked(tmp_path):
    result = model_as_transistors(tmp_path / "cycles", 1.43e-4, 120e3)
    assert list(result["before_codes"]) == [7, 9, 8, 8]
    lower = model_thresholds(TDC_SHIFT)[loop.LOCK_CODE - 1]
    assert result["before_delays"][-1] - lower == pytest.approx(TRUE_PHASE * TAU_TDC, abs=0.01 * TAU_TDC)


def test_model_agreement_from_the_transistor_phase(tmp_path):
    result = model_as_transistors(tmp_path / "cycles", 1.43e-4, 120e3)
    found = agreement(tmp_path / "model", result)
    assert found["cycles_start_phase"] == pytest.approx(TRUE_PHASE, abs=0.01)
    assert found["cycles_phase_misfit_ps"] == pytest.approx(0, abs=1e-3)
    assert found["agreement_pct"] == pytest.approx(0, abs=1)

    # the same model started elsewhere in the bin scores far from 0
    assert found["agreement_worst_pct"] > 5
    assert found["agreement_worst_pct"] >= found["agreement_spread_pct"] >= 0


@pytest.mark.parametrize("phase", [0.1, 0.9])
def test_model_agreement_follows_the_phase(tmp_path, phase):
    result = model_as_transistors(tmp_path / "cycles", 1.43e-4, 120e3, phase)
    found = agreement(tmp_path / "model", result)
    assert found["cycles_start_phase"] == pytest.approx(phase, abs=0.01)
    assert found["agreement_pct"] == pytest.approx(0, abs=1)


def test_model_agreement_takes_alternating_bins(tmp_path):
    # bins of 1.5 and 0.5 tau, as the TDC's flops give them at ss
    skew = 0.5 * TAU_TDC
    result = model_as_transistors(tmp_path / "cycles", 1.43e-4, 120e3, phase=0.5, skew=skew)
    assert agreement(tmp_path / "same", result, skew)["agreement_pct"] == pytest.approx(0, abs=1)
    assert agreement(tmp_path / "even", result)["agreement_pct"] > 5


def test_model_agreement_from_the_wide_bin_below_a_narrow_lock_bin(tmp_path):
    # lock bin 0.5 tau, bin 7 below it 1.5 tau: the start lies in the middle of bin 7
    skew = 0.5 * TAU_TDC
    result = model_as_transistors(tmp_path / "cycles", 1.43e-4, 120e3, phase=-1.5, skew=skew)
    found = agreement(tmp_path / "model", result, skew)
    assert found["cycles_start_phase"] == pytest.approx(-1.5, abs=0.05)
    assert found["agreement_pct"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("alpha", [0.715e-4, 2.86e-4])
def test_model_agreement_sees_half_or_twice_the_gain(tmp_path, alpha):
    result = model_as_transistors(tmp_path / "cycles", alpha, 120e3)
    assert agreement(tmp_path / "model", result)["agreement_pct"] > 20


def test_model_agreement_needs_the_reads_before_the_step(tmp_path):
    result = model_as_transistors(tmp_path / "cycles", 1.43e-4, 120e3)
    for name in ("before_delays", "before_codes"):
        broken = {key: value for key, value in result.items() if key != name}
        with pytest.raises(KeyError):
            agreement(tmp_path / "model", broken)
    garbled = {**result, "before_codes": result["before_codes"][:-1]}
    with pytest.raises(measure.MeasureError):
        agreement(tmp_path / "model", garbled)


def test_model_agreement_rejects_reads_that_fit_no_staircase(tmp_path):
    result = model_as_transistors(tmp_path / "cycles", 1.43e-4, 120e3)
    swapped = {**result, "before_codes": np.array([9, 7, 8, 8])}
    with pytest.raises(loop.LoopError, match="misfit"):
        agreement(tmp_path / "model", swapped)


# ----------------------------------------------------------------------------
# Start file and code lines of the deck
# ----------------------------------------------------------------------------

def test_start_file_holds_the_warm_start(tmp_path):
    loop.write_start(tmp_path, 14, 1059)
    words = [int(word, 16) for word in (tmp_path / "cosim_start.hex").read_text().split()]
    assert words == [1, loop.DIVIDE, 14, 1059, loop.IDLE_CYCLES]


def test_bridges_drive_the_code_lines_directly(tmp_path):
    deck = tmp_path / "transistor.spice"
    loop.write_deck(deck, "transistor", tmp_path / "header.spice", tmp_path / "cells.spice", "tt_1v80_27c")
    lines = deck.read_text().splitlines()
    bridge = lines[lines.index(next(line for line in lines if line.startswith("Aout ["))) + 1]
    assert bridge.split("[")[1].split("]")[0].split() == (loop.bits("coarse_logic", 6) + loop.code_lines("_logic")
                                                          + ["div_rst"])
    assert not any("__or2_" in line or "logic_0_bridge" in line for line in lines)
