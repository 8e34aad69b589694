import math
import pathlib

import pytest

from bermix import noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ARITHMETIC
def test_friis_budget_of_the_plan():
    # 6.5 dB LNA, 16 dB behind it, 11.7 dB available gain: 8.5 dB
    total = noise.friis(10 ** 0.65, 10 ** 1.6, 10 ** 1.17)
    assert noise.db(total) == pytest.approx(8.51, abs=0.02)


def test_friis_worst_corner_case():
    # 7 dB LNA, 19 dB behind it, 10.7 dB available gain: 10.7 dB
    total = noise.friis(10 ** 0.7, 10 ** 1.9, 10 ** 1.07)
    assert noise.db(total) == pytest.approx(10.68, abs=0.02)


def test_friis_order_matters():
    forward = noise.friis(2.0, 10.0, 10.0)
    backward = noise.friis(10.0, 2.0, 10.0)
    assert forward == pytest.approx(2.9)
    assert backward == pytest.approx(10.1)


def test_dsb_referral_adds_0p9_db():
    held = 10 ** 1.0
    assert noise.db(noise.dsb_factor(held)) == pytest.approx(10.91, abs=0.01)


def test_dsb_referral_with_a_real_efficiency():
    # half the held voltage gain a sideband: 10 / (2 * 0.25) = 20
    assert noise.dsb_factor(10.0, 0.5) == pytest.approx(20.0, rel=1e-12)
    assert noise.db(noise.dsb_factor(10.0, 0.5)) == pytest.approx(13.01, abs=0.01)
    # the first cut's typical corner: 0.592 against 2/pi costs 0.63 dB
    loss = noise.db(noise.dsb_factor(10.0, 0.592)) - noise.db(noise.dsb_factor(10.0))
    assert loss == pytest.approx(0.63, abs=0.01)


def test_switching_efficiency_order():
    assert noise.switching_efficiency(0.6, 1.0) == pytest.approx(0.6)
    swapped = noise.switching_efficiency(1.0, 0.6)
    assert swapped == pytest.approx(1 / 0.6)
    with pytest.raises(ValueError, match="outside"):
        noise.dsb_factor(10.0, swapped)


def test_added_noise_equal_to_the_source_doubles_the_factor():
    source_noise = math.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.noise_factor(source_noise, 50) == pytest.approx(2.0, rel=1e-9)
    assert noise.noise_factor(source_noise, 200) == pytest.approx(1.25, rel=1e-9)


def test_available_gain_known_answer():
    # open-circuit gain 10 from 50 ohm into 200 ohm output: 100 * 50 / 200
    assert noise.available_gain(10.0, 50.0, 200.0) == pytest.approx(25.0)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        noise.noise_factor(float("nan"), 50)
    with pytest.raises(ValueError):
        noise.available_gain(10.0, 50.0, -3.0)
    with pytest.raises(ValueError):
        noise.dsb_factor(0.5)
    with pytest.raises(ValueError):
        noise.db(0.0)
    with pytest.raises(ValueError):
        noise.dsb_factor(10.0, 0.0)
    with pytest.raises(ValueError):
        noise.switching_efficiency(float("nan"), 1.0)
    with pytest.raises(ValueError):
        noise.switching_efficiency(0.5, -1.0)


# TABLES
def test_garbled_table_fails(tmp_path):
    table = tmp_path / "garbled.txt"
    table.write_text("frequency inoise_spectrum\n1e9 2e-9 7\n")
    with pytest.raises(ValueError, match="row"):
        noise.read_table(table)


def test_empty_table_fails(tmp_path):
    table = tmp_path / "empty.txt"
    table.write_text("frequency inoise_spectrum\n")
    with pytest.raises(ValueError, match="no data"):
        noise.read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_table(tmp_path / "absent.txt")


# KNOWN-ANSWER DECK
def test_hot_pad_through_the_noise_script(tmp_path):
    noise.run_deck((CASES / "pad_125c.sp").read_text(), tmp_path, "pad")
    added = noise.read_table(tmp_path / "pad.txt")["inoise_spectrum"][0]
    loss = 10 ** 0.6
    expected = noise.pad_factor(loss, 125 + 273.15)
    assert noise.db(noise.noise_factor(added, 50)) == pytest.approx(noise.db(expected), abs=0.02)
    # a source at the pad's temperature would read this much
    assert abs(noise.db(expected + 398.15 / 290 - 1) - noise.db(expected)) > 0.25


def test_failed_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        noise.run_deck("broken deck\nR1 a\n.end\n", tmp_path, "broken")
