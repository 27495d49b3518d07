# ----------------------------------------------------------------------------
# measure.py  waveform measurements on ngspice outputs
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

LOCK_CODE = 8
CODE_MAX  = 16


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into (time, {name: values})."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    columns = 1 + len(names) if single_scale else 2 * len(names)

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue

            # header written under wr_vecnames
            if not rows and fields[0] == "time" and not any(map(_is_number, fields)):
                if len(fields) != columns:
                    raise MeasureError(f"{path}:{number}: header has {len(fields)} columns, "
                                       f"{columns} expected for {len(names)} vectors")
                continue

            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, "
                                   f"{columns} expected for {len(names)} vectors")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: non-numeric field") from None

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 data lines")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")

    # scale columns
    time = table[:, 0]
    if single_scale:
        values = {name: table[:, 1 + i] for i, name in enumerate(names)}
    else:
        for i in range(1, len(names)):
            if not np.array_equal(table[:, 2 * i], time):
                raise MeasureError(f"{path}: scale of vector {names[i]} differs from the first")
        values = {name: table[:, 2 * i + 1] for i, name in enumerate(names)}
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    return time, values


# ----------------------------------------------------------------------------
# Edges, frequency and duty
# ----------------------------------------------------------------------------

def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasureError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge):
    """Interpolated times at which v crosses level on the given edge."""
    t, v = _check_waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency(t, v, level, skip=0):
    """Mean frequency over whole periods between rising crossings."""
    rises = crossings(t, v, level, "rise")[skip:]
    if len(rises) < 3:
        raise MeasureError(f"{max(len(rises) - 1, 0)} whole periods after {skip} skipped edges, "
                           "at least 2 needed")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(t, v, level, skip=0):
    """High time over period in percent, over whole periods."""
    rises = crossings(t, v, level, "rise")[skip:]
    falls = crossings(t, v, level, "fall")
    if len(rises) < 2:
        raise MeasureError("no whole period to measure duty over")

    # one fall inside every period
    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {start:.6e} s")
        high += inside[0] - start

    return 100.0 * high / (rises[-1] - rises[0])


def phase_lost(edges, change, before, skip, after):
    """Time that a clock's edges lost across a frequency change at change.

    Lines of edge count against time are fitted to the edges in the before
    seconds ahead of the change and in the after seconds that start skip
    seconds after it. Their difference at the change, in periods of the
    later line, is the phase that the transient cost beyond a clean step of
    frequency. Positive: the edges come later than the clean step puts them.
    """
    edges = edge_times_checked(edges)
    index = np.arange(len(edges))
    lines = []
    for start, stop in ((change - before, change), (change + skip, change + skip + after)):
        inside = (edges >= start) & (edges < stop)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"{np.count_nonzero(inside)} edges from {start:.4e} to {stop:.4e} s, "
                               "at least 4 needed")
        lines.append(np.polyfit(edges[inside], index[inside], 1))
    early, late = lines
    return (np.polyval(early, change) - np.polyval(late, change)) / late[0]


