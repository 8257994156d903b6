"""Equivalent noise charge with CR-RC shaping"""

import re

import numpy as np

ELECTRON = 1.602176634e-19
FFT_POINTS = 1 << 16
SHAPING = 1e-6
TOTAL_TOLERANCE = 0.01

# Device groups of the ENC breakdown, matched in order against the instance path of
# each noise source (n.xchannel.xota.xm1.nsg13_lv_pmos). The first match wins, and a
# device that matches none falls into REST, so a new device still counts.
GROUPS = (
    ("feedback ladder", r"\.xfbnet\.x\w+\.nr1$"),
    ("input pair", r"\.xota\.xm[12]\."),
    ("tail", r"\.xota\.xmtail\."),
    ("folding sinks", r"\.xota\.xm[56]\."),
    ("PMOS mirror and cascodes", r"\.xota\.x(m9|m1[0-2]|m[78]|rt[12])\."),
    ("filtered bias lines", r"\.xota\.x(rf(tail|sink|cn)|c(tail|sink)\d*|cfcn|mby(tail|sink|cn)|mb[pn]\d*|mb[pn]f(sw)?|mbns(en|sw)?|mc(ns|n|ps|p|po|pg)|rc(n|pa|pb)|[mr]k(tail|sink))\."),
    ("gate-current canceller", r"\.xota\.xcancel\."),
    ("bypass gates, reset and IN", r"\.xfbnet\..*\.nsg13_(lv|hv)_[np]mos$"),
    ("VREF generator and filter", r"\.xbias\.x(rgen|mpgen|mgen|mpset|mnset|rset\d+|msetsw|msetdn|mnf|mout|rf\d+|cf\d+|mby[np]|rk[tb]\d+)\."),
    ("bias mirrors", r"\.xbias\.x(mpin\d*|rpg|cpg|ckpg|mbypg[np]|msw[np]\d*|mpup|mpbn|mpfd|mnin|mnbp|mbpsw|mndn|mnbpf|mbpf(en|sw))\."),
    ("host bias mirror", r"^n\.xhost\."),
    ("output stage", r"\.xota\.x(mpo|mno|m1[56]|mab\w+|mlow[sd]|msts|mstack|rz[pn]|cc[pn])\."),
)
REST = "the rest"

# Poly resistors whose noise the breakdown must contain, by source name: a ladder
# unit (rhigh) and a mirror degeneration resistor (rppd).
POLY_RESISTORS = (
    ("rhigh", r"^onoise_n\.xchannel\.xfbnet\.x\w+\.nr1_body thermal noise$"),
    ("rppd", r"^onoise_n\.xchannel\.xota\.xrt[12]\.nr1_body thermal noise$"),
)


class BreakdownError(RuntimeError):
    """The noise sources do not add up to the circuit's output noise."""


def crrc(frequency, tau):
    """CR-RC shaper of equal time constants, unity gain at its peak frequency times 2."""
    s = 2j * np.pi * np.asarray(frequency) * tau
    return s / (1 + s) ** 2


def charge_peak(frequency, transimpedance, tau):
    """Peak of the shaped response to a unit charge at the input, in V/C.

    transimpedance is the complex V(OUT)/I(IN) on an increasing frequency grid. It is
    interpolated in magnitude and phase onto an even grid and turned into time by an inverse FFT.
    """
    frequency = np.asarray(frequency, dtype=float)
    transimpedance = np.asarray(transimpedance, dtype=complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the transfer needs at least 10 points of increasing frequency")
    # a window of 400 shaping times, sampled at 1/160 of one
    step = 1 / (400 * tau)
    even = np.arange(FFT_POINTS // 2 + 1) * step
    even = even[even <= frequency[-1]]
    magnitude = np.exp(np.interp(np.log(np.maximum(even, frequency[0])), np.log(frequency), np.log(np.abs(transimpedance))))
    phase = np.interp(np.log(np.maximum(even, frequency[0])), np.log(frequency), np.unwrap(np.angle(transimpedance)))
    shaped = magnitude * np.exp(1j * phase) * crrc(even, tau)
    spectrum = np.zeros(FFT_POINTS // 2 + 1, dtype=complex)
    spectrum[: even.size] = shaped
    response = np.fft.irfft(spectrum, FFT_POINTS) * FFT_POINTS * step
    return float(np.max(np.abs(response)))


def shaped_noise(frequency, density, tau):
    """RMS of an output noise density (V/rtHz, one-sided) after the shaper, by the trapezoidal rule."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    power = density**2 * np.abs(crrc(frequency, tau)) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def shot_noise_enc(current, tau=SHAPING):
    """ENC in electrons of the shot noise 2qI of a leakage current, which ngspice's current sources lack."""
    return float(np.sqrt(np.e**2 / 8 * 2 * ELECTRON * current * tau)) / ELECTRON


def enc(noise_frequency, density, transfer_frequency, transimpedance, tau=SHAPING):
    """ENC in electrons of an output noise density, with the charge transfer of the same circuit."""
    return shaped_noise(noise_frequency, density, tau) / charge_peak(transfer_frequency, transimpedance, tau) / ELECTRON


def noise_sources(names):
    """Columns and device paths of the single noise sources among the vectors of a noise plot.

    A device's total comes just before its sources, whose names extend it with an underscore.
    Totals, the input noise and the summed output noise are left out.
    """
    sources = []
    device = None
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            device = None
            continue
        following = names[column + 1] if column + 1 < len(names) else ""
        if following.startswith(name + "_"):
            device = name
        elif device is not None and name.startswith(device + "_"):
            sources.append((column, device.removeprefix("onoise_")))
        else:
            device = None
            sources.append((column, name.removeprefix("onoise_")))
    if not sources:
        raise BreakdownError("no noise sources among the vectors")
    return sources


def group_of(device, groups=GROUPS):
    """Name of the first group whose pattern matches the device path, or REST."""
    for name, pattern in groups:
        if re.search(pattern, device, re.IGNORECASE):
            return name
    return REST


def check_poly_resistors(names, required=POLY_RESISTORS):
    """Fail unless every kind of poly resistor has a noise source among the vectors."""
    missing = [kind for kind, pattern in required if not any(re.search(pattern, name, re.IGNORECASE) for name in names)]
    if missing:
        raise BreakdownError(f"no noise of the {', '.join(missing)} resistors among the sources")


def breakdown(frequency, names, columns, peak, tau=SHAPING, groups=GROUPS):
    """ENC in electrons of each group of noise sources, in table order with REST last, and their total.

    columns holds one output noise density (V/rtHz) a vector, in the order of names.
    Sources add in power.
    """
    power = dict.fromkeys([name for name, _ in groups] + [REST], 0.0)
    for column, device in noise_sources(names):
        electrons = shaped_noise(frequency, columns[:, column], tau) / peak / ELECTRON
        power[group_of(device, groups)] += electrons**2
    electrons = {name: float(np.sqrt(value)) for name, value in power.items()}
    return electrons, float(np.sqrt(sum(power.values())))


def check_total(sources, summed, tolerance=TOTAL_TOLERANCE):
    """Fail when the ENC summed over the sources is not within tolerance of that of the summed output noise."""
    if not (summed > 0 and abs(sources / summed - 1) <= tolerance):
        raise BreakdownError(f"the sources add up to {sources:.1f} e-, the summed output noise gives {summed:.1f} e-")
