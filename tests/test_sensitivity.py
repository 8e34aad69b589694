import pytest

from bermix import runs, sensitivity

# second cut at tt, 3.3 V and 27 C (LNA and balun gain at 77 GHz, dB)
SECOND_CUT = {"tt": 23.80, "res_bcs": 22.15, "res_wcs": 24.81, "cap_bcs": 22.16, "cap_wcs": 25.63,
              "hbt_bcs": 25.42, "hbt_wcs": 21.67}


def run_of(text):
    return {"ran": True, "figures": runs.figures(text), "symptom": runs.symptom(text)}


def test_known_table():
    lines = sensitivity.table(SECOND_CUT)
    assert len(lines) == 5
    assert lines[2] == "| res | 22.15 | 23.80 | 24.81 | -1.65 | +1.01 | +2.66 |"
    assert lines[3] == "| cap | 22.16 | 23.80 | 25.63 | -1.64 | +1.83 | +3.47 |"
    # the HBT set moves the other way, so its span reads negative
    assert lines[4] == "| hbt | 25.42 | 23.80 | 21.67 | +1.62 | -2.13 | -3.75 |"
    assert all(line.count("|") == lines[0].count("|") for line in lines)


def test_missing_figure_fails():
    gains = dict(SECOND_CUT)
    del gains["cap_wcs"]
    with pytest.raises(ValueError, match="cap_wcs"):
        sensitivity.table(gains)


def test_gain_of_a_sparam_log():
    text = "s11_max_db = -14.103\ns11_77_db = -14.421\ngain_77_db = 23.801\ngain_rel_min_db = -0.50469\n"
    assert sensitivity.gain_of(run_of(text)) == pytest.approx(23.801)


def test_gain_of_a_failed_run():
    text = "Error: Transient op failed, timestep too small\ns11_max_db = -14.1\n"
    with pytest.raises(ValueError, match="timestep too small"):
        sensitivity.gain_of(run_of(text))
    with pytest.raises(ValueError, match="2 values"):
        sensitivity.gain_of(run_of("gain_77_db = 23.8\ngain_77_db = 22.1\n"))
    with pytest.raises(ValueError):
        sensitivity.gain_of(run_of("gain_77_db = nan\n"))


def test_every_set_has_its_corners():
    assert sensitivity.corners() == ["tt", "res_bcs", "res_wcs", "cap_bcs", "cap_wcs", "hbt_bcs", "hbt_wcs"]
