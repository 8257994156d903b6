"""Ladder expression and trim procedure"""

import pytest

from fulrest.ladder import NOMINAL, TOP, Code, decay_constant, every_code, line_weight
from fulrest.trim import ASSUMED_RATIO, TrimError, best_code, nearer_end, refused_report, trim

UNIT_RC = 266e3 * 1e-12


def test_code_units_and_bits():
    assert NOMINAL.units == 40 and TOP.units == 79 and Code(0, 0).units == 16
    assert Code(2, 5).bits == {"RANGE0": 0, "RANGE1": 1, "TRIM0": 1, "TRIM1": 0, "TRIM2": 1, "TRIM3": 0}
    assert len({code.units for code in every_code()}) == 64
    with pytest.raises(ValueError):
        Code(4, 0)
    with pytest.raises(ValueError):
        Code(0, 16)


def test_uniform_line_weight_is_a_sixth():
    # with every section in circuit, the ladder is a uniform line of 79 units
    assert line_weight(TOP) == pytest.approx(79 / 6, rel=0.001)


def test_bypassed_group_inside_the_line_still_counts():
    # RANGE 1, TRIM 0: the bypassed TRIM sections sit 16 units from IN, halfway along the line
    code = Code(1, 0)
    inside = 8 + 4 + 2 + 1
    x = 16 / code.units
    uniform = code.units / 6
    assert line_weight(code) == pytest.approx(uniform + inside * x * (1 - x), rel=0.01)


def test_nominal_code_gives_ten_microseconds_at_typical():
    assert decay_constant(NOMINAL, UNIT_RC, ASSUMED_RATIO) == pytest.approx(10e-6, rel=0.02)


def plant(unit_rc, ratio):
    return lambda code: decay_constant(code, unit_rc, ratio)


@pytest.mark.parametrize("sheet", [0.75, 1.0, 1.25])
@pytest.mark.parametrize("capacitance_error", [0.7, 1.0, 1.3])
def test_trim_reaches_target_within_half_a_step(sheet, capacitance_error):
    measure = plant(UNIT_RC * sheet * 0.9, ASSUMED_RATIO * capacitance_error)
    result = trim(measure, report=lambda line: None)
    assert result.tau == pytest.approx(10e-6, rel=0.018)
    assert result.tau == measure(result.code)
    assert len(result.steps) <= 3


def test_unit_capacitance_thirty_percent_off_is_corrected():
    # bcs with 13 fF units: the first code, from the assumed 8 fF, misses by more than the correction leaves
    measure = plant(UNIT_RC * 0.75 * 0.9, 0.013)
    result = trim(measure, report=lambda line: None)
    first_code, first_tau = result.steps[1]
    assert abs(result.tau - 10e-6) <= abs(first_tau - 10e-6)
    assert result.tau == pytest.approx(10e-6, rel=0.018)


def test_range_boundary_is_crossed_back():
    # the expression reads low at RANGE 2 and 3, as the model of the extracted line shows;
    # one correction carried from RANGE 2 back to RANGE 1 left 9.43 us here
    line = plant(UNIT_RC * 0.85, 0.008)
    result = trim(lambda code: line(code) * (1.0, 0.99, 1.05, 1.2)[code.range], report=lambda line: None)
    assert result.tau == pytest.approx(10e-6, rel=0.018)
    assert len(result.steps) <= 6


def test_out_of_range_is_refused():
    with pytest.raises(TrimError):
        trim(plant(UNIT_RC * 0.3, ASSUMED_RATIO), report=lambda line: None)
    with pytest.raises(TrimError):
        trim(plant(UNIT_RC * 3, ASSUMED_RATIO), report=lambda line: None)


def test_best_code_picks_nearest_in_both_orders():
    model = plant(UNIT_RC, ASSUMED_RATIO)
    below, above = Code(1, 7), Code(1, 8)
    middle = (model(below) + model(above)) / 2
    assert best_code(model, middle - 1e-9) == below
    assert best_code(model, middle + 1e-9) == above


@pytest.mark.parametrize("bottom, top, nearer", [(9.0e-6, 9.9e-6, TOP), (10.1e-6, 11.0e-6, Code(0, 0)), (9.5e-6, 10.6e-6, Code(0, 0))])
def test_nearer_end_in_both_orders(bottom, top, nearer):
    assert nearer_end({Code(0, 0): bottom, TOP: top}) == nearer
    assert nearer_end({TOP: top, Code(0, 0): bottom}) == nearer


def test_refused_die_prints_a_failing_figure():
    # The top code reaches 9.9 us, inside 9.7 to 10.3 us, yet the die was refused.
    lines = refused_report({Code(0, 0): 5.0e-6, TOP: 9.9e-6})
    figures = [line for line in lines if line.startswith("tau_us = ")]
    assert figures == ["tau_us = 0"]
    assert "RANGE 3 TRIM 15" in lines[0] and "9.9000 us" in lines[0]
