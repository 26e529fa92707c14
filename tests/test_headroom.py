import numpy as np
import pytest

from makeflat.headroom import HeadroomError, level_headroom


def linear_table(full_scale, start=0.0):
    return start + np.arange(128) * full_scale / 127


def test_known_headroom():
    assert level_headroom(linear_table(0.760), 0.380) == pytest.approx(2.0, rel=1e-9)
    assert level_headroom(linear_table(0.690), 0.526) == pytest.approx(0.690 / 0.526, rel=1e-9)


def test_full_scale_is_taken_from_code_zero():
    # a 10 mV threshold at code 0 does not count as range
    assert level_headroom(linear_table(0.600, start=0.010), 0.500) == pytest.approx(1.2, rel=1e-9)


def test_larger_cursor_gives_less_headroom():
    table = linear_table(0.700)
    assert level_headroom(table, 0.350) > level_headroom(table, 0.525)
    assert level_headroom(linear_table(0.800), 0.5) > level_headroom(linear_table(0.600), 0.5)


@pytest.mark.parametrize("table", [None, [], linear_table(0.7)[:127], np.zeros((2, 64)),
                                   ["a"] * 128])
def test_missing_or_short_table_fails(table):
    with pytest.raises(HeadroomError):
        level_headroom(table, 0.4)


def test_garbled_table_fails():
    table = linear_table(0.7)
    table[40] = np.nan
    with pytest.raises(HeadroomError):
        level_headroom(table, 0.4)
    with pytest.raises(HeadroomError, match="does not rise"):
        level_headroom(linear_table(0.7)[::-1], 0.4)
    with pytest.raises(HeadroomError, match="does not rise"):
        level_headroom(-linear_table(0.7), 0.4)


@pytest.mark.parametrize("h0", [None, "h0", 0.0, -0.4, float("nan"), float("inf")])
def test_bad_cursor_fails(h0):
    with pytest.raises(HeadroomError):
        level_headroom(linear_table(0.7), h0)


def test_millivolts_are_refused():
    with pytest.raises(HeadroomError, match="volts"):
        level_headroom(linear_table(700.0), 0.4)
    with pytest.raises(HeadroomError, match="volts"):
        level_headroom(linear_table(0.7), 400.0)
