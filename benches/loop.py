#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  closed loop at one corner, settling run and transistor cycles
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco
import measure

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

TARGET_MHZ     = 800.0
DIVIDE         = 16
REF_PERIOD     = 20e-9
REF_DELAY      = 5e-9
REF_EDGE       = 100e-12
HOLD_EDGE      = 100e-12
RST_RELEASE    = 2e-9
HOLD_OPEN      = 10e-9
HOLD_CLOSE     = 45e-9

# The warm start is written once the logic's 16-cycle wait after reset has
# ended, so the loop closes on the next cycle, and the alignment moves with it.
# The alignment stops two cycles before that, so that five code checks fit
# ahead of the loop: the TDC's bins alternate near 70 and 13 ps at ss, and
# four reads are needed to place the divider edge within the middle half of
# a narrow bin.
IDLE_CYCLES    = 12
ALIGN_STOP     = 62e-9 + (IDLE_CYCLES - 2) * REF_PERIOD
SETTLE_WINDOW  = 14e-9
HANDOVER       = REF_DELAY + REF_PERIOD / 2 + (IDLE_CYCLES + 6.25) * REF_PERIOD
CODE_CHECKS    = 5
LOCK_CODE      = 8
START_ERROR    = 7
STEP_ERROR     = -4
CYCLES_BEFORE  = 2
CYCLES_AFTER   = 20
CYCLES_SHORT   = 10
SPUR_CYCLES    = 4
CYCLES_MAX     = 150
STEPS_A_CYCLE  = 50
SETTLING_STEP  = 1e-9
SETTLED_TOL    = 2e-3
LOAD_FF        = 200
LOCK_BAND      = 2
FREQUENCY_TOL  = 5e-4
FINE_BITS      = 6
UNIT_LINES     = 31

TDC_PERIOD     = 2e-9
TDC_FIRST      = -250e-12
TDC_STEP       = 25e-12
TDC_SAMPLES    = 32
TAP_NODES      = [f"tap_{k}" for k in range(1, 17)]

DIVIDER_MHZ    = 800.0
DIVIDER_EDGES  = 48
DIVIDER_RUNS   = 3
CHECK_DIVIDES  = (16, 12)
FREE_CYCLES    = 48

# start phases in TDC bins
SPREAD_PHASES  = (1 / 6, 1 / 2, 5 / 6)
PHASE_TOL      = 0.02
AFTER_READS    = 2
MISFIT_BINS    = 0.5

# Linear and cubic interpolation of the transistor run's crossings differ by
# up to 1.06 ps on ref and 1.30 ps on div at tt (CI run of commit fb71d6b),
# so reads that conflict by less than their sum are taken as consistent.
READ_TOL       = 2.4e-12

# The transistor deck takes up to 2.75 CPU-s a simulated ns at tt, so a
# line every 10 ns comes within half a minute on a free core.
PROGRESS_STEP  = 10e-9
HEARTBEAT_S    = 30

ROOT      = Path(__file__).resolve().parents[1]
CLKGEN    = ROOT / "netlist" / "clkgen.spice"
BEHAV     = ROOT / "benches" / "behav"
STDCELLS  = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Both warm starts begin at an operating point, whose bias lines are settled
# at t = 0, so they take the library with the short wait.
HARNESS   = ROOT / "build" / "cosim_op" / "loop_harness.so"

# node names of the two decks
NODES = {
    "transistor": {"ring": "xclkgen.dco_out", "ref": "xclkgen.xinterface.ref",
                   "div": "xclkgen.div", "rst": "xclkgen.rst"},
    "settling":   {"ring": "xmodel.ring", "ref": "xinterface.ref", "div": "div", "rst": "rst"},
}


class LoopError(RuntimeError):
    pass


def bits(prefix, width):
    return [f"{prefix}_{k}" for k in reversed(range(width))]


def code_lines(tag=""):
    """Fine code lines as the DCO takes them, binary bits then units, most significant first."""
    return bits(f"fine{tag}", FINE_BITS) + bits(f"unit{tag}", UNIT_LINES)


def stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)


# ----------------------------------------------------------------------------
# VCD traces of the logic
# ----------------------------------------------------------------------------

def read_vcd(path):
    """Value changes of one-bit wires in an ngspice eprvcd file, times in seconds."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such VCD file")
    scale = None
    names = {}
    changes = {}
    now = None
    in_header = True
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    words = path.read_text().split()
    i = 0
    while i < len(words):
        word = words[i]
        if in_header:
            if word == "$timescale":
                text = "".join(words[i + 1:words.index("$end", i)])
                found = re.fullmatch(r"(\d+)(s|ms|us|ns|ps|fs)", text)
                if not found:
                    raise LoopError(f"{path}: timescale {text!r} not understood")
                scale = int(found[1]) * units[found[2]]
            elif word == "$var":
                end = words.index("$end", i)
                fields = words[i + 1:end]
                if len(fields) < 4 or fields[1] != "1":
                    raise LoopError(f"{path}: only one-bit wires are read")
                names[fields[2]] = fields[3]
                changes[fields[3]] = []
                i = end
            elif word == "$enddefinitions":
                in_header = False
                i = words.index("$end", i)
            i += 1
            continue
        if word.startswith("#"):
            try:
                now = int(word[1:]) * scale
            except (TypeError, ValueError):
                raise LoopError(f"{path}: bad time {word!r}") from None
        elif word == "$dumpvars":
            now = 0.0 if now is None else now
        elif word.startswith("$"):
            pass
        elif word[0] in "01xzXZ" and word[1:] in names:
            if now is None:
                raise LoopError(f"{path}: value change before any time")
            level = {"0": 0, "1": 1}.get(word[0], -1)
            changes[names[word[1:]]].append((now, level))
        else:
            raise LoopError(f"{path}: unexpected token {word!r}")
        i += 1
    if scale is None or not names:
        raise LoopError(f"{path}: no timescale or no wires")
    return changes


def level_at(changes, time):
    """Level of one wire just before each of the given times (-1 when unknown)."""
    time = np.atleast_1d(np.asarray(time, dtype=float))
    if not changes:
        return np.full(time.shape, -1)
    at = np.array([t for t, _ in changes])
    levels = np.array([v for _, v in changes])
    index = np.searchsorted(at, time, side="left") - 1
    return np.where(index >= 0, levels[np.clip(index, 0, None)], -1)


def bus_at(changes, names, time):
    """Unsigned value of a bus, names MSB first, at the given times; -1 when a bit is unknown."""
    value = np.zeros(np.atleast_1d(time).shape, dtype=int)
    unknown = np.zeros(value.shape, dtype=bool)
    for name in names:
        if name not in changes:
            raise LoopError(f"trace has no wire {name}")
        bit = level_at(changes[name], time)
        unknown |= bit < 0
        value = 2 * value + np.clip(bit, 0, 1)
    return np.where(unknown, -1, value)


def fine_code_at(changes, time, tag="_d"):
    """Fine code that the lines add up to at the given times; -1 when a line is unknown."""
    code = bus_at(changes, bits(f"fine{tag}", FINE_BITS), time)
    unknown = code < 0
    for name in bits(f"unit{tag}", UNIT_LINES):
        if name not in changes:
            raise LoopError(f"trace has no wire {name}")
        level = level_at(changes[name], time)
        unknown |= level < 0
        code = code + (1 << FINE_BITS) * np.clip(level, 0, 1)
    return np.where(unknown, -1, code)


def rises(changes, after=0.0):
    return np.array([t for t, level in changes if level == 1 and t > after])


def first_rise(changes, after=0.0):
    found = rises(changes, after)
    return float(found[0]) if found.size else None


# ----------------------------------------------------------------------------
# TDC transfer
# ----------------------------------------------------------------------------

def staircase(delays, codes):
    """Samples in order of delay, between the last empty and the first full code.

    Past the end of the line a sample can read a lower code again (15 at
    888 ps after 16 from 513 ps at ss_1v71_125c), so the samples beyond the
    first full code are left out, and those before the last empty one.
    """
    order = np.argsort(delays, kind="stable")
    delays, codes = delays[order], codes[order]
    full = np.flatnonzero(codes >= 16)
    end = full[0] if full.size else codes.size
    empty = np.flatnonzero(codes[:end] <= 0)
    start = empty[-1] + 1 if empty.size else 0
    return delays[start:end], codes[start:end]


def fit_tdc(delays, codes):
    """Tap delay tau and the delay of each code's centre from a staircase of samples.

    Returns (tau, centre) where centre(c) is the input delay that reads code c
    in the middle of its bin.
    """
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if delays.shape != codes.shape or delays.ndim != 1:
        raise LoopError("delays and codes must be equal 1-D arrays")

    delays, codes = staircase(delays, codes)
    inside = (codes > 0) & (codes < 16)
    if np.count_nonzero(inside) < 4 or np.ptp(codes[inside]) < 3:
        raise LoopError("fewer than 4 samples inside the TDC range")
    slope, intercept = np.polyfit(delays[inside], codes[inside], 1)
    if not slope > 0:
        raise LoopError("TDC code does not grow with the delay")
    tau = 1.0 / slope

    # the line through a staircase passes the middle of each step
    def centre(code):
        return (code - intercept) / slope

    return tau, centre


def fit_thresholds(tap_times, delays, codes, tolerance=READ_TOL):
    """Delay at which each flop of the TDC starts to read 1, from its tap times and a staircase.

    Flop k samples tap k + 1, which moves tap_times[k] after the reference
    edge, so its threshold is that time less the clock path and the flop's
    setup. The taps alternate in sense and the flop's setup differs for a
    rising and a falling input, so one offset is fitted for even k and one
    for odd k. Every sample of the staircase bounds them, and the middle of
    the bounds is taken; bounds that cross by more than tolerance (s) fail.
    Returns the 16 thresholds and the two offsets (even, odd).
    """
    taps = np.asarray(tap_times, dtype=float)
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if taps.shape != (16,) or not np.all(np.isfinite(taps)) or np.any(np.diff(taps) <= 0):
        raise LoopError("need 16 finite tap times in order along the line")
    if delays.shape != codes.shape or delays.ndim != 1:
        raise LoopError("delays and codes must be equal 1-D arrays")

    delays, codes = staircase(delays, codes)
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) < 0):
        raise LoopError("the TDC staircase does not rise with the delay")

    low = [-np.inf, -np.inf]
    high = [np.inf, np.inf]
    for delay, code in zip(delays, codes.astype(int)):
        for k in range(16):
            bound = delay - taps[k]
            if k < code:
                high[k % 2] = min(high[k % 2], bound)
            else:
                low[k % 2] = max(low[k % 2], bound)
    offsets = []
    for parity in (0, 1):
        if not (np.isfinite(low[parity]) and np.isfinite(high[parity])):
            raise LoopError("the TDC staircase leaves a flop offset unbounded")
        if low[parity] > high[parity] + tolerance:
            raise LoopError(f"the TDC staircase fits no offset of the {('even', 'odd')[parity]} flops, "
                            f"bounds cross by {(low[parity] - high[parity]) * 1e12:.1f} ps")
        offsets.append(0.5 * (low[parity] + high[parity]))
    return [float(taps[k] + offsets[k % 2]) for k in range(16)], tuple(offsets)


# ----------------------------------------------------------------------------
# Divider release and alignment
# ----------------------------------------------------------------------------

def release_count(ring, release, div_edge):
    """Ring edges from a release to the divider's first edge, and the latency after the last."""
    ring = np.asarray(ring, dtype=float)
    first = int(np.searchsorted(ring, release))
    last = int(np.searchsorted(ring, div_edge)) - 1
    if last < first:
        raise LoopError("no ring edge between the release and the first div edge")
    return last - first + 1, float(div_edge - ring[last])


