import pathlib

import pytest

from bermix import compression, crossed, runs

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run_of(text):
    return {"ran": True, "figures": runs.figures(text), "symptom": runs.symptom(text)}


def short_run(gain, vce):
    return run_of(f"pdc_mw = 120\nvce_max_v = {vce}\ncg_short_db = {gain}\n")


# LOG PARSING
def test_present_chain_output():
    run = run_of((CASES / "chain_post.log").read_text())
    assert runs.values_of(run, "cg_long_db") == [44.695]
    assert runs.values_of(run, "vce_max_v") == [1.2731, 1.3653]
    assert runs.values_of(run, "cg_short_db") == []
    assert run["symptom"] == ""


def test_command_chain_output():
    run = run_of((CASES / "chain_short.log").read_text())
    assert compression.single(run, "cg_short_db") == pytest.approx(26.921)
    assert compression.largest(run, "vce_max_v") == pytest.approx(1.3021)


def test_failed_operating_point_symptom():
    text = (CASES / "chain_op_failed.log").read_text()
    assert runs.figures(text) == []
    assert runs.symptom(text) == ("The temperature limiting function received NaN. / "
                                  "Error: Transient op failed, timestep too small")


def test_measure_lines_are_not_figures():
    assert runs.figures("offset_v  =  2.01e-02 from=  7e-09 to=  1e-08\nif_offset_mv = 20.18\n") == [
        ("if_offset_mv", 20.18)]


def test_folder_name_follows_signoff():
    assert runs.folder_name("ff_cold", {"vdd": 2.97, "temp": -40}) == "ff_cold_temp_-40.0_vdd_2.97"
    assert runs.folder_name("ss_hot", {"short_dbm": -28, "long": 0, "short_ns": 15}) == (
        "ss_hot_long_0.0_short_dbm_-28.0_short_ns_15.0")


def test_missing_run_folder(tmp_path):
    run = runs.read_run(tmp_path / "absent")
    assert not run["ran"] and run["symptom"] == "no run folder"


# COMPRESSION
def test_compression_known_answer():
    # first cut at tt: 27.60 dB at -40 dBm and 26.92 dB at -28 dBm
    gains, compression_db, vce = compression.corner_row(
        {-40: short_run(27.60, 1.226), -28: short_run(26.92, 1.302), -24: short_run(25.60, 1.350)})
    assert gains[-40] == pytest.approx(27.60)
    assert compression_db[-28] == pytest.approx(0.68)
    assert compression_db[-24] == pytest.approx(2.00)
    assert vce == pytest.approx(1.350)


def test_expansion_reads_negative():
    _, compression_db, _ = compression.corner_row({-40: short_run(27.0, 1.2), -28: short_run(27.3, 1.2)})
    assert compression_db[-28] == pytest.approx(-0.3)


@pytest.mark.parametrize("first, second", [(1.31, 1.44), (1.44, 1.31)])
def test_largest_vce_in_both_orders(first, second):
    _, _, vce = compression.corner_row({-40: short_run(27.0, first), -28: short_run(26.5, second)})
    assert vce == pytest.approx(1.44)
    run = run_of(f"vce_max_v = {first}\nvce_max_v = {second}\n")
    assert compression.largest(run, "vce_max_v") == pytest.approx(1.44)


def test_missing_gain_fails():
    with pytest.raises(ValueError, match="cg_short_db"):
        compression.corner_row({-40: run_of((CASES / "chain_post.log").read_text())})


def test_garbled_gain_fails():
    with pytest.raises(ValueError):
        compression.corner_row({-40: run_of("vce_max_v = 1.2\ncg_short_db = nan\n")})
    with pytest.raises(ValueError, match="2 values"):
        compression.corner_row({-40: run_of("vce_max_v = 1.2\ncg_short_db = 27\ncg_short_db = 26\n")})


def test_missing_reference_level_fails():
    with pytest.raises(ValueError, match="reference"):
        compression.corner_row({-28: short_run(26.9, 1.3)})


