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


def test_latest_window_reads_the_end_of_a_run():
    # 30 periods at 500 MHz, then 30 at 800 MHz
    slow_time, slow_volts = square_wave(500e6, 30)
    fast_time, fast_volts = square_wave(800e6, 30)
    time = np.concatenate([slow_time, slow_time[-1] + fast_time[1:]])
    volts = np.concatenate([slow_volts, fast_volts[1:]])
    early, _, _ = dco.frequency_mhz(time, volts, 0.9, skip=6, count=10)
    late, start, stop = dco.frequency_mhz(time, volts, 0.9, skip=6, count=10, latest=True)
    assert early == pytest.approx(500.0, rel=2e-3)
    assert late == pytest.approx(800.0, rel=2e-3)
    assert stop == pytest.approx(time[-1], abs=1.5e-9) and stop - start == pytest.approx(12.5e-9, rel=2e-3)


def test_edge_rate():
    time, volts = square_wave(640e6, 9)
    assert dco.edge_rate_mhz(time, volts, 0.9) == pytest.approx(640.0, rel=1e-3)
    time, volts = square_wave(640e6, 2)
    assert math.isnan(dco.edge_rate_mhz(time, volts, 0.9))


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
# Code ports
# ----------------------------------------------------------------------------

def test_code_ports_follow_the_cell_order():
    ports = dco.code_ports()
    assert ports[:6] == [f"coarse_{k}" for k in (5, 4, 3, 2, 1, 0)]
    assert ports[6:12] == [f"fine_{k}" for k in (5, 4, 3, 2, 1, 0)]
    assert ports[12:] == [f"unit_{k}" for k in range(30, -1, -1)]


