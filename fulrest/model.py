"""Channel model and its parameters"""

import dataclasses
import math
import re

import numpy as np

from . import simulate
from .decay import FIT_STOP, decay_after
from .ladder import FIXED_UNITS, NOMINAL, SECTIONS, TOP, Code, line_weight
from .simulate import LEAKAGE, STEP_TIME, STEP_VOLTS
from .waveform import WaveformError, read_spectrum, read_waveform

OSDI = simulate.ROOT / "build" / "model" / "fulrest.osdi"
DETECTOR = 4e-12
LOAD = 2e-12
FBNET = simulate.ROOT / "netlist" / "fulrest_fbnet.spice"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# bias of the line in the AC runs, and OUT's offset from it
BIAS = 0.25
SWING = 0.05
# half the step across a bypass gate when its resistance is measured
GATE_STEP = 5e-3

# codes that each bypass one group, from the top code
GROUP_CODES = {"TRIM0": Code(3, 14), "TRIM1": Code(3, 13), "TRIM2": Code(3, 11), "TRIM3": Code(3, 7),
               "RANGE0": Code(2, 15), "RANGE1": Code(1, 15)}
LADDER_CODES = [TOP, *GROUP_CODES.values(), Code(0, 0)]

# frequencies of the AC runs
DC_FREQUENCY = 1.0
CAPACITANCE_FREQUENCY = 100.0
# the line's admittance is fitted up to a few times 1 / (2 pi tau)
FIT_FREQUENCIES = (1e3, 1e5)
FIT_ITERATIONS = 40
INPUT_FREQUENCY = 1e5
# the noise is fitted over the shaper's band, above the bias filters' own low-frequency noise
FLICKER_FREQUENCY = 1e5
WHITE_FREQUENCY = 1e6



def line_parts():
    """Units as (first node, section), gates as (first node, last node, bit), nodes numbered from IN."""
    units, gates, node = [], [], 0
    for section, (bit, size) in enumerate(SECTIONS, 1):
        gates.append((node, node + size, bit))
        units += [(node + k, section) for k in range(size)]
        node += size
    units += [(node + k, len(SECTIONS) + 1) for k in range(FIXED_UNITS)]
    return units, gates, node + FIXED_UNITS


UNITS, GATES, LAST_NODE = line_parts()
GATE_CAPACITANCE = {"RANGE1": "c_range1", "RANGE0": "c_range0", "TRIM3": "c_trim", "TRIM2": "c_trim", "TRIM1": "c_trim", "TRIM0": "c_trim"}


def line_admittance(values, code, frequencies):
    """Current into IN, held at AC ground, for 1 V on OUT: the model's feedback network solved by nodes."""
    size = LAST_NODE + 1
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    for node, section in UNITS:
        branch(conductance, node, node + 1, 1 / (values["r_unit"] * (1 + values.get(f"dr{section}", 0))))
        unit = values["c_unit"] * (1 + values.get(f"dc{section}", 0))
        capacitance[node, node] += unit / 2
        capacitance[node + 1, node + 1] += unit / 2
    for first, last, bit in GATES:
        branch(conductance, first, last, values.get("gate_off", 1e-15) if code.bits[bit] else 1 / values[f"r_{bit.lower()}"])
        gate = values.get(GATE_CAPACITANCE[bit], 0)
        capacitance[first, first] += gate / 2
        capacitance[last, last] += gate / 2
    branch(capacitance, 0, LAST_NODE, values["cf"])

    result = []
    for frequency in frequencies:
        matrix = conductance + 2j * math.pi * frequency * capacitance
        inner = np.linalg.solve(matrix[1:-1, 1:-1], -matrix[1:-1, -1])
        result.append(-(matrix[0, 1:-1] @ inner + matrix[0, -1]))
    return np.array(result)


