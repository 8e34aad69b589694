import math
import pathlib

import pytest

from bermix import kit, noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_rppd_makes_thermal_noise(tmp_path, monkeypatch):
    kit.spiceinit(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = kit.header("tt") + (CASES / "rppd_noise.sp").read_text().split("\n", 1)[1]
    noise.run_deck("rppd thermal noise\n" + deck, tmp_path, "rppd")
    resistance = noise.read_table(tmp_path / "rppd_value.txt")["resistance"][0]
    density = noise.read_table(tmp_path / "rppd.txt")["onoise_spectrum"][0]
    assert 2000 < resistance < 8000
    assert density == pytest.approx(math.sqrt(4 * noise.BOLTZMANN * 300.15 * resistance), rel=0.03)


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        kit.header("nokit_corner")


def test_every_locked_corner_has_a_header():
    for name, corner in kit.corners().items():
        text = kit.header(name)
        assert f".temp {corner['temp']}" in text
        assert f".param vdd={corner['vdd']}" in text
