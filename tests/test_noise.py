"""Closed form of the distributed resistor's noise"""

import numpy as np
import pytest

from fulrest import ladder_check
from fulrest.noise import corner_frequency, line_current_noise, thermal_current_noise

R, C = 10e6, 0.32e-12


def test_white_below_corner():
    low = corner_frequency(R, C) / 1e3
    assert line_current_noise(low, R, C) / thermal_current_noise(R) == pytest.approx(1, rel=0.01)


def test_square_root_slope_above_corner():
    high = corner_frequency(R, C) * np.array([1e3, 1e4])
    density = line_current_noise(high, R, C)
    slope = np.log10(density[1] / density[0])
    assert slope == pytest.approx(0.5, abs=0.02)


def test_factor_of_two_in_resistance_or_capacitance_is_seen():
    base = line_current_noise(np.array([1e3, 1e6]), R, C)
    assert line_current_noise(1e3, 2 * R, C) / base[0] == pytest.approx(0.5, rel=0.02)
    assert line_current_noise(1e6, R, 2 * C) / base[1] > 1.3


def test_known_point_above_corner():
    # well above the corner the ratio of sin + sinh to cosh - cos is 1
    frequency = 1e9
    expected = thermal_current_noise(R) * R * np.sqrt(np.pi * C * frequency / R)
    assert line_current_noise(frequency, R, C) == pytest.approx(expected, rel=1e-6)


def test_temperature_enters_as_kelvin():
    assert thermal_current_noise(R, 85.0) / thermal_current_noise(R, 27.0) == pytest.approx(358.15 / 300.15)


def test_bad_values_fail():
    with pytest.raises(ValueError):
        line_current_noise(1e3, -R, C)
    with pytest.raises(ValueError):
        line_current_noise(-1.0, R, C)


def band_noise(deviations):
    """Noise of the closed form in the band, with its power off by the given fractions at 1 kHz, 10 kHz, 100 kHz and 1 MHz."""
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    power = line_current_noise(frequency, R, C, 27.0) * (1 + np.array(deviations))
    return np.column_stack([frequency, np.sqrt(power)])


@pytest.mark.parametrize("deviations", [[0.02, -0.08, 0.0, 0.05], [0.05, 0.0, -0.08, 0.02]])
def test_worst_error_is_the_largest_deviation_in_either_order(deviations):
    assert ladder_check.worst_error(band_noise(deviations), R, C, 27.0) == pytest.approx(8.0, rel=1e-6)


def test_ladder_check_without_its_variables_fails(tmp_path):
    assert ladder_check.main({}) == 1
    assert ladder_check.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert ladder_check.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"}) == 1
