import math

import numpy as np

PERIOD_TOLERANCE = 1e-6


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be vectors of one length")
    if time.size < 16:
        raise ValueError(f"waveform has only {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, value


def tone(time, value, frequency, start, stop):
    """Complex amplitude and mean of one tone over a whole number of its periods."""
    time, value = check_waveform(time, value)
    if frequency <= 0 or stop <= start:
        raise ValueError("tone needs a positive frequency and stop after start")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > PERIOD_TOLERANCE * max(1.0, periods) or round(periods) < 1:
        raise ValueError(f"window holds {periods:.6f} periods, not a whole number")
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise ValueError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, window is {start:.4g} to {stop:.4g} s")

    # window on the simulator's own time points
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    phase = np.exp(-2j * math.pi * frequency * grid)
    span = stop - start
    amplitude = 2.0 * np.trapezoid(samples * phase, grid) / span
    mean = np.trapezoid(samples, grid) / span
    return amplitude, mean


def amplitude(time, value, frequency, start, stop):
    return abs(tone(time, value, frequency, start, stop)[0])


def conversion_gain_db(time, output_p, output_n, source, if_frequency, rf_frequency, start, stop):
    """IF differential amplitude over the amplitude that the source delivers into a matched load."""
    differential = np.asarray(output_p, dtype=float) - np.asarray(output_n, dtype=float)
    output = amplitude(time, differential, if_frequency, start, stop)
    available = amplitude(time, source, rf_frequency, start, stop) / 2.0
    if available <= 0 or output <= 0:
        raise ValueError("no tone found to take a gain from")
    return 20.0 * math.log10(output / available)


def dbm_to_emf(dbm, resistance=50.0):
    """Open-circuit amplitude of a source that delivers dbm into a matched load."""
    power = 1e-3 * 10 ** (dbm / 10.0)
    return 2.0 * math.sqrt(2.0 * resistance * power)
