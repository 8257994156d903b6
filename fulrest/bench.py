"""Command benches: trim, drift and ENC"""

import argparse
import sys

import numpy as np

from . import model, simulate
from .decay import FIT_STOP, decay_after, tail_time_constant
from .enc import SHAPING, breakdown, charge_peak, check_poly_resistors, check_total, enc, shot_noise_enc
from .ladder import NOMINAL, TOP, Code
from .simulate import LEAKAGE, STEP_TIME, STEP_VOLTS
from .trim import TrimError, refused_report, trim
from .waveform import WaveformError, read_raw, read_spectrum, read_waveform

TRIM_TEMP = 27.0
LARGE_CHARGE = 700e-15
BOTTOM = Code(0, 0)


def decay_response(setting, code, temp=None, charge=None):
    """OUT's response to a test charge through CINJ, or to a detector charge, over time.

    The response is OUT less OUT of a second run without the charge, which starts from the same
    operating point. ngspice's operating point can leave the canceller's slow loop off its balance
    (seen on one mismatch sample at ff_hot), and OUT then drifts by tens of uV a microsecond
    before the charge. Both runs drift alike.
    """
    name = f"decay_r{code.range}_t{code.trim}" + ("" if temp is None else f"_{temp:g}C") + ("" if charge is None else f"_{charge * 1e15:g}fC")
    stop = STEP_TIME + FIT_STOP + 1e-6
    if charge is None:
        charged = simulate.channel(setting, code, temp=temp, test_step=(STEP_TIME, STEP_VOLTS))
        uncharged = simulate.channel(setting, code, temp=temp, test_step=(2 * stop, STEP_VOLTS))
    else:
        charged = simulate.channel(setting, code, temp=temp, charge=(STEP_TIME, charge))
        uncharged = simulate.channel(setting, code, temp=temp)

    waveforms = []
    for run, lines in ((name, charged), (f"{name}_reference", uncharged)):
        lines += [".option klu", f".tran 10n {stop} 0 100n", ".control", "run", f"wrdata {run}.txt v(OUT)", ".endc", ".end"]
        simulate.run("\n".join(lines) + "\n", setting.folder, run)
        waveforms.append(read_waveform(setting.folder / f"{run}.txt"))
    (time, value), (reference_time, reference) = waveforms
    return time, value - np.interp(time, reference_time, reference)


def measure_decay(setting, code, temp=None, charge=None):
    """Decay constant of OUT's response by a fit of the transient."""
    return decay_after(*decay_response(setting, code, temp, charge), STEP_TIME).tau


def progress(line):
    print(line, flush=True)


def trim_measurement(setting, responses):
    """Print the trim's conditions and return its decay measurement at the trim temperature.

    Each code's response is kept in responses.
    """
    progress(f"trim: corner {setting.corner}, {setting.vdd:g} V, trimmed at {TRIM_TEMP:g} C")

    def measure(code):
        responses[code] = decay_response(setting, code, TRIM_TEMP)
        return decay_after(*responses[code], STEP_TIME).tau

    return measure


def trimmed(setting):
    return trim(trim_measurement(setting, {}), report=progress)


def report_trim(measure, tail_at=None):
    """Run the production trim with a decay measurement and print its figures; a refused die prints a failing one.

    tail_at(code), where given, is the tail's time constant at a measured code, printed for the chosen one.
    """
    try:
        result = trim(measure, report=progress)
    except TrimError as error:
        progress(f"trim: {error}")
        ends = {code: measure(code) for code in (BOTTOM, TOP)}
        print(f"tau_untrimmed_us = {measure(NOMINAL) * 1e6:.4f}")
        for line in refused_report(ends):
            print(line)
        if tail_at:
            print("tau_tail_us = 0")
        return
    print(f"trim: chose {result.code}")
    print(f"tau_untrimmed_us = {result.untrimmed * 1e6:.4f}")
    print(f"tau_us = {result.tau * 1e6:.4f}")
    if tail_at:
        print(f"tau_tail_us = {tail_at(result.code) * 1e6:.4f}")


def run_trim(setting):
    responses = {}
    report_trim(trim_measurement(setting, responses), lambda code: tail_time_constant(*responses[code], STEP_TIME))


