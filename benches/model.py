#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  phase-domain model runs and their figures
# ----------------------------------------------------------------------------

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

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
LATENCY_CYCLES = 1.5

# tracking gear of the reset GAIN word
KP_TRACK       = 1.25
KI_TRACK       = 1.0 / 128

# phase steps in the tracking gear
STEP_TAUS      = 5
STEP_BEFORE    = 80
STEP_AFTER     = 400

ROOT     = Path(__file__).resolve().parents[1]
HARNESS  = ROOT / "build" / "cosim" / "loop_harness.so"
OSDI     = ROOT / "build" / "model" / "dco.osdi"
DECK     = ROOT / "model" / "loop_model.spice"

TRACES   = ["theta", "temp"]
WIRES    = (loop.bits("code", 5) + loop.bits("fine", 11) + loop.bits("coarse", 5)
            + ["locked", "loss", "cal_fail", "busy"])


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def pwl_text(points):
    return " ".join(f"{x:.6g},{y:.6g}" for x, y in points)


def table_lines(table):
    """B-sources for c0, c1, c2 (MHz about mid code) from band and temp.

    table maps a band to rows (temp, c0, c1, c2) sorted by temperature.
    """
    if not table:
        raise ModelError("empty DCO table")
    lines = ["* DCO table, written by benches/model.py from ring runs at this corner"]
    for index, name in enumerate(("c0", "c1", "c2")):
        terms = []
        for band in sorted(table):
            rows = sorted(table[band])
            if len(rows) == 1:
                value = f"{rows[0][index + 1]:.10g}"
            else:
                value = "pwl(v(temp), " + ", ".join(f"{row[0]:g}, {row[index + 1]:.10g}" for row in rows) + ")"
            terms.append(f"(abs(v(band) - {band}) < 0.5) * {value}")
        lines.append(f"B{name} {name} 0 V = " + "\n+ + ".join(terms))
    return lines


def start_words(warm, divide, band, fine):
    return [1 if warm else 0, int(divide), int(band), int(fine), 0]


def theta_for_delay(delay, delta):
    """Excess phase that puts the divider edge delay seconds after the reference."""
    return delta - delay / T_REF


def write_run(folder, params, divide, warm, band, fine, temp_start, temp_end, stop, theta_start=0.0,
              shift=None, stop_progress=None, table=None, max_step=MAX_STEP):
    """Run file, DCO table and start words for one model run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    thresholds = [float(t) for t in params["thresholds"]]
    if len(thresholds) != TAPS or not all(math.isfinite(t) and 0 < t < T_REF / 2 for t in thresholds):
        raise ModelError("need 16 tap thresholds inside half a reference period")
    delta = float(params["latency"]) / T_REF

    (folder / "dco_table.spice").write_text("\n".join(table_lines(table or params["table"])) + "\n")
    (folder / "cosim_start.hex").write_text("".join(f"{w:x}\n" for w in start_words(warm, divide, band, fine)))
    link = folder / "loop_harness.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(HARNESS)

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
        "fines": loop.bus_at(wires, loop.bits("fine", 11), late),
        "band": loop.bus_at(wires, loop.bits("coarse", 5), late),
    }
    for name in ("locked", "loss", "cal_fail", "busy"):
        cycles[name] = loop.level_at(wires[name], late) == 1
    return cycles


def divider_edges(time, theta, edges, delta):
    """Divider edge that follows each reference edge on the unshifted grid."""
    lag = np.mod(delta - np.interp(edges, time, theta), 1.0) * T_REF
    # one refinement with theta at the edge itself
    lag = np.mod(delta - np.interp(edges + lag, time, theta), 1.0) * T_REF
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


def phase_step(params, folder, divide, band, fine, offset_hz, step_s, cycles_before, cycles_after):
    """Warm start at (band, fine), reference moved later by step_s after cycles_before loop cycles.

    params holds latency (s), thresholds (16 tap thresholds, s) and alpha, and
    may hold bend (MHz a code squared). The ring runs at N*f_ref + offset_hz
    at the fine preset. Returns ref_edges and div_edges (s), codes and fines,
    one a cycle from the first loop cycle on, and step_index.
    """
    if not (12 <= divide <= 16) or cycles_before < 1 or cycles_after < 1:
        raise ModelError("divide 12 to 16 and at least one cycle each side of the step")
    centre = F_REF * divide + offset_hz
    slope = float(params["alpha"]) * F_REF * divide
    bend = float(params.get("bend", 0.0))
    c1 = slope / 1e6 - 2 * bend * (fine - FINE_MID)
    c0 = centre / 1e6 - slope / 1e6 * (fine - FINE_MID) + bend * (fine - FINE_MID) ** 2
    table = {int(band): [(27.0, c0, c1, bend)]}

    thresholds = np.asarray(params["thresholds"], dtype=float)
    lock_delay = 0.5 * (thresholds[LOCK_CODE - 1] + thresholds[LOCK_CODE])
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


WARM_EDGE = 7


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