def release_division(clocks, release, divs, end, divide, period):
    """Clock edges from the release to the first div edge, checked to repeat for every later div edge.

    A div edge follows its clock edge within one period, so the clock edges
    after the last div edge are counted only up to one period before end.
    Fewer than DIVIDER_RUNS div edges, any run other than divide, or divide
    clock edges after the last div edge raise.
    """
    clocks = np.asarray(clocks, dtype=float)
    divs = np.asarray(divs, dtype=float)
    marks = np.concatenate(([release], divs[divs > release]))
    if marks.size < DIVIDER_RUNS + 1:
        raise LoopError(f"{marks.size - 1} div edges after the release, {DIVIDER_RUNS} needed")
    runs = np.diff(np.searchsorted(clocks, marks))
    if runs[0] != divide:
        raise LoopError(f"divider counted {runs[0]} clock edges to its first edge, {divide} expected")
    for run in runs[1:]:
        if run != divide:
            raise LoopError(f"divider counted {run} clock edges between its edges, {divide} expected")
    tail = np.count_nonzero((clocks > marks[-1]) & (clocks <= end - period))
    if tail >= divide:
        raise LoopError(f"divider stopped, {tail} clock edges after its last edge")
    return int(runs[0])


def free_edges(clocks, divs, cycles, divide):
    """div edges in the first cycles clock cycles of a divider that starts outside its count cycle.

    A state in the cycle gives cycles // divide edges. Fewer than twice that
    means the start did not take, which would leave the release check void.
    """
    clocks = np.asarray(clocks, dtype=float)
    divs = np.asarray(divs, dtype=float)
    if clocks.size <= cycles:
        raise LoopError(f"{clocks.size} clock edges in the free run, {cycles + 1} needed")
    edges = int(np.count_nonzero((divs >= clocks[0]) & (divs < clocks[cycles])))
    legal = cycles // divide
    if edges < 2 * legal:
        raise LoopError(f"free run gave {edges} div edges in {cycles} cycles against {legal} from the count "
                        "cycle, so the start outside the cycle did not take")
    return edges


def ring_period(ring, start, stop):
    """Mean ring period from the rising edges inside [start, stop], which must be settled.

    The halves of the window must agree within SETTLED_TOL, because the
    alignment carries the period some 20 cycles forward.
    """
    ring = np.asarray(ring, dtype=float)
    inside = ring[(ring >= start) & (ring <= stop)]
    if inside.size < 9:
        raise LoopError(f"{inside.size} ring edges in the settled window, 9 needed")
    half = inside.size // 2
    early = (inside[half] - inside[0]) / half
    late = (inside[-1] - inside[-1 - half]) / half
    if abs(late / early - 1) > SETTLED_TOL:
        raise LoopError(f"ring period moved from {early * 1e12:.2f} to {late * 1e12:.2f} ps in the settled window")
    k = np.arange(inside.size)
    period, _ = np.polyfit(k, inside, 1)
    return float(period), float(inside[-1])


