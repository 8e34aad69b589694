import math

import numpy as np
import pytest

from bermix import model


def one_db_amplitude(saturation, smoothness):
    # gain ratio (1 + (v/V)^(2p))^(-1/(2p)) equals 10^(-1/20)
    return saturation * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))


# RAPP CURVE
def test_rapp_known_points():
    assert model.rapp(0.2, 0.2, 1.0) == pytest.approx(0.2 / math.sqrt(2), rel=1e-12)
    assert model.rapp(0.2, math.inf, 1.0) == pytest.approx(0.2, rel=1e-12)
    values = model.rapp(np.array([1e-6, 0.1, 100.0]), 0.1, 3.0)
    assert values[0] == pytest.approx(1e-6, rel=1e-9)
    assert values[1] == pytest.approx(0.1 * 2 ** (-1 / 6), rel=1e-12)
    assert values[2] == pytest.approx(0.1, rel=1e-6)


def test_rapp_one_db_point_matches_its_closed_form():
    for saturation, smoothness in ((0.3, 1.0), (0.05, 2.5)):
        level = model.rapp_p1db(saturation, smoothness)
        assert level == pytest.approx(one_db_amplitude(saturation, smoothness), rel=1e-12)
        assert model.rapp_compression_db(level, saturation, smoothness) == pytest.approx(1.0, abs=1e-9)
    assert model.rapp_p1db(1.0, 1.0) == pytest.approx(0.50885, abs=1e-5)


# SOURCE LEVELS
def test_amplitude_and_dbm_round_trip():
    # -40 dBm available from 50 ohm is 3.162 mV across a matched load
    assert model.dbm_to_amplitude(-40) == pytest.approx(3.1623e-3, rel=1e-4)
    for dbm in (-60.0, -28.0, -3.5, 10.0):
        assert model.amplitude_to_dbm(model.dbm_to_amplitude(dbm)) == pytest.approx(dbm, abs=1e-9)
    with pytest.raises(ValueError):
        model.amplitude_to_dbm(0.0)


# P1DB
def test_p1db_of_one_rapp_stage():
    saturation, smoothness = 0.3, 2.0
    stage = model.Stage("mixer", 5.0, saturation, smoothness, (1e-3, 1.0))
    result = model.p1db([stage])
    expected = one_db_amplitude(saturation, smoothness)
    assert result.dbm == pytest.approx(model.amplitude_to_dbm(expected), abs=0.01)
    assert result.amplitude == pytest.approx(expected, rel=1e-6)
    assert result.compression_db["mixer"] == pytest.approx(1.0, abs=1e-6)


def test_p1db_of_an_output_limit_is_divided_by_its_gain():
    stage = model.Stage("if_amp", 20.0, 1.2, 1.5, (1e-4, 1.0), "output")
    result = model.p1db([stage])
    assert result.amplitude == pytest.approx(one_db_amplitude(1.2, 1.5) / 20.0, rel=1e-6)


def test_linear_stage_ahead_shifts_p1db_by_its_gain():
    limit = model.Stage("mixer", 3.0, 0.25, 1.3, (1e-7, 1.0))
    alone = model.p1db([limit])
    behind = model.p1db([model.Stage("lna", 10.0), limit])
    assert behind.dbm == pytest.approx(alone.dbm - 20.0, abs=1e-6)


def test_p1db_of_two_rapp_stages_against_a_grid():
    first = model.Stage("lna", 10.0, 0.6, 1.0, (1e-7, 1.0), "output")
    second = model.Stage("mixer", 4.0, 0.12, 2.0, (1e-7, 1.0))
    result = model.p1db([first, second])

    # dense grid of the written-out cascade
    source = np.logspace(-4, -1, 400001)
    middle = 10 * source / (1 + (10 * source / 0.6) ** 2) ** 0.5
    output = 4 * middle / (1 + (middle / 0.12) ** 4) ** 0.25
    loss = 20 * np.log10(40 * source / output)
    expected = source[np.argmax(loss >= 1.0)]
    assert result.dbm == pytest.approx(model.amplitude_to_dbm(expected), abs=0.01)

    # both stages compress, so the cascade compresses earlier than either alone
    assert result.amplitude < model.p1db([first]).amplitude
    assert result.amplitude < model.p1db([model.Stage("lna", 10.0), second]).amplitude
    assert sum(result.compression_db.values()) == pytest.approx(1.0, abs=1e-6)


