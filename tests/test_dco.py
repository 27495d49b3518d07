# ----------------------------------------------------------------------------
# test_dco.py  rules and readings of the DCO bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import dco


def square_wave(freq_hz, periods, duty=0.5, points=80, vdd=1.8, jitter=0.0):
    rng = np.random.default_rng(7)
    time = np.linspace(0.0, periods / freq_hz, periods * points + 1)
    time[1:-1] += jitter * rng.uniform(-1, 1, time.size - 2) / (freq_hz * points)
    phase = (time * freq_hz) % 1.0
    volts = np.where(phase < duty, vdd, 0.0)
    return time, volts


# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------

def test_frequency_of_known_wave():
    time, volts = square_wave(812.5e6, 40, jitter=0.3)
    mhz, start, stop = dco.frequency_mhz(time, volts, 0.9)
    assert mhz == pytest.approx(812.5, rel=2e-3)
    assert stop > start


def test_rising_edges_ignore_falling_edges():
    time, volts = square_wave(500e6, 10, duty=0.3)
    edges = dco.rising_edges(time, volts, 0.9)
    assert np.allclose(np.diff(edges), 2e-9, rtol=2e-2)
    assert edges[0] == pytest.approx(2e-9, abs=2e-11)


def test_sine_crossing_is_interpolated():
    time = np.linspace(0, 10e-9, 501)
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    edges = dco.rising_edges(time, volts, 0.9)
    assert np.allclose(edges, np.arange(1, 10) * 1e-9, atol=1e-13)


def test_too_few_edges_fail():
    time, volts = square_wave(800e6, 12)
    with pytest.raises(ValueError):
        dco.frequency_mhz(time, volts, 0.9)


@pytest.mark.parametrize("time, volts", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
])
def test_garbled_waveform_fails(time, volts):
    with pytest.raises(ValueError):
        dco.rising_edges(time, volts, 0.9)


def test_wrdata_missing_or_short(tmp_path):
    with pytest.raises(dco.SimulationError):
        dco.read_wrdata(tmp_path / "none.txt", 3)
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(dco.SimulationError):
        dco.read_wrdata(path, 3)
    path.write_text(" 0.0 1.0 -1e-3\n 1e-9 0.5 -2e-3\n")
    time, volts, current = dco.read_wrdata(path, 3)
    assert volts[1] == 0.5 and current[0] == -1e-3


@pytest.mark.parametrize("line", [" 2e-9 0#.9 -1e-3", " 2e-9 0.9", " 2e-9 nan -1e-3"])
def test_wrdata_garbled_line_fails(tmp_path, line):
    path = tmp_path / "wave.txt"
    path.write_text(f" 0.0 1.0 -1e-3\n 1e-9 0.5 -2e-3\n{line}\n 3e-9 0.1 -1e-3\n 4e-9 0.2 -1e-3\n")
    with pytest.raises(dco.SimulationError):
        dco.read_wrdata(path, 3)


def test_error_lines_are_caught():
    assert dco.ERROR_LINE.search("Error: no such vector v(xdco.n9)")
    assert dco.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not dco.ERROR_LINE.search("v(xdco.pctrl) = 5.274745e-01")


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def plan(band):
    return 1200.0 / (1 + 0.036 * band)


def brute_force(frequency_at, target):
    fast = [b for b in range(dco.COARSE_MAX + 1) if frequency_at(b) > target]
    band = max(fast) if fast else 0
    if band < dco.COARSE_MAX and abs(frequency_at(band + 1) - target) < abs(frequency_at(band) - target):
        band += 1
    return band


@pytest.mark.parametrize("target", [600.0, 650.0, 700.0, 750.0, 800.0, 1199.0])
def test_search_matches_brute_force(target):
    assert dco.search_band(plan, target) == brute_force(plan, target)


def test_search_known_answer_and_order():
    tried = []

    def frequency_at(band):
        tried.append(band)
        return plan(band)

    # 1200/(1+0.036 b) is 800 MHz at b = 13.9, so band 13 is above and 14 nearer
    assert dco.search_band(frequency_at, 800.0) == 14
    assert tried[:5] == [16, 8, 12, 14, 13]


def test_search_ends():
    assert dco.search_band(plan, 2000.0) == 0
    assert dco.search_band(plan, 100.0) == dco.COARSE_MAX


# ----------------------------------------------------------------------------
# Overlap, headroom and steps
# ----------------------------------------------------------------------------