def best_aim(delays, reads, thresholds, code, final, step=0.25e-12):
    """Delay (s) at which the next read of the alignment should come, or None.

    The reads so far bound the offset between the given thresholds and the
    loop's own TDC (measure.offset_range), or the last read alone does when
    they disagree. Before the last check the next read is aimed where the
    widest offset range that any code read there leaves is narrowest, nearest
    the middle of code's bin among equals. At the last check it is aimed at
    the middle of code's bin at the middle of the range. None when the reads
    leave the offset unbounded.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if not 1 <= code < thresholds.size:
        raise LoopError(f"code {code} has no bin with two edges")
    low, high = measure.offset_range(delays, reads, thresholds)
    if low > high:
        low, high = measure.offset_range(delays[-1:], reads[-1:], thresholds)
    if not (math.isfinite(low) and math.isfinite(high)):
        return None
    middle = 0.5 * (thresholds[code - 1] + thresholds[code])
    if final:
        return float(middle + 0.5 * (low + high))
    edges = np.concatenate(([-np.inf], thresholds, [np.inf]))
    best, aim = np.inf, None
    for delay in np.arange(thresholds[0] + low, thresholds[-1] + high + step, step):
        # the offsets under which each code is read at this delay
        widths = np.minimum(delay - edges[:-1], high) - np.maximum(delay - edges[1:], low)
        worst = float(np.max(widths))
        near = aim is None or abs(delay - middle - 0.5 * (low + high)) < abs(aim - middle - 0.5 * (low + high))
        if worst < best - 1e-16 or (worst < best + 1e-16 and near):
            best, aim = worst, float(delay)
    return aim


def plan_alignment(last_ring, period, last_ref, count, latency, target, earliest):
    """Reference shift and release time that put a div edge target after a reference edge.

    The ring keeps its period from last_ring on. The release falls half-way
    between ring edges, so the count-th ring edge after it gives the div edge
    latency later. The reference edges after last_ref are moved later by a
    shift smaller than one ring period. Returns (shift, release, div_edge).
    """
    if not (period > 0 and count >= 1):
        raise LoopError("ring period and divider count must be positive")
    for k in range(1, 20):
        ref_edge = last_ref + k * REF_PERIOD
        j = math.ceil((ref_edge + target - latency - last_ring) / period)
        div_edge = last_ring + j * period + latency
        shift = div_edge - target - ref_edge
        release = last_ring + (j - count + 0.5) * period
        if release > earliest:
            return shift, release, div_edge
    raise LoopError("no release time after the alignment stop")


# ----------------------------------------------------------------------------
# Figures of the runs
# ----------------------------------------------------------------------------

def sample_codes(trace, refs):
    """TDC code measured at each reference edge, and the fine code that the filter makes of it.

    The logic registers the code on the inverted reference, half a cycle
    after the edge, and the fine code one logic cycle later.
    """
    refs = np.asarray(refs, dtype=float)
    codes = bus_at(trace, bits("code_d", 5), refs + 0.75 * REF_PERIOD)
    fines = fine_code_at(trace, refs + 1.75 * REF_PERIOD)
    if np.any(codes < 0) or np.any(fines < 0):
        raise LoopError("logic outputs unknown in the loop cycles")
    return codes, fines


def settled_lock(codes, locked, lost, cycles_after=CYCLES_AFTER):
    """Lock reached and held: the flag rises, never falls, no loss, and codes stay near 8.

    codes, locked and lost are one sample a reference cycle from the first
    loop cycle on. Returns (held, index of the first locked cycle or None).
    """
    codes = np.asarray(codes)
    locked = np.asarray(locked)
    lost = np.asarray(lost)
    if not (codes.shape == locked.shape == lost.shape) or codes.ndim != 1 or codes.size == 0:
        raise LoopError("code, lock and loss traces must be equal 1-D arrays")
    where = np.flatnonzero(locked == 1)
    if where.size == 0:
        return False, None
    first = int(where[0])
    held = (np.all(locked[first:] == 1) and not np.any(lost == 1)
            and np.all(np.abs(codes[first:] - LOCK_CODE) <= LOCK_BAND)
            and codes.size - first >= cycles_after)
    return bool(held), first


def frequency_error(edges, start, stop, target_mhz=TARGET_MHZ):
    """Relative error of the mean frequency of the rising edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise LoopError("fewer than 3 ring edges in the locked window")
    mhz = (inside.size - 1) / (inside[-1] - inside[0]) * 1e-6
    return mhz / target_mhz - 1.0, mhz


def step_response(codes, fines, step_index, expected):
    """TDC count and fine-code correction across a reference phase step.

    step_index is the first sample after the step. The count is right when
    the code moves by expected within one code, and the correction is right
    when the fine code then moves the same way by at least one code.
    """
    codes = np.asarray(codes)
    fines = np.asarray(fines)
    if codes.shape != fines.shape or not 1 <= step_index < codes.size - 2:
        raise LoopError("step outside the recorded cycles")
    jump = int(codes[step_index] - codes[step_index - 1])
    moved = fines[step_index:] - fines[step_index - 1]
    strongest = int(moved[np.argmax(np.abs(moved))])
    count_right = abs(jump - expected) <= 1
    sign_right = strongest != 0 and np.sign(strongest) == np.sign(expected)
    return jump, strongest, bool(count_right), bool(sign_right)


