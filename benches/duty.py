#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty.py  duty-cycle loop on transistors with co-simulated logic
# ----------------------------------------------------------------------------

import os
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

ROOT     = Path(__file__).resolve().parent.parent
HARNESS  = ROOT / "build" / "cosim_duty" / "duty_harness.so"
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CLOCK_PERIOD     = 1.25e-9
CLOCK_START      = 700e-9
CLOCK_SHARPNESS  = 5.5
SOURCE_DUTY      = 0.47
REF_PERIOD       = 20e-9
REF_EDGE         = 100e-12
REF_DELAY        = 2.0e-9
RESET_RELEASE    = 20e-9
DECISION_PERIOD  = 8 * REF_PERIOD
SEARCH_DECISIONS = 11
TRACK_DECISIONS  = 2
BEFORE_START     = CLOCK_START + 30e-9
BEFORE_LEAST     = 200e-9
LOAD_FF          = 200
MID_CODE         = 32

# Three times the default reltol saves a third of the time points. The duty
# at a fixed code then scatters by about 0.2% between 40 ns windows.
TIME_STEP        = 100e-12
RELTOL           = 3e-3
STOP             = RESET_RELEASE + (SEARCH_DECISIONS + TRACK_DECISIONS + 1.25) * DECISION_PERIOD

TRACES = ["clk_out", "dca_in", "strobe_trace", "tracking_trace", "zero_trace", "trim_code", "dca_code"]


class DutyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def window_duty(t, v, level, start, stop):
    """Duty in percent over the whole periods of v inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not start < stop:
        raise DutyError(f"empty window from {start:.4e} to {stop:.4e} s")
    if len(t) < 2 or start < t[0] or stop > t[-1]:
        raise DutyError(f"window from {start:.4e} to {stop:.4e} s outside the record")
    inside = (t >= start) & (t <= stop)
    return measure.duty(t[inside], v[inside], level)


def farthest_from_half(values):
    """The duty in percent that lies farthest from 50%."""
    values = [float(value) for value in values]
    if not values:
        raise DutyError("no duty to choose from")
    if not all(np.isfinite(values)):
        raise DutyError("non-finite duty")
    return max(values, key=lambda value: abs(value - 50.0))


def code_trace(values, top):
    """Integer codes from a trace that sums bridged bits, checked against 0..top."""
    values = np.asarray(values, dtype=float)
    codes = np.rint(values)
    settled = np.abs(values - codes) < 0.05
    if not np.all((codes[settled] >= 0) & (codes[settled] <= top)):
        raise DutyError(f"code outside 0 to {top}")
    return codes.astype(int), settled


def code_at(t, codes, settled, when):
    """The settled code at the last sample at or before a time."""
    index = np.searchsorted(t, when, side="right") - 1
    while index >= 0 and not settled[index]:
        index -= 1
    if index < 0:
        raise DutyError(f"no settled code before {when:.4e} s")
    return int(codes[index])


def first_change(t, codes, settled, start, code):
    """Time of the first settled sample after start whose code is not the given one."""
    moved = np.flatnonzero((t > start) & settled & (codes != code))
    if len(moved) == 0:
        raise DutyError(f"code stays at {code} after {start:.4e} s")
    return float(t[moved[0]])


def duty_figures(t, traces, vdd):
    """before_pct, after_pct and the final codes from the bench's traces."""
    missing = [name for name in TRACES if name not in traces]
    if missing:
        raise DutyError(f"traces missing: {' '.join(missing)}")
    for name in TRACES:
        measure._check_waveform(t, traces[name])
    half = vdd / 2
    strobes = measure.crossings(t, traces["strobe_trace"], 0.5, "rise")
    tracking = measure.crossings(t, traces["tracking_trace"], 0.5, "rise")
    zero_rise = measure.crossings(t, traces["zero_trace"], 0.5, "rise")
    dca, dca_settled = code_trace(traces["dca_code"], 63)
    trim, trim_settled = code_trace(traces["trim_code"], 31)

    if len(zero_rise) != 1:
        raise DutyError(f"zero asserted {len(zero_rise)} times, once expected")
    if len(tracking) != 1:
        raise DutyError(f"tracking began {len(tracking)} times, once expected")
    searched = strobes[strobes < tracking[0]]
    if len(searched) != SEARCH_DECISIONS:
        raise DutyError(f"{len(searched)} search decisions, {SEARCH_DECISIONS} expected")

    # Mid code from the start until the DCA search's first decision
    if code_at(t, dca, dca_settled, BEFORE_START) != MID_CODE:
        raise DutyError(f"DCA code not at {MID_CODE} before the loop acts")
    before_stop = first_change(t, dca, dca_settled, BEFORE_START, MID_CODE)
    if before_stop - BEFORE_START < BEFORE_LEAST:
        raise DutyError(f"mid code held only {before_stop - BEFORE_START:.3e} s")
    before = window_duty(t, traces["clk_out"], half, BEFORE_START, before_stop)
    source = window_duty(t, traces["dca_in"], half, BEFORE_START, before_stop)

    # Codes change half a reference cycle after each strobe. Every interval
    # between two changes in tracking is judged on its own.
    changes = strobes[strobes >= searched[-1]] + REF_PERIOD / 2
    changes = changes[changes < t[-1]]
    if len(changes) < TRACK_DECISIONS + 1:
        raise DutyError(f"{len(changes) - 1} tracking decisions, {TRACK_DECISIONS} expected")
    ends = list(changes[1:]) + [t[-1]]
    after = [window_duty(t, traces["clk_out"], half, start, stop)
             for start, stop in zip(changes, ends) if stop - start > DECISION_PERIOD / 2]

    return {
        "before_pct": before,
        "input_pct": source,
        "after_pct": farthest_from_half(after),
        "trim_code": code_at(t, trim, trim_settled, t[-1]),
        "dca_code": code_at(t, dca, dca_settled, t[-1]),
        "tracking_decisions": len(changes) - 1,
        "intervals": after,
    }


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bits(name, width):
    return [f"{name}_{k}" for k in reversed(range(width))]