def edge_times_checked(edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise MeasureError(f"fewer than {least} edge times")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and strictly rising")
    return edges


# ----------------------------------------------------------------------------
# Reference spurs
# ----------------------------------------------------------------------------

def spur_lines(edge_times, f_ref):
    """Phase-modulation sidebands in dBc at each multiple m of f_ref."""
    edges = edge_times_checked(edge_times, least=3)
    if not f_ref > 0:
        raise MeasureError("f_ref must be positive")

    span = edges[-1] - edges[0]
    if span * f_ref < 4 * (1 - 1e-9):
        raise MeasureError(f"record spans {span * f_ref:.2f} reference periods, at least 4 needed")

    # whole reference periods
    period = span / (len(edges) - 1)
    ratio = 1.0 / (f_ref * period)
    periods = int(math.floor(len(edges) / ratio + 1e-9))
    count = int(round(periods * ratio))
    while count > len(edges):
        periods -= 1
        count = int(round(periods * ratio))
    window = edges[:count]

    # phase deviation from the fitted edge line
    k = np.arange(count)
    slope, intercept = np.polyfit(k, window, 1)
    phase = 2 * np.pi * (window - (intercept + k * slope)) / slope

    # lines up to the Nyquist rate of the edges
    f_sample = 1.0 / slope
    lines = {}
    m = 1
    while m * f_ref <= f_sample / 2 * (1 + 1e-3):
        line = np.mean(phase * np.exp(-2j * np.pi * m * f_ref * k * slope))
        nyquist = abs(m * f_ref - f_sample / 2) < 1e-3 * f_sample
        beta = abs(line) if nyquist else 2 * abs(line)
        lines[m] = 20 * np.log10(max(beta / 2, 1e-30))
        m += 1
    if not lines:
        raise MeasureError("reference frequency above the Nyquist rate of the edges")
    return lines


def spur_dbc(edge_times, f_ref):
    """Largest reference spur in dBc from the rising edge times."""
    return max(spur_lines(edge_times, f_ref).values())


# ----------------------------------------------------------------------------
# Lock trace
# ----------------------------------------------------------------------------

def _check_codes(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) == 0:
        raise MeasureError("empty code trace")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise MeasureError("codes must be whole numbers")
    if np.any(codes < 0) or np.any(codes > CODE_MAX):
        raise MeasureError(f"code outside 0..{CODE_MAX}")
    return codes.astype(int)


def lock_index(codes, window=32, band=2):
    """First index from which |code - 8| <= band for window samples, or None."""
    codes = _check_codes(codes)
    if window < 1:
        raise MeasureError("window must be at least 1")

    inside = np.abs(codes - LOCK_CODE) <= band
    run = 0
    for i, good in enumerate(inside):
        run = run + 1 if good else 0
        if run == window:
            return i - window + 1
    return None


def held(codes, start, band=2):
    """True when |code - 8| <= band from start to the end of the trace."""
    codes = _check_codes(codes)
    if not 0 <= start < len(codes):
        raise MeasureError(f"start {start} outside a trace of {len(codes)} codes")
    return bool(np.all(np.abs(codes[start:] - LOCK_CODE) <= band))


# ----------------------------------------------------------------------------
# Phase-step agreement
# ----------------------------------------------------------------------------

def edge_errors(ref_edges, div_edges, period):
    """Time from each reference edge to the divider edge within half a period of it."""
    refs = edge_times_checked(ref_edges, least=1)
    divs = edge_times_checked(div_edges, least=1)
    if not period > 0:
        raise MeasureError("period must be positive")
    errors = []
    for ref in refs:
        near = divs[np.abs(divs - ref) < period / 2]
        if near.size != 1:
            raise MeasureError(f"{near.size} divider edges within half a period of the reference edge "
                               f"at {ref:.4e} s, 1 needed")
        errors.append(near[0] - ref)
    return np.array(errors)


def step_agreement_pct(ref_edges, div_edges, model_ref, model_div, period, cycles):
    """Largest difference of the model's correction after a phase step from the transistors'.

    Both edge sets start at the first reference edge after the step. The
    correction of a cycle is its edge error less that of the first cycle,
    so the step and the phase before it drop out, and the result is in
    percent of the largest correction of the transistors.
    """
    if cycles < 3:
        raise MeasureError("at least 3 cycles after the step are needed")
    measured = edge_errors(ref_edges, div_edges, period)
    modelled = edge_errors(model_ref, model_div, period)
    if measured.size < cycles or modelled.size < cycles:
        raise MeasureError(f"{measured.size} transistor and {modelled.size} model cycles after the step, "
                           f"{cycles} needed")
    measured = measured[:cycles] - measured[0]
    modelled = modelled[:cycles] - modelled[0]
    largest = np.max(np.abs(measured))
    if not largest > 1e-15:
        raise MeasureError("the transistors show no correction after the step")
    return 100.0 * np.max(np.abs(modelled - measured)) / largest


# ----------------------------------------------------------------------------
# Start phase inside a TDC bin
# ----------------------------------------------------------------------------

def _check_reads(delays, codes, thresholds):
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (CODE_MAX,) or not np.all(np.isfinite(thresholds)) or np.any(np.diff(thresholds) <= 0):
        raise MeasureError(f"need {CODE_MAX} finite rising thresholds")
    if delays.ndim != 1 or delays.shape != codes.shape:
        raise MeasureError("delays and codes must be 1-D arrays of one length")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("non-finite delay")
    return delays, _check_codes(codes) if codes.size else codes.astype(int), thresholds


def offset_range(delays, codes, thresholds):
    """Offsets of the thresholds that put every delay inside the bin of the code read for it.

    Code c is read for thresholds[c - 1] + offset < delay <= thresholds[c] +
    offset. Returns (low, high), infinite where no read bounds that side,
    and crossed (low > high) when no offset fits every read.
    """
    delays, codes, thresholds = _check_reads(delays, codes, thresholds)
    edges = np.concatenate(([-np.inf], thresholds, [np.inf]))
    low = np.max(delays - edges[codes + 1], initial=-np.inf)
    high = np.min(delays - edges[codes], initial=np.inf)
    return float(low), float(high)


def misfit(delays, codes, thresholds, offset):
    """Largest distance (s) by which a delay lies outside the bin of its code, 0 when all fit."""
    delays, codes, thresholds = _check_reads(delays, codes, thresholds)
    edges = np.concatenate(([-np.inf], thresholds, [np.inf]))
    below = edges[codes] + offset - delays
    above = delays - edges[codes + 1] - offset
    return float(max(0.0, np.max(below, initial=0.0), np.max(above, initial=0.0)))


def bin_phase(delay, code, thresholds, offset=0.0):
    """Position of a delay inside the bin of code, in bins above its lower edge."""
    _, _, thresholds = _check_reads([delay], [code], thresholds)
    if not 1 <= code < CODE_MAX:
        raise MeasureError(f"code {code} has no bin with two edges")
    lower = thresholds[code - 1] + offset
    return float((delay - lower) / (thresholds[code] - thresholds[code - 1]))


def start_phase(delays, codes, held, thresholds, tolerance=0.0, margin=0.01, after=None):
    """Phase of the last read before a step inside the bin of its code, with the run's own bins.

    delays (s) and codes are the TDC reads before the step in time order,
    the last held of them being loop cycles. The run's bins are taken as
    the thresholds moved by one offset. The held reads bound the offset,
    and inside those bounds it fits the earlier reads best: the middle of
    the range that fits them all, or else the bound nearest their least
    misfit. Earlier reads that lie more than tolerance (s) outside their
    bins even there show that the bins moved between them and the loop
    cycles, so the offset is then the middle of the held bounds alone.
    after holds (delays, codes) of reads after the step that the loop's
    answer to it has not reached yet, which bound the offset with the held
    reads. Returns code, phase (bins above the lower edge of that code's bin,
    kept margin inside it), offset (s) and misfit (s, the largest distance
    of a read outside its bin at the offset that fits every read best).
    """
    delays, codes, thresholds = _check_reads(delays, codes, thresholds)
    if not 1 <= held <= delays.size:
        raise MeasureError(f"{held} held reads of {delays.size}")
    code = int(codes[-1])
    if not 1 <= code < CODE_MAX:
        raise MeasureError(f"the last read before the step is code {code}, outside the TDC's range")
    later_delays, later_codes, _ = _check_reads(*(after if after is not None else ([], [])), thresholds)
    bound_delays = np.concatenate((delays[-held:], later_delays))
    bound_codes = np.concatenate((codes[-held:], later_codes)).astype(int)
    held_low, held_high = offset_range(bound_delays, bound_codes, thresholds)
    if not (math.isfinite(held_low) and math.isfinite(held_high)):
        raise MeasureError("the held reads include a code outside the TDC's range")
    early_low, early_high = offset_range(delays[:-held], codes[:-held], thresholds)
    low, high = max(held_low, early_low), min(held_high, early_high)
    held_middle = 0.5 * (held_low + held_high)
    if held_low > held_high:
        # held reads that straddle a bin edge put the edge between them
        fit = held_middle
    elif low <= high:
        fit = 0.5 * (low + high)
    else:
        fit = float(np.clip(0.5 * (early_low + early_high), held_low, held_high))
    worst = misfit(np.concatenate((delays, later_delays)), np.concatenate((codes, later_codes)).astype(int),
                   thresholds, fit)
    offset = fit if worst <= tolerance else held_middle

    # A model started on a threshold reads the code below it.
    phase = bin_phase(float(delays[-1]), code, thresholds, offset)
    return {"code": code, "phase": min(max(phase, margin), 1.0 - margin), "offset": offset, "misfit": worst}
