"""Datasheet plots"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .decay import FIT_START, decay_after  # noqa: E402
from .ladder_check import line_values  # noqa: E402
from .noise import line_current_noise  # noqa: E402
from .simulate import STEP_TIME  # noqa: E402
from .waveform import read_columns, read_spectrum, read_waveform  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"
SIZE = (6.4, 3.6)
DPI = 100


def save(figure, name):
    figure.tight_layout()
    path = DOC / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: {path.name} written")


def rows(path):
    with open(path, newline="") as file:
        return list(csv.DictReader(file))


def response(folder):
    time, value = read_waveform(folder / "decay_r1_t8.txt")
    step = STEP_TIME
    fit = decay_after(time, value, step)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time * 1e6, value * 1e3, label="OUT, 20 fC through CINJ")
    tail = fit.baseline + fit.amplitude * np.exp(-(time - step - FIT_START) / fit.tau)
    shown = time > step
    axes.plot(time[shown] * 1e6, tail[shown] * 1e3, "--", label=f"fitted tail, tau = {fit.tau * 1e6:.3f} us")
    axes.set(xlabel="time (us)", ylabel="OUT (mV)", title="Charge response, tt, nominal code")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, "response_tt")


def noise(ladder_folder, enc_log):
    spectrum = read_spectrum(ladder_folder / "ladder_noise.txt", 2)
    resistance, capacitance = line_values(read_spectrum(ladder_folder / "ladder_differential.txt", 3),
                                          read_spectrum(ladder_folder / "ladder_common.txt", 3))
    closed = line_current_noise(spectrum[:, 0], resistance, capacitance, 85.0)
    groups = re.findall(r"^enc: group (.+): ([0-9.]+) e-$", Path(enc_log).read_text(), re.M)
    if not groups:
        raise ValueError(f"{enc_log}: no ENC groups")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.8))
    left.loglog(spectrum[:, 0], spectrum[:, 1] * 1e15, label="ladder, .noise")
    left.loglog(spectrum[:, 0], np.sqrt(closed) * 1e15, "--", label="closed form")
    left.set(xlabel="frequency (Hz)", ylabel="current noise at IN (fA/rtHz)", title="Ladder noise, ss_hot")
    left.legend()
    left.grid(alpha=0.3, which="both")
    names = [name for name, _ in groups][::-1]
    values = [float(value) for _, value in groups][::-1]
    right.barh(names, values)
    right.set(xlabel="ENC (e-)", title="ENC by device group, ss_hot")
    right.tick_params(axis="y", labelsize=7)
    save(figure, "noise_ss_hot")


def wake(folder, corner):
    data = read_columns(folder / "wake_nominal.txt", 6)
    time, enable, out, reference = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    shown = time < 14e-6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time[shown] * 1e6, enable[shown], label="EN")
    axes.plot(time[shown] * 1e6, out[shown], label="OUT")
    axes.plot(time[shown] * 1e6, reference[shown], ":", label="settled channel")
    axes.set(xlabel="time (us)", ylabel="V", title=f"Wake-up from EN, {corner}, nominal code")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, f"wake_{corner}")


def codes(folder):
    table = rows(folder / "codes.csv")
    units = np.array([int(row["units"]) for row in table])
    tau = np.array([float(row["tau_s"]) for row in table])
    closed = np.array([float(row["closed_form_s"]) for row in table])
    order = np.argsort(units)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(units[order], tau[order] * 1e6, "o-", markersize=3, label="model, fitted tail")
    axes.plot(units[order], closed[order] * 1e6, "--", label="first-order expression")
    axes.axhline(10, color="grey", linewidth=0.8)
    axes.set(xlabel="units in circuit, 16 + 16 RANGE + TRIM", ylabel="tau (us)", title="Decay constant against the code, tt")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, "tau_code")


def mismatch(folder):
    table = rows(folder / "mismatch.csv")
    trimmed = np.array([float(row["trimmed_s"]) for row in table]) * 1e6
    untrimmed = np.array([float(row["untrimmed_s"]) for row in table]) * 1e6
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.6))
    left.hist(untrimmed, bins=25)
    left.set(xlabel="tau at the nominal code (us)", ylabel="dies", title=f"Before trim, {len(table)} dies")
    right.hist(trimmed, bins=25)
    for limit in (9.7, 10.3):
        right.axvline(limit, color="red", linewidth=0.8)
    right.set(xlabel="tau after trim (us)", title="After trim, limits 9.7 and 10.3 us")
    save(figure, "tau_mismatch")


def pileup(folder):
    table = rows(folder / "pileup.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for label in dict.fromkeys(row["charge"] for row in table):
        chosen = [row for row in table if row["charge"] == label]
        axes.plot([float(row["spacing_s"]) * 1e6 for row in chosen], [float(row["error_pct"]) for row in chosen], "o-", label=label)
    compared = rows(folder / "pileup_transistors.csv")
    axes.plot([float(row["spacing_s"]) * 1e6 for row in compared], [float(row["transistor_error_pct"]) for row in compared],
              "kx", markersize=8, label="0.7 V step, transistors")
    axes.set(xlabel="second pulse after the first (us)", ylabel="amplitude error (%)", title="Pile-up, tt, model")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, "pileup")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["response", "noise", "wake", "codes", "mismatch", "pileup"])
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--corner", default="ff_hot")
    arguments = parser.parse_args(argv)
    folders = arguments.folders
    if arguments.plot == "noise":
        noise(folders[0], folders[1])
    elif arguments.plot == "wake":
        wake(folders[0], arguments.corner)
    else:
        {"response": response, "codes": codes, "mismatch": mismatch, "pileup": pileup}[arguments.plot](folders[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