def clock_source():
    """Smooth 800 MHz clock that rises from its low level at CLOCK_START."""
    level = np.cos(np.pi * SOURCE_DUTY)
    phase = f"{2 * np.pi / CLOCK_PERIOD:.9e}*max(time-{CLOCK_START:g},0)-{np.pi / 2:.9f}"
    return f"V={{vdd}}/2*(1+tanh({CLOCK_SHARPNESS:g}*(sin({phase})-{level:.6f})))"


def write_deck(path, header, netlist, corner):
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    controls = ["zero", "compare_clk"] + bits("trim", 5) + bits("code", 6)
    digital = ["zero_d", "strobe_d"] + bits("trim_d", 5) + bits("dca_d", 6)
    lines = [
        f"* duty loop bench at {corner}",
        f'.include "{header}"',
        f'.include "{stdcells}"',
        f'.include "{netlist}"',
        "",
        "* supplies, boundary gates apart",
        "Vdd    vdd   0  {vdd}",
        "Vddd   vddd  0  {vdd}",
        "",
        "* 800 MHz clock, 3% short of half, 80 ps edges through 50 ohm, and",
        "* the DCO's output pair",
        "* The clock starts 300 ns before the DCA search. With zero asserted the",
        "* trim search sees only the VDD/2 reference, and the ideal supplies carry",
        "* nothing from the clock, so the earlier cycles would only cost time.",
        f"Bosc   osc_source 0 {clock_source()}",
        "Rosc   osc_source osc_r 50",
        "Xosc1  osc_r  0 0 vdd vdd  osc_b   sky130_fd_sc_hd__inv_1",
        "Xosc2  osc_b  0 0 vdd vdd  dca_in  sky130_fd_sc_hd__inv_4",
        "",
        "* 50 MHz reference and the inverted logic clock",
        f"Vref   ref_source 0 PULSE(0 {{vdd}} {REF_DELAY:g} {REF_EDGE:g} {REF_EDGE:g} "
        f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:g})",
        "Rref   ref_source ref_in 50",
        "Xref   ref_in 0 0 vddd vddd  ref        sky130_fd_sc_hd__buf_2",
        "Xclk   ref    0 0 vddd vddd  clk_logic  sky130_fd_sc_hd__inv_1",
        f"Vrst   rst_level 0 PWL(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + REF_EDGE:g} {{vdd}})",
        "",
        "* analog blocks",
        "Xpd_tie  0 0 vdd vdd  pd_high pd  sky130_fd_sc_hd__conb_1",
        "Xbias    vdd 0 pd nbias  bias",
        f"Xdca     vdd 0 nbias dca_in {' '.join(bits('code', 6))} dca_out  dca",
        "Xoutbuf  vdd 0 dca_out clk_out  outbuf",
        f"Cload    clk_out 0 {LOAD_FF}f",
        "Xavg     vdd 0 clk_out avg half  averager",
        f"Xcmp     vdd 0 compare_clk zero {' '.join(bits('trim', 5))} avg half compare  comparator",
        "",
        "* boundary gates",
    ]
    for source, target in zip([name + "_logic" for name in controls], controls):
        lines.append(f"Xb_{target:<12} {source:<18} 0 0 vddd vddd  {target:<12} sky130_fd_sc_hd__buf_1")
    lines += [
        "Xb_compare      compare            0 0 vddd vddd  compare_logic  sky130_fd_sc_hd__buf_1",
        "",
        "* logic, the vector's most significant bit first",
        "Ain    [compare_logic rst_level clk_logic] [din_2 din_1 din_0] to_digital",
        f"Alogic [din_2 din_1 din_0] [tracking_d {' '.join(digital)}] logic",
        f"Aout   [{' '.join(digital)}]",
        f"+      [{' '.join(name + '_logic' for name in controls)}] to_analog",
        f'.model logic      d_cosim    (simulation="{HARNESS}" delay=100e-12)',
        ".model to_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model to_analog  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12)",
        "",
        "* traces",
        f"Atrace [strobe_d tracking_d zero_d {' '.join(digital[2:])}]",
        f"+      [strobe_trace tracking_trace zero_trace {' '.join(bits('trim_t', 5) + bits('dca_t', 6))}] to_trace",
        ".model to_trace dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10)",
        "Btrim  trim_code 0 V=16*v(trim_t_4)+8*v(trim_t_3)+4*v(trim_t_2)+2*v(trim_t_1)+v(trim_t_0)",
        "Bdca   dca_code  0 V=32*v(dca_t_5)+16*v(dca_t_4)+8*v(dca_t_3)+4*v(dca_t_2)+2*v(dca_t_1)+v(dca_t_0)",
        "",
        f".save {' '.join(f'v({name})' for name in TRACES)}",
        f".option method=trap reltol={RELTOL:g}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:g} {STOP:.6e}",
        "set wr_singlescale",
        f"wrdata duty_traces.txt {' '.join(TRACES)}",
        "rusage everything",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"duty.py: {', '.join(missing)} not set")
    found = {name: os.environ[name] for name in names}
    found["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return found


def run_bench(folder, header, netlist, corner, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "duty_bench.sp"
    log = folder / "duty_ngspice.log"
    traces = folder / "duty_traces.txt"
    traces.unlink(missing_ok=True)
    write_deck(deck, header, netlist, corner)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise DutyError(f"ngspice failed ({done.returncode}): {bad[0] if bad else 'see ' + str(log)}")

    t, values = measure.read_wrdata(traces, TRACES, single_scale=True)
    return duty_figures(t, values, float(vdd)), cpu


def main():
    env = environment()
    try:
        result, cpu = run_bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"])
    except (DutyError, measure.MeasureError, FileNotFoundError) as failure:
        print(f"duty.py: {failure}", file=sys.stderr)
        return 1
    sample = env["SIGNOFF_SEED"] or "none"
    intervals = " ".join(f"{value:.3f}" for value in result["intervals"])
    print(f"duty.py: {env['SIGNOFF_CORNER']} sample {sample}: {cpu:.1f} CPU-s, "
          f"tracking intervals {intervals} %", file=sys.stderr)
    for name in ("after_pct", "before_pct", "input_pct"):
        print(f"{name} = {result[name]:.4f}")
    for name in ("trim_code", "dca_code", "tracking_decisions"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
