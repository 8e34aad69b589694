import math

import numpy as np
import pytest

from bermix import noise_bench

RF_HZ = noise_bench.LO_HZ + noise_bench.CONVERT_IF_HZ


def converting_run(gain, lo_swing=0.5, points=30000, stop=None):
    stop = stop or noise_bench.SETTLE + noise_bench.WINDOW
    generator = np.random.default_rng(3)
    time = np.cumsum(generator.uniform(0.5, 1.5, points))
    time = np.concatenate(([0.0], time)) * stop / time[-1]
    source = noise_bench.RF_EMF * np.sin(2 * math.pi * RF_HZ * time)
    output = gain * noise_bench.RF_EMF * np.sin(2 * math.pi * noise_bench.CONVERT_IF_HZ * time + 1.1)
    lo = lo_swing * np.sin(2 * math.pi * noise_bench.LO_HZ * time)
    leak = 0.03 * np.sin(2 * math.pi * noise_bench.LO_HZ * time)
    return {
        "time": time,
        "outp": 1.65 + output / 2 + leak,
        "outn": 1.65 - output / 2 + leak,
        "source_p": source / 2,
        "source_n": -source / 2,
        "lobp": 2.0 + lo / 2,
        "lobn": 2.0 - lo / 2,
    }


def test_converting_gain_known_answer():
    gain, swing = noise_bench.converting_gain(converting_run(6.3, lo_swing=0.52))
    assert gain == pytest.approx(6.3, rel=5e-3)
    assert swing == pytest.approx(0.52, rel=5e-3)


def test_converting_gain_swapped_output_and_source():
    run = converting_run(6.3)
    run["outp"], run["source_p"] = run["source_p"], run["outp"]
    run["outn"], run["source_n"] = run["source_n"], run["outn"]
    with pytest.raises(ValueError, match="RF source"):
        noise_bench.converting_gain(run)


def test_converting_gain_half_source_fails():
    run = converting_run(6.3)
    run["source_n"] = np.zeros_like(run["source_n"])
    with pytest.raises(ValueError, match="RF source"):
        noise_bench.converting_gain(run)


def test_converting_gain_truncated_run_fails():
    run = converting_run(6.3, stop=noise_bench.SETTLE + noise_bench.WINDOW / 2)
    with pytest.raises(ValueError):
        noise_bench.converting_gain(run)


def test_converting_gain_missing_vector_fails():
    run = converting_run(6.3)
    del run["lobn"]
    with pytest.raises(KeyError):
        noise_bench.converting_gain(run)