def fit_capacitances(values, measured, names=("cf", "c_unit", "c_range1", "c_range0", "c_trim")):
    """Capacitances that bring the model's admittance to the measured one, by Levenberg-Marquardt on their logarithms.

    measured maps a code to (frequencies, admittances).
    """
    # keep every capacitance between 1 aF and 1 nF
    bounds = (math.log(1e-18), math.log(1e-9))

    def residual(logs):
        trial = values | dict(zip(names, np.exp(np.clip(logs, *bounds))))
        parts = []
        for code, (frequency, admittance) in measured.items():
            error = (line_admittance(trial, code, frequency) - admittance) / np.abs(admittance)
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    logs = np.log([max(values.get(name, 0), 1e-15) for name in names])
    damping = 1e-3
    error = residual(logs)
    for _ in range(FIT_ITERATIONS):
        jacobian = np.column_stack([(residual(logs + step) - error) / 1e-6 for step in np.eye(len(names)) * 1e-6])
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * (np.diag(np.diag(normal)) + np.eye(len(names)) * 1e-12), -jacobian.T @ error)
        trial = residual(logs + step)
        if trial @ trial < error @ error:
            logs, error, damping = np.clip(logs + step, *bounds), trial, damping / 3
        else:
            damping *= 10
    return dict(zip(names, np.exp(logs))), float(np.sqrt(np.mean(error**2)))


@dataclasses.dataclass
class Parameters:
    """Model parameters, by the names of model/fulrest.va."""

    values: dict

    def card(self, name, code):
        words = [f"code_range={code.range}", f"code_trim={code.trim}"]
        words += [f"{key}={value:.6g}" for key, value in self.values.items()]
        return f".model {name} fulrest_channel " + " ".join(words)

    def varied(self, **changes):
        return Parameters(self.values | changes)

    def report(self, print_line=print):
        for key, value in self.values.items():
            print_line(f"model: {key} = {value:.5g}")


def op_values(log, names):
    """Values printed by 'print' in an ngspice log, one a name. A missing name raises."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name.lower())}\s*=\s*(\S+)\s*$", log, re.M)
        if not match:
            raise WaveformError(f"no value of {name} in the log")
        found[name] = float(match.group(1))
    return found


def complex_columns(path, count):
    """Frequency and `count` complex vectors from wrdata, which writes frequency, real and imaginary for each."""
    data = read_spectrum(path, 3 * count)
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if not math.isclose(frequency[index], target, rel_tol=1e-3):
        raise WaveformError(f"no point at {target:g} Hz")
    return values[index]


def fbnet_line(name, code, rst="0", test_ac=0, out_ac=1):
    """An instance of the feedback network with IN held at the bias and OUT driven."""
    levels = {pin: ("HIGH" if level else "0") for pin, level in code.bits.items()}
    pins = " ".join(levels[pin] for pin in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "RANGE0", "RANGE1"))
    return [
        f"X{name} IN_{name} OUT_{name} TEST_{name} VREF {rst} 0 {pins} VDD 0 fulrest_fbnet",
        f"VIN_{name} IN_{name} 0 {BIAS}",
        f"VOUT_{name} OUT_{name} 0 {BIAS + SWING} AC {out_ac}",
        f"VTEST_{name} TEST_{name} 0 0 AC {test_ac}",
    ]


def bypass_gates(text):
    """One bypass gate of each control bit from the feedback network's schematic: {bit: [(name, drive, model, sizes, bulk)]}.

    A device belongs to a gate when its gate net is BYP_<bit> or BYPN_<bit> and its drain is not its source.
    The bulk is VDD, VSS, or the drain or source when the well sits on the line.
    """
    gates = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MOS_MODELS:
            continue
        drain, gate, source, bulk = words[1:5]
        match = re.fullmatch(r"BYP(N?)_(\w+)", gate)
        if not match or drain == source:
            continue
        ends = frozenset((drain, source))
        first = gates.setdefault(match.group(2), (ends, []))
        if first[0] == ends:
            tie = {drain: "drain", source: "source"}.get(bulk, "VDD" if bulk == "VDD" else "VSS")
            first[1].append((words[0], "low" if match.group(1) else "high", words[5], " ".join(words[6:]), tie))
    if not gates:
        raise WaveformError("no bypass gate found in the feedback network")
    return {bit: devices for bit, (_, devices) in gates.items()}


def gate_resistances(setting):
    """On-resistance of one bypass gate of each bit, its devices alone at the line's bias, with their drives at the rails."""
    gates = bypass_gates(FBNET.read_text())
    lines = [
        "* Fulrest bypass gates",
        f'.include "{setting.header}"',
        f"VSUPPLY VDD 0 {setting.vdd}",
        f"VSWEEP A 0 {BIAS}",
        f"VLINE B 0 {BIAS}",
    ]
    for bit, devices in gates.items():
        lines.append(f"VM_{bit} A A_{bit} 0")
        for name, drive, kind, sizes, bulk in devices:
            level = "VDD" if drive == "high" else "0"
            well = {"VDD": "VDD", "VSS": "0", "drain": f"A_{bit}", "source": "B"}[bulk]
            lines.append(f"{name}_{bit} A_{bit} {level} B {well} {kind} {sizes}")
    lines += [".control", f"dc VSWEEP {BIAS - GATE_STEP} {BIAS + GATE_STEP} {2 * GATE_STEP}"]
    lines += [f"let g_{bit} = (i(vm_{bit})[1] - i(vm_{bit})[0])/{2 * GATE_STEP}" for bit in gates]
    lines += ["print " + " ".join(f"g_{bit}" for bit in gates), ".endc", ".end"]
    log = simulate.run("\n".join(lines) + "\n", setting.folder, "model_gates")
    resistance = {}
    for bit, conductance in op_values(log, [f"g_{bit}" for bit in gates]).items():
        bit = bit[2:]
        if not conductance > 0:
            raise WaveformError(f"the {bit} gate shows no positive conductance ({conductance:.4g} S)")
        resistance[bit] = 1 / conductance
    return resistance


