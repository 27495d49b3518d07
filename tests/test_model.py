# ----------------------------------------------------------------------------
# test_model.py  phase-domain model runs and step-response figures
# ----------------------------------------------------------------------------

import math
import re
import subprocess

import numpy as np
import pytest

import dco
import loop
import model

T_REF = model.T_REF
TAU   = 33.6e-12

# a new fine code reaches the ring after the logic's 100 ps and half its ramp
UPDATE_LATE = 0.6e-9
PARAMS = {"latency": 150e-12, "alpha": 1.43e-4,
          "thresholds": [60e-12 + (k + 0.5) * TAU for k in range(16)]}


# ----------------------------------------------------------------------------
# Sampled loop in Python
# ----------------------------------------------------------------------------

def tdc_code(delay, thresholds):
    return sum(1 for t in thresholds if t < delay < t + T_REF / 2)


def pi_update(integrator, error, kp_field, ki_field):
    """One update of the logic's PI filter, integrator in 1/256 LSB."""
    integrator = min(max(integrator + ((error * 128) >> ki_field), 0), 2047 * 256)
    rounded = (integrator + error * kp_field * 64 + 128) >> 8
    return integrator, min(max(rounded, 0), 2047)


def sampled_loop(params, divide, preset, offset_hz, theta, shift, step_index, cycles):
    """Codes, fines and divider lags of the acquisition gear, from a settled start."""
    thresholds = params["thresholds"]
    delta = params["latency"] / T_REF
    slope = params["alpha"] * model.F_REF * divide

    def rate(fine):
        return (offset_hz + slope * (fine - preset)) / divide

    integrator = preset * 256
    fines = {step_index - 1: preset}
    last_error = 0
    codes, lags = [], []
    for i in range(step_index, step_index + cycles):
        lag = ((delta - theta) % 1.0) * T_REF
        lags.append(((delta - theta - rate(fines[i - 1]) * lag) % 1.0) * T_REF)
        code = tdc_code(((delta - theta - shift) % 1.0) * T_REF, thresholds)
        codes.append(code)
        integrator, fines[i] = pi_update(integrator, last_error, 6, 3)
        last_error = code - 8
        theta += (T_REF / 2 + UPDATE_LATE) * rate(fines[i - 1]) + (T_REF / 2 - UPDATE_LATE) * rate(fines[i])
    return np.array(codes), np.array([fines[i] for i in range(step_index, step_index + cycles)]), np.array(lags)


# ----------------------------------------------------------------------------
# Phase step against the sampled loop
# ----------------------------------------------------------------------------

def test_phase_step_follows_sampled_loop(tmp_path):
    step = 4 * TAU
    result = model.phase_step(PARAMS, tmp_path, 16, 14, 900, 0.0, step, 10, 30)
    assert result["codes"][:10].tolist() == [8] * 10
    assert result["fines"][:10].tolist() == [900] * 10
    assert not result["locked"][:40].any()

    thresholds = PARAMS["thresholds"]
    lock_delay = 0.5 * (thresholds[7] + thresholds[8])
    theta = model.theta_for_delay(lock_delay, PARAMS["latency"] / T_REF)
    codes, fines, lags = sampled_loop(PARAMS, 16, 900, 0.0, theta, step / T_REF, 10, 30)
    assert result["codes"][10:].tolist() == codes.tolist()
    assert result["fines"][10:].tolist() == fines.tolist()
    lag_model = result["div_edges"][10:] - (result["ref_edges"][10:] - step)
    assert np.max(np.abs(lag_model - lags)) < 0.5e-12

    # a later reference reads low, and the ring slows to follow it
    assert codes[0] == 4 and fines[1] < 900


def test_phase_step_gain_scales_with_alpha(tmp_path):
    # half a cycle of the first correction moves the divider edge by
    # alpha * T_ref / 2 a code, later when the ring slows
    result = model.phase_step(PARAMS, tmp_path, 12, 14, 900, 0.0, 4 * TAU, 10, 6)
    lag = result["div_edges"] - result["ref_edges"]
    codes_moved = result["fines"][11] - 900
    moved = lag[12] - lag[10]
    assert moved == pytest.approx(-0.5 * codes_moved * PARAMS["alpha"] * T_REF, rel=0.02)


