# ----------------------------------------------------------------------------
# test_ring.py  the drawn ring's top band over temperature
# ----------------------------------------------------------------------------

import pytest

import ring


def test_lowest_temperature_figure_is_kept_in_both_orders():
    for values in ({-40.0: 900.0, 27.0: 850.0, 125.0: 700.0}, {-40.0: 700.0, 27.0: 850.0, 125.0: 900.0}):
        lowest, figures = ring.band_high(lambda temp: values[temp])
        assert lowest == 700.0
        assert figures == values


@pytest.mark.parametrize("bad", [0.0, -5.0, float("nan"), None])
def test_missing_frequency_fails(bad):
    with pytest.raises(ValueError):
        ring.band_high(lambda temp: bad if temp == 27.0 else 800.0)


def test_labels():
    assert ring.label(-40.0) == "m40c"
    assert ring.label(125.0) == "125c"