def average_power_mw(time, current, volts, start, stop):
    """Mean supply power in mW from a supply source current over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise LoopError("power window outside the record")
    grid = np.linspace(start, stop, 20001)
    amps = np.interp(grid, time, current)
    return -volts * np.trapezoid(amps, grid) / (stop - start) * 1e3


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def interface_ports():
    return (["ref_in", "clk_logic", "div_logic"] + bits("q_logic", 16)
            + bits("coarse_logic", dco.COARSE_BITS) + code_lines("_logic")
            + ["tie_high", "tie_low", "tie_low", "tie_low", "tie_low", "div_rst", "div_hold", "div_hold_take"])


def wrap(head, words, width=96):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def blocks_lines(kind, model):
    ties = ["* N = 16 and DCA mid code",
            "Xtie  vss vss vddd vddd  tie_high tie_low  sky130_fd_sc_hd__conb_1"]
    if kind == "transistor":
        ports = (["vdd", "vddd", "vss"] + interface_ports()
                 + ["tie_high", "tie_low", "tie_low", "tie_low", "tie_low", "tie_low"]
                 + ["tie_low", "compare_logic", "clk_out", "clkgen"])
        return wrap("Xclkgen", ports) + ["", *ties, f"Cload clk_out 0 {LOAD_FF}f"]
    ports = (["vdd", "vddd", "vss"] + interface_ports() + bits("coarse", dco.COARSE_BITS)
             + code_lines() + bits("n", 5) + ["rst", "div", "loop_interface"])
    fitted = (f"f_fit={model['f_fit']:.6f} code_fit={model['code_fit']} slope={model['slope']:.6e} "
              f"bend={model['bend']:.6e} latency={model['latency']:.4e} ramp={model['ramp']:.4e}")
    return (wrap("Xinterface", ports) + ["", *ties, ""]
            + wrap("Xmodel", ["vdd", "vss"] + bits("coarse", dco.COARSE_BITS) + code_lines()
                   + bits("n", 5) + ["rst", "div", "ring_divider"]) + [f"+ {fitted}"])


def logic_lines():
    outputs = (bits("code_d", 5) + ["busy_d", "cal_fail_d", "loss_d", "locked_d", "div_rst_d"]
               + bits("coarse_d", dco.COARSE_BITS) + bits("unit_d", UNIT_LINES) + bits("fine_d", FINE_BITS))
    inputs = ["decision_level", "rst_level"] + bits("q_logic", 16) + ["div_logic", "clk_logic"]
    driven = bits("coarse_d", dco.COARSE_BITS) + code_lines("_d") + ["div_rst_d"]
    driven_to = bits("coarse_logic", dco.COARSE_BITS) + code_lines("_logic") + ["div_rst"]
    return [
        f"Ain [{' '.join(inputs)}]",
        f"+ [{' '.join(bits('din', 20))}] to_digital",
        "Vdecision decision_level 0 0",
        "",
        "* the vector's most significant bit is the first pin",
        f"Alogic [{' '.join(bits('din', 20))}]",
        f"+ [{' '.join(outputs)}] logic",
        "* the code lines start at 0 and take the presets 100 ps later",
        f"Aout [{' '.join(driven)}]",
        f"+ [{' '.join(driven_to)}] to_analog",
        "",
        f'.model logic      d_cosim    (simulation="{HARNESS}" delay=100e-12)',
        ".model to_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model to_analog  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12)",
    ]


def trace_names(kind):
    names = (bits("code_d", 5) + ["locked_d", "loss_d", "cal_fail_d", "busy_d", "div_rst_d"]
             + bits("coarse_d", dco.COARSE_BITS) + code_lines("_d"))
    return names + ([NODES[kind]["ring"]] if kind == "settling" else [])


def ref_pulse(delay):
    return (f"PULSE(0 {{vdd}} {delay:.6e} {REF_EDGE:g} {REF_EDGE:g} "
            f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e})")


def hold_pwl(release=None):
    points = [(0, "{vdd}"), (HOLD_OPEN, "{vdd}"), (HOLD_OPEN + HOLD_EDGE, 0),
              (HOLD_CLOSE, 0), (HOLD_CLOSE + HOLD_EDGE, "{vdd}")]
    if release is not None:
        points += [(release, "{vdd}"), (release + HOLD_EDGE, 0)]
    return points


def probes(kind):
    """Saved vectors of a deck and the names under which the bench reads them."""
    nodes = NODES[kind]
    saved = {"ref": f"v({nodes['ref']})", "div": f"v({nodes['div']})", "rst": f"v({nodes['rst']})"}
    if kind == "transistor":
        saved = {"ring": f"v({nodes['ring']})", **saved, "out": "v(clk_out)", "idd": "i(vdd)", "iddd": "i(vddd)"}
    return saved


def write_deck(path, kind, header, netlist, corner, model=None):
    """Warm-start deck of the transistor clock generator or of the settling run."""
    includes = [header, stdcells(), netlist, CLKGEN]
    if kind == "settling":
        includes += [BEHAV / "divider_count.spice", BEHAV / "ring_divider.spice"]
    hold = " ".join(f"{t:.6e} {v}" for t, v in hold_pwl())
    lines = [f"* loop warm start, {kind} run at {corner}"]
    lines += [f'.include "{name}"' for name in includes]
    lines += [
        "",
        "* supplies, the boundary gates apart",
        "Vdd   vdd   0  {vdd}",
        "Vddd  vddd  0  {vdd}",
        "Vss   vss   0  0",
        "",
        "* reference through 50 ohm",
        f"Vref  ref_source 0 {ref_pulse(REF_DELAY)}",
        "Rref  ref_source ref_in 50",
        "",
        "* logic reset, and the divider hold until the logic has released div_rst",
        f"Vrst  rst_level 0 PWL(0 0 {RST_RELEASE:.6e} 0 {RST_RELEASE + REF_EDGE:.6e} {{vdd}})",
        f"Vhold hold_source 0 PWL({hold})",
        "Rhold hold_source div_hold 50",
        f"Vtake take_source 0 PWL(0 {{vdd}} {HANDOVER:.6e} {{vdd}} {HANDOVER + HOLD_EDGE:.6e} 0)",
        "Rtake take_source div_hold_take 50",
        "",
    ]
    lines += blocks_lines(kind, model) + [""] + logic_lines() + [
        "",
        "* time and lock flag for the stop conditions",
        "Bclock clock_us 0 V=time*1e6",
        "Alocked [locked_d] [locked_trace] to_trace",
        ".model to_trace dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10)",
        "",
    ]
    if kind == "transistor":
        lines.append(f".ic v(xclkgen.{dco.RING_NODE})=0")
    lines += [
        f".save {' '.join(probes(kind).values())} v(clock_us) v(locked_trace)",
        ".option method=trap klu",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def write_tdc_deck(path, header, netlist, corner, wave, div_ramp):
    stop = TDC_PERIOD * (TDC_SAMPLES + 1)
    start = TDC_PERIOD / 2
    q = bits("q", 16)
    lines = [
        f"* tdc delay staircase at {corner}",
        f'.include "{header}"',
        f'.include "{stdcells()}"',
        f'.include "{netlist}"',
        "",
        "Vdd  vdd 0 {vdd}",
        f"Vref ref_source 0 PULSE(0 {{vdd}} {start:.6e} 60p 60p {TDC_PERIOD / 2 - 60e-12:.6e} {TDC_PERIOD:.6e})",
        "Rref ref_source ref_in 50",
        "Xref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "* div with the divider's own ramp, loaded as in the loop",
        f"Vdiv div_source 0 PULSE(0 {{vdd}} {start + TDC_FIRST:.6e} {div_ramp:.4e} {div_ramp:.4e} "
        f"{TDC_PERIOD / 2 - div_ramp:.6e} {TDC_PERIOD + TDC_STEP:.6e})",
        "Rdiv div_source div 50",
        "Xdiv_load div 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_1",
        f"Xtdc vdd 0 ref div {' '.join(q)} tdc",
    ]
    lines += [f"Xload_{k} q_{k} 0 0 vdd vdd load_{k} sky130_fd_sc_hd__buf_1" for k in range(16)]
    lines += [
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.6e} 0 10p",
        "set wr_singlescale",
        f"wrdata {wave} v(ref) v(div) {' '.join(f'v({name})' for name in q)} "
        f"{' '.join(f'v(xtdc.{name})' for name in TAP_NODES)}",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def write_divider_deck(path, header, netlist, corner, wave, divide, held):
    period = 1e-6 / DIVIDER_MHZ
    if held:
        stop = HOLD_OPEN + (DIVIDER_EDGES + 2) * period
        hold = f"PWL(0 {{vdd}} {HOLD_OPEN:.6e} {{vdd}} {HOLD_OPEN + HOLD_EDGE:.6e} 0)"
    else:
        stop = (FREE_CYCLES + 1) * period
        hold = "0"
    n_bits = " ".join(f"n_{k}" for k in reversed(range(5)))

    # The clock is low at t = 0, so the qb nodes hold the whole state. Each x
    # node follows its qb input and each y node is precharged, so neither
    # needs an initial condition of its own.
    start = " ".join(f"v(xdivider.qb{k})=0" for k in range(8))

    lines = [
        f"* divider {'release' if held else 'free run'} at N = {divide}, {corner}",
        f'.include "{header}"',
        f'.include "{stdcells()}"',
        f'.include "{netlist}"',
        "",
        "Vdd  vdd 0 {vdd}",
        f"Vclk clk_source 0 PULSE(0 {{vdd}} {period / 4:.6e} 60p 60p {period / 2 - 60e-12:.6e} {period:.6e})",
        "Rclk clk_source clk_in 50",
        "Xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        f"Vhold hold_source 0 {hold}",
        "Rhold hold_source hold 50",
        "Xrst  tie_low hold 0 0 vdd vdd rst sky130_fd_sc_hd__or2_1",
        "Xtie  0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1",
    ] + [f"Vn{k} n_{k} 0 {'{vdd}' if divide >> k & 1 else 0}" for k in reversed(range(5))] + [
        f"Xdivider vdd 0 clk rst {n_bits} div divider",
        "Xtdc_load div 0 0 vdd vdd div_load sky130_fd_sc_hd__buf_1",
        "Cflops div 0 30f",
        "",
        "* every qb node low, outside the count cycle",
        f".ic {start}",
        "",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran {period / STEPS_A_CYCLE:.4g} {stop:.6e} 0 {period / STEPS_A_CYCLE:.4g}",
        "set wr_singlescale",
        f"wrdata {wave} v(clk) v(rst) v(div) {' '.join(f'v(xdivider.qb{k})' for k in range(8))}",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------

def run_batch(deck, log):
    """Batch run in the deck's folder; a failed run raises."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=Path(deck).parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines() if dco.ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise LoopError(f"{Path(deck).name}: {reason}")