def test_divider_edges_lead_or_lag_the_reference():
    edges = np.array([1e-6, 1.02e-6, 1.04e-6])
    time = np.array([0.0, 2e-6])
    delta = 0.05
    late = model.divider_edges(time, np.full(2, delta - 0.01), edges, delta) - edges
    early = model.divider_edges(time, np.full(2, delta + 0.02), edges, delta) - edges
    assert late == pytest.approx([0.01 * T_REF] * 3, abs=1e-15)
    assert early == pytest.approx([-0.02 * T_REF] * 3, abs=1e-15)


def test_phase_step_refuses_bad_input(tmp_path):
    with pytest.raises(model.ModelError):
        model.phase_step(PARAMS, tmp_path, 17, 14, 900, 0.0, TAU, 10, 10)
    with pytest.raises(model.ModelError):
        model.phase_step({**PARAMS, "thresholds": PARAMS["thresholds"][:15]}, tmp_path, 16, 14, 900, 0.0, TAU, 10, 10)


def dithered_train(params, divide, preset, step, settle, period, count, seed):
    """Mean step response of the tracking gear with a dithered reference, in Python."""
    thresholds = params["thresholds"]
    delta = params["latency"] / T_REF
    slope = params["alpha"] * model.F_REF * divide
    dither = np.random.default_rng(seed).uniform(-0.5, 0.5, settle + period * count) * TAU
    theta = model.theta_for_delay(0.5 * (thresholds[7] + thresholds[8]), delta)
    integrator, last_error, fines, lags = preset * 256, 0, [preset, preset], []
    for k in range(settle + period * count):
        level = step if k >= settle and (k - settle) // period % 2 == 0 else 0.0
        lags.append(((delta - theta) % 1.0) * T_REF)
        code = tdc_code(((delta - theta - (level + dither[k]) / T_REF) % 1.0) * T_REF, thresholds)
        integrator, fine = pi_update(integrator, last_error, 4, 5)
        fines.append(fine)
        last_error = code - 8
        theta += T_REF / 2 * (slope * (fines[-2] - preset) + slope * (fines[-1] - preset)) / divide
    lags = np.array(lags)
    segments = [lags[settle + k * period - 16:settle + (k + 1) * period - 16] * (1 if k % 2 == 0 else -1)
                for k in range(count)]
    return np.mean(segments, axis=0)


def test_step_train_bandwidth_follows_sampled_loop(tmp_path):
    response, index = model.step_train(PARAMS, tmp_path, 16, 14, 900, 4 * TAU, TAU, 80, 300, 6, 1)
    bandwidth, peaking = model.bandwidth_and_peaking(response, index)
    expected, _ = model.bandwidth_and_peaking(dithered_train(PARAMS, 16, 900, 4 * TAU, 80, 300, 6, 1), 16)
    assert bandwidth == pytest.approx(expected, rel=0.05)

    # twice the DCO gain would be seen
    doubled, _ = model.bandwidth_and_peaking(
        dithered_train({**PARAMS, "alpha": 2 * PARAMS["alpha"]}, 16, 900, 4 * TAU, 80, 300, 6, 1), 16)
    assert doubled > 1.3 * bandwidth
    assert 0.7e6 < bandwidth < 1.3e6


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def first_order(corner_hz, before=10, after=400):
    tc = 1 / (2 * math.pi * corner_hz)
    n = np.arange(after)
    return np.r_[np.zeros(before), 1 - np.exp(-(n + 1) * T_REF / tc)]


def second_order(natural_hz, damping, before=10, after=600, scale=1.0):
    wn = 2 * math.pi * natural_hz
    wd = wn * math.sqrt(1 - damping ** 2)
    t = (np.arange(after) + 1) * T_REF
    y = 1 - np.exp(-damping * wn * t) * (np.cos(wd * t) + damping / math.sqrt(1 - damping ** 2) * np.sin(wd * t))
    return scale * np.r_[np.zeros(before), y]


