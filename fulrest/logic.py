"""Command benches: the sequencer's Icarus benches and its stock flow"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "fulrest_seq.sv"
BENCH_DIR = ROOT / "tests" / "logic"
FLOW_CONFIG = ROOT / "flow" / "config.mk"
FLOW_CORES = 3

# Each bench and the counts that it must print
BENCHES = {
    "fulrest_seq_tb": ("checks", "failures"),
    "fulrest_seq_reset_tb": ("samples", "unknown_after_reset"),
}

# Figures of the stock flow, from its final metrics
FLOW_METRICS = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
}

RUNTIME_ERROR = re.compile(r"error|fatal|segmentation", re.I)
UNDRIVEN = re.compile(r"delayed signal .* will not be driven")

# Lines that the benches print besides their counts
PROGRESS = re.compile(r"(fulrest_seq_tb|reset test): .*")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
UNKNOWN_OUTPUT = "unknown output at "

# The reset test prints its first ten unknown samples and counts them all
UNKNOWN_SHOWN = 10


class BenchError(RuntimeError):
    """A bench could not be built, run or read."""


def build_folder(name, environ=os.environ):
    """$SIGNOFF_DIR when signoff runs the bench, else build/NAME."""
    folder = Path(environ["SIGNOFF_DIR"]) if environ.get("SIGNOFF_DIR") else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def kit_models(environ=os.environ):
    folder = Path(environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise BenchError(f"the kit's Verilog models are missing: {', '.join(missing)}")
    return models


def parse_bench(text, names):
    """Counts that a bench printed as 'name N', checked against its pass, FAIL and unknown-output lines.

    Every line must be of a form that the benches print, so an unknown line fails.
    """
    counts = {}
    passed = failed = unknown = 0
    for number, line in enumerate(text.splitlines(), 1):
        word = line.split(" ", 1)[0]
        if word in names:
            match = re.fullmatch(rf"{word} (\d+)", line.strip())
            if not match:
                raise BenchError(f"line {number} is not a count: {line!r}")
            if word in counts:
                raise BenchError(f"{word} is printed twice")
            counts[word] = int(match.group(1))
        elif line.startswith("pass: "):
            passed += 1
        elif line.startswith("FAIL: "):
            failed += 1
        elif line.startswith(UNKNOWN_OUTPUT):
            unknown += 1
        elif RUNTIME_ERROR.search(line):
            raise BenchError(f"line {number} reports an error: {line!r}")
        elif not (PROGRESS.fullmatch(line) or FINISH.fullmatch(line.strip()) or not line.strip()):
            raise BenchError(f"line {number} is of no known form: {line!r}")
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"no count printed for {', '.join(missing)}")

    # Cross-check the self-checking bench's own totals
    if "checks" in counts:
        if counts["checks"] != passed + failed or counts["failures"] != failed:
            raise BenchError(f"{counts['checks']} checks and {counts['failures']} failures disagree with "
                             f"{passed} pass and {failed} FAIL lines")
        if counts["checks"] == 0:
            raise BenchError("the bench made no check")
    if counts.get("samples") == 0:
        raise BenchError("the reset test took no sample")
    if unknown != min(counts.get("unknown_after_reset", 0), UNKNOWN_SHOWN):
        raise BenchError(f"{unknown} unknown-output lines disagree with unknown_after_reset "
                         f"{counts.get('unknown_after_reset', 0)}")
    return counts


def run_bench(name, folder, models):
    """Compile and run one bench with Icarus, and return its counts."""
    program = folder / f"{name}.vvp"
    compile_log = folder / f"{name}.compile.log"
    print(f"logic: compiling {name}", flush=True)

    # The kit's library holds specify paths that Icarus declines, so it is read with -l
    # and only the cells that the sequencer instantiates are elaborated.
    command = ["iverilog", "-g2012", "-o", str(program), str(BENCH_DIR / f"{name}.sv"), str(RTL)]
    for model in models:
        command += ["-l", str(model)]
    done = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {name} (exit code {done.returncode}), see {compile_log}")

    # Icarus 12 leaves the delayed signals of the kit's timing checks undriven, which
    # stops the clock gate, so such a build is refused.
    if UNDRIVEN.search(done.stderr):
        raise BenchError(f"iverilog leaves the kit's delayed signals undriven (Icarus 13 is needed), see {compile_log}")

    # Run and read its counts
    print(f"logic: running {name}", flush=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit code {done.returncode}), see {folder / f'{name}.log'}")
    for line in output.splitlines():
        if line.startswith(("FAIL: ", "unknown output")):
            print(f"logic: {name}: {line}", flush=True)
    return parse_bench(output, BENCHES[name])


def run_logic():
    folder = build_folder("logic")
    models = kit_models()
    counts = {}
    for name in BENCHES:
        counts.update(run_bench(name, folder, models))
    print(f"logic: reset test took {counts['samples']} samples of the outputs")
    print(f"checks = {counts['checks']}")
    print(f"failures = {counts['failures']}")
    print(f"unknown_after_reset = {counts['unknown_after_reset']}")


def read_metric(text, key, source):
    """One number from a metrics file of the flow."""
    try:
        value = json.loads(text)[key]
    except json.JSONDecodeError as error:
        raise BenchError(f"{source} is not JSON: {error}") from None
    except KeyError:
        raise BenchError(f"{source} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{source}: {key} is {value!r}, not a number")
    return float(value)


def flow_figures(logs):
    figures = {}
    for name, (file, key) in FLOW_METRICS.items():
        path = logs / file
        if not path.is_file():
            raise BenchError(f"the flow wrote no {path}")
        figures[name] = read_metric(path.read_text(), key, path)
    return figures


def run_flow(environ=os.environ):
    folder = build_folder("flow")
    work = folder / "orfs"
    flow_home = Path(environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise BenchError(f"OpenROAD-flow-scripts is missing: no {flow_home / 'Makefile'}")

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()

    # Run the stock flow, logging every line and printing its stages
    log = folder / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={FLOW_CORES}"]
    print(f"flow: running the stock flow into {work}", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        status = process.wait()
    if status != 0:
        raise BenchError(f"the flow failed (exit code {status}), see {log}")

    # Read the final metrics
    figures = flow_figures(work / "logs" / "ihp-sg13g2" / "fulrest_seq" / "base")
    print("flow: slack is the worst over the slow and fast corners, with a 5 % derate")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["logic", "flow"])
    bench = parser.parse_args(argv).bench
    try:
        {"logic": run_logic, "flow": run_flow}[bench]()
    except (BenchError, OSError) as error:
        print(f"{bench}: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