def test_fine_code_splits_into_bits_and_units():
    # 1087 to 1088 turns every binary bit off and unit 16 on
    below = dco.code_levels(37, 1087)
    above = dco.code_levels(37, 1088)
    assert [below[f"coarse_{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 1]
    assert all(below[f"fine_{b}"] == 1 and above[f"fine_{b}"] == 0 for b in range(6))
    assert [below[f"unit_{k}"] for k in (0, 15, 16, 30)] == [1, 1, 0, 0]
    assert [above[f"unit_{k}"] for k in (0, 15, 16, 17)] == [1, 1, 1, 0]
    assert sum(dco.code_levels(0, 64).values()) == 1 and dco.code_levels(0, 64)["unit_0"] == 1
    assert sum(dco.code_levels(0, 0).values()) == 0
    assert sum(dco.code_levels(63, 2047).values()) == 43


def test_every_fine_code_adds_back_up():
    for code in range(dco.FINE_MAX + 1):
        levels = dco.code_levels(0, code)
        binary = sum(levels[f"fine_{b}"] << b for b in range(dco.BINARY_BITS))
        units = [levels[f"unit_{k}"] for k in range(dco.UNITS)]
        assert units == sorted(units, reverse=True)
        assert binary + 64 * sum(units) == code


@pytest.mark.parametrize("band, fine", [(0, 2048), (0, -1), (64, 0), (-1, 0), (0, 1.5), (0, "3"), (None, 0)])
def test_codes_out_of_range_fail(band, fine):
    with pytest.raises(ValueError):
        dco.code_levels(band, fine)


def test_deck_drives_every_port_through_a_kit_buffer(tmp_path):
    deck = tmp_path / "deck.sp"
    dco.write_deck(deck, "header.spice", "netlist.spice", "tt")
    text = deck.read_text().splitlines()
    instance = next(line for line in text if line.startswith("Xdco "))
    assert instance.split()[4:-2] == dco.code_ports()
    for port in dco.code_ports():
        assert f"X{port}  {port}_dc  0  0  vdd  vdd  {port}  sky130_fd_sc_hd__buf_1" in text


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def plan(band):
    return 1200.0 / (1 + 0.036 * band)


def counts_of(frequency_at, divide):
    return lambda band: dco.window_count(frequency_at(band), divide)


def brute_force(count_at):
    fast = [b for b in range(dco.COARSE_MAX + 1) if count_at(b) > dco.WINDOW_CYCLES]
    band = max(fast) if fast else 0
    if band < dco.COARSE_MAX:
        if abs(count_at(band + 1) - 256) < abs(count_at(band) - 256):
            band += 1
    return band


def test_window_count_known_answers():
    assert dco.window_count(800.0, 16) == 256
    assert dco.window_count(600.0, 12) == 256
    assert dco.window_count(815.7, 16) == 261
    assert dco.window_count(784.6, 16) == 251
    assert dco.window_count(799.9, 16) == 255
    assert dco.window_count(5000.0, 12) == dco.COUNT_MAX


@pytest.mark.parametrize("freq, divide", [(float("nan"), 16), (-1.0, 16), (800.0, 0), (800.0, 16.0)])
def test_window_count_garbled(freq, divide):
    with pytest.raises(ValueError):
        dco.window_count(freq, divide)


@pytest.mark.parametrize("scale", [0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1.0])
def test_search_matches_brute_force(scale):
    count_at = counts_of(lambda band: plan(band) * scale * 1.25, 12)
    assert dco.search_outcomes(count_at)[0][0] == brute_force(count_at)


def test_search_known_answer_and_order():
    tried = []

    def count_at(band):
        tried.append(band)
        return dco.window_count(plan(band), 16)

    # 1200/(1+0.036 b) is 800 MHz at b = 13.9, so band 13 is fast and 14 nearer
    assert dco.search_outcomes(count_at) == [(14, 1)]
    assert tried == [32, 16, 8, 12, 14, 13, 13, 14]


def test_search_tie_keeps_the_faster_band_and_lists_both():
    # bands 13 and 14 count 261 and 251 at N = 16, both 5 from 256
    counts = {band: 300 - 3 * band for band in range(dco.COARSE_MAX + 1)}
    counts.update({13: 261, 14: 251})
    assert dco.search_outcomes(counts.get) == [(13, 5), (14, 5)]


@pytest.mark.parametrize("fast, slow, outcomes", [
    (262, 251, [(14, 5), (13, 6)]),
    (261, 250, [(13, 5), (14, 6)]),
    (263, 251, [(14, 5)]),
    (260, 250, [(13, 4)]),
])
def test_search_lists_a_neighbour_within_one_count(fast, slow, outcomes):
    counts = {band: 300 - 3 * band for band in range(dco.COARSE_MAX + 1)}
    counts.update({13: fast, 14: slow})
    assert dco.search_outcomes(counts.get) == outcomes


def test_search_ends():
    assert dco.search_outcomes(lambda band: 400) == [(63, 144)]
    assert dco.search_outcomes(lambda band: 100)[0] == (0, 156)
    assert dco.search_outcomes(lambda band: 257 - band)[0] == (1, 0)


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


def measured(frequency):
    points = [(band, fine) for band in dco.EDGE_BANDS for fine in dco.FINE_POINTS]
    points += [(band, dco.FINE_MID) for band in dco.BIT_BANDS]
    return {point: frequency(*point) for point in points}


def test_measured_bands_are_kept():
    def frequency(band, code):
        added = 0.02 * band
        return (900.0 + 0.15 * code) / (1 + added + 0.1 * added ** 2)

    smooth = list(np.linspace(0.55, 0.45, len(dco.SMOOTH_CODES)))
    tuning = dco.Tuning(27.0, measured(frequency), smooth, [-1e-4 * 2 ** -10] * dco.FINE_BITS)
    assert tuning.frequency(63, 0) == pytest.approx(frequency(63, 0), rel=1e-9)
    for band in (1, 16, 32):
        for code in dco.FINE_POINTS:
            assert tuning.frequency(band, code) == pytest.approx(frequency(band, code), rel=1e-9)


def test_tuning_without_control_steps_has_bands_and_no_fine_steps():
    def frequency(band, code):
        return (900.0 + 0.15 * code) / (1 + 0.02 * band)

    smooth = list(np.linspace(0.55, 0.45, len(dco.SMOOTH_CODES)))
    full = dco.Tuning(27.0, measured(frequency), smooth, [-1e-4 * 2 ** -10] * dco.FINE_BITS)
    bare = dco.Tuning(27.0, measured(frequency))
    for band in (0, 5, 32, 63):
        assert bare.frequency(band, 700) == full.frequency(band, 700)
        assert bare.alpha(band, 1500) == full.alpha(band, 1500)
    assert full.worst_step_khz(5) > 0
    with pytest.raises(ValueError):
        bare.worst_step_khz(5)


@pytest.mark.parametrize("exponent", [0.97, 1.0, 1.05])
def test_load_exponent_known_answer(exponent):
    # bits of 1, 2, 4, 8, 16 and 32 load units, in both orders
    loads = [2.0 ** k for k in range(dco.COARSE_BITS)]
    parts = [load ** exponent for load in loads]
    assert dco.load_exponent(parts, 63.0 ** exponent) == pytest.approx(exponent, rel=1e-6)
    assert dco.load_exponent(parts[::-1], 63.0 ** exponent) == pytest.approx(exponent, rel=1e-6)
    assert dco.load_exponent(parts, 63.0 ** exponent) != pytest.approx(2 * exponent, rel=0.1)


@pytest.mark.parametrize("parts, total", [
    ([1.0, float("nan"), 4.0], 7.0),
    ([1.0, -2.0, 4.0], 7.0),
    ([1.0], 1.0),
    ([1.0, 2.0, 4.0], float("inf")),
    ([1.0, 2.0, 4.0], 0.0),
    ([1.0, 2.0, 4.0], 4.0),
])
def test_load_exponent_garbled(parts, total):
    with pytest.raises(ValueError):
        dco.load_exponent(parts, total)


def test_bands_compose_as_a_power_of_the_load():
    # period 1 ns plus 20 ps a unit of load to the power 1.04
    def frequency(band, code):
        return (1.0 + 0.02 * band ** 1.04) ** -1 * (1000.0 + 0.1 * code)

    smooth = list(np.linspace(0.55, 0.45, len(dco.SMOOTH_CODES)))
    tuning = dco.Tuning(27.0, measured(frequency), smooth, [-1e-4 * 2 ** -10] * dco.FINE_BITS)
    for band in (3, 15, 31, 47, 62):
        assert tuning.frequency(band, dco.FINE_MID) == pytest.approx(frequency(band, dco.FINE_MID), rel=1e-6)


def test_bit_share_follows_the_all_ones_band():
    # a bit's added period is a third of the all-ones band's at every code
    def period(band, code):
        top = 1.0 / (900.0 + 0.15 * code)
        return top * (1 + (0.6 + code / 4000) * {0: 0.0, 32: 1 / 3, 63: 1.0}.get(band, band / 63))

    basis = measured(lambda band, code: 1.0 / period(band, code))
    smooth = list(np.linspace(0.55, 0.45, len(dco.SMOOTH_CODES)))
    tuning = dco.Tuning(27.0, basis, smooth, [-1e-4 * 2 ** -10] * dco.FINE_BITS)
    for code in (0, dco.FINE_MAX):
        assert tuning.frequency(32, code) == pytest.approx(1.0 / period(32, code), rel=1e-9)
        assert 1.0 / tuning.frequency(32, code) - period(0, code) == pytest.approx(
            (period(63, code) - period(0, code)) / 3, rel=1e-9)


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

    basis = measured(frequency)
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

    def code_for(self, band, target):
        return (target / (self.frequency(band, 0)) - 1) / self.span * dco.FINE_MAX

    def worst_step_khz(self, band):
        return self.step


class MidPlan(FlatPlan):
    """Bands set by their mid-scale frequency and their own fine slope."""

    def __init__(self, mid, alpha, shift=0.0):
        super().__init__(1400.0, shift=shift)
        self.mid, self.alpha = mid, alpha

    def frequency(self, band, code):
        return self.mid[band] * (1 + self.alpha[band] * (code - dco.FINE_MID)) * (1 + self.shift)

    def code_for(self, band, target):
        return dco.FINE_MID + (target / (self.mid[band] * (1 + self.shift)) - 1) / self.alpha[band]


def plans_of(cold, hot, typical=None):
    return {-40.0: cold, 27.0: typical or FlatPlan(1400.0), 125.0: hot}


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
def test_span_ends_pick_worst_temperature_in_both_orders(swap):
    # band 0 at full code runs 1020 cold and 990 hot; band 63 at mid-scale
    # runs 480 cold and 505 hot
    mid = {band: 1000.0 / (1 + 0.02 * band) for band in range(dco.COARSE_MAX + 1)}
    alpha = {band: 1.2e-4 for band in mid}
    cold_mid, hot_mid = dict(mid), dict(mid)
    cold_mid.update({0: 1020.0 / (1 + 1.2e-4 * 1023), dco.COARSE_MAX: 480.0})
    hot_mid.update({0: 990.0 / (1 + 1.2e-4 * 1023), dco.COARSE_MAX: 505.0})
    cold, hot = MidPlan(cold_mid, alpha), MidPlan(hot_mid, alpha)
    if swap:
        cold, hot = hot, cold
    plans = plans_of(cold, hot, MidPlan(mid, alpha))

    assert dco.top_band_full_mhz(plans) == pytest.approx(990.0)
    assert dco.slow_band_mid_mhz(plans) == pytest.approx(505.0)
    result = dco.figures(plans, 27.0)
    assert result["top_band_full_mhz"] == pytest.approx(990.0)
    assert result["slow_band_mid_mhz"] == pytest.approx(505.0)


def test_span_ends_known_answer():
    # band 0 at 1000 MHz and 0.02 of a band a step, alpha 1e-4 about mid-scale
    mid = {band: 1000.0 / (1 + 0.02 * band) for band in range(dco.COARSE_MAX + 1)}
    plan = MidPlan(mid, {band: 1e-4 for band in mid})
    plans = {27.0: plan}
    assert dco.top_band_full_mhz(plans) == pytest.approx(1000.0 * (1 + 1e-4 * 1023))
    assert dco.slow_band_mid_mhz(plans) == pytest.approx(1000.0 / 2.26)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -500.0, 0.0])
