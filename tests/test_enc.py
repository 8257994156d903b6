"""ENC with CR-RC shaping"""

import numpy as np
import pytest

from fulrest.enc import (ELECTRON, GROUPS, REST, SHAPING, BreakdownError, breakdown, charge_peak, check_poly_resistors,
                         check_total, enc, group_of, shaped_noise, shot_noise_enc)
from fulrest.waveform import WaveformError, read_raw

FREQUENCY = np.logspace(0, 9, 901)


def preamp(feedback_resistance, feedback_capacitance=1e-12):
    return feedback_resistance / (1 + 2j * np.pi * FREQUENCY * feedback_resistance * feedback_capacitance)


def crrc_of_decaying_step(time, amplitude, decay, shaping):
    """CR-RC response to amplitude * exp(-t / decay), by partial fractions."""
    a, b = 1 / decay, 1 / shaping
    return amplitude / shaping * (-a / (b - a) ** 2 * np.exp(-a * time) + a / (b - a) ** 2 * np.exp(-b * time)
                                  + b / (b - a) * time * np.exp(-b * time))


def test_peak_of_decaying_preamp():
    time = np.linspace(0, 10e-6, 20001)
    expected = crrc_of_decaying_step(time, 1 / 1e-12, 10e-6, SHAPING).max()
    assert charge_peak(FREQUENCY, preamp(10e6), SHAPING) == pytest.approx(expected, rel=0.002)


def test_peak_scales_with_feedback_capacitance():
    one = charge_peak(FREQUENCY, preamp(10e6, 1e-12), SHAPING)
    two = charge_peak(FREQUENCY, preamp(5e6, 2e-12), SHAPING)
    assert one / two == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("parallel, series", [(1e-14, 0.0), (0.0, 5e-9), (1e-14, 5e-9), (3e-14, 2e-9)])
def test_white_series_and_parallel(parallel, series):
    capacitance = 6e-12
    transfer = preamp(1e9)
    density = np.sqrt(parallel**2 * np.abs(transfer) ** 2 + (series * capacitance / 1e-12) ** 2)
    expected = np.sqrt(np.e**2 / 8 * (parallel**2 * SHAPING + series**2 * capacitance**2 / SHAPING)) / ELECTRON
    assert enc(FREQUENCY, density, FREQUENCY, transfer, SHAPING) == pytest.approx(expected, rel=0.02)


def test_twice_the_noise_density_is_twice_the_enc():
    transfer = preamp(1e9)
    density = np.full(FREQUENCY.size, 5e-9 * 6)
    assert enc(FREQUENCY, 2 * density, FREQUENCY, transfer) / enc(FREQUENCY, density, FREQUENCY, transfer) == pytest.approx(2)


def test_short_transfer_fails():
    with pytest.raises(ValueError):
        charge_peak(FREQUENCY[:5], preamp(1e9)[:5], SHAPING)


def test_shot_noise_of_leakage_is_a_parallel_white_source():
    transfer = preamp(1e9)
    parallel = np.sqrt(2 * ELECTRON * 100e-12)
    density = parallel * np.abs(transfer)
    assert shot_noise_enc(100e-12) == pytest.approx(enc(FREQUENCY, density, FREQUENCY, transfer), rel=0.02)
    assert shot_noise_enc(100e-12) == pytest.approx(34, abs=1)


# Made-up noise plot: white sources at the output, in units of UNIT, each device's total ahead of its sources
PEAK = 1e12
UNIT = 100 * ELECTRON * PEAK * np.sqrt(8 * SHAPING)
TOY_GROUPS = (("pair", r"\.xa\d\."), ("ladder", r"\.xr\d+\.nr1$"))
DEVICES = [
    ("n.xa1.nsg13_lv_pmos", [("_flicker", 2), ("_flicker", 2), ("_idid", 1)]),
    ("n.xa2.nsg13_lv_pmos", [("_flicker", 0), ("_flicker", 4), ("_idid", 0)]),
    ("n.xr1.nr1", [("_body 1/f noise", 0), ("_body thermal noise", 12), ("_end 1 resistance thermal noise", 0)]),
    ("rtest", [("_thermal", 84), ("_1overf", 0)]),
]


