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


def read_raw(path):
    """Names and values of the vectors in an ngspice ASCII raw file of one real plot.

    Values are returned by column, one a vector in the order of the header, because
    some models give two noise sources the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()

    # read the header
    header = {}
    names = []
    number = 0
    for number, line in enumerate(lines, 1):
        if line.startswith("Values:"):
            break
        if line.startswith("\t"):
            words = line.split("\t")
            if len(words) < 4 or words[1] != str(len(names)):
                raise WaveformError(f"{path}:{number}: not variable {len(names)}: {line.strip()[:60]!r}")
            names.append(words[2])
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise WaveformError(f"{path}: no values")
    if header.get("Flags") != "real":
        raise WaveformError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        variables, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no count of variables or points") from None
    if variables != len(names) or variables < 2 or points < 2:
        raise WaveformError(f"{path}: {len(names)} variables listed of {variables}, {points} points")

    # read the values, each point an index followed by one value a variable
    rows = []
    for number, line in enumerate(lines[number:], number + 1):
        words = line.split()
        if not words:
            continue
        if not line.startswith("\t"):
            if rows and len(rows[-1]) != variables:
                raise WaveformError(f"{path}:{number}: point {len(rows) - 1} has {len(rows[-1])} of {variables} values")
            if words[0] != str(len(rows)):
                raise WaveformError(f"{path}:{number}: expected point {len(rows)}: {line.strip()[:60]!r}")
            rows.append([])
            words = words[1:]
        if not rows or len(words) != 1:
            raise WaveformError(f"{path}:{number}: expected one value: {line.strip()[:60]!r}")
        try:
            value = float(words[0])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: not finite: {line.strip()[:60]!r}")
        rows[-1].append(value)
    if len(rows) != points or len(rows[-1]) != variables:
        raise WaveformError(f"{path}: {len(rows)} of {points} points, the last with {len(rows[-1]) if rows else 0} of {variables} values")
    return names, np.array(rows)