def test_span_ends_garbled(value):
    mid = {band: 1000.0 / (1 + 0.02 * band) for band in range(dco.COARSE_MAX + 1)}
    mid[0] = mid[dco.COARSE_MAX] = value
    plans = plans_of(FlatPlan(1400.0), MidPlan(mid, {band: 1e-4 for band in mid}))
    with pytest.raises(ValueError):
        dco.top_band_full_mhz(plans)
    with pytest.raises(ValueError):
        dco.slow_band_mid_mhz(plans)
    with pytest.raises(ValueError):
        dco.slow_band_mid_mhz({})


def test_one_temperature_gives_no_headroom():
    result = dco.figures({27.0: FlatPlan(1400.0)}, 27.0)
    assert "headroom_ratio" not in result
    assert result["band_high_mhz"] == pytest.approx(FlatPlan(1400.0).frequency(0, dco.FINE_MAX))


@pytest.mark.parametrize("swap", [False, True])
def test_headroom_takes_the_larger_drift(swap):
    # the same bands, 2% apart at the two ends
    cold, hot = FlatPlan(1400.0, shift=0.02), FlatPlan(1400.0, shift=-0.01)
    if swap:
        cold, hot = hot, cold
    plans = plans_of(cold, hot)
    result = dco.figures(plans, 27.0)

    worst = math.inf
    for target, start, band, miss, fails in dco.search_cases(plans):
        start_code = plans[start].code_for(band, target)
        ends = [plans[t].code_for(band, target) for t in (-40.0, 125.0)]
        worst = min(worst, dco.headroom_ratio(start_code, ends))
    assert result["headroom_ratio"] == pytest.approx(worst)
    assert result["headroom_ratio"] < 5


