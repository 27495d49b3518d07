# ----------------------------------------------------------------------------
# test_carry.py  carry steps of the fine bank
# ----------------------------------------------------------------------------

import math

import pytest

import carry
import dco


def ideal_pctrl(volts_per_code=-1e-4, start=0.6, bumps=None):
    """Control voltage at every code needed, with optional extra steps at some codes."""
    bumps = bumps or {}
    pctrl = {}
    for code in range(dco.FINE_MAX + 1):
        extra = sum(v for c, v in bumps.items() if code > c)
        pctrl[code] = start + volts_per_code * code + extra
    return pctrl


def linear_scale(mhz_per_volt=-2000.0, at_zero=1900.0):
    volts = (0.4, 0.5, 0.6)
    return carry.Scale(volts, [at_zero + mhz_per_volt * v for v in volts])


# ----------------------------------------------------------------------------
# Carries
# ----------------------------------------------------------------------------

def test_carry_codes():
    segments = carry.segment_carries()
    assert segments[0] == 63 and segments[-1] == 1983 and len(segments) == 31
    assert 1023 in segments and 1024 not in segments
    assert carry.low_carries() == [1, 3, 7, 15, 31]
    codes = carry.operating_codes(16)
    assert {0, 1023, 1024, 1983, 1984, 2047, 1024 + 31, 1024 + 32} <= set(codes)


def test_operating_codes_refuse_a_bad_segment():
    with pytest.raises(ValueError):
        carry.operating_codes(32)
    with pytest.raises(ValueError):
        carry.operating_codes(-1)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def test_uniform_bank_gives_one_lsb_everywhere():
    # 0.1 mV a code at 2000 MHz/V is 200 kHz a code
    steps = carry.carry_steps(ideal_pctrl(), linear_scale(), 16)
    assert len(steps) == 31 + 5 * 32
    assert all(step == pytest.approx(200.0, rel=1e-6) for step in steps.values())


def test_heavy_unit_shows_at_its_own_carry():
    # the unit switched on at 1023 to 1024 carries 1.5 LSB more
    pctrl = ideal_pctrl(bumps={1023: -1.5e-4})
    steps = carry.carry_steps(pctrl, linear_scale(), 16)
    assert steps[1023] == pytest.approx(500.0, rel=1e-6)
    assert steps[63] == pytest.approx(200.0, rel=1e-6)
    assert carry.worst_carry(steps) == (1023, pytest.approx(500.0, rel=1e-6))


def test_low_carry_is_copied_to_every_segment():
    # bit 5 one LSB heavy in segment 3, scaled into the other segments
    pctrl = ideal_pctrl(bumps={3 * 64 + 31: -1e-4})
    steps = carry.carry_steps(pctrl, linear_scale(), 3)
    assert steps[3 * 64 + 31] == pytest.approx(400.0, rel=0.03)
    assert steps[20 * 64 + 31] == pytest.approx(400.0, rel=0.03)
    assert steps[20 * 64 + 15] == pytest.approx(200.0, rel=0.03)


def test_step_follows_the_local_slope():
    volts = (0.4, 0.5, 0.6)
    scale = carry.Scale(volts, [1000.0 - 1000.0 * (v - 0.4) - 5000.0 * (v - 0.4) ** 2 for v in volts])
    steps = carry.carry_steps(ideal_pctrl(), scale, 0)
    # steeper at high pctrl, that is at low code
    assert steps[63] > 2.5 * steps[1983]
    assert steps[63] == pytest.approx(1e3 * 1e-4 * (1000.0 + 10000.0 * (0.6 - 63.5e-4 - 0.4)), rel=1e-3)


def test_worst_carry_in_both_orders():
    assert carry.worst_carry({63: 180.0, 127: 260.0}) == (127, 260.0)
    assert carry.worst_carry({63: 260.0, 127: 180.0}) == (63, 260.0)
    assert carry.worst_carry({63: 100.0, 127: -300.0}) == (127, 300.0)


def test_worst_carry_refuses_garbled_steps():
    with pytest.raises(ValueError):
        carry.worst_carry({})
    with pytest.raises(ValueError):
        carry.worst_carry({63: 180.0, 127: math.nan})
    with pytest.raises(ValueError):
        carry.worst_carry({63: "180"})


def test_missing_or_garbled_voltage_fails():
    pctrl = ideal_pctrl()
    del pctrl[1024]
    with pytest.raises(ValueError):
        carry.carry_steps(pctrl, linear_scale(), 16)
    pctrl = ideal_pctrl()
    pctrl[63] = math.inf
    with pytest.raises(ValueError):
        carry.carry_steps(pctrl, linear_scale(), 16)


def test_scale_refuses_bad_points():
    with pytest.raises(ValueError):
        carry.Scale((0.4, 0.4, 0.6), (900.0, 850.0, 800.0))
    with pytest.raises(ValueError):
        carry.Scale((0.4, 0.5, 0.6), (900.0, math.nan, 800.0))
    with pytest.raises(ValueError):
        carry.Scale((0.4, 0.5, 0.6), (900.0, 700.0, 800.0))


def test_check_spans_the_worst_carry():
    assert carry.check_codes(1) == (0, 256)
    assert carry.check_codes(383) == (0, 384)
    assert carry.check_codes(1023) == (768, 1024)
    assert carry.check_codes(1087) == (1024, 1280)
    assert carry.check_codes(1983) == (1791, 2047)
    with pytest.raises(ValueError):
        carry.check_codes(2047)
    with pytest.raises(ValueError):
        carry.check_codes(-1)


def test_scale_ratio():
    assert carry.scale_ratio(16.4, 16.0) == pytest.approx(1.025)
    assert carry.scale_ratio(8.0, 16.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        carry.scale_ratio(16.0, 0.0)
    with pytest.raises(ValueError):
        carry.scale_ratio(math.nan, 16.0)
