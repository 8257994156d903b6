"""Distributed feedback resistor noise"""

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def thermal_current_noise(resistance, celsius=27.0):
    """White current noise density 4kT/R of a lumped resistor, in A^2/Hz."""
    return 4 * BOLTZMANN * (celsius + KELVIN) / resistance


def line_current_noise(frequency, resistance, capacitance, celsius=27.0):
    """Terminal current noise density of a uniform RC line to ground, in A^2/Hz.

    The closed form is that of Capra and Pullia, Measurement of the Power Spectral
    Density of Noise Produced by a Large Integrated Feedback Resistor for
    Charge-Sensitive Preamplifiers, Section II.
    """
    frequency = np.asarray(frequency, dtype=float)
    if resistance <= 0 or capacitance <= 0 or np.any(frequency < 0):
        raise ValueError("resistance and capacitance must be positive, frequencies not negative")
    x = 2 * np.sqrt(np.pi * resistance * capacitance * frequency)
    kt4 = 4 * BOLTZMANN * (celsius + KELVIN)
    density = np.empty_like(x)

    # use the series near zero, where cosh - cos cancels
    small = x < 0.1
    density[small] = kt4 / resistance * (1 + x[small] ** 4 / 180)

    # scale by 2 exp(-x) elsewhere, so that nothing overflows
    xl = x[~small]
    decay = np.exp(-xl)
    ratio = (2 * np.sin(xl) * decay + 1 - decay**2) / (1 + decay**2 - 2 * np.cos(xl) * decay)
    density[~small] = kt4 * np.sqrt(np.pi * capacitance * frequency[~small] / resistance) * ratio
    return density


def corner_frequency(resistance, capacitance):
    """Frequency below which the line's noise is white, 1/(pi R C)."""
    return 1 / (np.pi * resistance * capacitance)