def fl4_plans(steep_band, shallow_band):
    # at N = 16 band 13 counts 261 and band 14 counts 251 at every temperature
    mid = {band: 1200.0 / (1 + 0.036 * band) for band in range(dco.COARSE_MAX + 1)}
    mid.update({13: 815.7, 14: 784.6})
    alpha = {band: 1.5e-4 for band in mid}
    alpha.update({steep_band: 2.5e-4, shallow_band: 0.6e-4})
    typical = MidPlan(mid, alpha)
    return plans_of(MidPlan(mid, alpha, shift=0.001), MidPlan(mid, alpha), typical)


@pytest.mark.parametrize("steep, shallow", [(13, 14), (14, 13)])
def test_headroom_rates_both_bands_of_a_tie(monkeypatch, steep, shallow):
    monkeypatch.setattr(dco, "TARGETS_MHZ", (800.0,))
    plans = fl4_plans(steep, shallow)
    cases = list(dco.search_cases(plans))
    assert {(band, miss) for _, _, band, miss, _ in cases} == {(13, 5), (14, 5)}

    # the shallow band drifts over the most codes, so it rates worst
    rating = {}
    for band in (13, 14):
        rating[band] = min(dco.headroom_ratio(plans[start].code_for(band, 800.0),
                                              [plans[t].code_for(band, 800.0) for t in (-40.0, 125.0)])
                           for start in plans)
    assert rating[shallow] < 0.5 * rating[steep]
    assert dco.figures(plans, 27.0)["headroom_ratio"] == pytest.approx(rating[shallow])