def test_p1db_outside_a_compressing_block_range_fails():
    stage = model.Stage("mixer", 5.0, 0.3, 2.0, (1e-3, 0.05))
    with pytest.raises(ValueError, match="mixer"):
        model.p1db([stage])
    below = model.Stage("mixer", 5.0, 0.3, 2.0, (0.5, 0.8))
    with pytest.raises(ValueError, match="mixer"):
        model.p1db([below])


def test_p1db_needs_a_range_for_a_compressing_block():
    with pytest.raises(ValueError, match="mixer"):
        model.p1db([model.Stage("mixer", 5.0, 0.3, 2.0)])


def test_lightly_compressed_block_may_lie_outside_its_range():
    # the LNA loses about 0.1 dB at the cascade's 1 dB point, under the 0.2 dB that needs a range
    lna = model.Stage("lna", 10.0, 1.5, 1.0, (1e-5, 1e-4), "output")
    mixer = model.Stage("mixer", 3.0, 0.3, 2.0, (1e-3, 1.0))
    result = model.p1db([lna, mixer])
    assert 0.0 < result.compression_db["lna"] < model.COMPRESSION_FLOOR_DB
    assert result.stage_inputs["lna"] > 1e-4

    # the same LNA at a lower saturation compresses more and is refused
    harder = model.Stage("lna", 10.0, 0.6, 1.0, (1e-5, 1e-4), "output")
    with pytest.raises(ValueError, match="lna"):
        model.p1db([harder, mixer])


def test_p1db_without_a_solution_in_the_bracket_fails():
    with pytest.raises(ValueError, match="does not compress"):
        model.p1db([model.Stage("lna", 10.0), model.Stage("if_amp", 3.0)])
    with pytest.raises(ValueError, match="already"):
        model.p1db([model.Stage("mixer", 5.0, 1e-8, 2.0, (1e-9, 1.0))])


# FIT
def test_fit_recovers_a_known_curve():
    gain, saturation, smoothness = 8.0, 0.15, 1.7
    inputs = np.logspace(-3, math.log10(0.4), 6)
    outputs = gain * model.rapp(inputs, saturation, smoothness)
    fit = model.fit_rapp(inputs[::-1], outputs[::-1])
    assert fit.gain == pytest.approx(gain, rel=1e-3)
    assert fit.saturation == pytest.approx(saturation, rel=0.01)
    assert fit.smoothness == pytest.approx(smoothness, rel=0.01)
    assert fit.covered == pytest.approx((1e-3, 0.4))
    assert fit.compression_db == pytest.approx(model.rapp_compression_db(0.4, saturation, smoothness), abs=1e-3)


def test_fit_on_the_output_side():
    gain, saturation, smoothness = 20.0, 1.1, 1.2
    inputs = np.array([0.005, 0.03, 0.06, 0.1])
    outputs = model.rapp(gain * inputs, saturation, smoothness)
    fit = model.fit_rapp(inputs, outputs, referred="output")
    assert fit.saturation == pytest.approx(saturation, rel=0.01)
    assert fit.smoothness == pytest.approx(smoothness, rel=0.01)
    stage = fit.stage("if_amp")
    assert stage.output(0.06) == pytest.approx(outputs[2], rel=1e-4)
    with pytest.raises(ValueError):
        fit.stage("if_amp", gain=5.0)


def test_fitted_mixer_takes_the_conversion_gain():
    inputs = np.array([0.01, 0.05, 0.1, 0.2])
    fit = model.fit_rapp(inputs, 3.0 * model.rapp(inputs, 0.12, 1.5))
    mixer = fit.stage("mixer", gain=1.5)
    assert mixer.gain == 1.5
    assert mixer.saturation == pytest.approx(0.12, rel=0.01)


