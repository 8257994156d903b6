"""Reading the sequencer benches and the flow's metrics"""

import json

import pytest

from fulrest.logic import BENCHES, BenchError, flow_figures, parse_bench, read_metric

TESTBENCH = BENCHES["fulrest_seq_tb"]
RESET_TEST = BENCHES["fulrest_seq_reset_tb"]

PASSING = """fulrest_seq_tb: clock period 50.0 ns
pass: power-down: PD_N 0 FAST 1 RST 1 READY 0, expected 0 1 1 0
pass: first wake-up: FAST falls once, at edge 24 (seen 1 changes, last at edge 24)
FAIL: first wake-up: READY rises once, at edge 36 (seen 1 changes, last at edge 37) (at 4480.0 ns)
checks 3
failures 1
tests/logic/fulrest_seq_tb.sv:196: $finish called at 2066250 (10ps)
"""


def test_known_answer():
    assert parse_bench(PASSING, TESTBENCH) == {"checks": 3, "failures": 1}
    assert parse_bench("reset test: power-up\nsamples 9213\nunknown_after_reset 0\n", RESET_TEST) == \
        {"samples": 9213, "unknown_after_reset": 0}


@pytest.mark.parametrize("text", [
    PASSING.replace("failures 1\n", ""),
    PASSING.replace("checks 3", "checks three"),
    PASSING.replace("checks 3", "checks 3 of 4"),
    PASSING + "checks 3\n",
    PASSING.replace("checks 3", "checks 4"),
    PASSING.replace("failures 1", "failures 0"),
    PASSING + "ERROR: tests/logic/fulrest_seq_tb.sv:12: assertion failed\n",
    "checks 0\nfailures 0\n",
    "",
])
def test_garbled_bench_output_fails(text):
    with pytest.raises(BenchError):
        parse_bench(text, TESTBENCH)


RESET_OUTPUT = """reset test: power-up with CLK and EN unknown
unknown output at 120.2 ns: CLK 1 EN 0 PD_N x RST 1 FAST 1 READY 0
unknown output at 121.2 ns: CLK 1 EN 0 PD_N x RST 1 FAST 1 READY 0
samples 9213
unknown_after_reset 2
tests/logic/fulrest_seq_reset_tb.sv:98: $finish called at 931250 (10ps)
"""


def test_unknown_outputs_are_counted():
    assert parse_bench(RESET_OUTPUT, RESET_TEST) == {"samples": 9213, "unknown_after_reset": 2}
    shown = "".join(f"unknown output at {n}.2 ns: CLK 1 EN 0 PD_N x RST 1 FAST 1 READY 0\n" for n in range(10))
    assert parse_bench(shown + "samples 20\nunknown_after_reset 14\n", RESET_TEST)["unknown_after_reset"] == 14


@pytest.mark.parametrize("text", [
    RESET_OUTPUT.replace("unknown_after_reset 2", "unknown_after_reset 0"),
    RESET_OUTPUT.replace("unknown_after_reset 2", "unknown_after_reset 3"),
    RESET_OUTPUT + "VCD warning: something new\n",
    RESET_OUTPUT.replace("reset test: power-up", "reset tset: power-up"),
])
def test_unknown_lines_and_mismatched_unknown_counts_fail(text):
    with pytest.raises(BenchError):
        parse_bench(text, RESET_TEST)


def test_reset_test_without_samples_fails():
    with pytest.raises(BenchError):
        parse_bench("samples 0\nunknown_after_reset 0\n", RESET_TEST)


def test_flow_metrics(tmp_path):
    (tmp_path / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": 38.6214, "finish__timing__hold__ws": 0.106836}))
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow_figures(tmp_path) == {"setup_slack_ns": 38.6214, "hold_slack_ns": 0.106836, "route_violations": 0}


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": "N/A"}', '{"other": 1}', '{"finish__timing__setup__ws": true}',
                                  '{"finish__timing__setup__ws": 1.0', ""])
def test_garbled_metrics_fail(text):
    with pytest.raises(BenchError):
        read_metric(text, "finish__timing__setup__ws", "6_report.json")


def test_missing_metrics_file_fails(tmp_path):
    (tmp_path / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 1.0}))
    with pytest.raises(BenchError):
        flow_figures(tmp_path)