def test_table_writes_a_failed_corner():
    failed = run_of((CASES / "chain_op_failed.log").read_text())
    lines, failures = compression.table(
        {"tt": {-40: short_run(27.6, 1.2), -28: short_run(26.9, 1.3), -24: short_run(25.6, 1.35)},
         "ff_cold": {-40: failed, -28: failed, -24: failed}})
    assert lines[2].startswith("| tt | 27.60 | 26.90 | 25.60 | 0.70 | 2.00 | 1.350 |")
    assert lines[3].startswith("| ff_cold | failed: -40 dBm: The temperature limiting function")
    assert [corner for corner, _ in failures] == ["ff_cold"]
    assert all(line.count("|") == lines[0].count("|") for line in lines)


# CROSSED CORNERS
def test_crossed_plan_size():
    plan = crossed.combinations()
    assert len(plan) == 20
    assert ("ss_passive_bcs", 3.63, 125) in plan
    assert set(crossed.BLOCK_BENCHES.values()) | {"chain"} == set(crossed.BENCHES)


def test_crossed_outcome_of_a_run():
    run = run_of((CASES / "chain_post.log").read_text())
    status, found = crossed.outcome(run, crossed.BENCHES["chain"])
    assert status == "ran"
    assert found == {"cg_long_db": 44.695, "vce_dc_min_v": 0.6724, "vce_max_v": 1.3653}


@pytest.mark.parametrize("first, second", [(1.27, 1.37), (1.37, 1.27)])
def test_crossed_takes_the_larger_vce(first, second):
    run = run_of(f"cg_long_db = 40\nvce_dc_min_v = 0.7\nvce_max_v = {first}\nvce_max_v = {second}\n")
    assert crossed.outcome(run, crossed.BENCHES["chain"])[1]["vce_max_v"] == pytest.approx(1.37)


def test_crossed_cell_keeps_the_vce_digits():
    # 1.498 V must not print as 1.5 against a 1.5 V row
    found = {"cg_long_db": 49.391, "vce_dc_min_v": 0.7607, "vce_max_v": 1.4982}
    assert crossed.cell("ran", found, crossed.BENCHES["chain"]) == (
        "cg_long_db 49.39, vce_dc_min_v 0.761, vce_max_v 1.498")


def test_crossed_failed_run():
    run = run_of((CASES / "chain_op_failed.log").read_text())
    status, found = crossed.outcome(run, crossed.BENCHES["chain"])
    assert status.startswith("failed: The temperature limiting function received NaN.")
    assert found == {}
    partial = run_of("cg_long_db = 40\n")
    assert crossed.outcome(partial, crossed.BENCHES["chain"])[0] == "failed: no vce_dc_min_v, vce_max_v"


def test_crossed_table_counts_failures():
    plan = [("tt", 2.97, -40), ("ff_cold", 3.63, 125)]
    outcomes = {}
    for bench, wanted in crossed.BENCHES.items():
        outcomes[(bench, "tt", 2.97, -40)] = ("ran", {name: 1.0 for name in wanted})
        outcomes[(bench, "ff_cold", 3.63, 125)] = ("failed: Error: x", {})
    lines, failed = crossed.table(outcomes, plan)
    assert len(lines) == 4
    assert lines[2].startswith("| tt | 2.97 | -40 | s11_max_db 1.00, gain_77_db 1.00 |")
    assert "vce_max_v 1.000 |" in lines[2]
    assert len(failed) == len(crossed.BENCHES)
    assert failed[0].startswith("sparam at ff_cold, 3.63 V, 125 C")


def test_netlists_sentence():
    output = ("row x, met\nNot a sign-off. Schematic of lna, balun; extracted mixer_lo; runs in build/x/spec\n"
              "Not a sign-off. Schematic of lna, balun; extracted mixer_lo; runs in build/y/spec\n")
    assert runs.netlists(output) == "Schematic of lna, balun; extracted mixer_lo."
    assert runs.netlists("nothing here") == "signoff did not say which netlists it simulated."
