import math

import numpy as np
import pytest

from bermix import measure, model, model_bench as bench

CASES = bench.chain.ROOT / "tests" / "cases"
DECK = "Xcore_s lop_s lon_s rfp_s rfn_s lobp_s lobn_s mixp_s mixn_s rfcm_s long_s short_s vdd 0 ib_lo_s ib_mix_s mixer_lo\n"


class FakeCells:
    def __init__(self, text):
        self.text = text

    def read_text(self):
        return self.text


def case_hbts(text):
    return bench.core_hbts(DECK, FakeCells(text), "s")


# RUN PARAMETERS
def test_parameters_default_and_override():
    assert bench.parameters({}) == bench.DEFAULTS
    values = bench.parameters({"SIGNOFF_SHORT_IF_MHZ": "100", "SIGNOFF_SHORT_WINDOW_NS": "10"})
    assert values["short_if_mhz"] == 100.0 and values["short_window_ns"] == 10.0


def test_parameters_need_whole_periods():
    with pytest.raises(bench.BenchError):
        bench.parameters({"SIGNOFF_SHORT_WINDOW_NS": "3"})
    with pytest.raises(ValueError):
        bench.parameters({"SIGNOFF_SHORT_IF_MHZ": "fast"})


# SHORT-RANGE PAIR
def test_pair_emitters_of_extraction():
    hbts = case_hbts((CASES / "model_core.spice").read_text())
    assert bench.pair_emitters(hbts, "s") == ("xcore_s.xmixer_emittersp", "xcore_s.xmixer_emittersn")


def test_pair_emitters_of_schematic():
    cells = "\n".join((bench.chain.ROOT / "cells" / name).read_text()
                      for name in ("mixer_lo.spice", "mixer.spice", "lo_buffer.spice"))
    assert bench.pair_emitters(case_hbts(cells), "s") == ("xcore_s.xmixer.emittersp", "xcore_s.xmixer.emittersn")


def test_missing_short_pair_fails():
    text = "\n".join(line for line in (CASES / "model_core.spice").read_text().splitlines()
                     if not line.startswith("X6 "))
    with pytest.raises(bench.BenchError):
        bench.pair_emitters(case_hbts(text), "s")


def test_missing_core_fails():
    with pytest.raises(bench.BenchError):
        bench.core_hbts("Rload outp outn 10k\n", FakeCells((CASES / "model_core.spice").read_text()), "s")


# SMALL SIGNAL
def test_single_pole_known_answer():
    assert bench.single_pole(10.0, 10.0 / math.sqrt(2), 100e6) == pytest.approx(100e6, rel=1e-12)
    assert bench.single_pole(4.0, 4.0 / math.sqrt(5), 100e6) == pytest.approx(50e6, rel=1e-12)


def test_single_pole_needs_a_falling_gain():
    with pytest.raises(bench.BenchError):
        bench.single_pole(3.0, 3.0, 100e6)
    with pytest.raises(bench.BenchError):
        bench.single_pole(3.0, 3.2, 100e6)


def test_read_point(tmp_path):
    path = tmp_path / "if.txt"
    path.write_text(" frequency if_l if_s\n 1e8 3.1 1.05\n")
    assert bench.read_point(path, ["if_l", "if_s"]) == {"if_l": 3.1, "if_s": 1.05}
    with pytest.raises(bench.BenchError):
        bench.read_point(path, ["if_x"])
    path.write_text(" frequency if_l\n 1e8 3.1\n 2e8 2.9\n")
    with pytest.raises(bench.BenchError):
        bench.read_point(path, ["if_l"])
    path.write_text(" frequency if_l\n 1e8 nan\n")
    with pytest.raises(ValueError):
        bench.read_point(path, ["if_l"])


# STEPPED SOURCES
def test_stepped_voltage_sources_in_series():
    lines = bench.stepped_sources("rf", "source", "0", [0.1, 0.3, 0.7], 1e9, [0.0, 2e-9, 5e-9])
    assert [line.split()[1:3] for line in lines] == [["source", "rf_1"], ["rf_1", "rf_2"], ["rf_2", "0"]]
    amplitudes = [float(line.split("sin(0 ")[1].split()[0]) for line in lines]
    assert amplitudes == pytest.approx([0.1, 0.2, 0.4])
    starts = [float(line.split()[-1].rstrip(")")) for line in lines]
    assert starts == pytest.approx([0.0, 2e-9, 5e-9])


def test_stepped_current_sources_in_parallel():
    lines = bench.stepped_sources("if", "mixn", "mixp", [1e-3, 3e-3], 1e8, [0.0, 2e-8], kind="I")
    assert all(line.split()[1:3] == ["mixn", "mixp"] for line in lines)
    assert lines[0].startswith("Iif0") and lines[1].startswith("Iif1")


