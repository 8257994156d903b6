"""Production trim of the decay constant"""

import dataclasses

from .ladder import NOMINAL, decay_constant, every_code, line_weight

TARGET = 10e-6
# assumed unit capacitance over Cf: 8 fF over 1 pF, known to about 30 %
ASSUMED_RATIO = 0.008
MAX_MEASUREMENTS = 6


class TrimError(RuntimeError):
    """The decay constant cannot be brought to its target with the codes that the ladder has."""


@dataclasses.dataclass
class TrimResult:
    code: object
    tau: float
    untrimmed: float
    steps: list


def best_code(model, target):
    """The code whose modelled decay constant is nearest the target. Refuses a target beyond both ends."""
    ranked = sorted(every_code(), key=lambda code: model(code))
    lowest, highest = model(ranked[0]), model(ranked[-1])
    step_low = model(ranked[1]) - lowest
    step_high = highest - model(ranked[-2])
    if target < lowest - step_low / 2 or target > highest + step_high / 2:
        raise TrimError(f"target {target * 1e6:.3f} us is outside the ladder's span {lowest * 1e6:.3f} to {highest * 1e6:.3f} us")
    return min(ranked, key=lambda code: abs(model(code) - target))


def nearer_end(ends, target=TARGET):
    """The end of the range whose measured decay constant lies nearer the target."""
    return min(ends, key=lambda end: abs(ends[end] - target))


def refused_report(ends, target=TARGET):
    """Lines for a die that the procedure refuses: the nearer end as a note, and a decay constant of 0 that fails its row."""
    code = nearer_end(ends, target)
    return [f"trim: refused, the nearer end is {code} at {ends[code] * 1e6:.4f} us (a note, not the figure)",
            "tau_us = 0"]


def trim(measure, target=TARGET, ratio=ASSUMED_RATIO, start=NOMINAL, report=print):
    """Measure at the start code, pick a code from the ladder expression, and correct it from each new measurement.

    measure(code) returns the decay constant in seconds measured at that code.
    """
    steps = []
    measured = {}

    def take(code):
        tau = measure(code)
        steps.append((code, tau))
        measured[code] = tau
        report(f"trim: {code}: tau = {tau * 1e6:.4f} us")
        return tau

    untrimmed = take(start)
    unit_rc = untrimmed / (start.units * (1 - ratio * line_weight(start)))
    code = best_code(lambda candidate: decay_constant(candidate, unit_rc, ratio), target)

    # Correct in proportion, each range by its own last measurement, until a code comes round again.
    # The expression is first order in the line's capacitance, so its error differs between ranges,
    # and a correction carried across a range boundary can land a step or more away.
    scales = {}

    def predicted(candidate):
        nearest = min(scales, key=lambda measured_range: (abs(measured_range - candidate.range), -scales[measured_range][0]))
        return scales[nearest][1] * decay_constant(candidate, unit_rc, ratio)

    while code not in measured and len(steps) < MAX_MEASUREMENTS:
        scales[code.range] = (len(steps), take(code) / decay_constant(code, unit_rc, ratio))
        code = best_code(predicted, target)
    final = min(measured, key=lambda candidate: abs(measured[candidate] - target))
    return TrimResult(final, measured[final], untrimmed, steps)