def run_model_trim(setting):
    progress(f"model_trim: the production trim on the channel model, parameters from the block benches at {setting.corner}, "
             f"{setting.vdd:g} V, {setting.temp:g} C")
    parameters = model.measure_parameters(setting)
    parameters.report(progress)
    report_trim(lambda code: model.model_decay(setting.folder, parameters, code, name=f"model_r{code.range}_t{code.trim}",
                                               header=setting.header))


def run_drift(setting):
    result = trimmed(setting)
    hot = result.tau if setting.temp == TRIM_TEMP else measure_decay(setting, result.code, setting.temp)
    print(f"drift: {result.code} at {setting.temp:g} C: {hot * 1e6:.4f} us")
    print(f"tau_drift_pct = {(hot / result.tau - 1) * 100:.3f}")


def run_decay(setting):
    small = measure_decay(setting, NOMINAL)
    large = measure_decay(setting, NOMINAL, charge=LARGE_CHARGE)
    print(f"decay: {NOMINAL}: {small * 1e6:.4f} us after the test charge, {large * 1e6:.4f} us after {LARGE_CHARGE * 1e15:g} fC")
    print(f"large_pulse_pct = {(large / small - 1) * 100:.3f}")


def run_enc(setting):
    result = trimmed(setting)
    code = result.code
    ladder = simulate.cell_view(setting.netlist, "fulrest_fbnet")
    progress(f"enc: computed from .noise of the channel on the {ladder} ladder, at {code}, {setting.temp:g} C")
    lines = simulate.channel(setting, code, sense=True)

    # The summary of one point keeps every noise source's own spectrum. The plot is written as ASCII
    # and read by column, because the kit's PSP model gives two sources the same name. Keep the
    # default sparse solver, since ngspice 45 refuses .noise under KLU.
    lines += [".control", "ac dec 40 10 200meg", "wrdata transfer.txt v(OUT)",
              "noise v(OUT) ISIGNAL dec 40 10 200meg 1", "setplot noise1", "wrdata noise.txt onoise_spectrum",
              "set filetype=ascii", "write sources.raw all", ".endc", ".end"]
    simulate.run("\n".join(lines) + "\n", setting.folder, "enc")
    transfer = read_spectrum(setting.folder / "transfer.txt", 3)
    noise = read_spectrum(setting.folder / "noise.txt", 2)
    names, columns = read_raw(setting.folder / "sources.raw")

    # total from the summed output noise
    transimpedance = transfer[:, 1] + 1j * transfer[:, 2]
    circuit = enc(noise[:, 0], noise[:, 1], transfer[:, 0], transimpedance)

    # break it down by device group
    if names[0] != "frequency" or len(columns) != len(noise) or not np.allclose(columns[:, 0], noise[:, 0], rtol=1e-9):
        raise WaveformError("the noise sources are not on the frequencies of the output noise")
    check_poly_resistors(names)
    peak = charge_peak(transfer[:, 0], transimpedance, SHAPING)
    groups, total = breakdown(columns[:, 0], names, columns, peak)
    for name, electrons in groups.items():
        print(f"enc: group {name}: {electrons:.1f} e-")
    print(f"enc: {total:.1f} e- from the sources, {circuit:.1f} e- from the summed output noise")
    check_total(total, circuit)

    # add the detector's leakage
    leakage = shot_noise_enc(LEAKAGE)
    print(f"enc: {leakage:.1f} e- from the shot noise of the detector's leakage")
    print(f"enc_e = {np.hypot(circuit, leakage):.1f}")
    return code


def run_model(setting):
    progress(f"model: parameters from the block benches at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C")
    parameters = model.measure_parameters(setting)
    parameters.report(progress)
    modelled = model.model_decay(setting.folder, parameters, NOMINAL, header=setting.header)
    measured = measure_decay(setting, NOMINAL)
    print(f"model: {NOMINAL}: {modelled * 1e6:.4f} us from the model, {measured * 1e6:.4f} us from the transistors")
    print(f"tau_err_pct = {(modelled / measured - 1) * 100:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["trim", "drift", "enc", "decay", "model", "model_trim"])
    bench = parser.parse_args(argv).bench
    try:
        setting = simulate.Setting()
        {"trim": run_trim, "drift": run_drift, "enc": run_enc, "decay": run_decay, "model": run_model,
         "model_trim": run_model_trim}[bench](setting)
    except (simulate.SimulationError, WaveformError, RuntimeError) as error:
        print(f"{bench}: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