def test_level_windows_hold_whole_periods():
    period = 1e-9
    windows = bench.level_windows(3, 4, 10, 3, period)
    assert [window[0] for window in windows] == pytest.approx([0.0, 14e-9, 24e-9])
    assert windows[0][1] == pytest.approx((11e-9, 14e-9))
    assert windows[0][2] == pytest.approx((8e-9, 11e-9))
    assert windows[2][1] == pytest.approx((31e-9, 34e-9))
    with pytest.raises(bench.BenchError):
        bench.level_windows(3, 4, 5, 3, period)


# LARGE-SIGNAL TONES
def stepped_run(levels, gains, pair_gains, frequency=10e9, period_points=64):
    """Source, bases and pair emitters as stepped tones of known amplitude, with p and n swapped on the bases."""
    windows = bench.level_windows(len(levels), 4, 8, 3, 1 / frequency)
    stop = windows[-1][1][1]
    time = np.linspace(0, stop, int(round(stop * frequency)) * period_points + 1)
    source = np.zeros_like(time)
    base = np.zeros_like(time)
    pair = np.zeros_like(time)
    for (start, _, _), level, gain, pair_gain in zip(windows, levels, gains, pair_gains):
        inside = time >= start
        wave = np.sin(2 * np.pi * frequency * time)
        source = np.where(inside, 2 * level * wave, source)
        base = np.where(inside, level * gain * wave, base)
        pair = np.where(inside, level * gain * pair_gain * wave, pair)
    run = {"time": time, "source": source, "rfp": -base / 2, "rfn": base / 2, "ep": pair / 2, "en": -pair / 2}
    return run, windows


NODES = {"source": "source", "basep": "rfp", "basen": "rfn", "pairp": "ep", "pairn": "en"}


def test_tone_gains_known_amplitudes():
    run, windows = stepped_run([0.01, 0.05, 0.1], [20.0, 18.0, 15.0], [0.5, 0.45, 0.4])
    points, drift = bench.settled(bench.tone_gains(run, NODES, windows, 10e9))
    assert points[:, 0] == pytest.approx([0.01, 0.05, 0.1], rel=1e-6)
    assert points[:, 1] == pytest.approx([0.2, 0.9, 1.5], rel=1e-6)
    assert points[:, 2] == pytest.approx([0.1, 0.405, 0.6], rel=1e-6)
    assert drift == pytest.approx(0.0, abs=1e-6)


def test_drifting_level_fails():
    run, windows = stepped_run([0.01, 0.05], [20.0, 18.0], [0.5, 0.5])
    ramp = run["time"] > windows[1][1][0]
    run["rfn"] = np.where(ramp, run["rfn"] * 1.05, run["rfn"])
    run["rfp"] = np.where(ramp, run["rfp"] * 1.05, run["rfp"])
    with pytest.raises(bench.BenchError):
        bench.settled(bench.tone_gains(run, NODES, windows, 10e9))


def settled_levels(gains_db, drifting):
    """(fit, check) amplitudes of source, bases and pair for levels of known LNA gain; one level drifts."""
    levels = []
    for index, gain_db in enumerate(gains_db):
        source = 0.01 * 2 ** index
        base = source * 10 ** (gain_db / 20)
        fit = (source, base, base * 0.5)
        moved = 1.05 if index == drifting else 1.0
        levels.append((fit, (source, base * moved, base * moved * 0.5)))
    return levels


def test_drift_judged_on_fitted_levels_only():
    # the last level is 3 dB compressed, past the fit's 2 dB, so its drift is not judged
    points, _ = bench.settled(settled_levels([20.0, 19.9, 19.8, 19.6, 17.0], drifting=4))
    assert len(points) == 5
    with pytest.raises(bench.BenchError):
        bench.settled(settled_levels([20.0, 19.9, 19.8, 19.6, 19.0], drifting=4))
    with pytest.raises(bench.BenchError):
        bench.settled(settled_levels([20.0, 19.9, 19.8, 19.6, 17.0], drifting=1))


def test_truncated_run_fails():
    run, windows = stepped_run([0.01, 0.05], [20.0, 18.0], [0.5, 0.5])
    keep = run["time"] < windows[-1][1][1] * 0.98
    with pytest.raises(ValueError):
        bench.tone_gains({name: value[keep] for name, value in run.items()}, NODES, windows, 10e9)


def test_missing_node_fails():
    run, windows = stepped_run([0.01, 0.05], [20.0, 18.0], [0.5, 0.5])
    del run["ep"]
    with pytest.raises(KeyError):
        bench.tone_gains(run, NODES, windows, 10e9)


