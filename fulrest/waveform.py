"""Simulator output files"""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, empty, garbled or of the wrong shape."""


def read_columns(path, columns=2):
    """Rows of numbers from an ngspice wrdata file, as an array of shape (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) < columns or not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: expected {columns} finite columns: {line.strip()[:60]!r}")
        rows.append(values[:columns])
    if len(rows) < 2:
        raise WaveformError(f"{path}: empty waveform")
    return np.array(rows)


def read_waveform(path):
    """Time and value of a transient written by wrdata."""
    data = read_columns(path, 2)
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, value


def read_spectrum(path, columns=3):
    """Frequency and the rest of the columns of an AC or noise file written by wrdata."""
    data = read_columns(path, columns)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise WaveformError(f"{path}: frequency is not positive and increasing")
    return data
