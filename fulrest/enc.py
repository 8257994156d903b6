"""Equivalent noise charge with CR-RC shaping"""

import numpy as np

ELECTRON = 1.602176634e-19
FFT_POINTS = 1 << 16


def crrc(frequency, tau):
    """CR-RC shaper of equal time constants, unity gain at its peak frequency times 2."""
    s = 2j * np.pi * np.asarray(frequency) * tau
    return s / (1 + s) ** 2


def charge_peak(frequency, transimpedance, tau):
    """Peak of the shaped response to a unit charge at the input, in V/C.

    transimpedance is the complex V(OUT)/I(IN) on an increasing frequency grid. It is
    interpolated in magnitude and phase onto an even grid and turned into time by an inverse FFT.
    """
    frequency = np.asarray(frequency, dtype=float)
    transimpedance = np.asarray(transimpedance, dtype=complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the transfer needs at least 10 points of increasing frequency")
    # a window of 400 shaping times, sampled at 1/160 of one
    step = 1 / (400 * tau)
    even = np.arange(FFT_POINTS // 2 + 1) * step
    even = even[even <= frequency[-1]]
    magnitude = np.exp(np.interp(np.log(np.maximum(even, frequency[0])), np.log(frequency), np.log(np.abs(transimpedance))))
    phase = np.interp(np.log(np.maximum(even, frequency[0])), np.log(frequency), np.unwrap(np.angle(transimpedance)))
    shaped = magnitude * np.exp(1j * phase) * crrc(even, tau)
    spectrum = np.zeros(FFT_POINTS // 2 + 1, dtype=complex)
    spectrum[: even.size] = shaped
    response = np.fft.irfft(spectrum, FFT_POINTS) * FFT_POINTS * step
    return float(np.max(np.abs(response)))


def shaped_noise(frequency, density, tau):
    """RMS of an output noise density (V/rtHz, one-sided) after the shaper, by the trapezoidal rule."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    power = density**2 * np.abs(crrc(frequency, tau)) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def shot_noise_enc(current, tau=1e-6):
    """ENC in electrons of the shot noise 2qI of a leakage current, which ngspice's current sources lack."""
    return float(np.sqrt(np.e**2 / 8 * 2 * ELECTRON * current * tau)) / ELECTRON


def enc(noise_frequency, density, transfer_frequency, transimpedance, tau=1e-6):
    """ENC in electrons of an output noise density, with the charge transfer of the same circuit."""
    return shaped_noise(noise_frequency, density, tau) / charge_peak(transfer_frequency, transimpedance, tau) / ELECTRON