def test_overlap_known_answer():
    assert dco.band_overlap_pct([150.0, 100.0], [260.0, 200.0]) == pytest.approx(50.0)


def test_overlap_picks_worst_in_both_orders():
    low = [300.0, 200.0, 120.0]
    high = [400.0, 330.0, 260.0]
    # pairs overlap 30 of 100 and 60 of 130
    assert dco.band_overlap_pct(low, high) == pytest.approx(30.0)
    low2 = [300.0, 230.0, 150.0]
    high2 = [400.0, 360.0, 260.0]
    # pairs overlap 60 of 100 and 30 of 110
    assert dco.band_overlap_pct(low2, high2) == pytest.approx(30 / 110 * 100)


@pytest.mark.parametrize("low, high", [([1.0], [2.0]), ([1.0, 2.0], [2.0]), ([1.0, 2.0], [1.0, 3.0]),
                                       ([1.0, np.nan], [2.0, 3.0])])
def test_overlap_garbled(low, high):
    with pytest.raises(ValueError):
        dco.band_overlap_pct(low, high)


def test_headroom_known_answer_both_ends():
    assert dco.headroom_ratio(1000.0, [1300.0, 800.0]) == pytest.approx(1047 / 300)
    assert dco.headroom_ratio(1000.0, [1100.0, 400.0]) == pytest.approx(1000 / 600)


def test_headroom_zero_drift_and_one_sided():
    assert dco.headroom_ratio(1000.0, [1000.0, 1000.2]) == dco.HEADROOM_CAP
    assert dco.headroom_ratio(1500.0, [1700.0, 1600.0]) == pytest.approx(547 / 200)


def test_headroom_garbled():
    with pytest.raises(ValueError):
        dco.headroom_ratio(1000.0, [])
    with pytest.raises(ValueError):
        dco.headroom_ratio(float("nan"), [900.0, 1100.0])


def test_carry_codes():
    assert dco.carry_code(10) == 1023
    assert dco.trailing_ones(dco.carry_code(0)) == 0
    for bit in range(dco.FINE_BITS):
        assert dco.trailing_ones(dco.carry_code(bit)) == bit
        assert abs(dco.carry_code(bit) - 1023) <= 2 ** bit


def test_worst_step_both_orders():
    def slope(code):
        return np.full(np.shape(code), 0.1)

    weights = [1.0] * dco.FINE_BITS
    weights[3] = 2.5
    assert dco.worst_step(slope, weights) == pytest.approx(0.25)
    weights = [1.0] * dco.FINE_BITS
    weights[10] = -3.0
    assert dco.worst_step(slope, weights) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        dco.worst_step(slope, [1.0] * 5)


def test_quadratic_solves_inside_and_outside():
    curve = dco.Quadratic((0, 1024, 2047), [700.0, 800.0, 880.0])
    assert curve(1024) == pytest.approx(800.0)
    code = curve.solve(750.0)
    assert 0 < code < 1024 and curve(code) == pytest.approx(750.0)
    assert curve.solve(690.0) < 0
    with pytest.raises(ValueError):
        dco.Quadratic((0, 0, 2047), [700.0, 800.0, 880.0])


def test_bands_between_basis_bands():
    def frequency(band, code):
        added = 0.04 * band
        return (900.0 + 0.15 * code) / (1 + added + 0.1 * added ** 2)

    basis = {(band, fine): frequency(band, fine) for band in dco.BASIS_BANDS for fine in dco.FINE_POINTS}
    smooth = list(np.linspace(0.55, 0.45, len(dco.SMOOTH_CODES)))
    tuning = dco.Tuning(27.0, basis, smooth, [-1e-4 * 2 ** -10] * dco.FINE_BITS)
    assert tuning.frequency(31, 0) == pytest.approx(frequency(31, 0), rel=1e-9)
    for band in (3, 13, 30):
        assert tuning.frequency(band, 1024) == pytest.approx(frequency(band, 1024), rel=2e-3)


# ----------------------------------------------------------------------------
# Fine step method
# ----------------------------------------------------------------------------