def ladder_parameters(setting):
    """Unit resistance and capacitance, gate resistances, Cf, CINJ and the reset switch of the feedback network."""
    lines = [
        "* Fulrest ladder parameters",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        f"VSUPPLY VDD 0 {setting.vdd}",
        f"VHIGH HIGH 0 {setting.vdd}",
        f"VREF VREF 0 {BIAS}",
    ]
    names = []
    for index, code in enumerate(LADDER_CODES):
        names.append(f"c{index}")
        lines += fbnet_line(names[-1], code)
    lines += fbnet_line("inject", TOP, test_ac=1, out_ac=0)
    lines += fbnet_line("reset", TOP, rst="HIGH")
    names += ["inject", "reset"]
    vectors = " ".join(f"i(vin_{name})" for name in names)
    lines += [".control", f"ac dec 10 {DC_FREQUENCY} {FIT_FREQUENCIES[1]}", f"wrdata ladder.txt {vectors}", ".endc", ".end"]
    simulate.run("\n".join(lines) + "\n", setting.folder, "model_ladder")
    frequency, currents = complex_columns(setting.folder / "ladder.txt", len(names))
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY

    # IN is held, so the current into its source is the transadmittance from OUT: 1/R + j w (Cf - c line_weight)
    admittance = {name: current for name, current in zip(names, currents)}
    resistance = {code: 1 / at_frequency(frequency, admittance[f"c{k}"], DC_FREQUENCY).real for k, code in enumerate(LADDER_CODES)}
    capacitance = {code: at_frequency(frequency, admittance[f"c{k}"], CAPACITANCE_FREQUENCY).imag / omega for k, code in enumerate(LADDER_CODES)}
    if min(resistance.values()) <= 0:
        raise WaveformError("a ladder code shows no positive resistance")
    values = {"r_unit": resistance[TOP] / TOP.units}

    # Measure each gate by itself, because a gate of a few hundred ohms is lost in the spread
    # of the units along the line when it is taken from the difference of two codes.
    for bit, value in gate_resistances(setting).items():
        values[f"r_{bit.lower()}"] = value

    # Cf and the unit capacitance from the low-frequency admittance, as a start
    weights = np.array([line_weight(code) for code in LADDER_CODES])
    measured = np.array([capacitance[code] for code in LADDER_CODES])
    basis = np.column_stack([np.ones_like(weights), -weights])
    (cf, c_unit), *_ = np.linalg.lstsq(basis, measured, rcond=None)
    values |= {"cf": cf, "c_unit": c_unit, "c_range1": 10e-15, "c_range0": 10e-15, "c_trim": 10e-15}

    # then every capacitance from the admittance over the decay's band
    band = (frequency >= FIT_FREQUENCIES[0]) & (frequency <= FIT_FREQUENCIES[1] * 1.001)
    curves = {code: (frequency[band], admittance[f"c{k}"][band]) for k, code in enumerate(LADDER_CODES)}
    fitted, error = fit_capacitances(values, curves)
    values |= fitted
    print(f"model: line admittance fitted over {len(LADDER_CODES)} codes, {FIT_FREQUENCIES[0]:g} to {FIT_FREQUENCIES[1]:g} Hz, "
          f"rms error {error * 100:.3f} %")

    # test capacitor and reset switch
    values["cinj"] = at_frequency(frequency, admittance["inject"], CAPACITANCE_FREQUENCY).imag / omega
    both = at_frequency(frequency, admittance["reset"], DC_FREQUENCY).real
    values["r_reset"] = 1 / (both - 1 / resistance[TOP])
    print(f"model: ladder {resistance[TOP] / 1e6:.4f} MOhm at the top code, {resistance[Code(0, 0)] / 1e6:.4f} MOhm at the bottom code")
    return values