def slow_end_counts(end, neighbour):
    counts = {code: neighbour + 5 * (dco.COARSE_MAX - 1 - code) for code in range(dco.COARSE_MAX + 1)}
    counts[dco.COARSE_MAX] = end
    return counts


def fast_end_counts(end, neighbour):
    counts = {code: neighbour - 3 * (code - 1) for code in range(dco.COARSE_MAX + 1)}
    counts[0] = end
    return counts


# band 63 with the target below it: the miss against the step to band 62
@pytest.mark.parametrize("end, neighbour, fails", [
    (268, 276, True),   # 12 high, step 8
    (264, 276, False),  # 8 high, step 12
    (266, 277, True),   # 10 high, step 11, fails when band 63 counts one more
    (266, 278, False),  # 10 high, step 12, no phase fails
])
def test_slow_end_band_rule(end, neighbour, fails):
    counts = slow_end_counts(end, neighbour)
    assert dco.search_outcomes(counts.get)[0] == (dco.COARSE_MAX, end - 256)
    assert dco.calibration_fails(counts.get, dco.COARSE_MAX) is fails


# band 0 with the target above it: the miss against the step to band 1
@pytest.mark.parametrize("end, neighbour, fails", [
    (244, 236, True),   # 12 low, step 8
    (248, 236, False),  # 8 low, step 12
    (246, 236, True),   # 10 low, step 10, fails when band 1 counts one more
    (246, 235, False),  # 10 low, step 11, no phase fails
])
def test_fast_end_band_rule(end, neighbour, fails):
    counts = fast_end_counts(end, neighbour)
    assert dco.search_outcomes(counts.get)[0] == (0, 256 - end)
    assert dco.calibration_fails(counts.get, 0) is fails