def exact_first_order(corner_hz):
    a = math.exp(-2 * math.pi * corner_hz * T_REF)
    cosine = (1 + a * a - 2 * (1 - a) ** 2) / (2 * a)
    return math.acos(cosine) / (2 * math.pi * T_REF)


def test_first_order_bandwidth():
    for corner in (0.5e6, 1e6, 2e6):
        bandwidth, peaking = model.bandwidth_and_peaking(first_order(corner), 10)
        assert bandwidth == pytest.approx(exact_first_order(corner), rel=0.01)
        assert peaking == 0.0


def test_second_order_bandwidth_and_peaking():
    damping, natural = 0.4, 0.7e6
    x = 1 - 2 * damping ** 2
    expected_bw = natural * math.sqrt(x + math.sqrt(x * x + 1))
    expected_peak = 20 * math.log10(1 / (2 * damping * math.sqrt(1 - damping ** 2)))
    bandwidth, peaking = model.bandwidth_and_peaking(second_order(natural, damping, scale=-3e-10), 10)
    assert bandwidth == pytest.approx(expected_bw, rel=0.02)
    assert peaking == pytest.approx(expected_peak, abs=0.05)

    # twice the natural frequency doubles the bandwidth and keeps the peaking
    double, same = model.bandwidth_and_peaking(second_order(2 * natural, damping), 10)
    assert double == pytest.approx(2 * expected_bw, rel=0.03)
    assert double / bandwidth > 1.9
    assert same == pytest.approx(expected_peak, abs=0.1)


def test_step_response_refuses_bad_input():
    good = first_order(1e6)
    garbled = good.copy()
    garbled[50] = np.nan
    with pytest.raises(model.ModelError):
        model.bandwidth_and_peaking(garbled, 10)
    with pytest.raises(model.ModelError):
        model.bandwidth_and_peaking(first_order(0.05e6, after=100), 10)
    with pytest.raises(model.ModelError):
        model.bandwidth_and_peaking(good[:40], 10)
    with pytest.raises(model.ModelError):
        model.bandwidth_and_peaking(good, 0)
    with pytest.raises(model.ModelError):
        model.bandwidth_and_peaking(np.zeros(200), 10)


def test_worst_figures_in_both_orders():
    results = [(0.8e6, 0.3), (1.2e6, 1.4)]
    for ordered in (results, results[::-1]):
        worst = model.worst_figures(ordered)
        assert worst == {"bandwidth_min_mhz": 0.8, "bandwidth_max_mhz": 1.2, "peaking_db": 1.4}
    with pytest.raises(model.ModelError):
        model.worst_figures([])


# ----------------------------------------------------------------------------
# Table, thresholds and ramp checks
# ----------------------------------------------------------------------------

def test_tdc_thresholds_sit_between_code_centres():
    def centre(code):
        return 50e-12 + code * TAU

    thresholds = model.tdc_thresholds(TAU, centre)
    assert len(thresholds) == 16
    assert thresholds[0] == pytest.approx(50e-12 + TAU / 2)
    assert thresholds[8] - thresholds[7] == pytest.approx(TAU)
    assert tdc_code(centre(8), thresholds) == 8
    assert tdc_code(centre(3), thresholds) == 3


def test_grid_temperatures_reach_both_ends():
    temps = model.grid_temperatures()
    assert temps[0] == -40 and temps[-1] == 125 and 120 in temps
    assert all(b - a <= 20 for a, b in zip(temps, temps[1:]))


