#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  transistor loop warm start at one corner
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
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
RST_RELEASE    = 40e-9
PRE_HOLD       = 30e-9
PRE_STOP       = 600e-9
SETTLE_CYCLES  = 6
STEP_ERROR     = 7
LOCK_CODE      = 8
CYCLES_AFTER   = 20
CYCLES_MAX     = 140
STEPS_A_CYCLE  = 50
LOAD_FF        = 200

TDC_PERIOD     = 3e-9
TDC_FIRST      = -100e-12
TDC_STEP       = 25e-12
TDC_SAMPLES    = 36

ROOT      = Path(__file__).resolve().parents[1]
HARNESS   = ROOT / "build" / "cosim" / "loop_harness.so"
CLKGEN    = ROOT / "netlist" / "clkgen.spice"
STDCELLS  = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RING_NODE = "xclkgen." + dco.RING_NODE


class LoopError(RuntimeError):
    pass


def bits(prefix, width):
    return [f"{prefix}_{k}" for k in reversed(range(width))]


def stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)


def run_ngspice(deck, log):
    """Batch run in the deck's folder; a failed run raises."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=Path(deck).parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines() if dco.ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise LoopError(f"{Path(deck).name}: {reason}")
    return result.stdout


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


def first_rise(changes, after=0.0):
    for time, level in changes:
        if level == 1 and time > after:
            return time
    return None


# ----------------------------------------------------------------------------
# TDC transfer
# ----------------------------------------------------------------------------

def fit_tdc(delays, codes):
    """Tap delay tau and the delay of each code's centre from a staircase of samples.

    Returns (tau, centre) where centre(c) is the input delay that reads code c
    in the middle of its bin.
    """
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if delays.shape != codes.shape or delays.ndim != 1:
        raise LoopError("delays and codes must be equal 1-D arrays")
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


# ----------------------------------------------------------------------------
# Warm-start phase
# ----------------------------------------------------------------------------

def phase_of(edges, time):
    """Ring phase in cycles at time, interpolated between rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not edges[0] <= time <= edges[-1]:
        raise LoopError("time outside the recorded ring edges")
    j = int(np.searchsorted(edges, time, side="right")) - 1
    j = min(j, edges.size - 2)
    return j + (time - edges[j]) / (edges[j + 1] - edges[j])


def time_of(edges, phase):
    """Inverse of phase_of."""
    edges = np.asarray(edges, dtype=float)
    j = int(math.floor(phase))
    if not 0 <= j < edges.size - 1:
        raise LoopError("phase outside the recorded ring edges")
    return edges[j] + (phase - j) * (edges[j + 1] - edges[j])


def plan_start(edges, free_mhz, ref_edge, target_delay, latency, count, hold_delay):
    """Reference shift and divider release that put the first div edge target_delay after ref_edge.

    The ring runs from time 0 at free_mhz until the first code change. Every
    bench source moves by the shift, so the ring lags its old phase by
    shift * free_mhz cycles at any later time. The divider gives its first
    edge latency after the count-th ring edge that follows the release.
    """
    free_hz = free_mhz * 1e6
    wanted = phase_of(edges, ref_edge + target_delay - latency)
    edge = math.ceil(wanted)
    shift = (edge - wanted) / free_hz

    # release half-way between the two ring edges before the counted one
    def shifted(index):
        return shift + time_of(edges, index - shift * free_hz)

    release = 0.5 * (shifted(edge - count) + shifted(edge - count + 1)) - hold_delay
    return shift, release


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

def clkgen_lines():
    tied = ["tie_high", "tie_low", "tie_low", "tie_low", "tie_low"]
    return [
        "Xclkgen vdd vddd vss ref_in clk_logic div_logic",
        "+ " + " ".join(bits("q_logic", 16)),
        "+ " + " ".join(bits("coarse", 5)),
        "+ " + " ".join(bits("fine", 11)),
        "+ " + " ".join(tied),
        "+ div_rst div_hold",
        "+ tie_high tie_low tie_low tie_low tie_low tie_low",
        "+ clk_out  clkgen",
        "",
        "* N = 16 and DCA mid code",
        "Xtie  vss vss vddd vddd  tie_high tie_low  sky130_fd_sc_hd__conb_1",
        f"Cload clk_out 0 {LOAD_FF}f",
    ]


