#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py  jitter budget of the locked loop, an estimate
# ----------------------------------------------------------------------------

import io
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dco
import loop as bench
import measure

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

F_LOW          = 10e3
F_HIGH         = 25e6
GRID_POINTS    = 2000
L_PLAN_1MHZ    = -100.0

LEAD_CYCLES    = 8
KICKS          = 36
KICK_SPACING   = 2
KICK_SETTLE    = 1.0
KICK_CHARGE    = 2e-15
KICK_WIDTH     = 20e-12
STEPS_A_CYCLE  = 100
RELTOL         = 1e-4
ISF_GRID       = 64
BIAS_PHASES    = 16
NOISE_SWEEP    = "dec 5 1k 2g"

LOOP_KEYS = ("alpha", "fine_step_hz", "f_out_hz", "divide", "tau_s", "kp", "ki", "latency_cycles",
             "f_ref_hz", "band", "fine")

# kicked nodes of stage 1, the same for the other two stages
KICKED = ("n1", "ap1", "an1")

# stage 1 devices: expected terminals (drain gate source bulk) and the
# kicked nodes that their drain current leaves and enters
DEVICES = {
    "starve_p": ("XMSP1", ("ap1", "pctrl", "vdd", "vdd"), ("vdd", "ap1")),
    "starve_n": ("XMSN1", ("an1", "nctrl", "vss", "vss"), ("an1", "vss")),
    "invert_p": ("XMP1",  ("n1", "n3", "ap1", "vdd"),    ("ap1", "n1")),
    "invert_n": ("XMN1",  ("n1", "n3", "an1", "vss"),    ("n1", "an1")),
}
STAGES = 3

PROBES = ("n1", "n2", "n3", "ap1", "an1", "pctrl", "nctrl")


class NoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------

