"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

from .ladder import Code

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|no such vector|"
                     r"Unable to open|is not a valid|Too (few|many) parameters|Undefined parameter", re.M)


# test charge: a falling step on TEST
STEP_TIME = 2e-6
STEP_VOLTS = 1.0

# the detector's leakage in the bench fixture
LEAKAGE = 100e-12


class SimulationError(RuntimeError):
    """ngspice failed, or the sign-off environment is missing."""


class Setting:
    """The corner, files and folder that signoff gives a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.corner = environ.get("SIGNOFF_CORNER", "")


def cell_view(netlist, cell):
    """'extracted' or 'schematic', from the title that signoff puts above each cell of the netlist."""
    titles = re.findall(rf"^\* {cell}(?:,(.*))?$", Path(netlist).read_text(errors="replace"), re.M)
    if len(titles) != 1:
        raise SimulationError(f"{netlist}: expected one title line of {cell}, found {len(titles)}")
    return "extracted" if "extracted" in titles[0] else "schematic"


def run(deck, folder, name):
    """Run a deck in the folder and return its log. Any error raises SimulationError."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (found := FAILURE.search(log)):
        reason = found.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log


def charge_points(start, amount):
    """PWL points of a detector pulse: the charge drawn out of IN over 21 ns."""
    current = amount / 21e-9
    return [f"{start} 0", f"{start + 1e-9} {current}", f"{start + 21e-9} {current}", f"{start + 22e-9} 0"]


def channel(setting, code, temp=None, cdet="4p", test_step=None, sense=False, charge=None):
    """The analog channel at a trim code, active, out of reset, with its bench fixture."""
    vdd = setting.vdd
    lines = [
        f"* Fulrest channel at {code}",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        f'.include "{ROOT}/benches/include/fixture.spice"',
    ]
    if temp is not None:
        lines.append(f".temp {temp}")

    # supply and static controls, each through its source resistance
    lines += [f"VSUPPLY SUPPLY 0 {vdd}", "RSUPPLY SUPPLY VDD 1"]
    levels = {"PD_N": vdd, "RST": 0, "FAST": 0} | {pin: vdd * level for pin, level in code.bits.items()}
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_SOURCE 0 {level}", f"R{pin} {pin}_SOURCE {pin} 1k"]

    # test charge through CINJ: a falling step draws charge out of IN, as the detector does
    step = f"PWL(0 {test_step[1]} {test_step[0]} {test_step[1]} {test_step[0] + 1e-9} 0)" if test_step else "0"
    lines += [f"VTEST TEST_SOURCE 0 {step}", "RTEST TEST_SOURCE TEST 1k"]

    lines += [
        "Xchannel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD 0 channel",
        f"Xdetector IN 0 detector cdet={cdet}",
        "CLOAD OUT 0 2p",
        "Xhost IBIAS VDD 0 host_mirror",
    ]
    if sense:
        lines.append("ISIGNAL IN 0 DC 0 AC 1")
    if charge:
        start, amount = charge
        lines.append(f"ISIGNAL IN 0 PWL(0 0 {' '.join(charge_points(start, amount))})")
    return lines