# BLOCK FITS
def test_block_fit_of_a_rapp_block():
    inputs = np.array([model.dbm_to_amplitude(level) for level in (-40.0, -30.0, -26.0, -22.0, -18.0)])
    outputs = 20.0 * model.rapp(inputs, 0.04, 1.5)
    stage, fit = bench.block_fit("lna", inputs, outputs)
    assert fit.saturation == pytest.approx(0.04, rel=1e-3)
    assert stage.gain == pytest.approx(20.0, rel=1e-4)
    assert stage.covered == pytest.approx((inputs[0], inputs[-1]))


def test_block_fit_of_a_flat_block_is_linear_over_its_levels():
    inputs = np.array([0.001, 0.01, 0.02, 0.04])
    stage, fit = bench.block_fit("lna", inputs[::-1], 20.0 * inputs[::-1])
    assert fit is None
    assert stage.gain == pytest.approx(20.0) and math.isinf(stage.saturation)
    assert stage.covered == (0.001, 0.04)


def test_flat_block_driven_past_its_levels_fails():
    flat = model.Stage("lna", 10.0, covered=(1e-4, 1e-3))
    limit = model.Stage("mixer", 2.0, 0.05, 2.0, (1e-4, 1.0))
    result = model.p1db([flat, limit])
    with pytest.raises(bench.BenchError):
        bench.check_flat([flat, limit], result)
    wide = model.Stage("lna", 10.0, covered=(1e-4, 1.0))
    bench.check_flat([wide, limit], model.p1db([wide, limit]))


# LO-ON MIXER GAIN
def test_mixer_gain_known_answer_and_swapped_inputs():
    rf_hz, if_hz = 10e9, 100e6
    time = np.linspace(0, 20e-9, 400001)
    base = 0.02 * np.sin(2 * np.pi * rf_hz * time)
    mix = 0.05 * np.cos(2 * np.pi * if_hz * time)
    run = {"time": time, "xchip.rfp": base / 2, "xchip.rfn": -base / 2, "xchip.mixp": mix / 2, "xchip.mixn": -mix / 2}
    assert bench.mixer_gain(run, if_hz, rf_hz, 10e-9, 20e-9) == pytest.approx(2.5, rel=1e-4)
    swapped = dict(run, **{"xchip.mixp": run["xchip.mixn"], "xchip.mixn": run["xchip.mixp"]})
    assert bench.mixer_gain(swapped, if_hz, rf_hz, 10e-9, 20e-9) == pytest.approx(2.5, rel=1e-4)
    silent = dict(run, **{"xchip.rfp": 0 * time, "xchip.rfn": 0 * time})
    with pytest.raises(bench.BenchError):
        bench.mixer_gain(silent, if_hz, rf_hz, 10e-9, 20e-9)
    with pytest.raises(ValueError):
        bench.mixer_gain(run, if_hz, rf_hz, 10e-9, 15.5e-9)


def test_source_level_of_the_stepped_run():
    # -40 dBm available from 50 ohm: 6.32 mV open circuit
    assert measure.dbm_to_emf(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)


def test_block_fit_leaves_out_deep_levels():
    inputs = np.array([0.001, 0.01, 0.02, 0.03, 0.04, 0.2])
    outputs = 10.0 * model.rapp(inputs, 0.05, 2.0)
    outputs[-1] = 0.3  # far past saturation and off the curve
    stage, fit = bench.block_fit("lna", inputs, outputs)
    assert stage.covered == (0.001, 0.04)
    assert fit.saturation == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.block_fit("lna", inputs[[0, 1, 5]], outputs[[0, 1, 5]])


def test_block_fit_keeps_the_four_lowest_levels():
    inputs = np.array([0.01, 0.02, 0.04, 0.08, 0.16])
    outputs = 10.0 * model.rapp(inputs, 0.03, 1.5)
    stage, fit = bench.block_fit("rf_pair", inputs[::-1], outputs[::-1])
    assert stage.covered == (0.01, 0.08)
    assert fit.saturation == pytest.approx(0.03, rel=1e-3)


def test_cascade_compression_of_one_stage():
    stage = model.Stage("mixer", 4.0, 0.1, 1.0, (1e-4, 1.0))
    assert bench.cascade_compression_db([stage], 0.1) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert bench.cascade_compression_db([stage], 1e-5) == pytest.approx(0.0, abs=1e-6)


def test_carried_gain_scales_by_the_impedance_ratio():
    assert bench.carried_gain(1.2, 180.0, 200.0) == pytest.approx(1.08)
    assert bench.carried_gain(1.2, 200.0, 180.0) == pytest.approx(1.2 * 200 / 180)
    with pytest.raises(bench.BenchError):
        bench.carried_gain(1.2, 0.0, 180.0)
    with pytest.raises(bench.BenchError):
        bench.carried_gain(float("nan"), 180.0, 180.0)