def check_loop(loop):
    """Loop figures as floats, or ValueError on a missing or garbled one."""
    if not isinstance(loop, dict):
        raise ValueError("loop figures must be a dict")
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError(f"loop figures missing: {', '.join(missing)}")
    checked = {}
    for key in LOOP_KEYS:
        try:
            value = float(loop[key])
        except (TypeError, ValueError):
            raise ValueError(f"loop figure {key} is not a number: {loop[key]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"loop figure {key} is not finite")
        checked[key] = value
    for key in ("alpha", "fine_step_hz", "f_out_hz", "divide", "tau_s", "kp", "f_ref_hz"):
        if checked[key] <= 0:
            raise ValueError(f"loop figure {key} must be positive, not {checked[key]:g}")
    if checked["ki"] < 0 or checked["latency_cycles"] < 0:
        raise ValueError("ki and latency_cycles must not be negative")
    for key, top in (("band", dco.COARSE_MAX), ("fine", dco.FINE_MAX)):
        if checked[key] != int(checked[key]) or not 0 <= checked[key] <= top:
            raise ValueError(f"loop figure {key} must be a code from 0 to {top}, not {loop[key]!r}")
        checked[key] = int(checked[key])
    if abs(checked["f_out_hz"] / (checked["divide"] * checked["f_ref_hz"]) - 1.0) > 0.01:
        raise ValueError(f"f_out_hz {checked['f_out_hz']:g} is not divide times f_ref_hz")
    return checked


# ----------------------------------------------------------------------------
# Loop transfer
# ----------------------------------------------------------------------------

def open_loop(f, loop):
    """Open-loop gain of the sampled loop at offsets f.

    The error is counted in taps, the filter is Kp + Ki/(1 - 1/z), and one
    code held for a reference cycle moves the divider edge by g taps. The
    code sampled at cycle k acts from k + latency, so a half-cycle latency
    splits the next interval between two codes.
    """
    f = np.asarray(f, dtype=float)
    period = 1.0 / loop["f_ref_hz"]
    gain = loop["alpha"] * period / loop["tau_s"]
    z = np.exp(2j * np.pi * f * period)
    whole = math.floor(loop["latency_cycles"])
    part = loop["latency_cycles"] - whole
    delay = (1.0 - part) * z ** -whole + part * z ** -(whole + 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (loop["kp"] + loop["ki"] / (1.0 - 1.0 / z)) * gain * delay / (z - 1.0)


def transfers(f, loop):
    """Squared magnitudes of the low-pass (TDC to output) and high-pass (DCO to output)."""
    gain = open_loop(f, loop)
    low = np.abs(gain / (1.0 + gain)) ** 2
    high = np.abs(1.0 / (1.0 + gain)) ** 2
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("loop transfer is not finite on the offset grid")
    return low, high


# ----------------------------------------------------------------------------
# Densities and integration
# ----------------------------------------------------------------------------

# Every density here is L(f), single sideband in 1/Hz, which is half the
# one-sided phase density. The two quantization formulas are already in
# that form, so the integral is doubled once, in integrated_jitter.

def tdc_density(tau, f_out, f_ref):
    return (2.0 * np.pi) ** 2 / 12.0 * (tau * f_out) ** 2 / f_ref


def dco_quantization(f, fine_step, f_ref):
    f = np.asarray(f, dtype=float)
    return (fine_step / f) ** 2 / (12.0 * f_ref) * np.sinc(f / f_ref) ** 2


def integrated_jitter(f, density, f_out):
    """Rms jitter in seconds from L(f) over the offsets f."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise ValueError("offsets and density must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError("offsets or density not finite")
    if np.any(np.diff(f) <= 0) or np.any(density < 0):
        raise ValueError("offsets must rise and the density must not be negative")
    variance = 2.0 * np.trapezoid(density, f)
    return math.sqrt(variance) / (2.0 * np.pi * f_out)


def offset_grid(low=F_LOW, high=F_HIGH, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def decibels(density):
    return 10.0 * np.log10(np.maximum(density, 1e-300))


# ----------------------------------------------------------------------------
# Impulse sensitivity from kicked edges
# ----------------------------------------------------------------------------

def crossings(time, volts, level, edge):
    """Crossing times of level, refined on the cubic through the four nearest samples.

    Linear interpolation between time points 1/100 of a cycle apart errs by
    tens of fs where the edge bends, which is a few percent of a kick's shift.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    rough = measure.crossings(time, volts, level, edge)
    index = np.searchsorted(time, rough, side="right") - 1
    index = np.clip(index, 1, time.size - 3)
    near = index[:, None] + np.arange(-1, 3)[None, :]
    t, v = time[near], volts[near] - level
    if np.any(np.diff(t, axis=1) <= 0):
        raise NoiseError("repeated time point next to a crossing")

    def cubic(x):
        value, slope = np.zeros_like(x), np.zeros_like(x)
        for i in range(4):
            others = [k for k in range(4) if k != i]
            weight = v[:, i] / np.prod([t[:, i] - t[:, k] for k in others], axis=0)
            terms = [x - t[:, k] for k in others]
            value += weight * terms[0] * terms[1] * terms[2]
            slope += weight * (terms[0] * terms[1] + terms[0] * terms[2] + terms[1] * terms[2])
        return value, slope

    x = rough.copy()
    for _ in range(4):
        value, slope = cubic(x)
        x = x - value / slope
    low, high = time[index], time[index + 1]
    bad = ~np.isfinite(x) | (x < low) | (x > high)
    x[bad] = rough[bad]
    return x


def kick_response(quiet, kicked, reference, kicks, settle=KICK_SETTLE):
    """Phase of each kick in the cycle and the edge shift that it left.

    quiet and kicked hold the crossing times of every edge kind in two runs
    on the same time grid, without and with the kicks. reference holds the
    quiet run's rising crossings of the node whose cycle defines the phase.
    Each stretch from settle periods after a kick up to the next kick gets
    the mean delay of the kicked edges, so the start-up drift of the ring
    and the integration error, common to both runs, drop out. Returns
    (phase, shift), with shift positive where the edges come later.
    """
    kicks = np.asarray(kicks, dtype=float)
    reference = measure.edge_times_checked(reference, least=3)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be a rising list")
    if len(quiet) != len(kicked) or not quiet:
        raise NoiseError("the two runs need the same edge kinds")
    earlier = np.searchsorted(reference, kicks, side="right") - 1
    if np.any(earlier < 0) or np.any(earlier + 1 >= reference.size):
        raise NoiseError("a kick lies outside the reference edges")
    start, stop = reference[earlier], reference[earlier + 1]
    period = float(np.median(stop - start))
    phase = (kicks - start) / (stop - start)
    if np.any(np.diff(kicks) < (settle + 0.4) * period):
        raise NoiseError("kicks closer than the settling time and 0.4 of a period")

    starts = np.concatenate(([kicks[0] - 2.0 * period], kicks + settle * period))
    stops = np.concatenate((kicks, [kicks[-1] + (settle + 1.0) * period]))
    delays = [[] for _ in starts]
    for calm, moved in zip(quiet, kicked):
        calm = np.asarray(calm, dtype=float)
        moved = np.asarray(moved, dtype=float)
        count = min(calm.size, moved.size)
        if count < 2 or abs(calm.size - moved.size) > 1:
            raise NoiseError("the kicked run has a different number of edges")
        delay = moved[:count] - calm[:count]
        if np.any(np.abs(delay) > 0.25 * period):
            raise NoiseError("a kick moved an edge by more than a quarter period")
        for stretch, (low, high) in enumerate(zip(starts, stops)):
            inside = (calm[:count] >= low) & (calm[:count] < high)
            delays[stretch].extend(delay[inside])
    if min(len(d) for d in delays) < 3:
        raise NoiseError("fewer than 3 edges in a stretch between kicks")
    offsets = np.array([np.mean(d) for d in delays])
    return phase, np.diff(offsets)


def isf_on_grid(phase, sensitivity, points=ISF_GRID):
    """Samples at scattered phases, interpolated onto an even grid over one cycle."""
    phase = np.asarray(phase, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phase.size < 4 or phase.shape != sensitivity.shape:
        raise NoiseError("need four or more sensitivity samples")
    grid = (np.arange(points) + 0.5) / points
    return np.interp(grid, phase % 1.0, sensitivity, period=1.0)


def effective_density(f, isf, current, white):
    """L(f) of one cyclostationary current source.

    isf[x] is the phase per unit charge (rad/C) at the grid phases,
    current[x][f] the one-sided current density (A^2/Hz) at the same phases
    and the offsets f, and white[x] its level near the carrier and its
    harmonics. The white part folds from every harmonic and the whole
    density at f is brought down through the mean of the sensitivity.
    """
    f = np.asarray(f, dtype=float)
    isf = np.asarray(isf, dtype=float)
    current = np.asarray(current, dtype=float)
    white = np.asarray(white, dtype=float)
    if current.shape != (isf.size, f.size) or white.shape != isf.shape:
        raise ValueError("sensitivity and current densities do not match")
    if np.any(current < 0) or np.any(white < 0):
        raise ValueError("current density is negative")
    folded = np.mean(isf ** 2 * white) - np.mean(isf * np.sqrt(white)) ** 2
    baseband = np.mean(isf[:, None] * np.sqrt(current), axis=0) ** 2
    return (folded + baseband) / (2.0 * (2.0 * np.pi * f) ** 2)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def subcircuit_lines(netlist, name):
    """Lines of one subcircuit with continuations joined."""
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    inside = False
    lines = []
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line.strip())
    raise NoiseError(f"{netlist}: no subcircuit {name}")


def device_line(lines, instance, terminals):
    """Model name and parameters of one instance, after its terminals are checked.

    An extracted netlist numbers its devices but keeps the schematic's net
    names, so there the one transistor on these terminals, with drain and
    source in either order, stands for the instance.
    """
    for line in lines:
        words = line.split()
        if words[0].upper() == instance.upper():
            if [w.lower() for w in words[1:5]] != list(terminals):
                raise NoiseError(f"{instance} connects {' '.join(words[1:5])}, {' '.join(terminals)} expected")
            return words[5], " ".join(words[6:])
    drain, gate, source, bulk = terminals
    either = ([drain, gate, source, bulk], [source, gate, drain, bulk])
    found = [line.split() for line in lines
             if len(line.split()) > 5 and line.split()[5].startswith("sky130_fd_pr__")
             and "fet" in line.split()[5] and [w.lower() for w in line.split()[1:5]] in either]
    if len(found) == 1:
        return found[0][5], " ".join(found[0][6:])
    if found:
        raise NoiseError(f"dco subcircuit has {len(found)} transistors on {' '.join(terminals)}, one expected for {instance}")
    raise NoiseError(f"dco subcircuit has no {instance}")


def ring_lines(header, netlist, corner, vdd, band, fine):
    ports = dco.code_ports()
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), dco.STDCELLS)
    levels = dco.code_levels(band, fine)
    lines = [
        f"* ring noise at {corner}, coarse {band}, fine {fine}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        "",
        "* supplies",
        f"Vdd   vdd    0  {vdd:g}",
        f"Vring vddco  0  {vdd:g}",
        "",
        "* codes through kit buffers",
        "Vpd   pd_dc  0  0",
        "Xpd   pd_dc  0  0  vdd  vdd  pd  sky130_fd_sc_hd__buf_1",
    ]
    for port in ports:
        lines.append(f"V{port}  {port}_dc  0  {levels[port] * vdd:g}")
        lines.append(f"X{port}  {port}_dc  0  0  vdd  vdd  {port}  sky130_fd_sc_hd__buf_1")
    lines += [
        "",
        "* bias, ring and its loads",
        "Xbias vdd 0 pd nbias bias",
        f"Xdco  vddco 0 nbias {' '.join(ports)} out dco",
        "Xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2",
        "Xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2",
        "",
    ]
    return lines


