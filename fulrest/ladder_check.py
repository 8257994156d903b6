"""Ladder noise against the closed form"""

import os
import sys
from pathlib import Path

import numpy as np

from .noise import line_current_noise
from .waveform import WaveformError, read_spectrum

BAND = (1e3, 1e6)


def line_values(differential, common):
    """Resistance from the admittance at the lowest frequency, capacitance from the common-mode admittance at 1 kHz."""
    resistance = 1 / differential[0, 1]
    at = np.argmin(np.abs(np.log(common[:, 0] / 1e3)))
    capacitance = common[at, 2] / (2 * np.pi * common[at, 0])
    if not (resistance > 0 and capacitance > 0):
        raise WaveformError(f"the ladder's resistance {resistance:.3g} or capacitance {capacitance:.3g} is not positive")
    return resistance, capacitance


def worst_error(noise, resistance, capacitance, celsius):
    """Largest deviation of the simulated noise power from the closed form in the band, in percent."""
    frequency, density = noise[:, 0], noise[:, 1] ** 2
    band = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    if band.sum() < 3:
        raise WaveformError("the noise sweep does not cover 1 kHz to 1 MHz")
    closed = line_current_noise(frequency[band], resistance, capacitance, celsius)
    return float(np.max(np.abs(density[band] / closed - 1)) * 100)


def main(environ=os.environ):
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise WaveformError(f"not run by signoff: {', '.join(missing)} unset")
        folder, celsius = Path(environ["SIGNOFF_DIR"]), float(environ["SIGNOFF_TEMP"])
        noise = read_spectrum(folder / "ladder_noise.txt", 2)
        resistance, capacitance = line_values(read_spectrum(folder / "ladder_differential.txt", 3), read_spectrum(folder / "ladder_common.txt", 3))
        error = worst_error(noise, resistance, capacitance, celsius)
    except (WaveformError, ValueError) as failure:
        print(f"ladder: failed: {failure}", file=sys.stderr)
        return 1
    print(f"ladder_r_mohm = {resistance / 1e6:.4f}")
    print(f"ladder_c_ff = {capacitance * 1e15:.2f}")
    print(f"noise_err_pct = {error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
