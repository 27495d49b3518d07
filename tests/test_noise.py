# ----------------------------------------------------------------------------
# test_noise.py  known-answer tests of the jitter budget
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

import dco
import measure
import noise
from noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases"


def loop_figures(**changes):
    figures = {"alpha": 1e-4, "fine_step_hz": 80e3, "f_out_hz": 800e6, "divide": 16, "tau_s": 20e-12,
               "kp": 1.0, "ki": 0.0, "latency_cycles": 0.0, "f_ref_hz": 50e6, "band": 8, "fine": 1134}
    figures.update(changes)
    return noise.check_loop(figures)


# ----------------------------------------------------------------------------
# Loop transfer
# ----------------------------------------------------------------------------

def test_proportional_loop_corner():
    # g Kp = 1e-4 * 20 ns / 20 ps = 0.1, so T = 0.1 / (z - 0.9), whose
    # -3 dB point solves cos(w) = 1.79 / 1.8: 839.21 kHz at 50 MHz
    loop = loop_figures()
    low, high = noise.transfers(np.array([1.0, 839.209e3, 600e3, 1.2e6]), loop)
    assert low[0] == pytest.approx(1.0, abs=1e-9)
    assert high[0] == pytest.approx(0.0, abs=1e-9)
    assert low[1] == pytest.approx(0.5, rel=1e-4)
    assert low[2] > 0.5 > low[3]


def test_integrator_holds_unit_gain_at_low_offsets():
    loop = loop_figures(kp=1.25, ki=1 / 128, latency_cycles=1.5)
    low, high = noise.transfers(np.array([10.0, 100.0]), loop)
    assert low == pytest.approx([1.0, 1.0], abs=1e-6)
    assert high[1] > 50 * high[0]


def test_half_cycle_latency_splits_the_interval():
    f = np.array([0.3e6, 2e6, 9e6])
    loops = [loop_figures(latency_cycles=latency) for latency in (0.0, 0.5, 1.0)]
    gains = [noise.open_loop(f, loop) for loop in loops]
    assert gains[1] == pytest.approx(0.5 * (gains[0] + gains[2]), rel=1e-12)
    z = np.exp(2j * np.pi * f / 50e6)
    assert gains[2] == pytest.approx(gains[0] / z, rel=1e-12)


# ----------------------------------------------------------------------------
# Densities and integration
# ----------------------------------------------------------------------------

def test_dco_quantization_at_a_point():
    # (1 / (12 * 50 MHz)) * (0.2 MHz / 1 MHz)^2 * sinc^2(0.02)
    assert noise.dco_quantization(1e6, 200e3, 50e6) == pytest.approx(6.6579e-11, rel=1e-4)
    assert noise.dco_quantization(50e6, 200e3, 50e6) == pytest.approx(0.0, abs=1e-25)


def test_flat_density_integral():
    # sqrt(2 * 1e-12 * (25 MHz - 10 kHz)) / (2 pi 800 MHz)
    f = noise.offset_grid()
    jitter = noise.integrated_jitter(f, np.full(f.size, 1e-12), 800e6)
    assert jitter == pytest.approx(1.40646e-12, rel=1e-5)


def test_tdc_quantization_through_an_open_band_gives_tau_over_root_12():
    # An all-pass transfer up to half the reference rate must return the
    # whole quantization variance tau^2 / 12, and half of it if the density
    # were taken as one-sided.
    f = np.linspace(1.0, 25e6, 5001)
    density = np.full(f.size, noise.tdc_density(30e-12, 800e6, 50e6))
    assert density[0] == pytest.approx(3.78993e-11, rel=1e-5)
    assert noise.integrated_jitter(f, density, 800e6) == pytest.approx(8.66025e-12, rel=1e-5)


def test_white_source_with_a_flat_sensitivity():
    f = np.array([1e5, 1e6])
    isf = np.full(8, 2e12)
    white = np.full(8, 1e-22)
    current = np.tile(white[:, None], (1, f.size))
    expected = (2e12) ** 2 * 1e-22 / (2 * (2 * np.pi * f) ** 2)
    assert noise.effective_density(f, isf, current, white) == pytest.approx(expected, rel=1e-12)