def test_method_resolves_a_carry_error():
    """A 0.6 LSB heavy bit 6 is found from DC control steps and three transients."""
    lsb = 40e-9
    unit = [lsb * 2 ** k for k in range(dco.FINE_BITS)]
    unit[6] += 0.6 * lsb

    def current(code):
        return 100e-6 + sum(unit[k] for k in range(dco.FINE_BITS) if code >> k & 1)

    def control(code):
        return 1.8 - 1.0 - math.sqrt(current(code) / 2e-4)

    def frequency(band, code):
        return 1.8e5 * current(code) ** 0.6 / (1 + 0.036 * band)

    basis = {(band, fine): frequency(band, fine) for band in dco.BASIS_BANDS for fine in dco.FINE_POINTS}
    smooth = [control(c) for c in dco.SMOOTH_CODES]
    carries = [control(dco.carry_code(k) + 1) - control(dco.carry_code(k)) for k in range(dco.FINE_BITS)]
    tuning = dco.Tuning(27.0, basis, smooth, carries)

    exact = max(abs(frequency(12, c + 1) - frequency(12, c)) for c in range(dco.FINE_MAX))
    assert tuning.worst_step_khz(12) == pytest.approx(exact * 1e3, rel=0.05)
    mean = (frequency(12, dco.FINE_MAX) - frequency(12, 0)) / dco.FINE_MAX
    assert exact > 1.4 * mean
    assert tuning.weights[6] == pytest.approx(1.6, abs=0.1)


# ----------------------------------------------------------------------------
# Figures over temperatures
# ----------------------------------------------------------------------------

class FlatPlan:
    """Bands spaced by a ratio, each linear in fine code, with one set worst step."""

    def __init__(self, top_mhz, ratio=0.97, span=0.3, step_khz=150.0, shift=0.0):
        self.top, self.ratio, self.span, self.step, self.shift = top_mhz, ratio, span, step_khz, shift

    def frequency(self, band, code):
        low = self.top * self.ratio ** band * (1 - self.span / 2)
        return low * (1 + self.span * code / dco.FINE_MAX) * (1 + self.shift)

    def band_edges(self):
        bands = range(dco.COARSE_MAX + 1)
        return [self.frequency(b, 0) for b in bands], [self.frequency(b, dco.FINE_MAX) for b in bands]

    def search(self, target):
        return dco.search_band(lambda band: self.frequency(band, dco.FINE_MID), target)

    def code_for(self, band, target):
        return (target / self.frequency(band, 0) - 1) / self.span * dco.FINE_MAX

    def worst_step_khz(self, band):
        return self.step


def plans_of(cold, hot):
    return {-40.0: cold, 27.0: FlatPlan(1400.0), 125.0: hot}


@pytest.mark.parametrize("swap", [False, True])
def test_figures_pick_worst_temperature_in_both_orders(swap):
    # the cold plan is fast with a coarse fine step, the hot plan slow with
    # narrow bands
    fast = FlatPlan(1500.0, step_khz=210.0)
    slow = FlatPlan(1300.0, span=0.2, step_khz=120.0)
    cold, hot = (slow, fast) if swap else (fast, slow)
    result = dco.figures(plans_of(cold, hot), 27.0)

    assert result["band_low_mhz"] == pytest.approx(fast.frequency(dco.COARSE_MAX, 0))
    assert result["band_high_mhz"] == pytest.approx(slow.frequency(0, dco.FINE_MAX))
    narrow = dco.band_overlap_pct(*slow.band_edges())
    assert narrow < dco.band_overlap_pct(*fast.band_edges())
    assert result["band_overlap_pct"] == pytest.approx(narrow)
    assert result["fine_step_khz"] == pytest.approx(210.0)
    assert result["max_mhz"] == pytest.approx(FlatPlan(1400.0).frequency(0, dco.FINE_MAX))


@pytest.mark.parametrize("swap", [False, True])
def test_headroom_takes_the_larger_drift(swap):
    # the same bands, 2% apart at the two ends
    cold, hot = FlatPlan(1400.0, shift=0.02), FlatPlan(1400.0, shift=-0.01)
    if swap:
        cold, hot = hot, cold
    plans = plans_of(cold, hot)
    result = dco.figures(plans, 27.0)

    worst = math.inf
    for target in dco.TARGETS_MHZ:
        for plan in plans.values():
            band = plan.search(target)
            start = plan.code_for(band, target)
            ends = [plans[t].code_for(band, target) for t in (-40.0, 125.0)]
            worst = min(worst, dco.headroom_ratio(start, ends))
    assert result["headroom_ratio"] == pytest.approx(worst)
    assert result["headroom_ratio"] < 5
