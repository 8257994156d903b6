"""Decay constant fit"""

import dataclasses

import numpy as np

from .waveform import WaveformError

GRID_POINTS = 2000
SEARCH_STEPS = 120

# windows after a charge: the baseline before it, the trim's fit and the tail. At the long codes
# OUT falls slowly for the first microseconds while the ladder's own capacitance charges, and the
# decay that a pole-zero network must cancel is that of the tail.
BASELINE_SPAN = 1e-6
FIT_START, FIT_STOP = 6e-6, 40e-6
TAIL_START, TAIL_STOP = 8e-6, 40e-6


@dataclasses.dataclass(frozen=True)
class Decay:
    tau: float
    amplitude: float
    baseline: float
    rms_error: float


def _amplitude_fit(time, distance, tau):
    shape = np.exp(-time / tau)
    amplitude = float(distance @ shape / (shape @ shape))
    return amplitude, float(np.mean((distance - amplitude * shape) ** 2))


def _resampled(time, value, start, stop):
    """The samples between start and stop on an even grid, so that the simulator's dense steps carry no extra weight."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise WaveformError("a decay fit needs matching time and value arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"fit window {start:g} to {stop:g} s is outside the waveform {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, GRID_POINTS)
    return grid, np.interp(grid, time, value)


def fit_decay(time, value, start, stop, baseline, polarity=1):
    """Fit baseline + amplitude * exp(-(t - start) / tau) to the samples between start and stop, with the baseline given.

    polarity is the expected sign of the amplitude. A pulse of the other sign is refused.
    """
    grid, sampled = _resampled(time, value, start, stop)
    distance = sampled - baseline
    local = grid - start
    span = stop - start

    # search log(tau) by golden section, with the amplitude solved by least squares at each step
    low, high = np.log(span / 200), np.log(span * 200)
    golden = (np.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    error_a, error_b = _amplitude_fit(local, distance, np.exp(a))[1], _amplitude_fit(local, distance, np.exp(b))[1]
    for _ in range(SEARCH_STEPS):
        if error_a < error_b:
            high, b, error_b = b, a, error_a
            a = high - golden * (high - low)
            error_a = _amplitude_fit(local, distance, np.exp(a))[1]
        else:
            low, a, error_a = a, b, error_b
            b = low + golden * (high - low)
            error_b = _amplitude_fit(local, distance, np.exp(b))[1]
    tau = float(np.exp((low + high) / 2))
    amplitude, error = _amplitude_fit(local, distance, tau)

    if amplitude * polarity <= 0:
        raise WaveformError(f"the pulse has the wrong sign (amplitude {amplitude:.3g})")
    if tau >= span * 199 or tau <= span / 199:
        raise WaveformError(f"no decay found in the window (tau {tau:.3g} s against a window of {span:.3g} s)")
    return Decay(tau, amplitude, float(baseline), float(np.sqrt(error)))


def baseline_before(time, value, step, span):
    """Mean of the samples of OUT within the span before the step."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    before = (time >= step - span) & (time < step)
    if time[0] > step - span or np.count_nonzero(before) < 4:
        raise WaveformError(f"no {span:g} s of baseline before the step at {step:g} s")
    return float(np.mean(value[before]))


def decay_after(time, value, step, polarity=1):
    """The trim's measurement: the fit over the tail window after a charge at the step, against the baseline before it."""
    baseline = baseline_before(time, value, step, BASELINE_SPAN)
    return fit_decay(time, value, step + FIT_START, step + FIT_STOP, baseline, polarity)


def tail_time_constant(time, value, step, start=TAIL_START, stop=TAIL_STOP, baseline_span=BASELINE_SPAN, polarity=1):
    """Time constant of the exponential tail between start and stop after the step, against the baseline before it.

    A straight line is fitted to the log of OUT's distance from the baseline, each sample weighted by that distance.
    """
    grid, sampled = _resampled(time, value, step + start, step + stop)
    distance = polarity * (sampled - baseline_before(time, value, step, baseline_span))
    if np.any(distance <= 0):
        raise WaveformError("the tail reaches the baseline or has the wrong sign")
    slope, _ = np.polyfit(grid - step, np.log(distance), 1, w=distance)
    if slope >= 0:
        raise WaveformError("the tail does not decay")
    return float(-1 / slope)