def test_flicker_does_not_fold_through_a_zero_mean_sensitivity():
    f = np.array([1e4, 1e6])
    phase = (np.arange(64) + 0.5) / 64
    white = np.full(64, 1e-22)
    flicker = white[:, None] * (1.0 + 1e6 / f[None, :])
    odd = noise.effective_density(f, 3e12 * np.sin(2 * np.pi * phase), flicker, white)
    assert odd == pytest.approx(0.5 * (3e12) ** 2 * 1e-22 / (2 * (2 * np.pi * f) ** 2), rel=1e-9)
    shifted = noise.effective_density(f, 3e12 * np.sin(2 * np.pi * phase) + 1e12, flicker, white)
    assert shifted[0] > 10 * odd[0]


def test_correlated_control_lines_cancel_or_add():
    f = np.array([1e6])
    frequency = np.array([1e3, 1e9])
    own = np.array([1e-14, 1e-14])
    same = {"p": (frequency, own), "n": (frequency, own), "sum": (frequency, 4 * own)}
    cancel = noise.control_density(f, same, {"starve_p": 2e9, "starve_n": -2e9})
    add = noise.control_density(f, same, {"starve_p": 2e9, "starve_n": 2e9})
    assert cancel[0] < 1e-9 * add[0]
    assert add == pytest.approx((4e9) ** 2 * 1e-14 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)


# ----------------------------------------------------------------------------
# Kick responses
# ----------------------------------------------------------------------------

PERIOD = 1.25e-9


def edge_runs(kicks, shifts, drift=2e-3):
    """Six edge kinds of a drifting ring, quiet and with a step after each kick."""
    count = np.arange(80)
    quiet, kicked = [], []
    for kind in range(6):
        t = (count + kind / 6) * PERIOD
        t = t + drift * PERIOD * (t / (80 * PERIOD)) ** 2
        step = sum(s * (t > k) for k, s in zip(kicks, shifts))
        quiet.append(t)
        kicked.append(t + step)
    return quiet, kicked


def test_kick_shifts_and_phases():
    kicks = np.array([10.3, 13.1, 15.85, 18.6]) * PERIOD
    shifts = np.array([1.5e-12, -0.4e-12, 2.2e-12, -1.1e-12])
    quiet, kicked = edge_runs(kicks, shifts)
    phase, shift = noise.kick_response(quiet, kicked, quiet[0], kicks)
    assert shift == pytest.approx(shifts, abs=1e-16)
    assert phase == pytest.approx([0.3, 0.1, 0.85, 0.6], abs=2e-3)

    # the runs swapped give every shift the other sign
    _, swapped = noise.kick_response(kicked, quiet, kicked[0], kicks)
    assert swapped == pytest.approx(-shifts, abs=1e-16)


def test_kick_plan_covers_the_cycle_for_every_node():
    times = noise.kick_times(PERIOD) / PERIOD
    assert np.min(np.diff(times)) >= noise.KICK_SETTLE + 0.4
    for k in range(len(noise.KICKED)):
        phases = np.sort(times[k::len(noise.KICKED)] % 1.0)
        assert phases.size == noise.KICKS // len(noise.KICKED)
        assert np.max(np.diff(np.concatenate((phases, [phases[0] + 1.0])))) < 1.5 / phases.size


def test_kick_response_refuses_bad_runs():
    kicks = np.array([10.3, 13.1]) * PERIOD
    quiet, kicked = edge_runs(kicks, [1e-12, 1e-12])
    with pytest.raises(NoiseError):
        noise.kick_response(quiet, kicked[:3], quiet[0], kicks)
    with pytest.raises(NoiseError):
        noise.kick_response(quiet, [k[10:] for k in kicked], quiet[0], kicks)
    with pytest.raises(NoiseError):
        noise.kick_response(quiet, kicked, quiet[0], np.array([10.3, 11.0]) * PERIOD)


def test_refined_crossings_of_a_sine():
    # 1.3 V sits on the bend of the sine, where linear interpolation errs
    # by 27 fs at 80 samples a cycle
    t = np.linspace(0, 3.9e-9, 313)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    first = math.asin(0.4 / 0.9) / (2 * np.pi * 1e9)
    rises = noise.crossings(t, v, 1.3, "rise")
    falls = noise.crossings(t, v, 1.3, "fall")
    assert rises == pytest.approx(first + np.arange(4) * 1e-9, abs=1e-15)
    assert falls == pytest.approx(0.5e-9 - first + np.arange(4) * 1e-9, abs=1e-15)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"tau_s": None},
    {"tau_s": "thirty"},
    {"alpha": float("nan")},
    {"kp": -1.0},
    {"band": dco.COARSE_MAX + 1},
    {"band": -1},
    {"fine": 12.5},
    {"f_out_hz": 700e6},
])
def test_garbled_loop_figures_fail(changes):
    figures = dict(loop_figures())
    figures.update(changes)
    with pytest.raises(ValueError):
        noise.check_loop(figures)


