#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dco.py  DCO bands, fine steps and headroom at one corner
# ----------------------------------------------------------------------------

import io
import math
import operator
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

TEMPERATURES  = (-40.0, 27.0, 125.0)
TARGETS_MHZ   = (600.0, 650.0, 700.0, 750.0, 800.0)
COARSE_BITS   = 6
FINE_BITS     = 11
COARSE_MAX    = 2 ** COARSE_BITS - 1
FINE_MAX      = 2 ** FINE_BITS - 1
FINE_MID      = 2 ** (FINE_BITS - 1)
BINARY_BITS   = 6
UNITS         = 2 ** (FINE_BITS - BINARY_BITS) - 1
EDGE_BANDS    = (0, COARSE_MAX)
BIT_BANDS     = (1, 2, 4, 8, 16, 32)
FINE_POINTS   = (0, FINE_MID, FINE_MAX)
SMOOTH_CODES  = (0, 256, 512, 768, 1024, 1280, 1536, 1792, 2047)
SKIP_EDGES    = 6
COUNT_EDGES   = 20
TUNING_EDGES  = 10
STEPS_A_CYCLE = 50
HEADROOM_CAP  = 100.0

# band search of the logic
REFERENCE_MHZ = 50.0
WINDOW_CYCLES = 256
COUNT_MAX     = 1023

STDCELLS  = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PCTRL     = "v(xdco.pctrl)"
RING_NODE = "xdco.n1"

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                        r"unable to open|too (few|many) parameters for subcircuit|undefined parameter", re.I)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------

def rising_edges(time, volts, threshold):
    """Times at which volts rises through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and voltage must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    below = volts[:-1] < threshold
    above = volts[1:] >= threshold
    index = np.nonzero(below & above)[0]
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency_mhz(time, volts, threshold, skip=SKIP_EDGES, count=COUNT_EDGES, latest=False):
    """Mean frequency over count periods after skipping the first skip rising edges.

    With latest, the count periods are the last ones of the run, which leaves
    the ring longest to settle from its start.
    """
    edges = rising_edges(time, volts, threshold)
    if edges.size < skip + count + 1:
        raise ValueError(f"{edges.size} rising edges, {skip + count + 1} needed")
    first = edges.size - count - 1 if latest else skip
    period = (edges[first + count] - edges[first]) / count
    return 1e-6 / period, edges[first], edges[first + count]


def edge_rate_mhz(time, volts, threshold):
    """Rough frequency from whatever rising edges a run holds, or nan below three."""
    edges = rising_edges(time, volts, threshold)
    if edges.size < 3:
        return float("nan")
    return 1e-6 * (edges.size - 1) / (edges[-1] - edges[0])


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with one time scale; any garbled line fails."""
    names = [f"column_{k}" for k in range(1, columns)]
    try:
        time, values = measure.read_wrdata(path, names, single_scale=True)
    except (OSError, measure.MeasureError) as failure:
        raise SimulationError(str(failure)) from None
    return np.vstack([time] + [values[name] for name in names])


# ----------------------------------------------------------------------------
# Band search and tuning rules
# ----------------------------------------------------------------------------

def window_count(freq_mhz, divide):
    """Divider edges that the search window surely holds at freq_mhz and N = divide.

    The window is WINDOW_CYCLES reference cycles, so depending on the phase
    the logic counts this or one more.
    """
    if not (isinstance(divide, int) and divide > 0):
        raise ValueError(f"divide ratio {divide!r} is not a positive integer")
    if not (math.isfinite(freq_mhz) and freq_mhz > 0):
        raise ValueError(f"frequency {freq_mhz!r} is not positive and finite")
    return min(math.floor(WINDOW_CYCLES * freq_mhz / (divide * REFERENCE_MHZ)), COUNT_MAX)