def kick_times(period):
    """One kick every KICK_SPACING cycles, the nodes in turn, the phase sweeping one cycle."""
    count = np.arange(KICKS)
    return (LEAD_CYCLES + KICK_SPACING * count + (count + 0.5) / KICKS) * period


def kick_points(times):
    peak = 2.0 * KICK_CHARGE / KICK_WIDTH
    points = [0.0, 0.0]
    for t in times:
        points += [t - KICK_WIDTH / 2, 0.0, t, peak, t + KICK_WIDTH / 2, 0.0]
    return " ".join(f"{value:.6e}" for value in points)


def write_isf_deck(path, base, times):
    lines = list(base)
    lines.append("* charge kicks through VCCS, 1 A per volt")
    for k, node in enumerate(KICKED):
        lines.append(f"Vkick_{node} kick_{node} 0 PWL({kick_points(times[k::len(KICKED)])})")
        lines.append(f"Gkick_{node} 0 xdco.{node} kick_{node} 0 1")
    lines += ["", "* control voltages and their sum, for .noise", "Ep fm1 0   xdco.pctrl 0 1",
              "En fm  fm1 xdco.nctrl 0 1", "Vnin nin 0 0 ac 1", "Rnin nin 0 1k"]
    lines += ["", ".ic v(xdco.n1)=0", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def copy_name(kind, index):
    return f"{kind}_{index}"


def write_noise_deck(path, header, devices, bias):
    """Copies of the stage 1 devices, frozen at the ring's voltages of each phase.

    Every terminal of a copy is held by a source, and the current through
    its drain source is read as a voltage by a 1 ohm CCVS.
    """
    lines = ["* stage 1 devices of the ring at frozen phases", f'.include "{header}"', "",
             "* noise input, unused by the outputs", "Vnin nin 0 0 ac 1", "Rnin nin 0 1k", ""]
    lines += [f"Vdd vdd 0 {bias['vdd']:g}", ""]
    for kind, (instance, terminals, _) in DEVICES.items():
        model, parameters = devices[kind]
        lines.append(f"* {instance}")
        for index in range(BIAS_PHASES):
            name = copy_name(kind, index)
            nodes = []
            for role, terminal in zip(("d", "g", "s", "b"), terminals):
                if terminal == "vdd":
                    nodes.append("vdd")
                elif terminal == "vss":
                    nodes.append("0")
                else:
                    node = f"{role}_{name}"
                    lines.append(f"V{role}_{name} {node} 0 {bias[terminal][index]:.6f}")
                    nodes.append(node)
            lines.append(f"X{name} {' '.join(nodes)} {model} {parameters}")
            lines.append(f"H{name} p_{name} 0 Vd_{name} 1")
    lines += ["", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def read_spectrum(path):
    frequency, values = measure.read_wrdata(path, ["onoise"], single_scale=True)
    if np.any(frequency <= 0):
        raise NoiseError(f"{path}: frequency not positive")
    return frequency, values["onoise"] ** 2


def printed_values(text, names):
    found = {}
    for name in names:
        hit = re.search(re.escape(name) + r"\s*=\s*([-+0-9.eE]+)", text, re.I)
        if not hit:
            raise NoiseError(f"ngspice printed no value of {name}")
        found[name] = float(hit[1])
    return found


def run_isf(folder, base, vdd, period_guess):
    """A short run for the ring's period, then the ring without and with the kicks.

    The kicks are placed from the period that the short run measures, and
    the quiet and kicked runs share their breakpoints, so both take the same
    time grid.
    """
    deck = folder / "isf.sp"
    write_isf_deck(deck, base, kick_times(period_guess))
    waves = {}
    session = dco.Session(deck, folder / "isf_ngspice.log")
    try:
        session.command(f"option reltol={RELTOL:g}")
        session.command("set wr_singlescale")
        session.command("save " + " ".join(f"v(xdco.{p})" for p in PROBES))
        for node in KICKED:
            session.command(f"alter gkick_{node} gain=0")

        # period at the codes
        probe = folder / "isf_period.txt"
        if probe.exists():
            probe.unlink()
        step = period_guess / STEPS_A_CYCLE
        session.command(f"tran {step:.4g} {(LEAD_CYCLES + 6) * period_guess:.4g} 0 {step:.4g}")
        session.command(f"wrdata {probe} v(xdco.n1)")
        session.command("destroy all")
        try:
            time, values = measure.read_wrdata(probe, ["n1"], single_scale=True)
            rises = measure.crossings(time, values["n1"], vdd / 2, "rise")
        except (OSError, measure.MeasureError) as failure:
            raise NoiseError(f"ring period run: {failure}") from None
        if rises.size < 5:
            raise NoiseError(f"ring period run: {rises.size} rising edges, not oscillating")
        period = float(np.median(np.diff(rises[-4:])))

        times = kick_times(period)
        for k, node in enumerate(KICKED):
            session.command(f"alter @vkick_{node}[pwl] = [ {kick_points(times[k::len(KICKED)])} ]")
        stop = times[-1] + (KICK_SETTLE + 2.0) * period
        step = period / STEPS_A_CYCLE
        for run, gain in (("quiet", 0), ("kicked", 1)):
            for node in KICKED:
                session.command(f"alter gkick_{node} gain={gain}")
            wave = folder / f"isf_{run}.txt"
            if wave.exists():
                wave.unlink()
            session.command(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
            session.command(f"wrdata {wave} " + " ".join(f"v(xdco.{p})" for p in PROBES))
            session.command("destroy all")
            waves[run] = wave

        # The transients keep only the probes, and .noise keeps nothing
        # under that list, so it is cleared first.
        session.command("delete all")

        # KLU gives wrong .noise results, so the sparse solver is set here.
        session.command("option sparse")
        control = {name: noise_spectrum(session, folder, f"control_{name}", output)
                   for name, output in (("p", "v(xdco.pctrl)"), ("n", "v(xdco.nctrl)"), ("sum", "v(fm)"))}
    finally:
        session.close()
    read = {}
    for run, wave in waves.items():
        try:
            read[run] = measure.read_wrdata(wave, PROBES, single_scale=True)
        except (OSError, measure.MeasureError) as failure:
            raise NoiseError(f"ring transient: {failure}") from None
    return times, read, control


def isf_from_wave(times, waves, vdd):
    level = vdd / 2.0
    series = {}
    try:
        for run, (time, values) in waves.items():
            series[run] = [crossings(time, values[node], level, edge)
                           for node in ("n1", "n2", "n3") for edge in ("rise", "fall")]
        reference = series["quiet"][0]
        phase, shift = kick_response(series["quiet"], series["kicked"], reference, times)
    except measure.MeasureError as failure:
        raise NoiseError(f"ring transient: {failure}") from None
    time, values = waves["quiet"]
    rises = reference[reference < times[0]]
    if rises.size < 3:
        raise NoiseError("no whole cycle ahead of the first kick")
    period = float(rises[-1] - rises[-2])
    swing = np.ptp(values["n1"][time > rises[-2]])
    if swing < 0.5 * vdd:
        raise NoiseError(f"ring swings {swing:.3f} V, not oscillating")

    # a later edge is a phase lag
    sensitivity = -2.0 * np.pi * shift / period / KICK_CHARGE
    isf = {}
    for k, node in enumerate(KICKED):
        isf[node] = isf_on_grid(phase[k::len(KICKED)], sensitivity[k::len(KICKED)])

    # ring voltages over the last whole cycle ahead of the first kick
    when = rises[-2] + (np.arange(BIAS_PHASES) / BIAS_PHASES) * period
    bias = {node: np.interp(when, time, values[node]) for node in PROBES}
    return {"period": period, "phase": phase, "sensitivity": sensitivity, "isf": isf, "bias": bias}


def noise_spectrum(session, folder, name, output):
    data = folder / f"noise_{name}.txt"
    if data.exists():
        data.unlink()
    session.command(f"noise {output} vnin {NOISE_SWEEP}")
    session.command("setplot previous")
    session.command(f"wrdata {data} onoise_spectrum")
    session.command("destroy all")
    try:
        return read_spectrum(data)
    except (OSError, measure.MeasureError) as failure:
        raise NoiseError(f"noise of {name}: {failure}") from None


def run_devices(folder, header, netlist, bias, vdd):
    """Drain current densities and gm of the frozen stage 1 devices."""
    lines = subcircuit_lines(netlist, "dco")
    devices = {kind: device_line(lines, instance, terminals)
               for kind, (instance, terminals, _) in DEVICES.items()}
    deck = folder / "devices.sp"
    write_noise_deck(deck, header, devices, dict(bias, vdd=vdd))
    session = dco.Session(deck, folder / "devices_ngspice.log")
    spectra, gains = {}, {}
    try:
        session.command("option sparse")
        session.command("op")
        for kind in ("starve_p", "starve_n"):
            model = devices[kind][0]
            names = [f"@m.x{copy_name(kind, i)}.m{model}[gm]" for i in range(BIAS_PHASES)]
            found = printed_values(session.command("print " + " ".join(names)), names)
            gains[kind] = np.array([found[name] for name in names])
        for kind in DEVICES:
            for i in range(BIAS_PHASES):
                name = copy_name(kind, i)
                spectra[name] = noise_spectrum(session, folder, name, f"v(p_{name})")
    finally:
        session.close()
    return spectra, gains


def control_slopes(isf, gains):
    """Ring frequency per volt on pctrl and on nctrl, in rad/s.

    Both starving currents fall as their control moves toward the other
    rail, and the mean of each drain node's sensitivity turns the current
    into frequency.
    """
    grid = np.linspace(0, 1, BIAS_PHASES, endpoint=False)
    sample = (np.arange(ISF_GRID) + 0.5) / ISF_GRID
    slopes = {}
    for kind, node in (("starve_p", "ap1"), ("starve_n", "an1")):
        gm = np.interp(sample, grid, gains[kind], period=1.0)
        slopes[kind] = -STAGES * float(np.mean(isf[node] * gm))
    return slopes


def control_density(f, control, slopes):
    """L(f) from the noise of pctrl and nctrl with their correlation.

    The cross density comes from the density of their sum.
    """
    p, n = slopes["starve_p"], slopes["starve_n"]
    frequency = control["p"][0]
    for name in ("n", "sum"):
        if not np.array_equal(control[name][0], frequency):
            raise NoiseError("control noise runs differ in frequency")
    own_p, own_n, both = control["p"][1], control["n"][1], control["sum"][1]
    cross = 0.5 * (both - own_p - own_n)
    radians = np.maximum(p * p * own_p + n * n * own_n + 2.0 * p * n * cross, 0.0)
    return loglog(f, frequency, radians) / (2.0 * (2.0 * np.pi * f) ** 2)


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------

def loglog(f, frequency, density):
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def ring_density(f, f_carrier, isf, spectra, control, slopes):
    """Free-running L(f) of the ring by source, and their sum."""
    grid = np.linspace(0, 1, BIAS_PHASES, endpoint=False)
    sample = (np.arange(ISF_GRID) + 0.5) / ISF_GRID
    sensitivity = dict(isf)
    sensitivity["vdd"] = np.zeros(ISF_GRID)
    sensitivity["vss"] = np.zeros(ISF_GRID)
    parts = {}
    for kind, (_, _, (leaves, enters)) in DEVICES.items():
        at_phase, white = [], []
        for i in range(BIAS_PHASES):
            frequency, density = spectra[copy_name(kind, i)]
            at_phase.append(loglog(f, frequency, density))
            white.append(float(loglog(np.array([f_carrier]), frequency, density)[0]))
        at_phase = np.array(at_phase)
        current = np.array([np.interp(sample, grid, at_phase[:, n], period=1.0) for n in range(f.size)]).T
        level = np.interp(sample, grid, np.array(white), period=1.0)
        effect = sensitivity[enters] - sensitivity[leaves]
        parts[kind] = STAGES * effective_density(f, effect, current, level)
    parts["control"] = control_density(f, control, slopes)
    total = sum(parts.values())
    return total, parts


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def shaped_terms(f, loop, ring):
    low, high = transfers(f, loop)
    tdc = tdc_density(loop["tau_s"], loop["f_out_hz"], loop["f_ref_hz"]) * np.ones_like(f)
    quantization = dco_quantization(f, loop["fine_step_hz"], loop["f_ref_hz"])

    # The fine-code quantization enters at the DCO, like the ring's own noise.
    return {"tdc": tdc * low, "ring": ring * high, "dco": quantization * high}


def summarize(f, loop, terms):
    result = {}
    for name, density in terms.items():
        result[f"{name}_ps"] = integrated_jitter(f, density, loop["f_out_hz"]) * 1e12
    total = sum(terms.values())
    result["jitter_ps"] = integrated_jitter(f, total, loop["f_out_hz"]) * 1e12
    return result, total


def jitter_budget(folder, header, netlist, corner, vdd, loop, plot=None, run="noise.py",
                  source="schematic with estimated wire loads"):
    """Estimated rms jitter from 10 kHz to 25 MHz and its terms, in ps.

    Raises NoiseError when a simulation fails and ValueError on bad loop
    figures. Writes the plot when plot names a PNG file, with run and source
    in its title.
    """
    loop = check_loop(loop)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (header, netlist):
        if not Path(name).is_file():
            raise NoiseError(f"{name}: no such file")
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    vdd = float(vdd)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    base = ring_lines(header, netlist, corner, vdd, loop["band"], loop["fine"])
    try:
        times, waves, control = run_isf(folder, base, vdd, 1.0 / loop["f_out_hz"])
        sensitivities = isf_from_wave(times, waves, vdd)
        spectra, gains = run_devices(folder, header, netlist, sensitivities["bias"], vdd)
    except (dco.SimulationError, measure.MeasureError, OSError) as failure:
        raise NoiseError(str(failure)) from None

    f = offset_grid()
    carrier = 1.0 / sensitivities["period"]
    slopes = control_slopes(sensitivities["isf"], gains)
    ring, parts = ring_density(f, carrier, sensitivities["isf"], spectra, control, slopes)
    terms = shaped_terms(f, loop, ring)
    result, total = summarize(f, loop, terms)
    high = transfers(f, loop)[1]
    for name, density in parts.items():
        result[f"ring_{name}_ps"] = integrated_jitter(f, density * high, loop["f_out_hz"]) * 1e12

    at_1mhz = np.array([1e6])
    ring_1mhz, parts_1mhz = ring_density(at_1mhz, carrier, sensitivities["isf"], spectra, control, slopes)
    result["ring_l1mhz_dbc"] = float(decibels(ring_1mhz)[0])
    for name, density in parts_1mhz.items():
        result[f"ring_{name}_l1mhz_dbc"] = float(decibels(density)[0])
    result["ring_mhz"] = carrier / 1e6
    result["control_p_hz_per_v"] = slopes["starve_p"] / (2 * np.pi)
    result["control_n_hz_per_v"] = slopes["starve_n"] / (2 * np.pi)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    for name, value in result.items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    if result["ring_ps"] <= 0 or result["jitter_ps"] <= 0:
        raise NoiseError("ring noise came out as zero")

    table = folder / "phase_noise.csv"
    columns = [f, ring, terms["tdc"], terms["ring"], terms["dco"], total]
    np.savetxt(table, np.column_stack(columns), delimiter=",", fmt="%.6e",
               header="offset_hz,ring_free_l,tdc_l,ring_l,dco_l,total_l", comments="")
    if plot:
        plot_budget(f, ring, terms, total, result, loop, corner, plot, f"{run}: {source}")
    return result


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot_budget(f, ring, terms, total, result, loop, corner, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 4.8), dpi=80)
    axis.semilogx(f, decibels(ring), color="0.55", ls="--", lw=1, label="ring, free-running")
    axis.semilogx(f, decibels(terms["ring"]), color="tab:red", lw=2.4,
                  label=f"ring in loop ({result['ring_ps']:.2f} ps)")
    axis.semilogx(f, decibels(terms["tdc"]), color="tab:blue", lw=1.2,
                  label=f"TDC quantization ({result['tdc_ps']:.2f} ps)")
    axis.semilogx(f, decibels(terms["dco"]), color="tab:green", lw=1.2,
                  label=f"DCO quantization ({result['dco_ps']:.2f} ps)")
    axis.semilogx(f, decibels(total), color="k", lw=1, label=f"total ({result['jitter_ps']:.2f} ps rms)")
    axis.plot([1e6], [result["ring_l1mhz_dbc"]], "o", color="0.3", ms=4)
    axis.annotate(f"free-running {result['ring_l1mhz_dbc']:.1f} dBc/Hz at 1 MHz (plan {L_PLAN_1MHZ:g})",
                  (1e6, result["ring_l1mhz_dbc"]), xytext=(8, 8), textcoords="offset points", fontsize=7)
    axis.set_xlim(F_LOW, F_HIGH)
    axis.set_ylim(-160, -40)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", color="0.9", lw=0.5)
    axis.legend(fontsize=8, loc="lower left")
    gain = loop["alpha"] / (loop["f_ref_hz"] * loop["tau_s"])
    integral = f"1/{1 / loop['ki']:g}" if loop["ki"] > 0 and (1 / loop["ki"]).is_integer() else f"{loop['ki']:g}"
    axis.set_title(f"Phase noise by source at {corner} and {loop['f_out_hz'] / 1e6:g} MHz, "
                   f"integrated 10 kHz to 25 MHz\n"
                   "Estimate from simulated sensitivities and device noise, not a noise simulation\n"
                   f"{label}; model loop Kp {loop['kp']:g}, "
                   f"Ki {integral}, g {gain:.3f}, latency {loop['latency_cycles']:g} cycles",
                   fontsize=8)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)

    # a small palette keeps the picture small enough to commit
    from PIL import Image
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = ("usage: noise.py KEY=VALUE ... [--measure] [--plot FILE.png] [--run NAME]\n"
         f"keys: {' '.join(LOOP_KEYS)}\n"
         "--measure finds band, fine, alpha, fine_step_hz and tau_s for f_out_hz on the corner's own "
         "ring, divider and TDC, as the loop bench does")


def parse_arguments(arguments):
    loop, options = {}, {"plot": None, "run": "noise.py", "measure": False}
    words = list(arguments)
    while words:
        word = words.pop(0)
        if word in ("--plot", "--run"):
            if not words:
                raise SystemExit(USAGE)
            options[word[2:]] = words.pop(0)
        elif word == "--measure":
            options["measure"] = True
        elif "=" in word and word.split("=", 1)[0] in LOOP_KEYS:
            key, value = word.split("=", 1)
            loop[key] = value
        else:
            raise SystemExit(USAGE)
    return loop, options


def measure_loop(env, folder, loop):
    """Codes, fine step and tap delay at f_out_hz on this corner's blocks."""
    try:
        target = float(loop.get("f_out_hz", "nan"))
    except ValueError:
        target = float("nan")
    if not math.isfinite(target):
        raise ValueError("--measure needs f_out_hz")
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd = float(env["SIGNOFF_VDD"])
    codes = dco.find_codes(target / 1e6, str(header), str(netlist), folder / "dco_codes", vdd,
                           float(env["SIGNOFF_TEMP"]), env["SIGNOFF_CORNER"])
    blocks = folder / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    ramp = bench.measure_divider(blocks, header, netlist, env["SIGNOFF_CORNER"], vdd)["ramp"]
    tau, _ = bench.measure_tdc(blocks, header, netlist, env["SIGNOFF_CORNER"], vdd, ramp)
    step = codes["df_per_lsb_khz"] * 1e3
    return {"band": codes["coarse"], "fine": codes["fine"], "fine_step_hz": step,
            "alpha": step / (codes["freq_mhz"] * 1e6), "tau_s": tau}


def main(arguments):
    loop, options = parse_arguments(arguments)
    env = dco.environment("noise.py")
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    try:
        if options["measure"]:
            loop.update(measure_loop(env, folder, loop))
        result = jitter_budget(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_CORNER"],
                               env["SIGNOFF_VDD"], loop, plot=options["plot"], run=options["run"])
    except (NoiseError, dco.SimulationError, bench.LoopError, ValueError) as failure:
        print(f"noise.py: {failure}", file=sys.stderr)
        return 1

    print("noise budget: an estimate from simulated sensitivities and device noise, not a noise simulation")
    for key in LOOP_KEYS:
        print(f"{key} = {float(loop[key]):.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"total_cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
