"""Decay constant fit"""

import numpy as np
import pytest

from fulrest.decay import baseline_before, decay_after, fit_decay, tail_time_constant
from fulrest.waveform import WaveformError, read_waveform

TAU = 10e-6


def pulse(amplitude=0.02, seed=7, noise=2e-5, tau=TAU):
    generator = np.random.default_rng(seed)
    time = np.sort(np.concatenate([np.linspace(0, 50e-6, 3000), generator.uniform(0, 50e-6, 500)]))
    value = 0.25 + np.where(time >= 5e-6, amplitude * np.exp(-(time - 5e-6) / tau), 0)
    return time, value + generator.normal(0, noise, time.size)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_recovers_known_time_constant(seed):
    time, value = pulse(seed=seed)
    found = decay_after(time, value, 5e-6)
    assert found.tau == pytest.approx(TAU, rel=0.005)
    assert found.baseline == pytest.approx(0.25, abs=1e-5)
    assert found.amplitude == pytest.approx(0.02 * np.exp(-6e-6 / TAU), rel=0.01)


def delayed_pulse(head, seed=5, noise=2e-5):
    """A charge step whose first microseconds fall slowly: the tail minus a head of time constant head, flat at the step."""
    generator = np.random.default_rng(seed)
    time = np.linspace(0, 50e-6, 5001)
    after = np.clip(time - 5e-6, 0, None)
    shape = np.exp(-after / TAU) - head / TAU * np.exp(-after / head)
    value = 0.25 + np.where(time >= 5e-6, 0.02 * shape, 0)
    return time, value + generator.normal(0, noise, time.size)


@pytest.mark.parametrize("seed", [1, 2])
def test_delayed_head_gives_the_tail(seed):
    # 1.5 us of head: OUT's local time constant is 21 us 1 us after the step and 10.3 us at 6 us
    time, value = delayed_pulse(1.5e-6, seed)
    assert decay_after(time, value, 5e-6).tau == pytest.approx(TAU, rel=0.01)
    assert tail_time_constant(time, value, 5e-6) == pytest.approx(TAU, rel=0.01)


def test_factor_of_two_is_seen():
    time, value = pulse(tau=2 * TAU)
    assert fit_decay(time, value, 5.5e-6, 45e-6, 0.25).tau == pytest.approx(2 * TAU, rel=0.01)


def test_wrong_sign_is_refused():
    time, value = pulse(amplitude=-0.02)
    with pytest.raises(WaveformError, match="wrong sign"):
        fit_decay(time, value, 5.5e-6, 45e-6, 0.25)


def test_negative_polarity_accepted_when_asked():
    time, value = pulse(amplitude=-0.02)
    assert fit_decay(time, value, 5.5e-6, 45e-6, 0.25, polarity=-1).tau == pytest.approx(TAU, rel=0.005)


def test_flat_waveform_has_no_decay():
    time = np.linspace(0, 50e-6, 1000)
    with pytest.raises(WaveformError):
        fit_decay(time, 0.25 + 1e-3 * time / 50e-6, 5e-6, 45e-6, 0.25)


def test_window_outside_waveform_fails():
    time, value = pulse()
    with pytest.raises(WaveformError, match="outside"):
        fit_decay(time, value, 5e-6, 80e-6, 0.25)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_waveform(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_waveform(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.25\n1e-9 0.25\n2e-9 nan-ish\n")
    with pytest.raises(WaveformError, match="not a row of numbers"):
        read_waveform(path)


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text("0 0.25\n2e-9 0.25\n1e-9 0.25\n")
    with pytest.raises(WaveformError, match="does not increase"):
        read_waveform(path)


def test_tail_time_constant_of_a_pure_exponential():
    time, value = pulse()
    assert tail_time_constant(time, value, 5e-6, 8e-6, 40e-6) == pytest.approx(TAU, rel=0.01)
    time, value = pulse(tau=2 * TAU)
    assert tail_time_constant(time, value, 5e-6, 8e-6, 40e-6) == pytest.approx(2 * TAU, rel=0.01)


def test_tail_time_constant_of_a_negative_pulse():
    time, value = pulse(amplitude=-0.02)
    with pytest.raises(WaveformError, match="wrong sign"):
        tail_time_constant(time, value, 5e-6, 8e-6, 40e-6)
    assert tail_time_constant(time, value, 5e-6, 8e-6, 40e-6, polarity=-1) == pytest.approx(TAU, rel=0.01)


def test_tail_needs_a_baseline_before_the_step():
    time, value = pulse()
    with pytest.raises(WaveformError, match="baseline"):
        tail_time_constant(time, value, 0.5e-6, 8e-6, 40e-6)
    with pytest.raises(WaveformError, match="outside"):
        tail_time_constant(time, value, 5e-6, 8e-6, 60e-6)


def test_rising_tail_is_refused():
    time = np.linspace(0, 50e-6, 3000)
    value = 0.25 + np.where(time >= 5e-6, 1e-3 * (time - 5e-6) / 45e-6 + 1e-4, 0)
    with pytest.raises(WaveformError, match="does not decay"):
        tail_time_constant(time, value, 5e-6, 8e-6, 40e-6)