def search_outcomes(count_at):
    """Bands that the logic's search can end on, each with its miss in counts.

    count_at(band) is the window count with the fine code at mid-scale. The
    bits are decided from the top, a count above WINDOW_CYCLES keeping the
    bit, and the better of the last fast band and the next slower one is
    kept, the faster on a tie. The first outcome is the logic's own choice on
    these counts. Because every count can be one higher in the logic, the
    other neighbour is listed too when it misses by at most one count more or
    less.
    """
    result = 0
    for bit in reversed(range(COARSE_BITS)):
        trial = result | 1 << bit
        if count_at(trial) > WINDOW_CYCLES:
            result = trial

    fast = (result, abs(count_at(result) - WINDOW_CYCLES))
    if result == COARSE_MAX:
        return [fast]
    slow = (result + 1, abs(count_at(result + 1) - WINDOW_CYCLES))
    chosen, other = (slow, fast) if slow[1] < fast[1] else (fast, slow)
    if abs(other[1] - chosen[1]) <= 1:
        return [chosen, other]
    return [chosen]


def calibration_fails(count_at, band):
    """Whether the search can end in calibration failure on band.

    Only an end band with the target beyond it can fail, and it fails when
    its miss exceeds one band, the count step to its neighbour (30 or 1).
    Every count can be one higher in the logic, so each phase of the two
    counts is tried.
    """
    if not (isinstance(band, int) and 0 <= band <= COARSE_MAX):
        raise ValueError(f"band {band!r} is not a coarse code")
    if band == COARSE_MAX:
        neighbour, sign = COARSE_MAX - 1, 1
    elif band == 0:
        neighbour, sign = 1, -1
    else:
        return False

    counts = {}
    for code in (band, neighbour):
        count = count_at(code)
        if not (isinstance(count, int) and 0 <= count <= COUNT_MAX):
            raise ValueError(f"count {count!r} of band {code} is not a window count")
        counts[code] = (count, min(count + 1, COUNT_MAX))

    for end in counts[band]:
        for other in counts[neighbour]:
            miss = sign * (end - WINDOW_CYCLES)
            if miss > 0 and miss > abs(end - other):
                return True
    return False


