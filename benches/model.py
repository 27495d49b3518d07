#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  phase-domain model runs and their figures
# ----------------------------------------------------------------------------

import math
import resource
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco
import loop
import measure

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

F_REF          = 50e6
T_REF          = 1.0 / F_REF
T_START        = 5e-9
TAPS           = 16
LOCK_CODE      = 8
FINE_MID       = 1024
COARSE_RESET   = (dco.COARSE_MAX + 1) // 2
DIVIDES        = (12, 13, 14, 15, 16)
RAMP_DIVIDES   = (12, 16)
RAMP_TIME      = 1e-3
RAMP_HOLD      = 20e-6
COLD_HOLD      = 2e-6
COLD_LIMIT     = 1.2e-3
TEMP_LOW       = -40.0
TEMP_HIGH      = 125.0
GRID_STEP      = 20.0
MAX_STEP       = 5e-9
FINE_STEP      = 0.5e-9
RAMP_STEP      = 8e-9
TRAIN_STEP     = 5e-9

# The slip count and the TDC code must agree where the divider edge crosses
# the logic clock. A cold start at tt, 125 C, N = 16 was held there without
# lock for 1.2 ms at a 5 ns step and locked in 51 us at 2.5 ns and at 1 ns.
COLD_STEP      = 2e-9
LATENCY_CYCLES = 1.5

# tracking gear of the reset GAIN word
KP_TRACK       = 1.0
KI_TRACK       = 1.0 / 64
RING_EDGES     = 10

# The harness writes a warm start after WARM_IDLE idle cycles, once the
# short library's 16-cycle wait has ended, so the loop closes at reference
# edge WARM_EDGE as it would with no wait.
WARM_IDLE      = 12
WARM_EDGE      = 7 + WARM_IDLE

# step trains in the tracking gear
STEP_TAUS      = 4
STEP_SETTLE    = 80
STEP_PERIOD    = 300
STEP_COUNT     = 8
STEP_SEED      = 1

ROOT         = Path(__file__).resolve().parents[1]
HARNESS      = ROOT / "build" / "cosim" / "loop_harness.so"
OSDI         = ROOT / "build" / "model" / "dco.osdi"
DECK         = ROOT / "model" / "loop_model.spice"

# A warm start here begins in lock, and the model's ring has no bias line
# to settle, so it takes the library with the short wait.
WARM_HARNESS = ROOT / "build" / "cosim_op" / "loop_harness.so"

TRACES       = ["theta", "temp"]
WIRES        = (loop.bits("code", 5) + loop.code_lines()
                + loop.bits("coarse", dco.COARSE_BITS) + ["locked", "loss", "cal_fail", "busy", "div_rst"])


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def pwl_text(points):
    return " ".join(f"{x:.6g},{y:.6g}" for x, y in points)


def table_lines(table):
    """B-sources for c0, c1, c2 (MHz about mid code) from band and temp.

    table maps a band to rows (temp, c0, c1, c2) sorted by temperature. A
    band that the table lacks gives 0.
    """
    if not table:
        raise ModelError("empty DCO table")
    if not all(isinstance(band, int) and 0 <= band <= dco.COARSE_MAX for band in table):
        raise ModelError("DCO table bands must be coarse codes")
    lines = ["* DCO table, written by benches/model.py from ring runs at this corner"]
    for index, name in enumerate(("c0", "c1", "c2")):
        segments = []
        for band in range(dco.COARSE_MAX + 1):
            value = table_value(table[band], index) if band in table else "0"
            if not segments or segments[-1][1] != value:
                segments.append((band, value))
        lines.append(f"B{name} {name} 0 V = " + "\n+ ".join(band_tree(segments).split("\n")))
    return lines


def table_value(rows, index):
    rows = sorted(rows)
    if len(rows) == 1:
        return f"{rows[0][index + 1]:.10g}"
    return "pwl(v(temp), " + ", ".join(f"{row[0]:g}, {row[index + 1]:.10g}" for row in rows) + ")"