def test_missing_loop_figure_fails():
    figures = dict(loop_figures())
    del figures["latency_cycles"]
    with pytest.raises(ValueError, match="latency_cycles"):
        noise.check_loop(figures)


def test_missing_deck_fails_before_any_run(tmp_path):
    with pytest.raises(NoiseError):
        noise.jitter_budget(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt_1v80_27c", 1.8,
                            loop_figures())


def test_ragged_noise_spectrum_fails():
    with pytest.raises(measure.MeasureError):
        noise.read_spectrum(CASES / "noise_ragged.txt")


def test_bad_density_fails():
    f = np.array([1e4, 1e5, 1e6])
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, np.array([1e-12, np.nan, 1e-12]), 800e6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(f[::-1], np.full(3, 1e-12), 800e6)


def test_rewired_ring_device_fails():
    lines = noise.subcircuit_lines(CASES / "dco_rewired.spice", "dco")
    model, parameters = noise.device_line(lines, "XMSN1", ("an1", "nctrl", "vss", "vss"))
    assert model == "sky130_fd_pr__nfet_01v8" and "W=32" in parameters
    with pytest.raises(NoiseError, match="XMSP1"):
        noise.device_line(lines, "XMSP1", ("ap1", "pctrl", "vdd", "vdd"))
    with pytest.raises(NoiseError):
        noise.subcircuit_lines(CASES / "dco_rewired.spice", "tdc")


def test_ring_deck_sets_the_code_ports():
    # band 14 at fine 1064 (16 units, bits 5 and 3)
    lines = noise.ring_lines("header.spice", "netlist.spice", "tt", 1.8, 14, 1064)
    sources = {line.split()[0]: line.split()[3] for line in lines if line.startswith("V") and "_dc" in line}
    assert [sources[f"Vcoarse_{k}"] for k in (3, 2, 1, 0)] == ["1.8", "1.8", "1.8", "0"]
    assert [sources[f"Vfine_{b}"] for b in (5, 4, 3, 0)] == ["1.8", "0", "1.8", "0"]
    assert [sources[f"Vunit_{k}"] for k in (0, 15, 16, 30)] == ["1.8", "1.8", "0", "0"]
    instance = next(line for line in lines if line.startswith("Xdco "))
    assert instance.split()[4:-2] == dco.code_ports()


def test_extracted_device_found_by_its_terminals():
    lines = noise.subcircuit_lines(CASES / "dco_extracted_ring.spice", "dco")
    model, parameters = noise.device_line(lines, "XMSP1", ("ap1", "pctrl", "vdd", "vdd"))
    assert model == "sky130_fd_pr__pfet_01v8" and "m=32" in parameters and "l=0.5" in parameters
    model, parameters = noise.device_line(lines, "XMSN1", ("an1", "nctrl", "vss", "vss"))
    assert model == "sky130_fd_pr__nfet_01v8" and "m=8" in parameters


def test_extracted_device_not_unique_or_missing_fails():
    lines = noise.subcircuit_lines(CASES / "dco_extracted_ring.spice", "dco")
    with pytest.raises(NoiseError, match="2 transistors"):
        noise.device_line(lines, "XMN1", ("n1", "n3", "an1", "vss"))
    with pytest.raises(NoiseError, match="XMP1"):
        noise.device_line(lines, "XMP1", ("n1", "n3", "ap1", "vdd"))


def test_extracted_device_found_with_drain_and_source_swapped():
    lines = noise.subcircuit_lines(CASES / "dco_extracted_ring.spice", "dco")
    swapped = [line.replace("X0 ap1 pctrl vdd vdd", "X0 vdd pctrl ap1 vdd") for line in lines]
    model, parameters = noise.device_line(swapped, "XMSP1", ("ap1", "pctrl", "vdd", "vdd"))
    assert model == "sky130_fd_pr__pfet_01v8" and "m=32" in parameters