def amplifier_lines(name, inm, out_load):
    """The amplifier and its bias network as wired in the channel, with their own host mirror."""
    return [
        f"Xhost_{name} IBIAS_{name} VDD 0 host_mirror",
        f"Xota_{name} VREF_{name} {inm} OUT_{name} BIASP_{name} BIASN_{name} VDD 0 GEN_{name} VDD 0 fulrest_ota",
        f"Xbias_{name} IBIAS_{name} VDD 0 VREF_{name} GEN_{name} OUT_{name} BIASP_{name} BIASN_{name} VDD 0 fulrest_bias",
        f"CLOAD_{name} OUT_{name} 0 {out_load}",
    ]


def amplifier_deck(setting):
    """The amplifier in four instances, each with its bias network."""
    lines = [
        "* Fulrest amplifier parameters",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        f'.include "{simulate.ROOT}/benches/include/fixture.spice"',
        f"VSUPPLY VDD 0 {setting.vdd}",
    ]

    # The channel at the nominal code, its loop closed at DC and opened at AC by a large inductor
    # between IN and INM, for gain, offset and noise. OUT carries the feedback network and the load.
    # With INM tied to OUT alone, the operating point failed at ss_cold, and the transient operating
    # point settled with VREF at 60 mV, where the gate-current canceller's sink drew it down through RF.
    bits = " ".join("VDD" if NOMINAL.bits[pin] else "0" for pin in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "RANGE0", "RANGE1"))
    for name, load in (("gain", f"{LOAD:.4g}"), ("input", "1")):
        lines += amplifier_lines(name, f"INM_{name}", load)
        lines += [
            f"Xfbnet_{name} IN_{name} OUT_{name} 0 VREF_{name} 0 0 {bits} VDD 0 fulrest_fbnet",
            f"Xdetector_{name} IN_{name} 0 detector",
            f"LFEED_{name} IN_{name} INM_{name} 1e9",
            f"CDRIVE_{name} INM_{name} DRIVE_{name} 1",
            f"VDRIVE_{name} DRIVE_{name} 0 0 AC 1",
        ]

    # open loop with INM beside VREF, for the output range
    for name, sign in (("high", -1), ("low", 1)):
        lines += amplifier_lines(name, f"INM_{name}", f"{LOAD:.4g}")
        lines += [f"EINM_{name} INM_{name} STEP_{name} VREF_{name} 0 1", f"VSTEP_{name} STEP_{name} 0 {sign * SWING}"]
    return lines