def test_rows_from_mid_keep_slope_fraction():
    curve = dco.Quadratic((0, 1024, 2047), (700.0, 800.0, 890.0))
    rows = model.rows_from_mid({125.0: 780.0, -40.0: 820.0, 27.0: 800.0}, curve)
    assert [r[0] for r in rows] == [-40.0, 27.0, 125.0]
    slope = float(curve.slope(1024))
    for temp, mhz, c1, c2 in rows:
        assert c1 / mhz == pytest.approx(slope / 800.0)
        assert c2 / mhz == pytest.approx(curve.coefficients[0] / 800.0)
    assert rows[0][1] == 820.0 and rows[2][1] == 780.0


def table_values(folder, lines, band, temp):
    deck = folder / f"table_{band:g}_{temp:g}.cir"
    deck.write_text("\n".join(["* table check", f"Vband band 0 {band:g}", f"Vtemp temp 0 {temp:g}", *lines,
                               ".control", "set num_threads=1", "op", "print v(c0) v(c1) v(c2)", ".endc",
                               ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    found = [re.search(rf"v\({name}\)\s*=\s*([-+0-9.eE]+)", result.stdout) for name in ("c0", "c1", "c2")]
    assert result.returncode == 0 and all(found), result.stdout
    return tuple(float(hit[1]) for hit in found)


def test_table_lines_select_band_and_temperature(tmp_path):
    table = {3: [(-40.0, 700.0, 0.1, 0.0), (125.0, 690.0, 0.1, 0.0)], 4: [(27.0, 680.0, 0.2, 1e-6)],
             63: [(27.0, 300.0, 0.05, 2e-6)]}
    lines = model.table_lines(table)
    assert table_values(tmp_path, lines, 3, 60.0) == pytest.approx((700.0 - 10.0 * 100 / 165, 0.1, 0.0))
    assert table_values(tmp_path, lines, 3.4, -40.0) == pytest.approx((700.0, 0.1, 0.0))
    assert table_values(tmp_path, lines, 3.6, -40.0) == pytest.approx((680.0, 0.2, 1e-6))
    assert table_values(tmp_path, lines, 63, 125.0) == pytest.approx((300.0, 0.05, 2e-6))

    # bands that the table lacks give no frequency
    for band in (0, 2, 5, 62):
        assert table_values(tmp_path, lines, band, 27.0) == (0.0, 0.0, 0.0)


def test_table_lines_refuse_bad_tables():
    with pytest.raises(model.ModelError):
        model.table_lines({})
    for band in (-1, 64, 3.0):
        with pytest.raises(model.ModelError):
            model.table_lines({band: [(27.0, 680.0, 0.1, 0.0)]})


def ramp_run(codes, fines, band=None, loss=None, temp_end=125.0, rises=0):
    count = len(codes)
    return {"lock_time": 10e-6, "band": 9, "loss_rises": rises, "temp_end": temp_end,
            "cycles": {"codes": np.array(codes), "fines": np.array(fines),
                       "band": np.array(band if band is not None else [9] * count),
                       "loss": np.array(loss if loss is not None else [False] * count),
                       "locked": np.array([True] * count)}}


def test_ramp_held_and_excursions():
    good = ramp_run([8, 9, 7, 8], [1000, 1010, 990, 1200])
    assert model.ramp_held(good, 125.0)
    assert model.ramp_excursions(good) == (1, 210)
    assert model.ramp_excursions(ramp_run([8, 3, 12], [5, 1, 9])) == (5, 8)
    assert model.ramp_excursions(ramp_run([8, 12, 3], [9, 1, 5])) == (5, 8)

    assert not model.ramp_held(ramp_run([8] * 4, [1000] * 4, band=[9, 9, 10, 9]), 125.0)
    assert not model.ramp_held(ramp_run([8] * 4, [1000] * 4, loss=[False, True, False, False]), 125.0)
    assert not model.ramp_held(ramp_run([8] * 4, [1000] * 4, rises=1), 125.0)
    assert not model.ramp_held(ramp_run([8] * 4, [1000] * 4, temp_end=60.0), 125.0)
    assert not model.ramp_held({"lock_time": None}, 125.0)


# ----------------------------------------------------------------------------
# DCO table and phase integration in the deck
# ----------------------------------------------------------------------------

def test_deck_integrates_table_frequency(tmp_path):
    # The logic holds the divider until the warm start's acquisition begins
    # (reference edge at 165 ns after the warm start's idle cycles), so theta
    # stays at its start value. From there to the filter's first correction
    # it grows at f(band, fine, temp)/N - f_ref, with the table interpolated
    # at 60 C.
    idle = model.WARM_IDLE * T_REF
    table = {13: [(-40.0, 790.0, 0.1, 0.0), (125.0, 820.0, 0.1, 0.0)],
             14: [(-40.0, 801.0, 0.12, 1e-6), (125.0, 811.0, 0.12, 1e-6)]}
    model.write_run(tmp_path, PARAMS, 16, True, 14, 1124, 60.0, 60.0, idle + 230e-9, theta_start=0.01, table=table)
    time, values, wires = model.run_model(tmp_path)
    mhz = 801.0 + 10.0 * 100 / 165 + 0.12 * 100 + 1e-6 * 100 ** 2
    rate = mhz * 1e6 / 16 - model.F_REF
    held = time < idle + 160e-9
    assert np.allclose(values["theta"][held], 0.01, atol=1e-6)
    window = (time > idle + 170e-9) & (time < idle + 210e-9)
    assert loop.fine_code_at(wires, [idle + 209e-9], tag="")[0] == 1124
    slope = np.polyfit(time[window], values["theta"][window], 1)[0]
    assert slope == pytest.approx(rate, rel=1e-4)
    assert values["temp"][-1] == pytest.approx(60.0)


def test_warm_start_closes_the_loop_after_the_wait(tmp_path):
    # the divider is released a cycle and a half after the warm start, so
    # the logic's own wait has ended before the harness writes it
    model.write_run(tmp_path, PARAMS, 16, True, 14, 1024, 27.0, 27.0, 500e-9,
                    table={14: [(27.0, 800.0, 0.12, 0.0)]})
    time, values, wires = model.run_model(tmp_path)
    busy = loop.first_rise(wires["busy"])
    release = [t for t, level in wires["div_rst"] if level == 0 and t > busy]
    assert model.warm_cycle(wires) == model.WARM_EDGE
    assert release[0] - busy == pytest.approx(1.5 * T_REF, abs=0.1 * T_REF)


def test_cold_start_searches_and_locks(tmp_path):
    # bands 4% apart, so that the logic's search has a clear answer
    table = {band: [(27.0, 1150.0 / (1 + 0.04 * band), 1.43e-4 * 1150.0 / (1 + 0.04 * band), 0.0)]
             for band in range(dco.COARSE_MAX + 1)}
    run = model.loop_run(tmp_path, {**PARAMS, "table": table}, 16, 27.0, 27.0, table, 1e-6)
    mid = {band: rows[0][1] for band, rows in table.items()}
    assert run["band"] == min(mid, key=lambda band: abs(mid[band] - 800.0))
    assert model.COARSE_RESET in run["bands_seen"] and run["band"] in run["bands_seen"]
    # the product's 6144-cycle wait comes before the search
    assert run["lock_time"] is not None and 6144 * T_REF < run["lock_time"] < 6144 * T_REF + 60e-6
    assert run["loss_rises"] == 0
    assert model.ramp_held(run, 27.0)


# ----------------------------------------------------------------------------
# Capture after the band search
# ----------------------------------------------------------------------------

def test_capture_counts_from_the_last_band_change():
    changes = [10e-6, 30e-6, 83e-6, 120e-6]
    assert model.capture_time(changes, 100e-6) == pytest.approx(17e-6)


def test_capture_order_of_changes_does_not_matter():
    assert model.capture_time([83e-6, 10e-6], 100e-6) == pytest.approx(17e-6)


@pytest.mark.parametrize("changes, lock", [([], 100e-6), ([120e-6], 100e-6), ([10e-6], None)])
def test_capture_needs_a_band_change_before_a_lock(changes, lock):
    with pytest.raises(model.ModelError):
        model.capture_time(changes, lock)
