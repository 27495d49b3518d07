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


def test_deck_of_the_drawn_block_alone_has_no_bias_cell(tmp_path):
    import dco
    deck = tmp_path / "ring_bench.sp"
    dco.write_deck(deck, "header.spice", "cells.spice", "tt_1v80_27c", reference_ua=80.0)
    text = deck.read_text()
    assert "Xbias" not in text
    assert "Iref  vdd    nbias  80u" in text
    assert "XMO   nbias  nbias  0  0" in text


def test_deck_with_the_bias_cell_keeps_it(tmp_path):
    import dco
    deck = tmp_path / "dco_bench.sp"
    dco.write_deck(deck, "header.spice", "cells.spice", "tt_1v80_27c")
    text = deck.read_text()
    assert "Xbias vdd 0 pd nbias bias" in text
    assert "Iref" not in text


@pytest.mark.parametrize("bad", [0.0, -80.0])
def test_reference_must_be_positive(tmp_path, bad):
    import dco
    with pytest.raises(ValueError):
        dco.write_deck(tmp_path / "x.sp", "h", "n", "tt_1v80_27c", reference_ua=bad)