def test_fit_of_a_curve_that_never_compresses_fails():
    inputs = np.array([0.001, 0.01, 0.05, 0.1])
    with pytest.raises(ValueError, match="unbounded"):
        model.fit_rapp(inputs, 7.0 * inputs)
    with pytest.raises(ValueError, match="unbounded"):
        model.fit_rapp(inputs, 7.0 * inputs * np.array([1.0, 1.001, 1.002, 1.0]))


def test_fit_of_a_curve_that_is_no_rapp_curve_fails():
    inputs = np.array([0.001, 0.01, 0.05, 0.1, 0.2])
    outputs = 7.0 * inputs * np.array([1.0, 0.7, 1.0, 0.8, 0.6])
    with pytest.raises(ValueError):
        model.fit_rapp(inputs, outputs)


def test_fit_of_a_hard_clip_fails():
    inputs = np.array([0.01, 0.02, 0.03, 0.05, 0.1])
    with pytest.raises(ValueError, match="bound"):
        model.fit_rapp(inputs, np.minimum(8.0 * inputs, 0.2))


def test_fit_of_bad_data_fails():
    with pytest.raises(ValueError, match="points"):
        model.fit_rapp([0.01, 0.1], [0.07, 0.5])
    with pytest.raises(ValueError, match="finite"):
        model.fit_rapp([0.01, 0.1, 0.2], [0.07, np.nan, 0.9])
    with pytest.raises(ValueError, match="positive"):
        model.fit_rapp([0.01, 0.1, 0.2], [0.07, -0.5, 0.9])
    with pytest.raises(ValueError, match="length"):
        model.fit_rapp([0.01, 0.1, 0.2], [0.07, 0.5])
    with pytest.raises(ValueError, match="repeat"):
        model.fit_rapp([0.01, 0.1, 0.1], [0.07, 0.5, 0.5])


def test_saturation_from_one_overdriven_point():
    output = model.rapp(20.0 * 0.1, 1.3, 1.5)
    assert model.saturation_from_point(20.0, 0.1, output, 1.5) == pytest.approx(1.3, rel=1e-9)
    with pytest.raises(ValueError, match="not compressed"):
        model.saturation_from_point(20.0, 0.001, 0.02, 1.5)


# SMALL-SIGNAL FIGURES
def test_single_pole_at_its_corner():
    corner = model.Range(2.0, 3.0, 100e6)
    assert model.rolloff_db(corner, 100e6) == pytest.approx(-3.0103, abs=1e-4)
    assert model.rolloff_db(corner, 1e3) == pytest.approx(0.0, abs=1e-6)


def test_conversion_gain_known_answer():
    long = model.Range(2.0, 3.0, 100e6)
    expected = 20 * math.log10(10 * 2 * 3) - 10 * math.log10(2)
    assert model.conversion_gain_db(10.0, long, 100e6) == pytest.approx(expected, abs=1e-9)


def test_range_step_in_both_orders():
    long = model.Range(2.0, 6.0, 400e6)
    short = model.Range(1.0, 1.5, 800e6)
    poles = 10 * math.log10((1 + (50 / 800) ** 2) / (1 + (50 / 400) ** 2))
    expected = 20 * math.log10(8.0) + poles
    assert model.range_step_db(long, short) == pytest.approx(expected, abs=1e-9)
    assert model.range_step_db(short, long) == pytest.approx(-expected, abs=1e-9)


def test_noise_figure_by_friis():
    # F = 2 + (11 - 1) / 10 = 3
    assert model.noise_figure_db(10 * math.log10(2), 10 * math.log10(11), 10.0) == pytest.approx(
        10 * math.log10(3), abs=1e-9)
    assert model.noise_figure_db(10 * math.log10(11), 10 * math.log10(2), 10.0) == pytest.approx(
        10 * math.log10(11.1), abs=1e-9)


def test_agreement_in_both_orders():
    assert model.agreement_db(38.4, 37.9) == pytest.approx(0.5, abs=1e-12)
    assert model.agreement_db(37.9, 38.4) == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(ValueError):
        model.agreement_db(math.nan, 38.0)
