"""ENC with CR-RC shaping"""

import numpy as np
import pytest

from fulrest.enc import ELECTRON, charge_peak, enc, shot_noise_enc

FREQUENCY = np.logspace(0, 9, 901)
SHAPING = 1e-6


def preamp(feedback_resistance, feedback_capacitance=1e-12):
    return feedback_resistance / (1 + 2j * np.pi * FREQUENCY * feedback_resistance * feedback_capacitance)


def crrc_of_decaying_step(time, amplitude, decay, shaping):
    """CR-RC response to amplitude * exp(-t / decay), by partial fractions."""
    a, b = 1 / decay, 1 / shaping
    return amplitude / shaping * (-a / (b - a) ** 2 * np.exp(-a * time) + a / (b - a) ** 2 * np.exp(-b * time)
                                  + b / (b - a) * time * np.exp(-b * time))


def test_peak_of_decaying_preamp():
    time = np.linspace(0, 10e-6, 20001)
    expected = crrc_of_decaying_step(time, 1 / 1e-12, 10e-6, SHAPING).max()
    assert charge_peak(FREQUENCY, preamp(10e6), SHAPING) == pytest.approx(expected, rel=0.002)


def test_peak_scales_with_feedback_capacitance():
    one = charge_peak(FREQUENCY, preamp(10e6, 1e-12), SHAPING)
    two = charge_peak(FREQUENCY, preamp(5e6, 2e-12), SHAPING)
    assert one / two == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("parallel, series", [(1e-14, 0.0), (0.0, 5e-9), (1e-14, 5e-9), (3e-14, 2e-9)])
def test_white_series_and_parallel(parallel, series):
    capacitance = 6e-12
    transfer = preamp(1e9)
    density = np.sqrt(parallel**2 * np.abs(transfer) ** 2 + (series * capacitance / 1e-12) ** 2)
    expected = np.sqrt(np.e**2 / 8 * (parallel**2 * SHAPING + series**2 * capacitance**2 / SHAPING)) / ELECTRON
    assert enc(FREQUENCY, density, FREQUENCY, transfer, SHAPING) == pytest.approx(expected, rel=0.02)


def test_twice_the_noise_density_is_twice_the_enc():
    transfer = preamp(1e9)
    density = np.full(FREQUENCY.size, 5e-9 * 6)
    assert enc(FREQUENCY, 2 * density, FREQUENCY, transfer) / enc(FREQUENCY, density, FREQUENCY, transfer) == pytest.approx(2)


def test_short_transfer_fails():
    with pytest.raises(ValueError):
        charge_peak(FREQUENCY[:5], preamp(1e9)[:5], SHAPING)


def test_shot_noise_of_leakage_is_a_parallel_white_source():
    transfer = preamp(1e9)
    parallel = np.sqrt(2 * ELECTRON * 100e-12)
    density = parallel * np.abs(transfer)
    assert shot_noise_enc(100e-12) == pytest.approx(enc(FREQUENCY, density, FREQUENCY, transfer), rel=0.02)
    assert shot_noise_enc(100e-12) == pytest.approx(34, abs=1)