def logic_lines():
    outputs = (bits("code_d", 5) + ["busy_d", "cal_fail_d", "loss_d", "locked_d", "div_rst_d"]
               + bits("coarse_d", 5) + bits("fine_d", 11))
    inputs = ["decision_level", "rst_level"] + bits("q_logic", 16) + ["div_logic", "clk_logic"]
    driven = bits("coarse_d", 5) + bits("fine_d", 11) + ["div_rst_d"]
    return [
        f"Ain [{' '.join(inputs)}]",
        f"+ [{' '.join(bits('din', 20))}] to_digital",
        "Vdecision decision_level 0 0",
        "",
        "* the vector's most significant bit is the first pin",
        f"Alogic [{' '.join(bits('din', 20))}]",
        f"+ [{' '.join(outputs)}] logic",
        f"Aout [{' '.join(driven)}]",
        f"+ [{' '.join(bits('coarse', 5) + bits('fine', 11) + ['div_rst'])}] to_analog",
        "",
        f'.model logic      d_cosim    (simulation="{HARNESS}" delay=100e-12)',
        ".model to_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model to_analog  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12)",
    ]


def trace_names():
    return (bits("code_d", 5) + ["locked_d", "loss_d", "cal_fail_d", "busy_d"]
            + bits("coarse_d", 5) + bits("fine_d", 11))


def stop_lines(stop):
    """Stop CYCLES_AFTER reference cycles after lock is declared, or at stop."""
    after = (CYCLES_AFTER + 1) * REF_PERIOD * 1e6
    return [
        "stop when v(locked_trace) > 0.5",
        f"tran {{step}} {stop:.6e} 0 {{step}}",
        "let lock_us = v(clock_us)[length(v(clock_us)) - 1]",
        f"if lock_us < {stop * 1e6 - after:.6f}",
        f"  let end_us = lock_us + {after:.6f}",
        "  delete all",
        "  stop when v(clock_us) > $&end_us",
        "  resume",
        "end",
    ]


def write_loop_deck(path, header, netlist, corner, shift, hold_release, stop, vcd, wave, pre):
    delay = REF_DELAY + shift
    rst_at = RST_RELEASE + shift
    step = 1e-6 / TARGET_MHZ / STEPS_A_CYCLE
    probes = ("v(xclkgen.dco_out) v(xclkgen.ref) v(xclkgen.div) v(xclkgen.rst)" if pre
              else "v(clk_out) v(xclkgen.ref) v(xclkgen.div) i(vdd) i(vddd)")
    lines = [
        f"* loop warm start at {corner}",
        f'.include "{header}"',
        f'.include "{stdcells()}"',
        f'.include "{netlist}"',
        f'.include "{CLKGEN}"',
        "",
        "* supplies, the boundary gates apart",
        "Vdd   vdd   0  {vdd}",
        "Vddd  vddd  0  {vdd}",
        "Vss   vss   0  0",
        "",
        "* reference through 50 ohm",
        f"Vref  ref_source 0 PULSE(0 {{vdd}} {delay:.6e} {REF_EDGE:g} {REF_EDGE:g} "
        f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e})",
        "Rref  ref_source ref_in 50",
        "",
        "* logic reset and divider hold",
        f"Vrst  rst_level 0 PWL(0 0 {rst_at:.6e} 0 {rst_at + REF_EDGE:.6e} {{vdd}})",
        f"Vhold hold_source 0 PWL(0 {{vdd}} {hold_release:.6e} {{vdd}} {hold_release + REF_EDGE:.6e} 0)",
        "Rhold hold_source div_hold 50",
        "",
    ]
    if pre:
        run = [f"tran {step:.4g} {stop:.6e} 0 {step:.4g}"]
    else:
        run = [line.replace("{step}", f"{step:.4g}") for line in stop_lines(stop)]
    lines += clkgen_lines() + [""] + logic_lines() + [
        "",
        "* time and lock flag for the stop conditions",
        "Bclock clock_us 0 V=time*1e6",
        "Alocked [locked_d] [locked_trace] to_trace",
        ".model to_trace dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10)",
        "",
        f".ic v({RING_NODE})=0",
        f".save {probes} v(clock_us) v(locked_trace)",
        ".option method=trap",
        ".control",
        "set num_threads=1",
    ] + run + [
        "rusage time",
        f"eprvcd {' '.join(trace_names())} > {vcd}",
        "set wr_singlescale",
        f"wrdata {wave} {probes}",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def write_tdc_deck(path, header, netlist, corner, wave):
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
        f"Vdiv div_source 0 PULSE(0 {{vdd}} {start + TDC_FIRST:.6e} 60p 60p "
        f"{TDC_PERIOD / 2 - 60e-12:.6e} {TDC_PERIOD + TDC_STEP:.6e})",
        "Rdiv div_source div_in 50",
        "Xdiv div_in 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
        f"Xtdc vdd 0 ref div {' '.join(q)} tdc",
    ]
    lines += [f"Xload_{k} q_{k} 0 0 vdd vdd load_{k} sky130_fd_sc_hd__buf_1" for k in range(16)]
    lines += [
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.6e} 0 10p",
        "set wr_singlescale",
        f"wrdata {wave} v(ref) v(div) {' '.join(f'v({name})' for name in q)}",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def measure_tdc(folder, header, netlist, corner, vdd):
    deck = folder / "tdc_steps.spice"
    wave = folder / "tdc_steps.txt"
    write_tdc_deck(deck, header, netlist, corner, wave)
    run_ngspice(deck, folder / "tdc_steps.log")
    names = ["ref", "div"] + bits("q", 16)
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
    return fit_tdc(delays, codes)


