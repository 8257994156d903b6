"""Feedback ladder model"""

import dataclasses

FIXED_UNITS = 16
RANGE_CODES = range(4)
TRIM_CODES = range(16)

# sections from the IN end: (control bit, units), as placed in the feedback network
SECTIONS = [("RANGE1", 8)] * 4 + [("RANGE0", 8)] * 2 + [("TRIM3", 8), ("TRIM2", 4), ("TRIM1", 2), ("TRIM0", 1)]


@dataclasses.dataclass(frozen=True, order=True)
class Code:
    range: int
    trim: int

    def __post_init__(self):
        if self.range not in RANGE_CODES or self.trim not in TRIM_CODES:
            raise ValueError(f"code RANGE {self.range}, TRIM {self.trim} is out of range")

    @property
    def bits(self):
        """Level of each control pin, by name."""
        found = {f"RANGE{bit}": (self.range >> bit) & 1 for bit in range(2)}
        found |= {f"TRIM{bit}": (self.trim >> bit) & 1 for bit in range(4)}
        return found

    @property
    def units(self):
        return FIXED_UNITS + 16 * self.range + self.trim

    def __str__(self):
        return f"RANGE {self.range} TRIM {self.trim} ({self.units} units)"


NOMINAL = Code(1, 8)
TOP = Code(3, 15)


def every_code():
    return [Code(r, t) for r in RANGE_CODES for t in TRIM_CODES]


def line_weight(code):
    """Sum of each unit capacitance times x (1 - x) at its position x along the resistance from IN.

    The result is in units of one unit's capacitance. Half of a unit's capacitance sits at each end,
    and a bypassed section keeps its whole capacitance at the node where it is shorted.
    """
    total = code.units
    position, weight = 0, 0.0

    def at(place, share):
        x = place / total
        return share * x * (1 - x)

    for bit, units in SECTIONS:
        if code.bits[bit]:
            for _ in range(units):
                weight += at(position, 0.5) + at(position + 1, 0.5)
                position += 1
        else:
            weight += at(position, units)
    for _ in range(FIXED_UNITS):
        weight += at(position, 0.5) + at(position + 1, 0.5)
        position += 1
    return weight


def decay_constant(code, unit_rc, ratio):
    """tau = Rf (Cf - sum Ck xk (1 - xk)), with unit_rc = one unit's resistance times Cf and ratio = unit capacitance / Cf."""
    return unit_rc * code.units * (1 - ratio * line_weight(code))
