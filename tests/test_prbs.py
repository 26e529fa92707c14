import numpy as np
import pytest

from makeflat import prbs

# x^7 + x^6 + 1 from the all-ones state, worked by hand from the recurrence
FIRST_20 = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]


def test_prbs7_first_bits():
    assert prbs.prbs7(20).tolist() == FIRST_20


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))
    assert int(bits[:127].sum()) == 64


def test_prbs15_period():
    bits = prbs.prbs(15, 2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert not np.array_equal(bits[:100], bits[16383:16483])


def test_zero_seed_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_align_finds_offset_and_polarity():
    sent = prbs.prbs7(400)
    offset, inverted, errors = prbs.align(sent[37:37 + 254], sent)
    assert (offset % 127, inverted, errors) == (37, False, 0)
    offset, inverted, errors = prbs.align(1 - sent[5:5 + 254], sent)
    assert (offset % 127, inverted, errors) == (5, True, 0)