def amplifier_parameters(setting):
    """Gain, bandwidth, offset, output range, input capacitance and input noise of the amplifier."""
    lines = amplifier_deck(setting)

    probes = ["v(vref_gain)", "v(inm_gain)", "v(out_high)", "v(out_low)"]
    lines += [
        ".control", "op", "print " + " ".join(probes),
        "ac dec 40 10 1g", "wrdata amplifier.txt v(out_gain) v(inm_gain) i(vdrive_input)",
        f"noise v(out_gain) VDRIVE_gain dec 10 1e3 {WHITE_FREQUENCY}", "setplot noise1",
        "wrdata input_noise.txt inoise_spectrum", ".endc", ".end",
    ]
    log = simulate.run("\n".join(lines) + "\n", setting.folder, "model_amplifier")
    point = op_values(log, probes)
    frequency, (out, inm, drive) = complex_columns(setting.folder / "amplifier.txt", 3)
    gain = -out / inm

    # gain, and the gain-bandwidth product along the single-pole slope
    # The second pole moves the unity crossing well above the product, so the product is taken
    # where the gain is between 10 and a0 / 30.
    magnitude = np.abs(gain)
    a0 = magnitude[0]
    slope = (magnitude < a0 / 30) & (magnitude > 10)
    if a0 <= 300 or np.count_nonzero(slope) < 3:
        raise WaveformError(f"the amplifier's gain {a0:.3g} shows no single-pole slope")
    gbw = float(np.median(magnitude[slope] * frequency[slope]))

    # input noise as white plus 1/f from two frequencies
    noise = read_spectrum(setting.folder / "input_noise.txt", 2)
    low = at_frequency(noise[:, 0], noise[:, 1], FLICKER_FREQUENCY) ** 2
    high = at_frequency(noise[:, 0], noise[:, 1], WHITE_FREQUENCY) ** 2
    flicker = max(low - high, 0) / (1 / FLICKER_FREQUENCY - 1 / WHITE_FREQUENCY)
    white = max(high - flicker / WHITE_FREQUENCY, 0)

    vref = point["v(vref_gain)"]
    return {
        "a0": a0, "gbw": gbw, "vref": vref, "offset": point["v(inm_gain)"] - vref,
        "out_low": point["v(out_low)"], "out_high": point["v(out_high)"],
        "c_in": abs(at_frequency(frequency, drive, INPUT_FREQUENCY).imag) / (2 * math.pi * INPUT_FREQUENCY),
        "en_white": math.sqrt(white), "en_flicker": math.sqrt(flicker),
    }


def measure_parameters(setting):
    """Every model parameter from the block benches at the setting's corner."""
    values = ladder_parameters(setting) | amplifier_parameters(setting)
    values["i_leak"] = LEAKAGE
    return Parameters(values)


def osdi_line():
    if not OSDI.is_file():
        raise simulate.SimulationError(f"{OSDI} is not built: run make")
    return f"pre_osdi {OSDI}"


def channel_lines(parameters, code, name="channel", cdet=DETECTOR, test_step=None, charges=(), sense=False):
    """The model channel with its detector, load and sources. Charges are (time, coulombs) drawn out of IN."""
    lines = [
        parameters.card(f"{name}_model", code),
        f"N{name} IN_{name} OUT_{name} TEST_{name} RST_{name} 0 {name}_model",
        f"CDET_{name} IN_{name} 0 {cdet}",
        f"CLOAD_{name} OUT_{name} 0 {LOAD}",
        f"VRST_{name} RST_{name} 0 0",
    ]
    step = f"PWL(0 {test_step[1]} {test_step[0]} {test_step[1]} {test_step[0] + 1e-9} 0)" if test_step else "0"
    lines += [f"VTEST_{name} TEST_SOURCE_{name} 0 {step}", f"RTEST_{name} TEST_SOURCE_{name} TEST_{name} 1k"]
    points = ["0 0"]
    for start, amount in charges:
        points += simulate.charge_points(start, amount)
    if charges:
        lines.append(f"ISIGNAL_{name} IN_{name} 0 PWL({' '.join(points)})")
    if sense:
        lines.append(f"ISIGNAL_{name} IN_{name} 0 DC 0 AC 1")
    return lines


def transient(folder, parameters, code, name, stop, temp=None, header=None, **sources):
    """OUT of the model channel over time."""
    lines = [f"* Fulrest model {name}"]
    if header:
        lines.append(f'.include "{header}"')
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += channel_lines(parameters, code, **sources)
    lines += [".control", osdi_line(), f"tran 10n {stop} 0 100n", f"wrdata {name}.txt v(OUT_channel)", ".endc", ".end"]
    simulate.run("\n".join(lines) + "\n", folder, name)
    return read_waveform(folder / f"{name}.txt")


def model_decay(folder, parameters, code, name="model_decay", temp=None, header=None):
    """Decay constant of the model after the test charge, fitted as the transistor bench fits it."""
    time, value = transient(folder, parameters, code, name, STEP_TIME + FIT_STOP + 1e-6, temp=temp, header=header,
                            test_step=(STEP_TIME, STEP_VOLTS))
    return decay_after(time, value, STEP_TIME).tau

