"""Endpoint INL and DNL arithmetic"""

import numpy as np
import pytest

from meanta import linearity

LSB = 31.4e-9


def ideal():
    return np.arange(256) * LSB


def test_ideal_sweep_has_no_error():
    print("a straight line of 31.4 nA steps")
    assert linearity.worst(linearity.endpoint_inl(ideal())) == pytest.approx(0, abs=1e-9)
    assert linearity.worst(linearity.dnl(ideal())) == pytest.approx(0, abs=1e-9)


def test_bit_error_gives_its_known_inl_and_dnl():
    print("bit 6 two units short: INL -2 + 2 x 64/255 at code 64, DNL -2 at code 64 and +2 at code 128")
    codes = np.arange(256)
    currents = codes * LSB - 2 * LSB * ((codes >> 6) & 1)
    inl = linearity.endpoint_inl(currents)
    step = linearity.dnl(currents)
    # The endpoint line loses 2 units over 255 codes, and every code with bit 6 loses 2 units
    lsb = (255 - 2) / 255
    assert inl[64] == pytest.approx((64 - 2) / lsb - 64, rel=1e-9)
    assert inl[64] < 0 and inl[128] > 0
    assert step[63] == pytest.approx((1 - 2) / lsb - 1, rel=1e-9)
    assert step[127] == pytest.approx((1 + 2) / lsb - 1, rel=1e-9)
    assert linearity.worst(inl) == pytest.approx(abs(inl[64]), rel=1e-9)


def test_scale_and_offset_cancel():
    print("endpoint INL is blind to a gain of 1.2 and an offset of 5 nA")
    codes = np.arange(256)
    currents = codes * LSB + 0.3 * LSB * np.sin(codes)
    scaled = 5e-9 + 1.2 * currents
    assert np.allclose(linearity.endpoint_inl(scaled), linearity.endpoint_inl(currents), atol=1e-12)


@pytest.mark.parametrize("errors, expected", [([0.2, -0.7, 0.5], 0.7), ([-0.2, 0.7, -0.5], 0.7), ([0.9, -0.1], 0.9), ([-0.1, 0.9], 0.9)])
def test_worst_takes_the_largest_magnitude_in_either_order(errors, expected):
    print(f"worst of {errors}")
    assert linearity.worst(errors) == pytest.approx(expected)


@pytest.mark.parametrize("currents", [np.arange(255) * LSB, np.append(np.arange(255) * LSB, np.nan), np.arange(256)[::-1] * LSB, np.zeros(256)])
def test_garbled_sweeps_fail(currents):
    print("too few codes, a nan, a falling sweep and a flat sweep")
    with pytest.raises(ValueError):
        linearity.endpoint_inl(currents)
    with pytest.raises(ValueError):
        linearity.dnl(currents)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        linearity.worst([])