@pytest.mark.parametrize("fast, slow", [(263, 247), (265, 249)])
def test_interior_band_never_fails(fast, slow):
    # bands 3 and 4 miss by 7 and 9 counts, in both orders
    counts = {code: fast + 10 * (3 - code) if code <= 3 else slow - 3 * (code - 4)
              for code in range(dco.COARSE_MAX + 1)}
    outcomes = dco.search_outcomes(counts.get)
    assert outcomes[0] == ((3, 7) if fast == 263 else (4, 7))
    assert not dco.calibration_fails(counts.get, 3) and not dco.calibration_fails(counts.get, 4)


def test_end_band_with_target_inside_does_not_fail():
    # band 63 nearer than band 62, and band 0 nearer than band 1, with the
    # target between the two
    slow = slow_end_counts(250, 270)
    assert dco.search_outcomes(slow.get)[0] == (dco.COARSE_MAX, 6)
    assert not dco.calibration_fails(slow.get, dco.COARSE_MAX)
    fast = fast_end_counts(262, 240)
    assert dco.search_outcomes(fast.get)[0] == (0, 6)
    assert not dco.calibration_fails(fast.get, 0)


@pytest.mark.parametrize("band, counts", [
    (64, {}),
    (-1, {}),
    (63.0, {}),
    (63, {63: 270}),
    (0, {0: 240, 1: 230.5}),
    (0, {0: -3, 1: 230}),
])
def test_calibration_rule_garbled(band, counts):
    with pytest.raises((ValueError, TypeError)):
        dco.calibration_fails(counts.get, band)


def end_plans(end_mhz):
    # at N = 12, band 63 at end_mhz and band 62 3.5% faster at every temperature
    mid = {band: 2000.0 / (1 + 0.033 * band) for band in range(dco.COARSE_MAX + 1)}
    mid.update({63: end_mhz, 62: end_mhz * 1.035})
    alpha = {band: 1.5e-4 for band in mid}
    return plans_of(MidPlan(mid, alpha, shift=0.001), MidPlan(mid, alpha), MidPlan(mid, alpha))


def test_end_band_failure_rates_zero(monkeypatch):
    # band 63 counts 268 against a step of 9, so every start fails
    monkeypatch.setattr(dco, "TARGETS_MHZ", (600.0,))
    plans = end_plans(628.6)
    cases = list(dco.search_cases(plans))
    assert {(band, fails) for _, _, band, _, fails in cases} == {(63, True)}
    assert dco.end_band_step(plans[27.0], 600.0, 63) == 9
    assert dco.figures(plans, 27.0)["headroom_ratio"] == 0.0


def test_end_band_within_one_band_is_rated(monkeypatch):
    # band 63 counts 263, 7 high, against a step of 9
    monkeypatch.setattr(dco, "TARGETS_MHZ", (600.0,))
    plans = end_plans(616.8)
    cases = list(dco.search_cases(plans))
    assert {(band, miss, fails) for _, _, band, miss, fails in cases} <= {(63, 7, False), (63, 8, False)}
    assert dco.figures(plans, 27.0)["headroom_ratio"] > 1.0


@pytest.mark.parametrize("fast_mhz, slow_mhz", [(821.9, 778.1), (828.1, 771.9)])
def test_interior_miss_is_rated(monkeypatch, fast_mhz, slow_mhz):
    # bands 13 and 14 count 263 and 249, or 265 and 247, at N = 16: misses
    # of 7 or more on both sides are a wide step, not a failure
    monkeypatch.setattr(dco, "TARGETS_MHZ", (800.0,))
    mid = {band: 1200.0 / (1 + 0.036 * band) for band in range(dco.COARSE_MAX + 1)}
    mid.update({13: fast_mhz, 14: slow_mhz})
    alpha = {band: 1.5e-4 for band in mid}
    plans = plans_of(MidPlan(mid, alpha, shift=0.001), MidPlan(mid, alpha), MidPlan(mid, alpha))
    cases = list(dco.search_cases(plans))
    assert min(miss for _, _, _, miss, _ in cases) >= 7
    assert not any(fails for *_, fails in cases)
    assert dco.figures(plans, 27.0)["headroom_ratio"] > 1.0