def band_tree(segments):
    """Nested choice over band segments (first band, value), one value a line.

    A B-source evaluates every term of a sum on every iteration, and a sum
    over the 64 bands took about two thirds of a cold start's time.
    """
    if len(segments) == 1:
        return segments[0][1]
    middle = len(segments) // 2
    return (f"(v(band) < {segments[middle][0] - 0.5:g} ?\n{band_tree(segments[:middle])} :\n"
            f"{band_tree(segments[middle:])})")


def start_words(warm, divide, band, fine):
    return [1 if warm else 0, int(divide), int(band), int(fine), WARM_IDLE if warm else 0]


def theta_for_delay(delay, delta):
    """Excess phase that puts the divider edge delay seconds after the reference."""
    return delta - delay / T_REF


def write_run(folder, params, divide, warm, band, fine, temp_start, temp_end, stop, theta_start=0.0,
              shift=None, stop_progress=None, table=None, max_step=MAX_STEP):
    """Run file, DCO table and start words for one model run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    thresholds = [float(t) for t in params["thresholds"]]
    # A tap can read 1 before the edges meet at the pins (negative threshold),
    # because the reference and the divider reach the chain and the flops
    # through different buffers.
    if (len(thresholds) != TAPS or not all(math.isfinite(t) and abs(t) < T_REF / 4 for t in thresholds)
            or np.any(np.diff(thresholds) <= 0)):
        raise ModelError("need 16 rising tap thresholds within a quarter period of the reference edge")
    delta = float(params["latency"]) / T_REF

    (folder / "dco_table.spice").write_text("\n".join(table_lines(table or params["table"])) + "\n")
    (folder / "cosim_start.hex").write_text("".join(f"{w:x}\n" for w in start_words(warm, divide, band, fine)))
    link = folder / "loop_harness.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(WARM_HARNESS if warm else HARNESS)

    shift_points = shift or [(0.0, 0.0)]
    lines = [
        f"* model run: N = {divide}, {'warm' if warm else 'cold'} start, {temp_start:g} to {temp_end:g} C",
        f".param t_ref={T_REF:.6g} t_start={T_START:.6g} delta={delta:.8g}",
        f".param divide={divide} theta_start={theta_start:.8g}",
        f".param temp_start={temp_start:g} temp_end={temp_end:g} ramp_time={RAMP_TIME:.6g}",
        ".param " + " ".join(f"th_{k}={t * 1e9:.6f}" for k, t in enumerate(thresholds)),
        f"Vshift shift 0 PWL({pwl_text(shift_points)})",
        f'.include "{DECK}"',
        '.include "dco_table.spice"',
        ".option method=trap reltol=1e-6 abstol=1e-12 vntol=1e-9 noinit",
        ".control",
        "set num_threads=1",
        f"pre_osdi {OSDI}",
    ]
    if stop_progress is not None:
        lines.append(f"stop when v(progress) > {stop_progress:.6g}")
    lines += [
        f"save {' '.join(TRACES)} progress",
        f"tran {T_REF / 2:.6g} {stop:.6g} 0 {max_step:.6g}",
        "rusage everything",
        f"eprvcd {' '.join(WIRES)} > traces.vcd",
        "set wr_singlescale",
        f"wrdata traces.txt {' '.join(TRACES)}",
        ".endc",
        ".end",
    ]
    (folder / "run.cir").write_text("\n".join(lines) + "\n")


def run_model(folder):
    """Run folder/run.cir; returns (time, {trace: values}) at the run's own time points, and the logic's wires."""
    folder = Path(folder)
    for name in ("traces.txt", "traces.vcd"):
        if (folder / name).exists():
            (folder / name).unlink()
    result = subprocess.run(["ngspice", "-b", "run.cir"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines() if dco.ERROR_LINE.search(line)]
    if result.returncode != 0 or bad or not (folder / "traces.txt").is_file():
        reason = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise ModelError(f"{folder.name}: {reason}")
    time, values = measure.read_wrdata(folder / "traces.txt", TRACES, single_scale=True)
    if time.size < 4:
        raise ModelError(f"{folder.name}: too few trace points")
    try:
        wires = loop.read_vcd(folder / "traces.vcd")
    except loop.LoopError as failure:
        raise ModelError(str(failure)) from None
    return time, values, wires


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

def per_cycle(time, values, wires, first, count):
    """Cycle arrays from reference edge first on, count edges.

    The TDC code of edge i is read 15 ns after it, once the logic has retimed
    it, and fines[i] is the code that the ring runs at from half a cycle after
    edge i.
    """
    edges = T_START + T_REF * np.arange(first, first + count)
    if edges[-1] + 0.75 * T_REF > time[-1]:
        raise ModelError("run ends before the last cycle asked for")
    late = edges + 0.75 * T_REF
    cycles = {
        "edges": edges,
        "theta": np.interp(edges, time, values["theta"]),
        "temp": np.interp(edges, time, values["temp"]),
        "codes": loop.bus_at(wires, loop.bits("code", 5), late),
        "fines": loop.fine_code_at(wires, late, tag=""),
        "band": loop.bus_at(wires, loop.bits("coarse", dco.COARSE_BITS), late),
    }
    for name in ("locked", "loss", "cal_fail", "busy"):
        cycles[name] = loop.level_at(wires[name], late) == 1
    return cycles


def divider_edges(time, theta, edges, delta):
    """Divider edge nearest each reference edge on the unshifted grid.

    The divider edge can lead the reference node, because the TDC's start
    path delays the reference, so the lag is taken within half a period
    either side rather than after the edge alone.
    """
    lag = (np.mod(delta - np.interp(edges, time, theta) + 0.5, 1.0) - 0.5) * T_REF
    # one refinement with theta at the edge itself
    lag = (np.mod(delta - np.interp(edges + lag, time, theta) + 0.5, 1.0) - 0.5) * T_REF
    return edges + lag


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

def warm_cycle(wires):
    """First reference edge after the warm start, found from busy."""
    start = loop.first_rise(wires["busy"])
    if start is None:
        raise ModelError("the logic never started")
    return int(math.ceil((start - T_START) / T_REF))


def phase_step(params, folder, divide, band, fine, offset_hz, step_s, cycles_before, cycles_after,
               start_phase=0.5):
    """Warm start at (band, fine), reference moved later by step_s after cycles_before loop cycles.

    params holds latency (s), thresholds (16 tap thresholds, s) and alpha, and
    may hold bend (MHz a code squared). The ring runs at N*f_ref + offset_hz
    at the fine preset, and the divider edge starts start_phase widths of
    the lock code's bin above its lower edge, inside that bin or one of its
    two neighbours. Returns ref_edges and div_edges (s), codes and fines, one
    a cycle from the first loop cycle on, and step_index.
    """
    if not (12 <= divide <= 16) or cycles_before < 1 or cycles_after < 1:
        raise ModelError("divide 12 to 16 and at least one cycle each side of the step")
    table = {int(band): warm_table(params, divide, fine, offset_hz)}

    thresholds = np.asarray(params["thresholds"], dtype=float)
    lower = thresholds[LOCK_CODE - 1]
    lock_delay = lower + start_phase * (thresholds[LOCK_CODE] - lower)
    if not (math.isfinite(lock_delay) and thresholds[LOCK_CODE - 2] <= lock_delay <= thresholds[LOCK_CODE + 1]):
        raise ModelError(f"start phase {start_phase} outside the lock code's bin and its neighbours")
    delta = float(params["latency"]) / T_REF

    # The warm start closes the loop at a fixed edge, so the step edge is
    # known before the run.
    first = WARM_EDGE
    step_edge = first + cycles_before
    at = T_START + (step_edge - 0.5) * T_REF
    shift = [(0.0, 0.0), (at, 0.0), (at + 100e-12, step_s / T_REF)]
    stop = T_START + (step_edge + cycles_after + 1) * T_REF
    write_run(folder, params, divide, True, band, fine, 27.0, 27.0, stop,
              theta_start=theta_for_delay(lock_delay, delta), shift=shift, table=table, max_step=FINE_STEP)
    time, values, wires = run_model(folder)
    if warm_cycle(wires) != first:
        raise ModelError(f"warm start at edge {warm_cycle(wires)}, {first} expected")

    count = cycles_before + cycles_after
    cycles = per_cycle(time, values, wires, first, count)
    ref_edges = cycles["edges"] + np.where(np.arange(first, first + count) >= step_edge, step_s, 0.0)
    return {
        "ref_edges": ref_edges,
        "div_edges": divider_edges(time, values["theta"], cycles["edges"], delta),
        "codes": cycles["codes"],
        "fines": cycles["fines"],
        "locked": cycles["locked"],
        "step_index": cycles_before,
    }


def warm_table(params, divide, fine, offset_hz):
    """One-band table whose ring runs at N f_ref + offset_hz at the fine preset, alpha about it."""
    centre = F_REF * divide + offset_hz
    slope = float(params["alpha"]) * F_REF * divide
    bend = float(params.get("bend", 0.0))
    c1 = slope / 1e6 - 2 * bend * (fine - FINE_MID)
    c0 = centre / 1e6 - slope / 1e6 * (fine - FINE_MID) + bend * (fine - FINE_MID) ** 2
    return [(27.0, c0, c1, bend)]


def step_train(params, folder, divide, band, fine, step_s, dither_s, settle, period, count, seed):
    """Mean response to count alternate reference steps of step_s, with the TDC taken at its gain.

    Every reference edge gets its own uniform offset over dither_s, one tap
    wide, so that the TDC's mean output follows the delay with its slope
    instead of sticking inside a code. Returns the mean divider-edge lag
    (s) over each period, 16 cycles before a step and the rest after it,
    normalised to a rising step, and the step index in it.
    """
    if count < 2 or period < 64 or settle < 40:
        raise ModelError("need two steps, 64 cycles a step and 40 cycles to lock")
    thresholds = np.asarray(params["thresholds"], dtype=float)
    lock_delay = 0.5 * (thresholds[LOCK_CODE - 1] + thresholds[LOCK_CODE])
    delta = float(params["latency"]) / T_REF
    total = settle + period * count
    generator = np.random.default_rng(seed)
    dither = generator.uniform(-0.5, 0.5, total) * dither_s
    level = np.array([step_s if (k - settle) // period % 2 == 0 and k >= settle else 0.0 for k in range(total)])
    shift = [(0.0, 0.0)]
    for k in range(total):
        at = T_START + (WARM_EDGE + k - 0.5) * T_REF
        shift += [(at, shift[-1][1]), (at + 100e-12, (level[k] + dither[k]) / T_REF)]
    stop = T_START + (WARM_EDGE + total + 1) * T_REF
    write_run(folder, params, divide, True, band, fine, 27.0, 27.0, stop,
              theta_start=theta_for_delay(lock_delay, delta), shift=shift,
              table={int(band): warm_table(params, divide, fine, 0.0)}, max_step=TRAIN_STEP)
    time, values, wires = run_model(folder)
    if warm_cycle(wires) != WARM_EDGE:
        raise ModelError(f"warm start at edge {warm_cycle(wires)}, {WARM_EDGE} expected")
    cycles = per_cycle(time, values, wires, WARM_EDGE, total)
    if not cycles["locked"][settle - 1] or cycles["loss"].any():
        raise ModelError("the loop was not locked through the step train")
    lag = divider_edges(time, values["theta"], cycles["edges"], delta) - cycles["edges"]
    segments = []
    for k in range(count):
        start = settle + k * period
        segment = lag[start - 16:start + period - 16]
        segments.append(segment if k % 2 == 0 else -segment)
    return np.mean(segments, axis=0), 16


# ----------------------------------------------------------------------------
# Bandwidth and peaking from a step response
# ----------------------------------------------------------------------------

def closed_loop(response, step_index, f_ref=F_REF, points=4000):
    """Frequencies and |H| of the closed loop from its sampled step response.

    response holds one sample a reference cycle of the output phase, the
    input step arriving at step_index. The last quarter after the step must
    have settled within 10% of the final value, which sets the gain at 0 Hz.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or not np.all(np.isfinite(response)):
        raise ModelError("step response must be a 1-D array of finite numbers")
    if not 1 <= step_index <= response.size - 64:
        raise ModelError("need one cycle before the step and 64 after it")
    after = response[step_index:] - np.mean(response[max(0, step_index - 8):step_index])
    tail = after[-max(16, after.size // 4):]
    final = float(np.mean(tail))
    if final == 0.0 or np.max(np.abs(tail - final)) > 0.1 * abs(final):
        raise ModelError("step response has not settled by its end")
    impulse = np.diff(np.concatenate(([0.0], after / final)))
    frequency = np.geomspace(f_ref * 1e-4, f_ref / 2, points)
    delays = np.arange(impulse.size)
    gain = np.abs(np.exp(-2j * np.pi * np.outer(frequency / f_ref, delays)) @ impulse)
    return frequency, gain


def bandwidth_and_peaking(response, step_index, f_ref=F_REF):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB, 0 if none)."""
    frequency, gain = closed_loop(response, step_index, f_ref)
    below = np.flatnonzero(gain <= 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ModelError("closed-loop gain does not fall through -3 dB below half the reference")
    k = below[0]
    level = 1 / math.sqrt(2)
    fraction = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
    bandwidth = math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    peaking = max(0.0, 20 * math.log10(float(np.max(gain[:k]))))
    return bandwidth, peaking


def worst_figures(results):
    """Lowest and highest bandwidth (MHz) and largest peaking over (bandwidth_hz, peaking_db) pairs."""
    if not results:
        raise ModelError("no step results")
    bandwidths = [b for b, _ in results]
    return {"bandwidth_min_mhz": min(bandwidths) / 1e6, "bandwidth_max_mhz": max(bandwidths) / 1e6,
            "peaking_db": max(p for _, p in results)}


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------

def tdc_thresholds(tau, centre):
    """Delay at which each tap starts to read 1, halfway between code centres."""
    return [float(centre(k)) + tau / 2 for k in range(TAPS)]


def grid_temperatures(low=TEMP_LOW, high=TEMP_HIGH, step=GRID_STEP):
    temps = list(np.arange(low, high, step))
    return [float(t) for t in temps] + [high]


def ring_frequency(rig, band, fine, temp, guess_mhz):
    """Frequency (MHz) from the DCO bench's run, over its last ten periods."""
    rig.set_temperature(temp)
    return rig.frequency(band, fine, guess_mhz=guess_mhz, count=RING_EDGES, latest=True)


def measure_ring(rig, temp):
    """Tuning at one temperature from the DCO bench's edge and single-bit bands, with short runs.

    The model uses no fine steps, so the control steps are not measured.
    """
    points = [(band, fine) for band in dco.EDGE_BANDS for fine in dco.FINE_POINTS]
    points += [(band, FINE_MID) for band in dco.BIT_BANDS]
    basis = {}
    guess = 1500.0
    for band, fine in points:
        basis[(band, fine)] = ring_frequency(rig, band, fine, temp, guess)
        guess = basis[(band, fine)] if band == 0 else basis[(0, FINE_MID)]
    return dco.Tuning(temp, basis)


def mid_code_bands(rig, temp, own):
    """Mid-code frequency of every band from the edge and single-bit bands, by the DCO bench's composition."""
    periods = {}
    for band in dco.EDGE_BANDS + dco.BIT_BANDS:
        periods[(band, FINE_MID)] = 1.0 / ring_frequency(rig, band, FINE_MID, temp, own.frequency(band, FINE_MID))
    holder = SimpleNamespace(periods=periods)
    return {band: 1.0 / dco.Tuning._period(holder, band, FINE_MID) for band in range(dco.COARSE_MAX + 1)}


def search_band(plan, target):
    """Band that the logic's search ends on for target, from the plan's mid-code frequencies."""
    divide = round(target / (F_REF / 1e6))
    outcomes = dco.search_outcomes(lambda band: dco.window_count(plan.frequency(band, FINE_MID), divide))
    return outcomes[0][0]


def rows_from_mid(mids, curve):
    """Table rows (temp, c0, c1, c2) about mid code from mid-code frequencies by temperature.

    The slope and the bend are taken as fractions of the mid-code frequency
    from the band's curve at the corner's own temperature, because only the
    bands that the model settles on leave mid code, and their share of the
    ring's drift is set by the mid-code runs.
    """
    a, b, c = curve.coefficients
    centre = float(np.polyval((a, b, c), FINE_MID))
    slope = float(2 * a * FINE_MID + b) / centre
    bend = float(a) / centre
    return [(temp, mhz, mhz * slope, mhz * bend) for temp, mhz in sorted(mids.items())]


def gain_extremes(plan, tau):
    """Lowest and highest alpha, and g = alpha T_ref / tau, over the five targets."""
    alphas = []
    for target in dco.TARGETS_MHZ:
        band = search_band(plan, target)
        code = plan.code_for(band, target)
        if not math.isfinite(code):
            raise ModelError(f"no fine code reaches {target:g} MHz on band {band}")
        alphas.append(plan.alpha(band, min(max(code, 0), dco.FINE_MAX)))
    return min(alphas), max(alphas)


# ----------------------------------------------------------------------------
# Cold start and temperature ramp
# ----------------------------------------------------------------------------

def start_time():
    """Reset release of the logic, from which the time to lock is counted."""
    return T_START + 2 * T_REF


def loop_run(folder, params, divide, temp_start, temp_end, table, hold, warm=None):
    """Cold start, or warm start at warm = (band, fine), at temp_start.

    The ramp to temp_end starts at the first lock, and the run stops hold
    seconds after the ramp ends (after the lock where there is no ramp).
    """
    ramping = temp_end != temp_start
    stop_progress = (1.0 if ramping else 0.0) + hold / RAMP_TIME
    stop = COLD_LIMIT + stop_progress * RAMP_TIME
    if warm is None:
        write_run(folder, params, divide, False, COARSE_RESET, FINE_MID, temp_start, temp_end, stop,
                  stop_progress=stop_progress, table=table, max_step=COLD_STEP)
    else:
        thresholds = params["thresholds"]
        lock_delay = 0.5 * (thresholds[LOCK_CODE - 1] + thresholds[LOCK_CODE])
        write_run(folder, params, divide, True, warm[0], warm[1], temp_start, temp_end, stop,
                  theta_start=theta_for_delay(lock_delay, float(params["latency"]) / T_REF),
                  stop_progress=stop_progress, table=table, max_step=RAMP_STEP)
    time, values, wires = run_model(folder)
    lock = loop.first_rise(wires["locked"])
    changes = sorted({t for bit in loop.bits("coarse", dco.COARSE_BITS) for t, _ in wires[bit]})
    bands = loop.bus_at(wires, loop.bits("coarse", dco.COARSE_BITS), np.array(changes) + 1e-12)
    result = {"lock_time": None if lock is None else lock - start_time(), "end": float(time[-1]),
              "bands_seen": sorted({int(b) for b in bands if b >= 0})}
    if lock is None:
        return result
    first = int(math.ceil((lock - T_START) / T_REF))
    count = int((time[-1] - T_START) / T_REF) - first
    cycles = per_cycle(time, values, wires, first, count)
    if warm is None:
        result["capture_time"] = capture_time(changes, lock)
    result.update({"cycles": cycles, "band": int(cycles["band"][0]), "fine": int(cycles["fines"][-1]),
                   "loss_rises": loop.rises(wires["loss"], lock).size,
                   "temp_end": float(values["temp"][-1])})
    return result


def capture_time(coarse_changes, lock):
    """Time from the search's last change of the coarse code to the lock."""
    before = [] if lock is None else [t for t in coarse_changes if t < lock]
    if not before:
        raise ModelError("no coarse code change before the lock")
    return lock - max(before)


def ramp_held(run, temp_end):
    """Lock held through the ramp: locked, no loss flag, one band, ramp finished."""
    if run["lock_time"] is None:
        return False
    cycles = run["cycles"]
    return bool(run["loss_rises"] == 0 and not cycles["loss"].any() and cycles["locked"].all()
                and np.all(cycles["band"] == run["band"]) and abs(run["temp_end"] - temp_end) < 0.01)


def ramp_excursions(run):
    """Largest |TDC error| and the fine code's excursion from the first lock on."""
    cycles = run["cycles"]
    return int(np.max(np.abs(cycles["codes"] - LOCK_CODE))), int(np.ptp(cycles["fines"]))


# ----------------------------------------------------------------------------
# Noise budget
# ----------------------------------------------------------------------------

def noise_budget(folder, header, netlist, corner, vdd, loop_values):
    """jitter_budget of model/noise.py at the 800 MHz lock codes."""
    sys.path.insert(0, str(ROOT / "model"))
    import noise
    try:
        return noise.jitter_budget(folder / "noise", header, netlist, corner, vdd, loop_values)
    except RuntimeError as failure:
        raise ModelError(f"noise budget: {failure}") from None


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def measure_blocks(folder, header, netlist, corner, vdd, own_temp, rig):
    """Ring at every band and -40, 27 and 125 C, the divider's counts and latency, and the TDC's taps."""
    own = measure_ring(rig, own_temp)
    mids = {own_temp: {band: own.frequency(band, FINE_MID) for band in range(dco.COARSE_MAX + 1)}}
    for temp in sorted({TEMP_LOW, 27.0, TEMP_HIGH} - {own_temp}):
        mids[temp] = mid_code_bands(rig, temp, own)
    divider = loop.measure_divider(folder, header, netlist, corner, vdd)
    # The model bench spaces its thresholds by tau, so it fits no tap times.
    tdc = loop.measure_tdc(folder, header, netlist, corner, vdd, divider["ramp"])
    tau, centre = tdc.tau, tdc.centre
    return {"own": own, "mids": mids, "latency": divider["latency"], "divider": divider["figures"], "tau": tau,
            "thresholds": tdc_thresholds(tau, centre)}


def run_model_bench(folder, header, netlist, corner, vdd, own_temp, blocks, rig):
    figures = {}
    own, mids, tau = blocks["own"], blocks["mids"], blocks["tau"]
    table = {band: rows_from_mid({temp: mids[temp][band] for temp in mids}, own.curves[band])
             for band in range(dco.COARSE_MAX + 1)}
    band_800 = search_band(own, 800.0)
    code_800 = own.code_for(band_800, 800.0)
    params = {"latency": blocks["latency"], "thresholds": blocks["thresholds"], "tau": tau,
              "alpha": own.alpha(band_800, code_800), "table": table}
    alpha_low, alpha_high = gain_extremes(own, tau)
    figures.update({"tau_ps": tau * 1e12, "divider_latency_ps": blocks["latency"] * 1e12, **blocks["divider"],
                    "alpha_min": alpha_low, "alpha_max": alpha_high,
                    "g_min": alpha_low * T_REF / tau, "g_max": alpha_high * T_REF / tau})

    # cold starts, which also find the bands that the ramps settle on
    colds = {}
    for divide in RAMP_DIVIDES:
        for temp in sorted({TEMP_LOW, TEMP_HIGH, own_temp}):
            colds[(divide, temp)] = loop_run(folder / f"cold_n{divide}_{temp:g}c", params, divide, temp, temp,
                                             table, COLD_HOLD)
    for divide in RAMP_DIVIDES:
        lock = colds[(divide, own_temp)]["lock_time"]
        if lock is not None:
            figures[f"cold_lock_us_n{divide}"] = lock * 1e6
        else:
            print(f"model.py: no lock within {COLD_LIMIT * 1e6:g} us at N = {divide}", file=sys.stderr)
    captures = [run["capture_time"] for run in colds.values() if run["lock_time"] is not None]
    if captures:
        figures["capture_max_us"] = max(captures) * 1e6

    # mid code at the 20 C grid on every band that a ramp settles on
    grids = {}
    ramp_bands = sorted({run["band"] for (divide, temp), run in colds.items()
                         if temp in (TEMP_LOW, TEMP_HIGH) and run["lock_time"] is not None})
    for band in ramp_bands:
        temps = sorted(set(grid_temperatures()) | set(mids))
        measured = {temp: ring_frequency(rig, band, FINE_MID, temp, mids[own_temp][band]) for temp in temps}
        grids[band] = rows_from_mid(measured, own.curves[band])
    figures["grid_bands"] = len(grids)

    # Each ramp starts warm on the band and code of the model's own cold
    # start at that end, with the band's grid rows alone in the table.
    held, errors, excursions = True, [], []
    for divide in RAMP_DIVIDES:
        for start, end in ((TEMP_LOW, TEMP_HIGH), (TEMP_HIGH, TEMP_LOW)):
            cold = colds[(divide, start)]
            if cold["lock_time"] is None:
                held = False
                continue
            name = f"ramp_n{divide}_{'up' if start < end else 'down'}"
            run = loop_run(folder / name, params, divide, start, end, {cold["band"]: grids[cold["band"]]},
                           RAMP_HOLD, warm=(cold["band"], cold["fine"]))
            ok = ramp_held(run, end)
            held = held and ok
            figures[f"{name}_held"] = int(ok)
            if run["lock_time"] is not None:
                error, excursion = ramp_excursions(run)
                errors.append(error)
                excursions.append(excursion)
    figures["ramp_lock_held"] = int(held)
    if errors:
        figures["ramp_error_max"] = max(errors)
        figures["ramp_fine_excursion"] = max(excursions)

    # step trains in the tracking gear at the gain extremes
    results = []
    for divide in DIVIDES:
        target = divide * F_REF / 1e6
        band = search_band(own, target)
        fine = int(round(min(max(own.code_for(band, target), 0), dco.FINE_MAX)))
        for alpha in (alpha_low, alpha_high):
            response, index = step_train({**params, "alpha": alpha}, folder / f"steps_n{divide}_{alpha:.3e}",
                                         divide, band, fine, STEP_TAUS * tau, tau, STEP_SETTLE, STEP_PERIOD,
                                         STEP_COUNT, STEP_SEED)
            results.append(bandwidth_and_peaking(response, index))
    figures.update(worst_figures(results))

    # noise budget at 800 MHz
    loop_values = {"alpha": params["alpha"], "fine_step_hz": params["alpha"] * 800e6, "f_out_hz": 800e6,
                   "divide": 16, "tau_s": tau, "kp": KP_TRACK, "ki": KI_TRACK,
                   "latency_cycles": LATENCY_CYCLES, "f_ref_hz": F_REF,
                   "band": band_800, "fine": int(round(min(max(code_800, 0), dco.FINE_MAX)))}
    budget = noise_budget(folder, header, netlist, corner, vdd, loop_values)
    figures.update({("noise_cpu_s" if name == "cpu_s" else name): float(value) for name, value in budget.items()})
    return figures


def main(arguments):
    if arguments:
        raise SystemExit("usage: model.py")
    env = dco.environment("model.py")
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for needed in (HARNESS, WARM_HARNESS, OSDI):
        if not needed.is_file():
            print(f"model.py: {needed} missing, run make all", file=sys.stderr)
            return 1
    try:
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        corner, vdd, own_temp = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

        # one ngspice session for every ring run, so that the kit loads once
        rig = dco.Rig(folder / "ring", header, netlist, vdd, corner, name="model_ring")
        try:
            blocks = measure_blocks(folder, header, netlist, corner, vdd, own_temp, rig)
            figures = run_model_bench(folder, header, netlist, corner, vdd, own_temp, blocks, rig)
        finally:
            rig.close()
    except (ModelError, loop.LoopError, dco.SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"model.py: {failure}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
