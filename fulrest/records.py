"""Long records on the channel model"""

import argparse
import csv
import math
import sys

import numpy as np

from . import bench, model, simulate
from .enc import enc
from .ladder import NOMINAL, SECTIONS, FIXED_UNITS, decay_constant, every_code
from .trim import TARGET, TrimError, trim
from .waveform import WaveformError, read_spectrum, read_waveform

# pile-up
FIRST = 2e-6
SPACINGS = [1e-6, 2e-6, 3e-6, 5e-6, 7e-6, 10e-6, 15e-6, 20e-6, 30e-6, 40e-6, 50e-6]
CHARGES = {"100 fC": 100e-15, "0.7 V step": 700e-15}
READ_AFTER = 0.3e-6
BEFORE = 0.1e-6
TRANSISTOR_SPACINGS = [5e-6, 10e-6]

# The kit's statistical figures: rhigh sheet resistance 8.33 % and MIM area capacitance 3.3 % across
# wafers, and the rhigh local mismatch of 5 % um over the square root of the unit's area.
SEED = 20261223
INSTANCES = 200
GLOBAL_RESISTANCE = 0.0833
GLOBAL_CAPACITANCE = 0.033
LOCAL_RESISTANCE = 0.05
UNIT_AREA_UM2 = 0.42 * 82.0


def model_pulses(folder, parameters, charge, spacings):
    """OUT after one charge, once over the longest spacing, and after each pair of charges."""
    stop = FIRST + max(spacings) + READ_AFTER + 0.5e-6
    lone = model.transient(folder, parameters, NOMINAL, "lone", stop, charges=[(FIRST, charge)])
    for spacing in spacings:
        stop = FIRST + spacing + READ_AFTER + 0.5e-6
        yield spacing, lone, model.transient(folder, parameters, NOMINAL, "pair", stop, charges=[(FIRST, charge), (FIRST + spacing, charge)])


def transistor_pulses(setting, charge, spacings):
    """The same on the transistors, for comparison."""
    def run(name, stop, extra=()):
        lines = simulate.channel(setting, NOMINAL, charge=(FIRST, charge)) + list(extra)
        lines += [".option klu", f".tran 10n {stop} 0 100n", ".control", "run", f"wrdata {name}.txt v(OUT)", ".endc", ".end"]
        simulate.run("\n".join(lines) + "\n", setting.folder, name)
        return read_waveform(setting.folder / f"{name}.txt")

    lone = run("transistor_lone", FIRST + max(spacings) + READ_AFTER + 0.5e-6)
    for spacing in spacings:
        second = f"ISECOND IN 0 PWL(0 0 {' '.join(simulate.charge_points(FIRST + spacing, charge))})"
        yield spacing, lone, run(f"transistor_pair_{spacing * 1e6:g}us", FIRST + spacing + READ_AFTER + 0.5e-6, [second])


def second_error(lone, pair, spacing):
    """Amplitude of the second pulse against a lone pulse, in percent."""
    (time, single), (pair_time, double) = lone, pair
    first = np.interp(FIRST + READ_AFTER, time, single) - np.interp(FIRST - BEFORE, time, single)
    second_at = FIRST + spacing + READ_AFTER
    second = np.interp(second_at, pair_time, double) - np.interp(second_at, time, single)
    return first, second, (second / first - 1) * 100


