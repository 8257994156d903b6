"""Model parameters and records"""

import math

import numpy as np
import pytest

from fulrest import model, records
from fulrest.ladder import NOMINAL, TOP, Code, line_weight
from fulrest.waveform import WaveformError

LINE = {"r_unit": 266e3, "r_trim0": 5e3, "r_trim1": 5e3, "r_trim2": 5e3, "r_trim3": 6e3, "r_range0": 6e3, "r_range1": 600.0,
        "cf": 1e-12, "c_unit": 8e-15, "c_range1": 60e-15, "c_range0": 10e-15, "c_trim": 10e-15}


def test_op_values_are_read_by_name():
    log = "v(vref_gain) = 2.488200e-01\nv(out_gain) = 2.487000e-01\n"
    assert model.op_values(log, ["v(vref_gain)", "v(out_gain)"]) == {"v(vref_gain)": 0.24882, "v(out_gain)": 0.2487}


def test_op_values_refuse_a_missing_name():
    with pytest.raises(WaveformError):
        model.op_values("v(out_gain) = 1\n", ["v(vref_gain)"])


def test_complex_columns_pair_real_and_imaginary(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1 2 3 1 4 5\n10 6 7 10 8 9\n")
    frequency, (first, second) = model.complex_columns(path, 2)
    assert list(frequency) == [1, 10]
    assert first[1] == 6 + 7j and second[0] == 4 + 5j


def test_complex_columns_refuse_a_short_row(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1 2 3 1 4\n10 6 7 10 8\n")
    with pytest.raises(WaveformError):
        model.complex_columns(path, 2)


def test_line_parts_follow_the_sections():
    assert model.LAST_NODE == TOP.units
    assert model.GATES[0] == (0, 8, "RANGE1") and model.GATES[-1] == (62, 63, "TRIM0")
    assert sum(1 for _, section in model.UNITS if section == 11) == 16


def test_line_admittance_at_low_frequency_is_the_first_order_expression():
    values = LINE | {"c_range1": 0, "c_range0": 0, "c_trim": 0}
    admittance = model.line_admittance(values, TOP, [1.0])[0]
    assert 1 / admittance.real == pytest.approx(TOP.units * values["r_unit"], rel=1e-6)
    capacitance = admittance.imag / (2 * math.pi)
    assert capacitance == pytest.approx(values["cf"] - values["c_unit"] * line_weight(TOP), rel=1e-4)


def test_bypassed_gates_leave_their_resistance_only():
    admittance = model.line_admittance(LINE, Code(0, 0), [1.0])[0]
    gates = 4 / (1 / 600 + 1 / (8 * 266e3)) + 2 / (1 / 6e3 + 1 / (8 * 266e3))
    gates += 1 / (1 / 6e3 + 1 / (8 * 266e3)) + sum(1 / (1 / 5e3 + 1 / (units * 266e3)) for units in (4, 2, 1))
    assert 1 / admittance.real == pytest.approx(16 * 266e3 + gates, rel=1e-6)


def test_capacitances_are_recovered_from_their_admittance():
    frequency = np.logspace(3, 5, 11)
    curves = {code: (frequency, model.line_admittance(LINE, code, frequency)) for code in model.LADDER_CODES}
    start = LINE | {"cf": 0.9e-12, "c_unit": 12e-15, "c_range1": 10e-15, "c_range0": 10e-15, "c_trim": 10e-15}
    fitted, error = model.fit_capacitances(start, curves)
    assert error < 1e-4
    for name in ("cf", "c_unit", "c_range1"):
        assert fitted[name] == pytest.approx(LINE[name], rel=0.01)


def test_model_card_names_the_code():
    card = model.Parameters({"r_unit": 266e3}).card("die", NOMINAL)
    assert card.startswith(".model die fulrest_channel code_range=1 code_trim=8 ")
    assert "r_unit=266000" in card


def test_second_pulse_error_of_a_linear_decay_is_zero():
    time = np.linspace(0, 20e-6, 20001)

    def pulse(start):
        return np.where(time >= start, np.exp(-(time - start) / 10e-6), 0.0)

    lone = (time, 0.25 + pulse(records.FIRST))
    pair = (time, 0.25 + pulse(records.FIRST) + pulse(records.FIRST + 5e-6))
    first, second, error = records.second_error(lone, pair, 5e-6)
    assert first == pytest.approx(math.exp(-0.03), rel=1e-3)
    assert error == pytest.approx(0, abs=0.01)


def test_second_pulse_error_of_a_clipped_output_is_negative():
    time = np.linspace(0, 20e-6, 20001)
    single = 0.25 + 0.7 * np.where(time >= records.FIRST, 1.0, 0.0)
    double = np.minimum(single + 0.7 * np.where(time >= records.FIRST + 5e-6, 1.0, 0.0), 1.2)
    _, _, error = records.second_error((time, single), (time, double), 5e-6)
    assert error == pytest.approx((0.25 / 0.7 - 1) * 100, rel=1e-3)


def test_dies_are_drawn_from_the_seed():
    nominal = model.Parameters(dict(LINE))
    first = records.draw_instance(nominal, np.random.default_rng(records.SEED)).values
    second = records.draw_instance(nominal, np.random.default_rng(records.SEED)).values
    assert first == second
    assert set(f"dr{section}" for section in range(1, 12)) <= set(first)


GATES = """* feedback network
XTN1 IN BYP_RANGE1 G1 VSS sg13_hv_nmos w=4u l=0.45u  $ gate
XTDA1 IN BYPN_RANGE1 IN VSS sg13_hv_nmos w=2u l=0.45u
XTN2 G1 BYP_RANGE1 G2 VSS sg13_hv_nmos w=4u l=0.45u
XTN5 G4 BYP_RANGE0 G5 VSS sg13_lv_nmos w=0.5u l=0.13u
XTP5 G4 BYPN_RANGE0 G5 VDD sg13_lv_pmos w=2u l=0.13u
XTN7A G6 BYP_TRIM3 G7 VSS sg13_lv_nmos w=0.15u l=0.13u
XTN7B G6 BYP_TRIM3 G7 VSS sg13_lv_nmos w=0.15u l=0.13u
XTP7 G6 BYPN_TRIM3 G7 G7 sg13_lv_pmos w=2u l=0.13u
XR1_1 IN S1_1 VSS rhigh w=0.5u l=82u
"""


def test_bypass_gates_take_one_gate_of_each_bit_without_dummies():
    gates = model.bypass_gates(GATES)
    assert list(gates) == ["RANGE1", "RANGE0", "TRIM3"]
    assert gates["RANGE1"] == [("XTN1", "high", "sg13_hv_nmos", "w=4u l=0.45u", "VSS")]
    assert [(name, drive, bulk) for name, drive, _, _, bulk in gates["RANGE0"]] == [("XTN5", "high", "VSS"), ("XTP5", "low", "VDD")]


def test_bypass_gates_keep_every_finger_and_a_well_on_the_line():
    gates = model.bypass_gates(GATES)
    assert [(name, drive, bulk) for name, drive, _, _, bulk in gates["TRIM3"]] == [
        ("XTN7A", "high", "VSS"), ("XTN7B", "high", "VSS"), ("XTP7", "low", "source")]


def test_bypass_gates_refuse_a_netlist_without_gates():
    with pytest.raises(WaveformError):
        model.bypass_gates("XR1_1 IN S1_1 VSS rhigh w=0.5u l=82u\n")