def pre_run(folder, header, netlist, corner, vdd):
    deck = folder / "loop_pre.spice"
    wave = folder / "loop_pre.txt"
    vcd = folder / "loop_pre.vcd"
    write_loop_deck(deck, header, netlist, corner, 0.0, PRE_HOLD, PRE_STOP, vcd.name, wave.name, pre=True)
    run_ngspice(deck, folder / "loop_pre.log")
    time, values = measure.read_wrdata(wave, ["ring", "ref", "div", "rst"], single_scale=True)
    trace = read_vcd(vcd)
    ring = measure.crossings(time, values["ring"], vdd / 2, "rise")
    refs = measure.crossings(time, values["ref"], vdd / 2, "rise")
    divs = measure.crossings(time, values["div"], vdd / 2, "rise")
    rst_fall = measure.crossings(time, values["rst"], vdd / 2, "fall")
    if rst_fall.size == 0 or divs.size == 0:
        raise LoopError("divider never released in the pre-run")

    # ring before the logic leaves reset
    free = ring[(ring > 10e-9) & (ring < RST_RELEASE)]
    if free.size < 8:
        raise LoopError("ring not running before the logic leaves reset")
    free_mhz = (free.size - 1) / (free[-1] - free[0]) * 1e-6

    # divider count and latency
    first = np.searchsorted(ring, rst_fall[0])
    last = np.searchsorted(ring, divs[0]) - 1
    count = int(last - first + 1)
    latency = divs[0] - ring[last]

    # warm start enters acquisition one cycle after busy rises
    busy = first_rise(trace["busy_d"], RST_RELEASE)
    if busy is None:
        raise LoopError("the logic never left idle in the pre-run")
    later = refs[refs > busy + REF_PERIOD]
    if later.size == 0 or later[0] + 2e-9 > ring[-1]:
        raise LoopError("pre-run too short for the first loop cycle")

    # The ring settles for some 300 ns after the band changes, so its rate at
    # the preset is read over the last whole reference cycles of the run and
    # referred back to the preset through the loop's own fine code.
    fine_bits = bits("fine_d", 11)
    changes = sorted({t for name in fine_bits for t, _ in trace[name] if t > RST_RELEASE})
    if not changes:
        raise LoopError("fine code never took its preset in the pre-run")
    preset_at = changes[0]
    preset = bus_at(trace, fine_bits, [preset_at + 1e-12])[0]
    window = refs[-(SETTLE_CYCLES + 1):]
    if window[0] < preset_at + 300e-9:
        raise LoopError("pre-run too short for the ring to settle")
    steady = ring[(ring >= window[0]) & (ring < window[-1])]
    fines = bus_at(trace, fine_bits, np.linspace(window[0], window[-1], 64))
    settled_mhz = (steady.size - 1) / (steady[-1] - steady[0]) * 1e-6

    return {"ring": ring, "free_mhz": free_mhz, "count": count, "latency": latency,
            "hold_delay": rst_fall[0] - PRE_HOLD, "ref_edge": later[0],
            "preset_at": preset_at, "preset": int(preset), "settled_mhz": settled_mhz,
            "settled_fine": float(np.mean(fines))}


def retune(edges, since, old_mhz, new_mhz):
    """Ring edges after a step of frequency at time since, from those before it."""
    edges = np.asarray(edges, dtype=float)
    later = edges > since
    moved = edges.copy()
    moved[later] = since + (edges[later] - since) * old_mhz / new_mhz
    return moved


def final_run(folder, header, netlist, corner, shift, release):
    deck = folder / "loop.spice"
    wave = folder / "loop_wave.txt"
    vcd = folder / "loop.vcd"
    stop = REF_DELAY + shift + CYCLES_MAX * REF_PERIOD
    write_loop_deck(deck, header, netlist, corner, shift, release, stop, vcd.name, wave.name, pre=False)
    run_ngspice(deck, folder / "loop.log")
    time, values = measure.read_wrdata(wave, ["out", "ref", "div", "idd", "iddd"], single_scale=True)
    return time, values, read_vcd(vcd)