def tap_times(time, values, refs, vdd):
    """Median delay from a reference edge to the first move of each tap (s)."""
    found = np.full((refs.size, len(TAP_NODES)), np.nan)
    for k, name in enumerate(TAP_NODES):
        moves = np.sort(np.concatenate([measure.crossings(time, values[name], vdd / 2, "rise"),
                                        measure.crossings(time, values[name], vdd / 2, "fall")]))
        for i, ref in enumerate(refs):
            later = moves[(moves > ref) & (moves < ref + TDC_PERIOD / 2)]
            if later.size:
                found[i, k] = later[0] - ref
    seen = np.count_nonzero(np.isfinite(found), axis=0)
    if np.any(seen < max(1, refs.size // 2)):
        raise LoopError(f"tap {TAP_NODES[int(np.argmin(seen))]} moved after fewer than half the reference edges")
    return np.nanmedian(found, axis=0)


class TdcRun:
    """The TDC bench's staircase with its tap waves: tau and the code centres, and the thresholds on demand."""

    def __init__(self, time, values, refs, vdd, delays, codes):
        self.time, self.values, self.refs, self.vdd = time, values, refs, vdd
        self.delays, self.codes = delays, codes
        self.tau, self.centre = fit_tdc(delays, codes)

    def thresholds(self):
        """The 16 thresholds and the two flop offsets (even, odd), by fit_thresholds."""
        taps = tap_times(self.time, self.values, self.refs, self.vdd)
        return fit_thresholds(taps, self.delays, self.codes)


def measure_tdc(folder, header, netlist, corner, vdd, div_ramp):
    """The TDC bench's staircase at this corner, as a TdcRun."""
    deck = folder / "tdc_steps.spice"
    wave = folder / "tdc_steps.txt"
    write_tdc_deck(deck, header, netlist, corner, wave, div_ramp)
    run_batch(deck, folder / "tdc_steps.log")
    names = ["ref", "div"] + bits("q", 16) + TAP_NODES
    time, values = measure.read_wrdata(wave, names, single_scale=True)
    refs = measure.crossings(time, values["ref"], vdd / 2, "rise")
    divs = measure.crossings(time, values["div"], vdd / 2, "rise")
    delays, codes = [], []
    for t_div in divs:
        earlier = refs[refs <= t_div + TDC_PERIOD / 2]
        if earlier.size == 0 or t_div + 0.8e-9 > time[-1]:
            continue
        t_ref = earlier[-1]
        sample = t_div + 0.8e-9
        code = sum(int(np.interp(sample, time, values[name]) > vdd / 2) for name in bits("q", 16))
        delays.append(t_div - t_ref)
        codes.append(code)
    return TdcRun(time, values, refs, vdd, delays, codes)


def start_low(values, vdd):
    """Every qb node below a tenth of vdd at the first time point, or the initial condition did not take.

    Without it the operating point leaves the qb nodes high, which is also
    outside the count cycle, so the edge count alone cannot tell.
    """
    levels = [float(values[f"qb{k}"][0]) for k in range(8)]
    if max(levels) > 0.1 * vdd:
        raise LoopError("divider did not start with every qb node low: "
                        + " ".join(f"{level:.2f}" for level in levels) + " V")
    return levels


def divider_edges(wave, vdd):
    """Clock and div rises, rst falls, and the div trace of one divider run."""
    wave = Path(wave)
    if not wave.is_file():
        raise LoopError(f"{wave}: no such divider wave")
    names = ["clk", "rst", "div"] + [f"qb{k}" for k in range(8)]
    time, values = measure.read_wrdata(wave, names, single_scale=True)
    start_low(values, vdd)
    return {"clk": measure.crossings(time, values["clk"], vdd / 2, "rise"),
            "release": measure.crossings(time, values["rst"], vdd / 2, "fall"),
            "div": measure.crossings(time, values["div"], vdd / 2, "rise"),
            "time": time, "trace": values["div"]}


def run_divider(folder, header, netlist, corner, vdd, divide, held):
    name = f"divider_{'release' if held else 'free'}_n{divide}"
    deck = folder / f"{name}.spice"
    wave = folder / f"{name}.txt"
    write_divider_deck(deck, header, netlist, corner, wave, divide, held)
    run_batch(deck, folder / f"{name}.log")
    return divider_edges(wave, vdd)


def measure_divider(folder, header, netlist, corner, vdd):
    """Counts from a start outside the count cycle, and the latency and ramp at DIVIDE.

    The latency runs from the counted clock edge, and the ramp is the full
    ramp of a straight edge with div's 10-90% rise.
    """
    period = 1e-6 / DIVIDER_MHZ
    free = run_divider(folder, header, netlist, corner, vdd, DIVIDE, held=False)
    figures = {"divider_free_edges": free_edges(free["clk"], free["div"], FREE_CYCLES, DIVIDE)}
    result = {"figures": figures}

    for divide in CHECK_DIVIDES:
        edges = run_divider(folder, header, netlist, corner, vdd, divide, held=True)
        if edges["release"].size == 0:
            raise LoopError(f"divider reset never released at N = {divide}")
        release = edges["release"][0]
        end = edges["time"][-1]
        count = release_division(edges["clk"], release, edges["div"], end, divide, period)
        figures[f"divider_count_n{divide}"] = count
        if divide != DIVIDE:
            continue

        first = edges["div"][edges["div"] > release][0]
        _, result["latency"] = release_count(edges["clk"], release, first)
        time, trace = edges["time"], edges["trace"]
        low = measure.crossings(time, trace, 0.1 * vdd, "rise")
        high = measure.crossings(time, trace, 0.9 * vdd, "rise")
        result["ramp"] = (high[high > first - 1e-9][0] - low[low > first - 1e-9][0]) / 0.8
    return result


# ----------------------------------------------------------------------------
# Warm-start run
# ----------------------------------------------------------------------------

class WarmStart:
    """One warm start in an ngspice session, stopped to align and to step the reference."""

    def __init__(self, folder, kind, deck, vdd, report=None):
        self.folder = Path(folder)
        self.kind = kind
        self.vdd = vdd
        self.report = report
        self.wave = self.folder / f"{kind}_wave.txt"
        self.vcd = self.folder / f"{kind}.vcd"
        self.session = dco.Session(deck, self.folder / f"{kind}.log")

        # XSPICE cuts trtol from 7 to 1 in any deck with A devices, which
        # doubles the transistor deck's time points. The block benches that
        # measured the ring and the TDC ran at 7, so the warm start does too.
        self.session.command("set xtrtol=7")
        self.started = False
        self.ref_delay = REF_DELAY
        self.plan = None
        # No analog node of the settling run switches at the ring's rate
        self.step = SETTLING_STEP if kind == "settling" else 1e-6 / TARGET_MHZ / STEPS_A_CYCLE

    def close(self):
        self.session.close()

    def run_to(self, condition):
        """Run on until condition holds, or to the end of the run.

        With report set, the run also stops every report seconds of
        simulated time and prints a progress line.
        """
        stop = REF_DELAY + CYCLES_MAX * REF_PERIOD
        while True:
            if self.started and self.now() >= stop - 1e-12:
                return self.now()
            self.session.command("delete all")
            self.session.command(f"stop when {condition}")
            if self.report is not None:
                mark = (self.now() if self.started else 0.0) + self.report
                self.session.command(f"stop when v(clock_us) > {mark * 1e6:.6f}")
            if self.started:
                self.session.command("resume")
            else:
                self.session.command(f"tran {self.step:.4g} {stop:.6e} 0 {self.step:.4g}")
                self.started = True
            now = self.now()
            if self.report is None:
                return now
            self.progress(now)
            if self.holds(condition) or now >= stop - 1e-12:
                return now

    def holds(self, condition):
        """Whether a condition of the form v(node) > level holds at the last time point."""
        found = re.fullmatch(r"(v\([\w.]+\)) > ([-+0-9.eE]+)", condition.strip())
        if not found:
            raise LoopError(f"stop condition {condition!r} not understood")
        text = self.session.command(f"print {found[1]}[length(time) - 1]")
        value = re.search(r"=\s*([-+0-9.eE]+)", text)
        if not value:
            raise LoopError(f"no value of {found[1]} at the stop")
        return float(value[1]) > float(found[2])

    def progress(self, now):
        """Simulated time, and the TDC code, fine code and flags that the logic last gave, on stderr.

        stdout carries the figures through a pipe, where it is block
        buffered, so the line goes to stderr and is flushed.
        """
        vcd = self.folder / f"{self.kind}_progress.vcd"
        if vcd.exists():
            vcd.unlink()
        self.session.command(f"eprvcd {' '.join(trace_names(self.kind))} > {vcd}")
        trace = read_vcd(vcd)
        code = int(bus_at(trace, bits("code_d", 5), [now])[0])
        fine = int(fine_code_at(trace, [now])[0])
        locked = int(level_at(trace["locked_d"], [now])[0])
        lost = int(level_at(trace["loss_d"], [now])[0])
        print(f"loop.py: {self.kind} run at {now * 1e9:.1f} ns, code {code}, fine {fine}, locked {locked}, "
              f"loss {lost}", file=sys.stderr, flush=True)

    def now(self):
        text = self.session.command("print time[length(time) - 1]")
        found = re.search(r"=\s*([-+0-9.eE]+)", text)
        if not found:
            raise LoopError("no time after the run")
        return float(found[1])

    def dump(self):
        for path in (self.wave, self.vcd):
            if path.exists():
                path.unlink()
        saved = probes(self.kind)
        self.session.command("set wr_singlescale")
        self.session.command(f"wrdata {self.wave} {' '.join(saved.values())}")
        self.session.command(f"eprvcd {' '.join(trace_names(self.kind))} > {self.vcd}")
        time, values = measure.read_wrdata(self.wave, list(saved), single_scale=True)
        return time, values, read_vcd(self.vcd)

    def ring_edges(self, time, values, trace):
        if self.kind == "settling":
            return rises(trace[NODES["settling"]["ring"]])
        return measure.crossings(time, values["ring"], self.vdd / 2, "rise")

    def shift_reference(self, shift):
        self.ref_delay += shift
        words = ref_pulse(self.ref_delay)[6:-1].replace("{vdd}", f"{self.vdd:g}")
        self.session.command(f"alter @vref[pulse] = [ {words} ]")

    def release_at(self, release):
        points = " ".join(f"{t:.6e} {self.vdd if v == '{vdd}' else v:g}" for t, v in hold_pwl(release))
        self.session.command(f"alter @vhold[pwl] = [ {points} ]")

    def align(self, code, target, tau, thresholds=None):
        """Put the first div edge after the release target after a reference edge, so that it reads code.

        The first stop, with the ring settled at the presets and the divider
        held, finds the divider's count and latency from an earlier release,
        moves the reference by less than a ring period and sets the release.
        The second stop, in the low phase before that reference edge, corrects
        the reference for the ring's drift since the first. CODE_CHECKS
        further stops, a cycle apart, move the reference by what the logic
        read, because the TDC bench's edges are not the divider's own. With
        the TDC's thresholds given, each read narrows the offset between the
        bench's thresholds and the loop's TDC and the next read is aimed by
        best_aim, the last into the middle of code's bin; without them the
        reference moves by whole codes of tau until code is read. The last
        stop comes before the first code that the filter uses.
        """
        stopped = self.run_to(f"v(clock_us) > {ALIGN_STOP * 1e6:.6f}")
        time, values, trace = self.dump()
        ring = self.ring_edges(time, values, trace)
        refs = measure.crossings(time, values["ref"], self.vdd / 2, "rise")
        divs = measure.crossings(time, values["div"], self.vdd / 2, "rise")
        released = measure.crossings(time, values["rst"], self.vdd / 2, "fall")
        if released.size == 0 or divs.size == 0 or refs.size == 0:
            raise LoopError("divider never ran before the alignment stop")
        count, latency = release_count(ring, released[0], divs[0])
        if count != DIVIDE:
            raise LoopError(f"divider counted {count} ring edges to its first edge, {DIVIDE} expected")
        hold_delay = released[0] - HOLD_OPEN
        period, last_ring = ring_period(ring, stopped - SETTLE_WINDOW, stopped)
        shift, release, div_edge = plan_alignment(last_ring, period, refs[-1], count, latency,
                                                  target, stopped + 1e-9)
        self.shift_reference(shift)
        self.release_at(release - hold_delay)
        ref_edge = div_edge - target
        if div_edge > self.warm_edge() - 0.25 * REF_PERIOD:
            raise LoopError("the aligned divider edge comes after the warm start")

        # drift correction from the middle of the low phase
        stopped = self.run_to(f"v(clock_us) > {(ref_edge - REF_PERIOD / 4) * 1e6:.6f}")
        time, values, trace = self.dump()
        ring = self.ring_edges(time, values, trace)
        released = measure.crossings(time, values["rst"], self.vdd / 2, "fall")
        if released.size < 2:
            raise LoopError("the divider release was not seen before the reference edge")
        period, last_ring = ring_period(ring, stopped - SETTLE_WINDOW, stopped)
        counted = int(np.searchsorted(ring, released[-1])) + count - 1
        ahead = counted - int(np.searchsorted(ring, last_ring))
        if ahead < 1:
            raise LoopError("the divider's first edge came before the correction stop")
        div_edge = last_ring + ahead * period + latency
        self.shift_reference(div_edge - target - ref_edge)

        # code corrections from the middle of the next low phases, until the
        # loop is about to use the code
        drift = DIVIDE * period - REF_PERIOD
        delays, reads = [], []
        for cycle in range(CODE_CHECKS):
            stopped = self.run_to(f"v(clock_us) > {(ref_edge + (0.75 + cycle) * REF_PERIOD) * 1e6:.6f}")
            time, values, trace = self.dump()
            read = int(bus_at(trace, bits("code_d", 5), [stopped])[0])
            if read < 0:
                raise LoopError("the logic read no TDC code before the loop closed")
            if cycle == 0:
                first_read = read
            aim = None
            if thresholds is not None:
                refs = measure.crossings(time, values["ref"], self.vdd / 2, "rise")
                divs = measure.crossings(time, values["div"], self.vdd / 2, "rise")
                edge = refs[np.argmin(np.abs(refs - (stopped - 0.75 * REF_PERIOD)))]
                delays.append(float(paired_edges([edge], divs)[0] - edge))
                reads.append(read)
                aim = best_aim(delays, reads, thresholds, code, final=cycle == CODE_CHECKS - 1)
            if aim is not None:
                self.shift_reference(delays[-1] + drift - aim)
            elif read == code:
                break
            else:
                self.shift_reference((read - code) * tau)
        self.plan = {"ring_mhz": 1e-6 / period, "count": count, "latency": latency,
                     "shift": self.ref_delay - REF_DELAY, "first_div": div_edge, "first_code": first_read}
        return self.plan

    def warm_edge(self):
        """Logic clock edge that writes the warm start: reset, three writes, the idle cycles."""
        return self.ref_delay + REF_PERIOD / 2 + (IDLE_CYCLES + 4) * REF_PERIOD

    def step_reference(self, cycles_before, shift):
        """Move the reference later by shift after cycles_before loop cycles, from inside a low phase."""
        edge = self.warm_edge() + (2.5 + cycles_before) * REF_PERIOD
        self.run_to(f"v(clock_us) > {(edge - 3e-9) * 1e6:.6f}")
        self.shift_reference(shift)
        return edge + shift

    def result(self):
        time, values, trace = self.dump()
        return time, values, trace, read_loop(time, values, trace, self.warm_edge(), self.vdd)


def read_loop(time, values, trace, warm_edge, vdd):
    """Codes, fine codes and flags of every loop cycle of a warm start."""
    refs = measure.crossings(time, values["ref"], vdd / 2, "rise")
    cycles, preset = loop_cycles(trace, refs, warm_edge, time[-1])
    logic_release(trace["div_rst_d"], warm_edge)
    codes, fines = sample_codes(trace, cycles)
    return {"cycles": cycles, "preset": preset, "codes": codes, "fines": fines,
            "locked": level_at(trace["locked_d"], cycles + 0.75 * REF_PERIOD),
            "lost": level_at(trace["loss_d"], cycles + 0.75 * REF_PERIOD),
            "ref_edges": refs, "ref_codes": bus_at(trace, bits("code_d", 5), refs + 0.75 * REF_PERIOD)}


def logic_release(changes, warm_edge):
    """Time at which the logic releases div_rst after a warm start.

    The bench holds the divider itself until HANDOVER, so the logic must
    hold div_rst through the warm start and release it before then, or the
    handover would reset a running divider.
    """
    if level_at(changes, warm_edge)[0] != 1:
        raise LoopError("the logic did not hold div_rst up to the warm start")
    falls = [t for t, v in changes if v == 0 and t > warm_edge]
    if not falls or falls[0] > HANDOVER - 0.25 * REF_PERIOD:
        raise LoopError("the logic did not release div_rst before the handover")
    if any(v != 0 for t, v in changes if falls[0] < t <= HANDOVER + REF_PERIOD):
        raise LoopError("the logic raised div_rst again across the handover")
    return falls[0]


def loop_cycles(trace, refs, warm_edge, stop):
    """Reference edges whose codes the filter uses, and the fine preset.

    The warm start is written on the logic clock edge warm_edge, and the
    filter first uses the code of the reference edge two cycles and a half
    later.
    """
    busy = first_rise(trace["busy_d"], warm_edge - 0.25 * REF_PERIOD)
    if busy is None or busy > warm_edge + 0.25 * REF_PERIOD:
        raise LoopError("the warm start did not begin on its logic cycle")
    preset = fine_code_at(trace, [busy])[0]
    refs = np.asarray(refs, dtype=float)
    cycles = refs[(refs > warm_edge + 2.25 * REF_PERIOD) & (refs < stop - 1.75 * REF_PERIOD)]
    if cycles.size == 0:
        raise LoopError("no loop cycle after the warm start")
    return cycles, int(preset)


def settling_run(folder, header, netlist, corner, vdd, model, target, tau):
    """Behavioural ring and divider from START_ERROR codes to CYCLES_AFTER cycles after lock."""
    deck = folder / "settling.spice"
    write_deck(deck, "settling", header, netlist, corner, model)
    run = WarmStart(folder, "settling", deck, vdd)
    try:
        run.align(LOCK_CODE + START_ERROR, target, tau)
        run.run_to("v(locked_trace) > 0.5")
        end = run.now() + (CYCLES_AFTER + 2) * REF_PERIOD
        run.run_to(f"v(clock_us) > {end * 1e6:.6f}")
        time, values, trace, loop = run.result()
    finally:
        run.close()
    ring = rises(trace[NODES["settling"]["ring"]])
    return judge_lock(loop, ring)


def judge_lock(loop, edges):
    """Lock after a start START_ERROR codes off: the first code, the held lock and the frequency."""
    held, first = settled_lock(loop["codes"], loop["locked"], loop["lost"])
    result = {**loop, "start_code": int(loop["codes"][0]), "lock_cycles": -1 if first is None else first}
    started_right = abs(loop["codes"][0] - (LOCK_CODE + START_ERROR)) <= 1
    on_target = False
    if first is not None:
        error, mhz = frequency_error(edges, loop["cycles"][first], loop["cycles"][-1])
        result["locked_mhz"] = mhz
        on_target = abs(error) <= FREQUENCY_TOL
    result["locked"] = int(held and started_right and on_target)
    return result


def transistor_run(folder, header, netlist, corner, vdd, centre, tau, thresholds=None, long_run=False):
    """Transistor warm start: ten cycles across a reference step, or until lock plus CYCLES_AFTER."""
    deck = folder / ("transistor_long.spice" if long_run else "transistor.spice")
    write_deck(deck, "transistor", header, netlist, corner)
    run = WarmStart(folder, "transistor", deck, vdd, report=PROGRESS_STEP if long_run else None)
    try:
        code = LOCK_CODE + (START_ERROR if long_run else 0)
        plan = run.align(code, centre(code), tau, thresholds)
        if long_run:
            run.run_to("v(locked_trace) > 0.5")
            end = run.now() + (CYCLES_AFTER + 2) * REF_PERIOD
            step_at = None
        else:
            step_at = run.step_reference(CYCLES_BEFORE, -STEP_ERROR * tau)
            end = step_at + (CYCLES_SHORT - CYCLES_BEFORE + 1.75) * REF_PERIOD
        run.run_to(f"v(clock_us) > {end * 1e6:.6f}")
        time, values, trace, loop = run.result()
    finally:
        run.close()
    return evaluate_transistor(time, values, loop, plan, step_at, vdd)


def evaluate_transistor(time, values, loop, plan, step_at, vdd):
    """Lock, or the step's count and correction, then spur, frequency and power in lock."""
    out = measure.crossings(time, values["out"], vdd / 2, "rise")
    cycles = loop["cycles"]
    if step_at is None:
        result = judge_lock(loop, out)
        if not result["locked"]:
            return result
        start = cycles[result["lock_cycles"]]
        stop = whole = cycles[-1]
    else:
        after = int(np.searchsorted(cycles, step_at - 1e-9))
        if after != CYCLES_BEFORE or cycles.size < CYCLES_SHORT:
            raise LoopError(f"{after} loop cycles before the step and {cycles.size} in all")
        jump, moved, count_right, sign_right = step_response(loop["codes"], loop["fines"], after, STEP_ERROR)
        result = {**loop, "start_code": int(loop["codes"][0]), "step_jump": jump, "step_correction": moved,
                  "step_right": int(count_right and sign_right), "ring_mhz": plan["ring_mhz"]}
        refs = measure.crossings(time, values["ref"], vdd / 2, "rise")
        start, whole = spur_window(refs, cycles[after])

        # the fine code answers the step's code a cycle and a half after it
        stop = whole + REF_PERIOD / 4
        divs = measure.crossings(time, values["div"], vdd / 2, "rise")
        result["step_refs"] = cycles[after:]
        result["step_divs"] = paired_edges(cycles[after:], divs)
        refs_before, delays, read_codes = reads_before(loop["ref_edges"], loop["ref_codes"], divs,
                                                       plan["first_div"], cycles[after])
        if refs_before.size < after or not np.allclose(refs_before[-after:], cycles[:after], rtol=0, atol=1e-12):
            raise LoopError("the reads before the step do not end on the loop cycles before it")
        result["before_delays"], result["before_codes"] = delays, read_codes

    # spur, frequency and power over whole cycles in lock
    edges = out[(out >= start) & (out < stop)]
    result["freq_mhz"] = (edges.size - 1) / (edges[-1] - edges[0]) * 1e-6
    result["offset_hz"] = (result["freq_mhz"] - TARGET_MHZ) * 1e6
    result["spur_dbc"] = measure.spur_dbc(edges, 1 / REF_PERIOD)
    analog = average_power_mw(time, values["idd"], vdd, start, whole)
    gates = average_power_mw(time, values["iddd"], vdd, start, whole)
    result.update({"power_mw": analog + gates, "analog_mw": analog, "boundary_mw": gates})
    return result


def spur_window(refs, step_edge):
    """SPUR_CYCLES whole reference cycles that end on the stepped edge.

    The step comes after two loop cycles, so the window starts in the two
    cycles before the first loop cycle, where the bank holds the locked
    presets and the divider edge already sits at the lock code.
    """
    refs = np.asarray(refs, dtype=float)
    index = int(np.argmin(np.abs(refs - step_edge)))
    if abs(refs[index] - step_edge) > 1e-9 or index < SPUR_CYCLES:
        raise LoopError(f"fewer than {SPUR_CYCLES} reference cycles before the step")
    return float(refs[index - SPUR_CYCLES]), float(refs[index])


def reads_before(refs, codes, divs, first_div, step_edge):
    """Reference edges, delays to their divider edges (s) and TDC codes from the release to the step.

    The read of the first divider edge after the release is left out. It
    follows cycles with no divider edge, and at ff_1v89_m40c it read code 7
    at 107.6 ps and the next read 7 at 138.1 ps, 30.5 ps apart in a bin of
    27.4 ps.
    """
    refs = np.asarray(refs, dtype=float)
    codes = np.asarray(codes)
    if refs.ndim != 1 or refs.shape != codes.shape:
        raise LoopError("reference edges and codes must be equal 1-D arrays")
    inside = (refs > first_div + REF_PERIOD / 2) & (refs < step_edge - REF_PERIOD / 2)
    if not np.any(inside):
        raise LoopError("no TDC read between the divider release and the step")
    if np.any(codes[inside] < 0):
        raise LoopError("TDC code unknown before the step")
    chosen = refs[inside]
    return chosen, paired_edges(chosen, divs) - chosen, codes[inside].astype(int)


def paired_edges(refs, divs):
    """Divider edge within half a reference period of each reference edge."""
    divs = np.asarray(divs, dtype=float)
    paired = []
    for ref in refs:
        near = divs[np.abs(divs - ref) < REF_PERIOD / 2]
        if near.size != 1:
            raise LoopError(f"{near.size} divider edges beside the reference edge at {ref * 1e9:.3f} ns")
        paired.append(near[0])
    return np.array(paired)


# ----------------------------------------------------------------------------
# Traces and plot
# ----------------------------------------------------------------------------

def write_start(folder, band, fine):
    (folder / "cosim_start.hex").write_text(f"1\n{DIVIDE:x}\n{band:x}\n{fine:x}\n{IDLE_CYCLES:x}\n")


def write_traces(path, result):
    with open(path, "w") as handle:
        handle.write("time_ns,tdc_code,fine_code\n")
        for t, code, fine in zip(result["cycles"], result["codes"], result["fines"]):
            handle.write(f"{t * 1e9:.3f},{code},{fine}\n")


def write_step(path, result):
    with open(path, "w") as handle:
        handle.write("ref_ns,div_ns\n")
        for ref, div in zip(result["step_refs"], result["step_divs"]):
            handle.write(f"{ref * 1e9:.6f},{div * 1e9:.6f}\n")


def read_step(path):
    """Reference and divider edges in seconds from the first cycle after the step."""
    try:
        lines = Path(path).read_text().splitlines()[1:]
        rows = np.array([[float(field) for field in line.split(",")] for line in lines], ndmin=2)
    except (OSError, ValueError) as failure:
        raise LoopError(f"{path}: {failure}") from None
    if rows.shape[0] < 3 or rows.shape[1] != 2 or not np.all(np.isfinite(rows)):
        raise LoopError(f"{path}: not a step record")
    return rows[:, 0] * 1e-9, rows[:, 1] * 1e-9


def read_traces(path):
    rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != 3:
        raise LoopError(f"{path}: not a loop trace")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def plot(trace, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ns, codes, fines = read_traces(trace)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    upper.step(time_ns, codes, where="post", color="tab:blue")
    upper.axhline(LOCK_CODE, color="grey", linewidth=0.8, linestyle=":")
    upper.set_ylabel("TDC code")
    upper.set_ylim(-0.5, 16.5)
    lower.step(time_ns, fines, where="post", color="tab:red")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time (ns)")
    figure.suptitle(f"Transistor loop warm start from {START_ERROR} codes, N = {DIVIDE}, {corner}\n"
                    "make loop, schematic with estimated wire loads", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def fitted_model(codes, latency, ramp):
    curve = codes["curve"]
    return {"f_fit": codes["freq_mhz"], "code_fit": codes["fine"],
            "slope": float(curve.slope(codes["fine"])), "bend": float(curve.coefficients[0]),
            "latency": latency, "ramp": ramp}


class Stopwatch:
    """CPU seconds of the bench and its ngspice runs, by stage."""

    def __init__(self):
        self.start = self.last = self.now()

    @staticmethod
    def now():
        total = 0.0
        for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
            usage = resource.getrusage(who)
            total += usage.ru_utime + usage.ru_stime
        return total

    def lap(self):
        now = self.now()
        spent, self.last = now - self.last, now
        return spent

    def total(self):
        return self.now() - self.start


def model_agreement(folder, codes, latency, tau, thresholds, result):
    """Agreement of the model's response to the same step, from the transistor run's phase and offset.

    The model takes the ring's gain and bend at the preset, the divider's
    latency and the TDC's 16 thresholds from this run's block measurements.
    The thresholds are measured rather than spaced by tau, because the flops
    that take a falling tap switch later than those that take a rising one,
    so the bins alternate wide and narrow (70 and 13 ps at ss_1v71_125c). The
    scored run starts where the transistor run's reads before the step put
    the divider edge, given in widths of the lock code's bin above its lower
    edge. Runs at SPREAD_PHASES of the bin give the spread beside it.
    """
    import model

    curve = codes["curve"]
    params = {"latency": latency, "thresholds": list(thresholds), "tau": tau,
              "alpha": float(curve.slope(codes["fine"]) / curve(codes["fine"])),
              "bend": float(curve.coefficients[0])}
    # The reads at the stepped edge and the one after it come before the
    # loop's answer reaches the ring, so they bound the offset too.
    stepped = (np.asarray(result["step_divs"][:AFTER_READS]) - np.asarray(result["step_refs"][:AFTER_READS]),
               np.asarray(result["codes"][CYCLES_BEFORE:CYCLES_BEFORE + AFTER_READS]))
    start = measure.start_phase(result["before_delays"], result["before_codes"], CYCLES_BEFORE, thresholds, READ_TOL,
                                after=stepped)
    if start["misfit"] > MISFIT_BINS * tau:
        raise LoopError(f"the reads before the step fit no staircase of the TDC's taps, misfit "
                        f"{start['misfit'] * 1e12:.1f} ps")
    code = start["code"]
    measured = lock_phase(thresholds[code - 1] + start["phase"] * (thresholds[code] - thresholds[code - 1]),
                          thresholds)
    lock_width = thresholds[LOCK_CODE] - thresholds[LOCK_CODE - 1]
    after = CYCLES_SHORT - CYCLES_BEFORE
    scores = []
    for index, phase in enumerate((measured, *SPREAD_PHASES)):
        try:
            step = model.phase_step(params, Path(folder) / ("measured" if index == 0 else f"phase_{index}"),
                                    DIVIDE, codes["coarse"], codes["fine"], result["offset_hz"],
                                    -STEP_ERROR * tau, CYCLES_BEFORE, after, start_phase=phase)
        except model.ModelError as failure:
            raise LoopError(f"model phase step: {failure}") from None
        first = step["step_index"]
        own = model_phase(step, thresholds)
        if abs(own - phase) * lock_width > PHASE_TOL * tau:
            raise LoopError(f"model started {own:.3f} lock bins above the lock code's lower edge, "
                            f"{phase:.3f} asked")
        scores.append(measure.step_agreement_pct(result["step_refs"], result["step_divs"],
                                                 step["ref_edges"][first:], step["div_edges"][first:],
                                                 REF_PERIOD, after))
    return {"agreement_pct": scores[0], "agreement_spread_pct": max(scores[1:]) - min(scores[1:]),
            "agreement_worst_pct": max(scores[1:]), "cycles_start_phase": measured,
            "cycles_phase_misfit_ps": start["misfit"] * 1e12}


def lock_phase(delay, thresholds):
    """Widths of the lock code's bin by which a delay lies above that bin's lower edge."""
    lower, upper = thresholds[LOCK_CODE - 1], thresholds[LOCK_CODE]
    return float((delay - lower) / (upper - lower))


def model_phase(step, thresholds):
    """Lock bins above the lower edge of the lock code's bin at the model's last read before the step."""
    last = step["step_index"] - 1
    return lock_phase(step["div_edges"][last] - step["ref_edges"][last], thresholds)


class Heartbeat:
    """A line on stderr every HEARTBEAT_S of wall time while a stage without progress lines of its own runs."""

    def __init__(self, stage, every=HEARTBEAT_S):
        self.stage = stage
        self.every = every
        self.done = threading.Event()
        self.thread = threading.Thread(target=self.beat, daemon=True)

    def __enter__(self):
        self.start = time.monotonic()
        self.thread.start()
        return self

    def __exit__(self, *failure):
        self.done.set()
        self.thread.join()

    def beat(self):
        while not self.done.wait(self.every):
            print(f"loop.py: {self.stage}, {time.monotonic() - self.start:.0f} s", file=sys.stderr, flush=True)


class Quiet:
    """Heartbeat's stand-in where no progress is printed."""

    stage = None

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        pass


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments):
    if len(arguments) == 4 and arguments[0] == "--plot":
        plot(arguments[1], arguments[2], arguments[3])
        return 0
    long_run = arguments == ["--long"]
    if arguments and not long_run:
        raise SystemExit("usage: loop.py [--long | --plot TRACE PNG CORNER]")
    env = dco.environment("loop.py")
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    if not HARNESS.is_file():
        print(f"loop.py: {HARNESS} missing, run make cosim", file=sys.stderr)
        return 1

    figures = {}
    clock = Stopwatch()
    try:
        # block measurements at this corner
        with Heartbeat("measuring the ring codes") if long_run else Quiet() as beat:
            codes = dco.find_codes(TARGET_MHZ, str(header), str(netlist), folder / "dco_codes", vdd,
                                   float(env["SIGNOFF_TEMP"]), corner)
            figures["cpu_codes_s"] = clock.lap()
            beat.stage = "measuring the divider"
            divider = measure_divider(folder, header, netlist, corner, vdd)
            latency, ramp = divider["latency"], divider["ramp"]
            figures.update(divider["figures"])
            figures["cpu_divider_s"] = clock.lap()
            beat.stage = "measuring the TDC"
            tdc = measure_tdc(folder, header, netlist, corner, vdd, ramp)
            tau, centre = tdc.tau, tdc.centre
            thresholds, offsets = tdc.thresholds()
            figures["cpu_tdc_s"] = clock.lap()
        write_start(folder, codes["coarse"], codes["fine"])
        figures.update({"band": codes["coarse"], "fine_preset": codes["fine"], "tau_ps": tau * 1e12,
                        "tdc_skew_ps": (offsets[1] - offsets[0]) * 1e12})

        if long_run:
            print(f"loop.py: blocks measured in {clock.total():.0f} CPU-s, band {codes['coarse']}, "
                  f"fine {codes['fine']}, tau {tau * 1e12:.2f} ps", file=sys.stderr, flush=True)
            result = transistor_run(folder, header, netlist, corner, vdd, centre, tau, thresholds, long_run=True)
            figures["cpu_transistor_s"] = clock.lap()
            write_traces(folder / "loop_trace.csv", result)
            figures.update({"locked": result["locked"], "start_code": result["start_code"],
                            "lock_cycles": result["lock_cycles"]})
        else:
            fitted = fitted_model(codes, latency, ramp)
            settle = settling_run(folder, header, netlist, corner, vdd, fitted, centre(LOCK_CODE + START_ERROR), tau)
            figures["cpu_settling_s"] = clock.lap()
            write_traces(folder / "settling_trace.csv", settle)
            result = transistor_run(folder, header, netlist, corner, vdd, centre, tau, thresholds)
            figures["cpu_transistor_s"] = clock.lap()
            write_traces(folder / "transistor_trace.csv", result)
            write_step(folder / "step_edges.csv", result)
            figures.update({"locked": int(settle["locked"] and result["step_right"]),
                            "settling_locked": settle["locked"], "start_code": settle["start_code"],
                            "lock_cycles": settle["lock_cycles"], "cycles_start_code": result["start_code"],
                            "step_jump": result["step_jump"], "step_correction": result["step_correction"],
                            "step_ps": -STEP_ERROR * tau * 1e12, "ring_mhz": result["ring_mhz"]})
        for name in ("spur_dbc", "power_mw", "analog_mw", "boundary_mw", "freq_mhz", "offset_hz"):
            if name in result:
                figures[name] = result[name]
    except (LoopError, dco.SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"loop.py: {failure}", file=sys.stderr)
        return 1

    # The lock, spur and power figures stand without the model, so they are
    # printed even when the model run fails, and the exit status reports it.
    status = 0
    if not long_run:
        try:
            figures.update(model_agreement(folder / "model_step", codes, latency, tau, thresholds, result))
        except (LoopError, measure.MeasureError, ValueError) as failure:
            print(f"loop.py: {failure}", file=sys.stderr)
            status = 1
        figures["cpu_model_s"] = clock.lap()
    figures["cpu_s"] = clock.total()
    print_figures(figures)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