def band_overlap_pct(low, high):
    """Smallest overlap of adjacent bands as a share of the narrower band.

    low[b] and high[b] are band b's frequencies at fine 0 and at full scale.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise ValueError("need matching band edges for two or more bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("band edge is not finite")
    width = high - low
    if np.any(width <= 0):
        raise ValueError("a band has no positive width")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(width[:-1], width[1:])
    return float(np.min(shared / narrower) * 100.0)


def headroom_ratio(start_code, codes_at_ends, full_scale=FINE_MAX, zero=0.5):
    """Worst headroom over drift toward either end of the fine range.

    A drift under zero codes toward an end does not count there. The ratio is
    HEADROOM_CAP when no end drifts.
    """
    values = [start_code, *codes_at_ends]
    if not codes_at_ends or not all(math.isfinite(v) for v in values):
        raise ValueError("start code and codes at the ends must be finite")
    worst = HEADROOM_CAP
    up = max(codes_at_ends) - start_code
    down = start_code - min(codes_at_ends)
    if up > zero:
        worst = min(worst, (full_scale - start_code) / up)
    if down > zero:
        worst = min(worst, start_code / down)
    return worst


def trailing_ones(code):
    count = 0
    while code & 1:
        count += 1
        code >>= 1
    return count


def carry_code(bit, centre=FINE_MID - 1):
    """The code nearest centre whose step to the next code sets this bit."""
    period = 2 ** (bit + 1)
    base = 2 ** bit - 1
    m = round((centre - base) / period)
    return base + max(m, 0) * period


def worst_step(slope, weights):
    """Largest step between adjacent codes.

    slope(code) is the mean frequency change per code there, and weights[k]
    the step that sets bit k, in mean codes.
    """
    if len(weights) != FINE_BITS or not all(math.isfinite(w) for w in weights):
        raise ValueError(f"need {FINE_BITS} finite step weights")
    codes = np.arange(FINE_MAX)
    bits = np.array([trailing_ones(int(c)) for c in codes])
    steps = np.asarray(weights)[bits] * slope(codes + 0.5)
    return float(np.max(np.abs(steps)))


def load_exponent(parts, total):
    """Exponent g with (sum of parts[k] ** (1 / g)) ** g equal to total.

    parts are the periods that each coarse bit adds alone and total the
    period that all of them add together.
    """
    parts = np.asarray(parts, dtype=float)
    if parts.ndim != 1 or parts.size < 2 or not np.all(np.isfinite(parts)) or np.any(parts <= 0):
        raise ValueError("bit periods must be positive and finite")
    if not (math.isfinite(total) and total > parts.max()):
        raise ValueError("all-ones period must be finite and longer than each bit's")
    shares = parts / total

    def excess(exponent):
        return exponent * math.log(np.sum(shares ** (1.0 / exponent)))

    low, high = 0.05, 20.0
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError("all-ones period is out of reach of its bits")
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


class Quadratic:
    """Frequency against fine code through three measured codes."""

    def __init__(self, codes, values):
        if len(codes) != 3 or len(values) != 3 or len(set(codes)) != 3:
            raise ValueError("need three distinct codes")
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise ValueError("frequencies must be positive and finite")
        self.coefficients = np.polyfit(np.asarray(codes, dtype=float), np.asarray(values, dtype=float), 2)

    def __call__(self, code):
        return np.polyval(self.coefficients, code)

    def slope(self, code):
        return np.polyval(np.polyder(self.coefficients), code)

    def solve(self, value):
        """Code that gives value, extrapolated where needed, or nan."""
        shifted = self.coefficients - np.array([0.0, 0.0, value])
        roots = np.roots(shifted) if abs(shifted[0]) > 1e-18 else np.array([-shifted[2] / shifted[1]])
        real = [r.real for r in roots if abs(r.imag) < 1e-9 and self.slope(r.real) > 0]
        if not real:
            return float("nan")
        return float(min(real, key=lambda r: abs(r - FINE_MID)))


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, so that the models load once."""

    MARK = "__dco_bench_done__"

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=Path(deck).parent)
        self.command("set num_threads=1")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice stopped during: {text}")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(f"### {text}\n{output}")
        self.log.flush()
        bad = [line for line in lines if ERROR_LINE.search(line)]
        if bad:
            raise SimulationError(f"ngspice failed on '{text}': {bad[0].strip()}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


# ----------------------------------------------------------------------------
# Deck and rig
# ----------------------------------------------------------------------------

def code_bits(prefix, width):
    return [f"{prefix}_{k}" for k in reversed(range(width))]


def code_ports():
    """The dco's code ports in its port order."""
    return code_bits("coarse", COARSE_BITS) + code_bits("fine", BINARY_BITS) + code_bits("unit", UNITS)


def code_levels(band, fine):
    """Level of every code port, 0 or 1, for a coarse band and an 11-bit fine code.

    fine_b is bit b of the code and unit_k is on while the code's upper five
    bits exceed k, the logic's thermometer decode.
    """
    try:
        band, fine = operator.index(band), operator.index(fine)
    except TypeError:
        raise ValueError(f"codes must be integers: coarse {band!r}, fine {fine!r}") from None
    if not (0 <= band <= COARSE_MAX and 0 <= fine <= FINE_MAX):
        raise ValueError(f"codes out of range: coarse {band}, fine {fine}")
    levels = {f"coarse_{bit}": band >> bit & 1 for bit in range(COARSE_BITS)}
    levels.update({f"fine_{bit}": fine >> bit & 1 for bit in range(BINARY_BITS)})
    levels.update({f"unit_{k}": int(fine >> BINARY_BITS > k) for k in range(UNITS)})
    return levels


# Bench reference of the drawn ring alone: the bias cell's output diode
# (W = 8, L = 1, four fingers, with its 20 by 20 um MIM) carrying four of the
# 20 uA units, which gives nbias as the bias cell sets it.
REFERENCE_LINES = [
    "Iref  vdd    nbias  {reference}",
    "XMO   nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74",
    "XCN   nbias  0  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1",
]


def write_deck(path, header, netlist, corner, reference_ua=None):
    """The bench deck; reference_ua feeds nbias from the bench reference in
    place of the bias cell."""
    ports = code_ports()
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    lines = [
        f"* dco bench at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        "",
        "* supplies",
        "Vdd   vdd    0  {vdd}",
        "Vring vddco  0  {vdd}",
        "",
        "* code drivers",
        "Vpd   pd_dc  0  0",
        "Xpd   pd_dc  0  0  vdd  vdd  pd  sky130_fd_sc_hd__buf_1",
    ]
    for port in ports:
        lines.append(f"V{port}  {port}_dc  0  0")
        lines.append(f"X{port}  {port}_dc  0  0  vdd  vdd  {port}  sky130_fd_sc_hd__buf_1")
    if reference_ua is None:
        bias = ["* bias and oscillator", "Xbias vdd 0 pd nbias bias"]
    elif reference_ua > 0:
        bias = ["* bench reference and oscillator"]
        bias += [line.format(reference=f"{reference_ua:g}u") for line in REFERENCE_LINES]
    else:
        raise ValueError(f"reference current {reference_ua} uA is not positive")
    lines += [""] + bias + [
        f"Xdco vddco 0 nbias {' '.join(ports)} out dco",
        "",
        "* divider and duty adjuster inputs",
        "Xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2",
        "Xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2",
        "",
        f".ic v({RING_NODE})=0",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


class Rig:
    """Bias and DCO in one ngspice session, at one corner."""

    def __init__(self, folder, header, netlist, vdd, corner, name="dco", reference_ua=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(vdd)
        self.name = name
        deck = self.folder / f"{name}_bench.sp"
        write_deck(deck, header, netlist, corner, reference_ua)
        self.session = Session(deck, self.folder / f"{name}_ngspice.log")

        # Only the read vectors are kept, because storing every node of the
        # deck at every time point costs about a tenth of a run.
        self.session.command(f"save v(out) i(vring) {PCTRL}")
        self.temperature = None
        self.codes = None
        self.runs = 0

    def close(self):
        self.session.close()

    def set_temperature(self, temp):
        if temp != self.temperature:
            self.session.command(f"option temp={temp:g}")
            self.temperature = temp

    def set_codes(self, band, fine):
        wanted = code_levels(band, fine)
        for name, level in wanted.items():
            if self.codes is None or self.codes[name] != level:
                self.session.command(f"alter v{name} dc={level * self.vdd:g}")
        self.codes = wanted

    def pctrl(self, fine):
        """Control node voltage at this fine code, by an operating point."""
        self.set_codes(0, fine)

        # reltol 1e-6 resolves pctrl to about 0.5 uV, 1% of a fine LSB
        self.session.command("option reltol=1e-6 vntol=1e-10 abstol=1e-16")
        self.session.command("op")
        text = self.session.command(f"print {PCTRL}")
        self.session.command("option reltol=1e-3 vntol=1e-6 abstol=1e-12")
        found = re.search(r"=\s*([-+0-9.eE]+)", text)
        if not found:
            raise SimulationError(f"no value of {PCTRL} at fine {fine}")
        return float(found[1])

    def frequency(self, band, fine, guess_mhz=1000.0, supply=False, count=COUNT_EDGES, latest=False):
        """Frequency in MHz (and the ring's mean supply current in A) from a short transient."""
        self.set_codes(band, fine)
        data = self.folder / f"{self.name}_wave.txt"
        guess = guess_mhz
        for attempt in range(3):
            period = 1e-6 / guess
            stop = (SKIP_EDGES + count + 4) * period * 1.25
            step = period / STEPS_A_CYCLE
            if data.exists():
                data.unlink()
            self.session.command(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
            self.session.command("set wr_singlescale")
            self.session.command(f"wrdata {data} v(out) i(vring)")
            self.runs += 1
            time, volts, current = read_wrdata(data, 3)
            try:
                mhz, start, stop_edge = frequency_mhz(time, volts, self.vdd / 2, count=count, latest=latest)
            except ValueError:
                rate = edge_rate_mhz(time, volts, self.vdd / 2)
                guess = 0.9 * rate if math.isfinite(rate) else guess / 4
                continue
            if supply:
                window = (time >= start) & (time <= stop_edge)
                amps = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
                return mhz, amps
            return mhz
        raise SimulationError(f"no steady oscillation at coarse {band}, fine {fine}, {self.temperature} C")


# ----------------------------------------------------------------------------
# Tuning at one temperature
# ----------------------------------------------------------------------------

class Tuning:
    """Measured frequency plan at one temperature.

    Every band is built from the edge bands and the single-bit bands, with
    periods added over the coarse bits. Fine steps are the DC-measured
    control steps scaled by the transient-measured slope, and a tuning made
    without the control steps has no fine steps.
    """

    def __init__(self, temp, basis, pctrl_smooth=None, carry_volts=None):
        self.temp = temp
        self.basis = basis
        self.periods = {key: 1.0 / value for key, value in basis.items()}
        for band in BIT_BANDS:
            for fine in FINE_POINTS:
                if (band, fine) not in self.periods:
                    self.periods[(band, fine)] = self._bit_period(band, fine)
        self.curves = {}
        for band in range(COARSE_MAX + 1):
            periods = [self._period(band, fine) for fine in FINE_POINTS]
            self.curves[band] = Quadratic(FINE_POINTS, [1.0 / p for p in periods])
        self.weights = None
        if pctrl_smooth is None and carry_volts is None:
            return
        codes = np.array(SMOOTH_CODES, dtype=float)
        fit = np.polyfit(codes, np.asarray(pctrl_smooth), 3)
        local = np.polyder(fit)
        self.weights = [carry_volts[k] / np.polyval(local, carry_code(k) + 0.5) for k in range(FINE_BITS)]

    def _bit_period(self, band, fine):
        # A bit measured at mid-scale alone keeps its share of the all-ones
        # band's added period at the other fine codes.
        added = {f: self.periods[(COARSE_MAX, f)] - self.periods[(0, f)] for f in (fine, FINE_MID)}
        share = (self.periods[(band, FINE_MID)] - self.periods[(0, FINE_MID)]) / added[FINE_MID]
        return self.periods[(0, fine)] + share * added[fine]

    def _period(self, band, fine):
        if (band, fine) in self.periods:
            return self.periods[(band, fine)]

        # Bits do not add in period, because the small groups are weaker per
        # unit at the fast bands. The added periods combine as a power of the
        # summed bit loads, with the power set by the all-ones band.
        base = self.periods[(0, fine)]
        parts = [self.periods[(1 << bit, fine)] - base for bit in range(COARSE_BITS)]
        total = self.periods[(COARSE_MAX, fine)] - base
        exponent = load_exponent(parts, total)
        load = sum((part / total) ** (1.0 / exponent) for bit, part in enumerate(parts) if band >> bit & 1)
        return base + total * load ** exponent

    def frequency(self, band, code):
        return float(self.curves[band](code))

    def band_edges(self):
        low = [self.frequency(b, 0) for b in range(COARSE_MAX + 1)]
        high = [self.frequency(b, FINE_MAX) for b in range(COARSE_MAX + 1)]
        return low, high

    def code_for(self, band, target):
        return self.curves[band].solve(target)

    def worst_step_khz(self, band):
        if self.weights is None:
            raise ValueError("tuning was made without the fine control steps")
        return 1e3 * worst_step(self.curves[band].slope, self.weights)

    def alpha(self, band, code=FINE_MID):
        return float(self.curves[band].slope(code) / self.curves[band](code))


def measure_tuning(rig, temp, previous=None):
    """Tuning at temp from the edge bands at three fine codes and the bits at mid-scale.

    previous is the tuning at another temperature, whose frequencies size
    the runs.
    """
    rig.set_temperature(temp)
    points = [(band, fine) for band in EDGE_BANDS for fine in FINE_POINTS]
    points += [(band, FINE_MID) for band in BIT_BANDS]
    basis = {}
    for band, fine in points:
        if previous is not None:
            guess = 0.95 * previous.basis[(band, fine)]
        elif band == 0:
            guess = basis[(0, 0)] if fine else 1500.0
        elif band == COARSE_MAX:
            guess = 0.35 * basis[(0, fine)] if fine == 0 else basis[(band, 0)]
        else:
            # periods between the edge bands in proportion to the code
            fast, slow = 1.0 / basis[(0, FINE_MID)], 1.0 / basis[(COARSE_MAX, FINE_MID)]
            guess = 0.95 / (fast + (slow - fast) * band / COARSE_MAX)
        basis[(band, fine)] = rig.frequency(band, fine, guess_mhz=guess, count=TUNING_EDGES, latest=True)

    smooth = [rig.pctrl(code) for code in SMOOTH_CODES]
    carries = []
    for bit in range(FINE_BITS):
        code = carry_code(bit)
        carries.append(rig.pctrl(code + 1) - rig.pctrl(code))
    return Tuning(temp, basis, smooth, carries)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def search_cases(plans):
    """Every band that the search can choose, for each target and start temperature.

    Yields target, start temperature, band, its miss in counts, and whether
    the search can end there in calibration failure.
    """
    for target in TARGETS_MHZ:
        divide = round(target / REFERENCE_MHZ)
        for start, plan in plans.items():
            def count_at(band, plan=plan):
                return window_count(plan.frequency(band, FINE_MID), divide)

            for band, miss in search_outcomes(count_at):
                yield target, start, band, miss, calibration_fails(count_at, band)


def end_band_step(plan, target, band):
    """Count step from an end band to its neighbour at target, with the fine code at mid-scale."""
    divide = round(target / REFERENCE_MHZ)
    neighbour = COARSE_MAX - 1 if band == COARSE_MAX else 1
    return abs(window_count(plan.frequency(band, FINE_MID), divide)
               - window_count(plan.frequency(neighbour, FINE_MID), divide))


def band_at_worst(plans, band, code, pick):
    """Frequency of band at code, the worst by pick (min or max) over the plans' temperatures."""
    if not plans:
        raise ValueError("no tuning to rate")
    values = [plan.frequency(band, code) for plan in plans.values()]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"band {band} at fine {code} is not a positive frequency")
    return float(pick(values))


def top_band_full_mhz(plans):
    """Band 0 at full fine code, at its slowest temperature."""
    return band_at_worst(plans, 0, FINE_MAX, min)


def slow_band_mid_mhz(plans):
    """The slowest band at mid-scale, at its fastest temperature."""
    return band_at_worst(plans, COARSE_MAX, FINE_MID, max)


def figures(plans, own_temp):
    """Bench figures from the tuning at each temperature.

    With one temperature alone there is no drift, so no headroom is given.
    """
    edges = {t: p.band_edges() for t, p in plans.items()}
    result = {
        "band_low_mhz": max(p.frequency(COARSE_MAX, 0) for p in plans.values()),
        "band_high_mhz": top_band_full_mhz(plans),
        "band_overlap_pct": min(band_overlap_pct(*pair) for pair in edges.values()),
        "max_mhz": plans[own_temp].frequency(0, FINE_MAX),
        "top_band_full_mhz": top_band_full_mhz(plans),
        "slow_band_mid_mhz": slow_band_mid_mhz(plans),
    }

    steps, ratios = [], []
    for target, start, band, miss, fails in search_cases(plans):
        steps += [p.worst_step_khz(band) for p in plans.values()]
        if fails:
            ratios.append(0.0)
            continue
        start_code = plans[start].code_for(band, target)
        ends = [plans[t].code_for(band, target) for t in (min(plans), max(plans))]
        if not all(math.isfinite(c) for c in [start_code, *ends]):
            ratios.append(0.0)
            continue
        ratios.append(headroom_ratio(start_code, ends))
    result["fine_step_khz"] = max(steps)
    if len(plans) > 1:
        result["headroom_ratio"] = min(ratios)
    return result


def run_bench(folder, header, netlist, vdd, corner, own_temp, own_only=False):
    temps = [own_temp] if own_only else sorted(set(TEMPERATURES) | {own_temp})
    rig = Rig(folder, header, netlist, vdd, corner)
    plans = {}
    previous = None
    try:
        for temp in temps:
            plans[temp] = previous = measure_tuning(rig, temp, previous)
    finally:
        rig.close()
    return plans, rig.runs


def plot_tuning(plans, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.linspace(0, FINE_MAX, 65)
    colours = plt.cm.viridis(np.linspace(0, 1, COARSE_MAX + 1))
    figure, axes = plt.subplots(1, len(plans), figsize=(10, 4.2), sharey=True, dpi=72)
    for axis, temp in zip(np.atleast_1d(axes), sorted(plans)):
        plan = plans[temp]
        axis.axhspan(600, 800, color="0.92")
        for band in range(COARSE_MAX + 1):
            axis.plot(codes, plan.curves[band](codes), lw=0.7, color=colours[band])
        simulated = np.array([(fine, f) for (band, fine), f in plan.basis.items()])
        axis.plot(simulated[:, 0], simulated[:, 1], "k.", ms=3)
        axis.set_title(f"{temp:g} C", fontsize=9)
        axis.set_xlabel("fine code")
        axis.set_xlim(0, FINE_MAX)
    np.atleast_1d(axes)[0].set_ylabel("frequency (MHz)")
    figure.suptitle(f"DCO bands 0 (top) to {COARSE_MAX} against fine code, dco bench at {corner}\n"
                    "schematic with estimated wire loads; dots simulated, lines interpolated", fontsize=9)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)

    # a 64-colour palette keeps the picture small enough to commit
    from PIL import Image
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def write_table(path, plans):
    lines = ["temp_c,coarse,fine,freq_mhz"]
    for temp, plan in plans.items():
        for band in range(COARSE_MAX + 1):
            for fine in FINE_POINTS:
                lines.append(f"{temp:g},{band},{fine},{plan.frequency(band, fine):.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Code search on transistors
# ----------------------------------------------------------------------------

def band_curve(rig, target_mhz, **run):
    """Band that the logic's search chooses for target_mhz, and its quadratic curve against the fine code.

    run holds Rig.frequency's count and latest. Returns the band, the curve
    and every frequency measured, keyed by (band, fine code).
    """
    seen = {}

    def at(band, code, guess):
        if (band, code) not in seen:
            seen[(band, code)] = rig.frequency(band, code, guess_mhz=guess, **run)
        return seen[(band, code)]

    divide = round(target_mhz / REFERENCE_MHZ)
    band, _ = search_outcomes(lambda trial: window_count(at(trial, FINE_MID, target_mhz), divide))[0]
    middle = at(band, FINE_MID, target_mhz)
    curve = Quadratic(FINE_POINTS, [at(band, code, middle) for code in FINE_POINTS])
    return band, curve, seen


def find_codes(target_mhz, header, netlist, folder, vdd, temp, corner="corner"):
    """Coarse band by the logic's search and fine code for target_mhz, on transistors.

    Returns coarse, fine, freq_mhz (reached at those codes), df_per_lsb_khz
    (local slope there), supply_ma (the DCO's own supply), the count of
    transient runs and the band's quadratic curve against the fine code.
    """
    rig = Rig(folder, header, netlist, vdd, corner, name="dco_codes")
    try:
        rig.set_temperature(temp)
        band, curve, _ = band_curve(rig, target_mhz)
        code = curve.solve(target_mhz)
        if not math.isfinite(code):
            raise SimulationError(f"band {band} can't reach {target_mhz} MHz")
        fine = int(min(max(round(code), 0), FINE_MAX))

        # one secant correction from the code's own run
        reached = rig.frequency(band, fine, guess_mhz=target_mhz)
        slope = float(curve.slope(fine))
        fine = int(min(max(round(fine + (target_mhz - reached) / slope), 0), FINE_MAX))
        reached, supply = rig.frequency(band, fine, guess_mhz=target_mhz, supply=True)
        runs = rig.runs
    finally:
        rig.close()
    return {"coarse": band, "fine": fine, "freq_mhz": float(reached), "df_per_lsb_khz": slope * 1e3,
            "supply_ma": float(supply) * 1e3, "runs": runs, "curve": curve}


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def environment(script="dco.py"):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{script}: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def main(arguments):
    usage = "usage: dco.py [--own-temperature] [--plot FILE.png]"
    own_only = "--own-temperature" in arguments
    rest = [argument for argument in arguments if argument != "--own-temperature"]
    plot = None
    if rest[:1] == ["--plot"] and len(rest) == 2:
        plot = rest[1]
    elif rest:
        raise SystemExit(usage)
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    own_temp = float(env["SIGNOFF_TEMP"])
    try:
        plans, runs = run_bench(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"],
                                env["SIGNOFF_CORNER"], own_temp, own_only)
        result = figures(plans, own_temp)
    except (SimulationError, ValueError) as failure:
        print(f"dco.py: {failure}", file=sys.stderr)
        return 1
    for target, start, band, miss, fails in search_cases(plans):
        if fails:
            step = end_band_step(plans[start], target, band)
            print(f"dco.py: calibration fails at {target:g} MHz from {start:g} C, end band {band} misses by "
                  f"{miss} counts against a band step of {step} counts", file=sys.stderr)
    write_table(folder / "dco_tuning.csv", plans)
    if plot:
        plot_tuning(plans, plot, env["SIGNOFF_CORNER"])

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    result["transient_runs"] = runs
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