def evaluate(time, values, trace, vdd, start_edge):
    """Figures of the warm-start run from its waveforms and logic trace."""
    refs = measure.crossings(time, values["ref"], vdd / 2, "rise")
    refs = refs[refs >= start_edge - 1e-9]
    if refs.size < CYCLES_AFTER + 2:
        raise LoopError("too few reference cycles after the start")

    # one sample a cycle, at the reference edge
    codes = bus_at(trace, bits("code_d", 5), refs)
    fines = bus_at(trace, bits("fine_d", 11), refs)
    if np.any(codes < 0) or np.any(fines < 0):
        raise LoopError("logic outputs unknown after the start")

    lock_time = first_rise(trace["locked_d"], start_edge)
    loss = [t for t, level in trace["loss_d"] if level == 1 and t > start_edge]
    end = refs[-1]
    result = {"refs": refs, "codes": codes, "fines": fines, "lock_time": lock_time}
    cycles_after = 0 if lock_time is None else int(np.count_nonzero(refs > lock_time))
    result["locked"] = int(lock_time is not None and not loss and cycles_after >= CYCLES_AFTER
                           and level_at(trace["locked_d"], end)[0] == 1)
    if lock_time is None:
        return result
    result["lock_cycles"] = int(np.count_nonzero(refs <= lock_time))
    if cycles_after < CYCLES_AFTER:
        return result

    # spur and power over whole cycles in lock
    window = refs[refs > lock_time]
    start, stop = window[0], window[-1]
    edges = measure.crossings(time, values["out"], vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    result["spur_dbc"] = measure.spur_dbc(edges, 1 / REF_PERIOD)
    result["freq_mhz"] = (edges.size - 1) / (edges[-1] - edges[0]) * 1e-6
    result["power_mw"] = average_power_mw(time, values["idd"], vdd, start, stop)
    result["boundary_mw"] = average_power_mw(time, values["iddd"], vdd, start, stop)
    return result


def write_start(folder, band, fine):
    (folder / "cosim_start.hex").write_text(f"1\n{DIVIDE:x}\n{band:x}\n{fine:x}\n")


def write_traces(folder, result):
    with open(folder / "loop_trace.csv", "w") as handle:
        handle.write("time_ns,tdc_code,fine_code\n")
        for t, code, fine in zip(result["refs"], result["codes"], result["fines"]):
            handle.write(f"{t * 1e9:.3f},{code},{fine}\n")


def read_traces(path):
    rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != 3:
        raise LoopError(f"{path}: not a loop trace")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def plot(folder, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ns, codes, fines = read_traces(Path(folder) / "loop_trace.csv")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    upper.step(time_ns, codes, where="post", color="tab:blue")
    upper.axhline(LOCK_CODE, color="grey", linewidth=0.8, linestyle=":")
    upper.set_ylabel("TDC code")
    upper.set_ylim(-0.5, 16.5)
    lower.step(time_ns, fines, where="post", color="tab:red")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time (ns)")
    figure.suptitle(f"Transistor loop warm start, N = {DIVIDE}, {corner}\n"
                    "loop bench, schematic with estimated wire loads", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3], sys.argv[4])
        return 0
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

    try:
        # codes for 800 MHz and the TDC's tap delay
        codes = dco.find_codes(TARGET_MHZ, str(header), str(netlist), folder / "dco_codes", vdd,
                               float(env["SIGNOFF_TEMP"]), corner)
        tau, centre = measure_tdc(folder, header, netlist, corner, vdd)
        write_start(folder, codes["coarse"], codes["fine"])

        # The ring runs slower in the loop than on its own bench, because the
        # divider and the DCA load it, so the preset is corrected from a short run.
        pre = pre_run(folder, header, netlist, corner, vdd)
        lsb_mhz = codes["df_per_lsb_khz"] / 1e3
        preset_mhz = pre["settled_mhz"] - (pre["settled_fine"] - pre["preset"]) * lsb_mhz
        fine = int(min(max(round(codes["fine"] + (TARGET_MHZ - preset_mhz) / lsb_mhz), 0), 2047))
        write_start(folder, codes["coarse"], fine)
        ring = retune(pre["ring"], pre["preset_at"], preset_mhz, preset_mhz + (fine - codes["fine"]) * lsb_mhz)

        # phase plan, then the warm start
        target = centre(LOCK_CODE + STEP_ERROR)
        shift, release = plan_start(ring, pre["free_mhz"], pre["ref_edge"], target,
                                    pre["latency"], pre["count"], pre["hold_delay"])
        time, values, trace = final_run(folder, header, netlist, corner, shift, release)
        result = evaluate(time, values, trace, vdd, pre["ref_edge"] + shift)
    except (LoopError, dco.SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"loop.py: {failure}", file=sys.stderr)
        return 1
    write_traces(folder, result)

    figures = {"locked": result["locked"], "band": codes["coarse"], "fine_preset": fine,
               "bench_fine": codes["fine"], "preset_mhz": preset_mhz,
               "tau_ps": tau * 1e12, "start_code": int(result["codes"][1]),
               "divider_count": pre["count"]}
    for name in ("lock_cycles", "spur_dbc", "power_mw", "boundary_mw", "freq_mhz"):
        if name in result:
            figures[name] = result[name]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