def toy_plot(devices=DEVICES):
    names, values = ["frequency", "inoise_spectrum"], [FREQUENCY, np.full(FREQUENCY.size, 1e-12)]
    for device, sources in devices:
        names.append(f"onoise_{device}")
        values.append(np.full(FREQUENCY.size, UNIT * np.sqrt(sum(level**2 for _, level in sources))))
        for source, level in sources:
            names.append(f"onoise_{device}{source}")
            values.append(np.full(FREQUENCY.size, UNIT * level))
    names.append("onoise_spectrum")
    values.append(np.full(FREQUENCY.size, UNIT * 85))
    return names, np.column_stack(values)


def write_raw(path, names, columns, flags="real"):
    lines = ["Title: * made-up noise plot", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(columns):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_breakdown_of_known_sources(tmp_path):
    names, columns = read_raw(write_raw(tmp_path / "sources.raw", *toy_plot()))
    groups, total = breakdown(columns[:, 0], names, columns, PEAK, groups=TOY_GROUPS)
    assert list(groups) == ["pair", "ladder", REST]
    assert groups["pair"] == pytest.approx(500, rel=0.01)
    assert groups["ladder"] == pytest.approx(1200, rel=0.01)
    assert groups[REST] == pytest.approx(8400, rel=0.01)
    assert total == pytest.approx(8500, rel=0.01)


def test_sources_add_up_to_the_summed_output_noise():
    names, columns = toy_plot()
    _, total = breakdown(FREQUENCY, names, columns, PEAK, groups=TOY_GROUPS)
    summed = shaped_noise(FREQUENCY, columns[:, -1], SHAPING) / PEAK / ELECTRON
    assert total == pytest.approx(summed, rel=1e-9)
    check_total(total, summed)


def test_lost_source_fails_the_total():
    names, columns = toy_plot([device for device in DEVICES if device[0] != "n.xr1.nr1"])
    _, total = breakdown(FREQUENCY, names, columns, PEAK, groups=TOY_GROUPS)
    summed = shaped_noise(FREQUENCY, columns[:, -1], SHAPING) / PEAK / ELECTRON
    with pytest.raises(BreakdownError):
        check_total(total, summed)


@pytest.mark.parametrize("sources, summed", [(100.0, 101.5), (101.5, 100.0), (100.0, 0.0), (0.0, 100.0)])
def test_total_off_by_more_than_a_percent_fails(sources, summed):
    with pytest.raises(BreakdownError):
        check_total(sources, summed)


@pytest.mark.parametrize("sources, summed", [(100.0, 100.9), (100.9, 100.0)])
def test_total_within_a_percent_passes(sources, summed):
    check_total(sources, summed)


def test_first_match_wins():
    one, two = ("one", r"\.xa"), ("two", r"\.xa1\.")
    assert group_of("n.xa1.nsg13_lv_pmos", (one, two)) == "one"
    assert group_of("n.xa1.nsg13_lv_pmos", (two, one)) == "two"
    assert group_of("n.xb1.nsg13_lv_pmos", (one, two)) == REST


def test_unmatched_devices_go_to_the_last_group():
    names, columns = toy_plot()
    groups, total = breakdown(FREQUENCY, names, columns, PEAK, groups=(("pair", r"\.xa1\."),))
    assert list(groups) == ["pair", REST]
    assert groups["pair"] == pytest.approx(300, rel=0.01)
    assert np.hypot(groups["pair"], groups[REST]) == pytest.approx(total)


@pytest.mark.parametrize("device, group", [
    ("n.xchannel.xfbnet.xr1_1.nr1", "feedback ladder"),
    ("n.xchannel.xfbnet.xrf16.nr1", "feedback ladder"),
    ("n.xchannel.xfbnet.xrstn.xn0.nsg13_lv_nmos", "bypass gates, reset and IN"),
    ("n.xchannel.xfbnet.xtn1.nsg13_hv_nmos", "bypass gates, reset and IN"),
    ("n.xchannel.xota.xm1.nsg13_lv_pmos", "input pair"),
    ("n.xchannel.xota.xm12.nsg13_lv_pmos", "PMOS mirror and cascodes"),
    ("n.xchannel.xota.xrt2.nr1", "PMOS mirror and cascodes"),
    ("r.xchannel.xota.xctail.r1", "filtered bias lines"),
    ("r.xchannel.xbias.xcf4.r1", "VREF generator and filter"),
    ("n.xchannel.xbias.xrf45.nr1", "VREF generator and filter"),
    ("n.xchannel.xbias.xmnf.nsg13_lv_nmos", "VREF generator and filter"),
    ("n.xchannel.xbias.xrset3.nr1", "VREF generator and filter"),
    ("n.xchannel.xota.xmno.nsg13_lv_nmos", "output stage"),
    ("n.xchannel.xota.xmlows.nsg13_lv_nmos", "output stage"),
    ("n.xchannel.xota.xcancel.xmsink3.nsg13_hv_nmos", "gate-current canceller"),
    ("n.xchannel.xota.xcancel.xmcref1.nsg13_hv_nmos", "gate-current canceller"),
    ("r.xchannel.xota.xcancel.xchold.r1", "gate-current canceller"),
    ("n.xchannel.xota.xrcn.nr1", "filtered bias lines"),
    ("n.xchannel.xota.xrcpb.nr1", "filtered bias lines"),
    ("n.xchannel.xota.xmcpo.nsg13_lv_pmos", "filtered bias lines"),
    ("n.xchannel.xota.xmcpg.nsg13_lv_nmos", "filtered bias lines"),
    ("n.xchannel.xota.xmabnc.nsg13_lv_nmos", "output stage"),
    ("rsupply", REST),
])
def test_netlist_devices_fall_in_their_groups(device, group):
    assert group_of(device, GROUPS) == group


def test_poly_resistors_must_be_among_the_sources():
    rhigh = "onoise_n.xchannel.xfbnet.xr1_1.nr1_body thermal noise"
    rppd = "onoise_n.xchannel.xota.xrt1.nr1_body thermal noise"
    check_poly_resistors(["frequency", rhigh, rppd])
    with pytest.raises(BreakdownError, match="rhigh"):
        check_poly_resistors(["frequency", rppd])
    with pytest.raises(BreakdownError, match="rppd"):
        check_poly_resistors(["frequency", rhigh])


def test_raw_file_keeps_sources_of_the_same_name(tmp_path):
    names, columns = read_raw(write_raw(tmp_path / "sources.raw", *toy_plot()))
    assert names.count("onoise_n.xa1.nsg13_lv_pmos_flicker") == 2
    assert columns.shape == (FREQUENCY.size, len(names))
    assert columns[0, names.index("onoise_spectrum")] == pytest.approx(85 * UNIT)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "sources.raw")


def test_raw_file_with_a_missing_value_fails(tmp_path):
    path = write_raw(tmp_path / "sources.raw", *toy_plot())
    lines = path.read_text().splitlines()
    del lines[lines.index(" 3\t" + f"{FREQUENCY[3]:.15e}") - 1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="point 2"):
        read_raw(path)


def test_raw_file_with_a_garbled_value_fails(tmp_path):
    path = write_raw(tmp_path / "sources.raw", *toy_plot())
    text = path.read_text()
    path.write_text(text.replace(f"\t{85 * UNIT:.15e}", "\t8.5e-0x", 1))
    with pytest.raises(WaveformError, match="not a number"):
        read_raw(path)


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "sources.raw", *toy_plot())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(WaveformError):
        read_raw(path)


def test_complex_raw_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="flags"):
        read_raw(write_raw(tmp_path / "sources.raw", *toy_plot(), flags="complex"))
