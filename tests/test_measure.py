import math

import numpy as np
import pytest

from bermix import measure

IF_HZ = 100e6
RF_HZ = 77.1e9
LO_HZ = 77e9


def uneven_time(stop, points, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def chain_waveforms(if_amplitude, rf_emf, stop=15e-9):
    time = uneven_time(stop, 40000)
    source = rf_emf * np.sin(2 * math.pi * RF_HZ * time)
    half = 0.5 * if_amplitude * np.sin(2 * math.pi * IF_HZ * time + 0.4)
    leak = 0.02 * np.sin(2 * math.pi * LO_HZ * time)
    output_p = 1.65 + half + leak
    output_n = 1.65 - half + leak
    return time, output_p, output_n, source


# KNOWN TONES
def test_tone_amplitude_and_mean():
    time = uneven_time(10e-9, 5000)
    value = 0.3 + 0.123 * np.cos(2 * math.pi * IF_HZ * time - 1.0)
    amplitude, mean = measure.tone(time, value, IF_HZ, 0.0, 10e-9)
    assert abs(amplitude) == pytest.approx(0.123, rel=2e-3)
    assert mean.real == pytest.approx(0.3, rel=1e-3)


def test_tone_rejects_a_second_tone():
    time = uneven_time(10e-9, 40000)
    value = 0.05 * np.sin(2 * math.pi * IF_HZ * time) + 0.5 * np.sin(2 * math.pi * LO_HZ * time)
    assert measure.amplitude(time, value, IF_HZ, 0.0, 10e-9) == pytest.approx(0.05, rel=5e-3)


def test_conversion_gain_known_answer():
    rf_emf = measure.dbm_to_emf(-40)
    if_amplitude = 10 ** (38 / 20) * rf_emf / 2
    waveforms = chain_waveforms(if_amplitude, rf_emf)
    gain = measure.conversion_gain_db(*waveforms, IF_HZ, RF_HZ, 5e-9, 15e-9)
    assert gain == pytest.approx(38.0, abs=0.05)


def test_dbm_to_emf():
    # -40 dBm into 50 ohm is 3.162 mV across the load, twice that open
    assert measure.dbm_to_emf(-40) == pytest.approx(6.325e-3, rel=1e-3)
    assert measure.dbm_to_emf(-28) == pytest.approx(2.518e-2, rel=1e-3)


# SWAPPED INPUTS
def test_swapped_source_and_output_flip_the_sign():
    rf_emf = measure.dbm_to_emf(-40)
    time, output_p, output_n, source = chain_waveforms(10 ** (30 / 20) * rf_emf / 2, rf_emf)
    right = measure.conversion_gain_db(time, output_p, output_n, source, IF_HZ, RF_HZ, 5e-9, 15e-9)
    wrong = measure.conversion_gain_db(time, source, np.zeros_like(source), output_p - output_n,
                                       RF_HZ, IF_HZ, 5e-9, 15e-9)
    assert right == pytest.approx(30.0, abs=0.05)
    assert wrong == pytest.approx(-30.0 + 20 * math.log10(4), abs=0.1)


def test_swapped_outputs_keep_the_magnitude():
    rf_emf = measure.dbm_to_emf(-40)
    time, output_p, output_n, source = chain_waveforms(0.2, rf_emf)
    forward = measure.conversion_gain_db(time, output_p, output_n, source, IF_HZ, RF_HZ, 5e-9, 15e-9)
    backward = measure.conversion_gain_db(time, output_n, output_p, source, IF_HZ, RF_HZ, 5e-9, 15e-9)
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward == pytest.approx(20 * math.log10(0.2 / (rf_emf / 2)), abs=0.05)


# BAD WAVEFORMS
def test_truncated_waveform_fails():
    time, output_p, output_n, source = chain_waveforms(0.2, 6e-3)
    keep = time <= 12e-9
    with pytest.raises(ValueError, match="covers"):
        measure.conversion_gain_db(time[keep], output_p[keep], output_n[keep], source[keep],
                                   IF_HZ, RF_HZ, 5e-9, 15e-9)


def test_garbled_waveform_fails():
    time, output_p, output_n, source = chain_waveforms(0.2, 6e-3)
    output_p[1000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure.conversion_gain_db(time, output_p, output_n, source, IF_HZ, RF_HZ, 5e-9, 15e-9)


def test_time_running_backwards_fails():
    time, output_p, output_n, source = chain_waveforms(0.2, 6e-3)
    time[500], time[501] = time[501], time[500]
    with pytest.raises(ValueError, match="increase"):
        measure.tone(time, output_p, IF_HZ, 5e-9, 15e-9)


def test_window_of_broken_periods_fails():
    time, output_p, _, _ = chain_waveforms(0.2, 6e-3)
    with pytest.raises(ValueError, match="whole number"):
        measure.tone(time, output_p, IF_HZ, 5e-9, 12e-9)


def test_silent_output_fails():
    time, _, _, source = chain_waveforms(0.2, 6e-3)
    flat = np.full_like(time, 1.65)
    with pytest.raises(ValueError):
        measure.conversion_gain_db(time, flat, flat, source, IF_HZ, RF_HZ, 5e-9, 15e-9)
