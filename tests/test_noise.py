"""Noise arithmetic of the noise bench"""

import math

import numpy as np
import pytest

from meanta import noise


def test_resistor_noise_known_answer():
    print("4kT/R of 1 MOhm at 27 C")
    assert noise.resistor_current_psd(1e6, 27.0) == pytest.approx(1.6576e-26, rel=1e-3)
    assert noise.resistor_current_psd(4e6, 27.0) == pytest.approx(1.6576e-26 / 4, rel=1e-3)


@pytest.mark.parametrize("resistance", [0.0, -1e6, float("nan")])
def test_resistor_noise_refuses_bad_resistance(resistance):
    with pytest.raises(ValueError):
        noise.resistor_current_psd(resistance, 27.0)


def test_tempco_lowers_resistance_when_hot():
    print("res_xhigh_po body at 85 C, 2 kOhm/sq")
    assert noise.tempco_factor(25.0, 2000.0) == 1.0
    assert noise.tempco_factor(85.0, 2000.0) == pytest.approx(1 - 2.47e-3 * 60 + 2.7e-6 * 3600, rel=1e-9)
    assert noise.tempco_factor(85.0, 2000.0) < 1 < noise.tempco_factor(-20.0, 2000.0)


def test_resistor_term_adds_in_power():
    print("3 and 4 pA/rtHz add to 5")
    temp_c, gain = 27.0, 0.5
    resistance = noise.resistor_current_psd(1.0, temp_c) * gain ** 2 / 16e-24
    assert noise.with_resistor(3e-12, gain, resistance, temp_c) == pytest.approx(5e-12, rel=1e-9)
    assert noise.with_resistor(3e-12, 0.0, resistance, temp_c) == pytest.approx(3e-12)


def test_interpolation_on_log_axes():
    frequencies = np.array([1.0, 10.0, 100.0, 1e4])
    assert noise.at_frequency(frequencies, 1 / frequencies, 1e3) == pytest.approx(1e-3, rel=1e-9)
    assert noise.at_frequency(frequencies, frequencies ** 2, 10.0) == pytest.approx(100.0)


def test_interpolation_refuses_outside_or_negative():
    frequencies = np.array([10.0, 100.0])
    with pytest.raises(RuntimeError):
        noise.at_frequency(frequencies, np.array([1.0, 2.0]), 1.0)
    with pytest.raises(RuntimeError):
        noise.at_frequency(frequencies, np.array([1.0, -2.0]), 20.0)


def test_sweep_reading(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0 2.0\n 10.0 3.0\n")
    frequencies, values = noise.read_sweep(good)
    assert list(frequencies) == [1.0, 10.0] and list(values) == [2.0, 3.0]


@pytest.mark.parametrize("text", ["", "1.0 2.0\n", "1.0 abc\n10.0 3.0\n", "10.0 2.0\n1.0 3.0\n", "1.0 nan\n10.0 3.0\n"])
def test_sweep_reading_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        noise.read_sweep(path)


def test_sweep_reading_refuses_missing(tmp_path):
    with pytest.raises(RuntimeError):
        noise.read_sweep(tmp_path / "absent.txt")
    assert math.isfinite(noise.TNOM)