def run_pileup(setting):
    parameters = model.measure_parameters(setting)
    parameters.report()
    rows = []
    for label, charge in CHARGES.items():
        for spacing, lone, pair in model_pulses(setting.folder, parameters, charge, SPACINGS):
            first, second, error = second_error(lone, pair, spacing)
            rows.append((label, charge, spacing, first, second, error))
            print(f"pileup: {label}, second pulse {spacing * 1e6:g} us later: {second * 1e3:.2f} mV against {first * 1e3:.2f} mV, "
                  f"error {error:+.2f} %", flush=True)
    with open(setting.folder / "pileup.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["charge", "coulombs", "spacing_s", "lone_v", "second_v", "error_pct"])
        writer.writerows(rows)

    # compare the large pulses with the transistors at two spacings
    large = CHARGES["0.7 V step"]
    compared = []
    for spacing, lone, pair in transistor_pulses(setting, large, TRANSISTOR_SPACINGS):
        _, _, error = second_error(lone, pair, spacing)
        modelled = next(row[5] for row in rows if row[1] == large and row[2] == spacing)
        compared.append((spacing, error, modelled))
        print(f"pileup: 0.7 V step, {spacing * 1e6:g} us: {error:+.2f} % on the transistors, {modelled:+.2f} % on the model", flush=True)
    with open(setting.folder / "pileup_transistors.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["spacing_s", "transistor_error_pct", "model_error_pct"])
        writer.writerows(compared)

    for label in CHARGES:
        worst = max((row for row in rows if row[0] == label), key=lambda row: abs(row[5]))
        print(f"pileup_{'small' if worst[1] < 200e-15 else 'large'}_worst_pct = {worst[5]:.3f}")


def draw_instance(nominal, generator):
    """One die: global spread of sheet resistance and capacitance, and local mismatch of each section."""
    values = {}
    resistance = 1 + GLOBAL_RESISTANCE * generator.standard_normal()
    capacitance = 1 + GLOBAL_CAPACITANCE * generator.standard_normal()
    values["r_unit"] = nominal.values["r_unit"] * resistance
    values["c_unit"] = nominal.values["c_unit"] * capacitance
    values["cf"] = nominal.values["cf"] * capacitance
    unit_sigma = LOCAL_RESISTANCE / math.sqrt(UNIT_AREA_UM2)
    sizes = [units for _, units in SECTIONS] + [FIXED_UNITS]
    for section, units in enumerate(sizes, 1):
        values[f"dr{section}"] = unit_sigma / math.sqrt(units) * generator.standard_normal()
    return nominal.varied(**values)


def run_mismatch(setting):
    nominal = model.measure_parameters(setting)
    nominal.report()

    # decay constant against the code, nominal die
    with open(setting.folder / "codes.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["range", "trim", "units", "tau_s", "closed_form_s"])
        unit_rc = nominal.values["r_unit"] * nominal.values["cf"]
        ratio = nominal.values["c_unit"] / nominal.values["cf"]
        for code in every_code():
            tau = model.model_decay(setting.folder, nominal, code, name="code")
            writer.writerow([code.range, code.trim, code.units, tau, decay_constant(code, unit_rc, ratio)])
        print("mismatch: decay constant at every code written to codes.csv", flush=True)

    # trim every die
    generator = np.random.default_rng(SEED)
    rows, failures = [], 0
    for index in range(INSTANCES):
        die = draw_instance(nominal, generator)
        try:
            result = trim(lambda code: model.model_decay(setting.folder, die, code, name="die"), report=lambda line: None)
        except TrimError as error:
            failures += 1
            print(f"mismatch: die {index}: trim failed: {error}", flush=True)
            continue
        rows.append((index, result.untrimmed, result.code.range, result.code.trim, result.tau))
        if index % 20 == 0:
            print(f"mismatch: die {index}: {result.untrimmed * 1e6:.3f} us untrimmed, {result.code}, {result.tau * 1e6:.4f} us", flush=True)
    with open(setting.folder / "mismatch.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["die", "untrimmed_s", "range", "trim", "trimmed_s"])
        writer.writerows(rows)

    trimmed = np.array([row[4] for row in rows])
    untrimmed = np.array([row[1] for row in rows])
    error = (trimmed / TARGET - 1) * 100
    print(f"mismatch: {len(rows)} of {INSTANCES} dies trimmed, seed {SEED}")
    print(f"mismatch: untrimmed {untrimmed.mean() * 1e6:.3f} us, sigma {untrimmed.std() / untrimmed.mean() * 100:.2f} %")
    print(f"mismatch: trimmed {trimmed.mean() * 1e6:.4f} us, sigma {trimmed.std() / trimmed.mean() * 100:.3f} %, "
          f"{trimmed.min() * 1e6:.4f} to {trimmed.max() * 1e6:.4f} us")
    print(f"trim_failures = {failures}")
    print(f"trimmed_worst_pct = {error[np.argmax(np.abs(error))]:.3f}")


def run_noise(setting):
    code = bench.run_enc(setting)
    parameters = model.measure_parameters(setting)
    parameters.report()
    lines = ["* Fulrest model noise", f'.include "{setting.header}"']
    lines += model.channel_lines(parameters, code, sense=True)
    lines += [".control", model.osdi_line(), "ac dec 40 10 200meg", "wrdata model_transfer.txt v(OUT_channel)",
              "noise v(OUT_channel) ISIGNAL_channel dec 40 10 200meg", "setplot noise1",
              "wrdata model_noise.txt onoise_spectrum", ".endc", ".end"]
    simulate.run("\n".join(lines) + "\n", setting.folder, "model_noise")
    transfer = read_spectrum(setting.folder / "model_transfer.txt", 3)
    noise = read_spectrum(setting.folder / "model_noise.txt", 2)
    electrons = enc(noise[:, 0], noise[:, 1], transfer[:, 0], transfer[:, 1] + 1j * transfer[:, 2])
    print(f"noise: the model at {code}, with the detector's leakage and its shot noise")
    print(f"model_enc_e = {electrons:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["pileup", "mismatch", "noise"])
    record = parser.parse_args(argv).record
    try:
        setting = simulate.Setting()
        {"pileup": run_pileup, "mismatch": run_mismatch, "noise": run_noise}[record](setting)
    except (simulate.SimulationError, WaveformError, RuntimeError) as error:
        print(f"{record}: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
