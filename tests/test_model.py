# ----------------------------------------------------------------------------
# test_model.py  phase-domain model runs and step-response figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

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


def test_phase_step_refuses_bad_input(tmp_path):
    with pytest.raises(model.ModelError):
        model.phase_step(PARAMS, tmp_path, 17, 14, 900, 0.0, TAU, 10, 10)
    with pytest.raises(model.ModelError):
        model.phase_step({**PARAMS, "thresholds": PARAMS["thresholds"][:15]}, tmp_path, 16, 14, 900, 0.0, TAU, 10, 10)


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
