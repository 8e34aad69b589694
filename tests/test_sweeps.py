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
def crossed_run(sweep, text):
    return runs.outcome(run_of(text), crossed.SWEEPS[sweep][2])


def chain_text(gain, power, vce_long, vce_short, vce_76=1.30, vce_81=1.31, offset=-4.2):
    return (f"cg_long_db = {gain}\npdc_mw = {power}\nif_dc_offset_mv = {offset}\nvce_max_v = {vce_long}\n"
            f"vce_max_v = {vce_short}\nvce_max_v = {vce_76}\nvce_max_v = {vce_81}\n")


def short_text(gain, vce):
    return f"cg_short_db = {gain}\nvce_max_v = {vce}\n"


def full_outcomes(combination, gain=40.0, vce=(1.30, 1.35, 1.33, 1.34, 1.32, 1.38), shorts=(30.0, 29.4),
                  power=165.0, s11=-12.0, step=15.7, margins=(65.0, 62.0, 66.0), noise=(7.5, 14.0, 5.0, 15.0),
                  offset=-4.2):
    outcomes = {
        crossed.key("chain", combination): crossed_run("chain", chain_text(gain, power, *vce[:4], offset)),
        crossed.key("sparam", combination): crossed_run("sparam", f"s11_max_db = {s11}\ngain_rel_min_db = -1.2\n"),
        crossed.key("step", combination): crossed_run("step", f"range_step_db = {step}\n"),
        crossed.key("stability", combination): crossed_run(
            "stability", "pm_long_deg = {}\npm_short_deg = {}\npm_cm_deg = {}\n".format(*margins)),
        crossed.key("startup", combination): crossed_run("startup", "cm_error_mv = 0.002\n"),
        crossed.key("noise", combination): crossed_run(
            "noise", "nf_dsb_db = {}\nnf_back_dsb_db = {}\nnf_lna_db = {}\ngav_lna_db = {}\n".format(*noise)),
    }
    for level, gain_short, vce_short in zip((-40, -28), shorts, vce[4:]):
        outcomes[crossed.key("short", combination, crossed.short_point(level))] = crossed_run(
            "short", short_text(gain_short, vce_short))
    return outcomes


def test_crossed_plan_size():
    plan = crossed.combinations()
    assert len(plan) == 20
    assert ("ss_passive_bcs", 3.63, 125) in plan
    assert [point["short_dbm"] for point in crossed.points("short")] == [-40, -28]
    assert crossed.points("chain") == [{}]
    assert crossed.run_count(crossed.SWEEPS, plan) == 160
    assert crossed.run_count(["sparam", "short"], plan[:1]) == 3


def test_crossed_figures_are_printed_by_their_benches():
    sources = {"chain": "bermix/chain.py", "noise": "bermix/noise_bench.py", "step": "bermix/step.py"}
    for bench, _, wanted in crossed.SWEEPS.values():
        text = (runs.ROOT / sources.get(bench, f"benches/{bench}.sp")).read_text()
        for name in wanted:
            assert name in text, f"{bench} prints no {name}"


def test_crossed_rows_are_the_signoff_rows():
    rows = crossed.specs()
    assert all(item.row in rows for item in crossed.ITEMS if item.row)
    assert rows["p1db_short"]["min"] == crossed.COMPRESSION_DBM
    assert rows["power"]["corners"] == ["tt"]
    items = {item.name: item for item in crossed.ITEMS}
    assert crossed.row_bounds(items["range_step_db"], rows) == (14, 18)
    assert crossed.row_bounds(items["vce_max_v"], rows) == (None, 1.5)
    assert crossed.row_bounds(items["nf_back_dsb_db"], rows) == (None, None)


def test_crossed_outcome_of_a_chain_run():
    # the chain with its band-edge runs at tt, extraction
    run = crossed_run("chain", (CASES / "chain_edges.log").read_text())
    assert run["status"] == "ran"
    assert run["found"] == {"cg_long_db": [39.983], "pdc_mw": [166.62], "if_dc_offset_mv": [-32.224],
                            "vce_max_v": [1.3165, 1.3174, 1.3206, 1.31]}
    assert crossed_run("chain", (CASES / "chain_post.log").read_text())["reason"] == (
        "no if_dc_offset_mv; 2 values of vce_max_v, expected 4")


def test_crossed_failed_and_garbled_runs():
    run = crossed_run("chain", (CASES / "chain_op_failed.log").read_text())
    assert run["status"] == "failed"
    assert run["reason"].startswith("The temperature limiting function received NaN.")
    assert crossed_run("chain", "cg_long_db = 40\npdc_mw = 150\nif_dc_offset_mv = 1\nvce_max_v = 1.3\n")[
        "reason"] == "1 values of vce_max_v, expected 4"
    assert crossed_run("chain", chain_text(40, 150, 1.3, 1.4).replace("if_dc", "dc"))["reason"] == (
        "no if_dc_offset_mv")
    assert crossed_run("chain", chain_text("nan", 150, 1.3, 1.4))["reason"] == "cg_long_db is not finite"
    assert crossed_run("chain", chain_text("4O.2", 150, 1.3, 1.4))["reason"] == "no cg_long_db"
    assert crossed_run("step", "range_step_db = 15.7\nrange_step_db = 15.6\n")["status"] == "failed"
    missing = runs.outcome(runs.read_run(CASES / "absent"), crossed.SWEEPS["step"][2])
    assert missing == {"status": "failed", "found": {}, "reason": "no run folder / no range_step_db"}


def test_crossed_simulator_error_voids_printed_figures(tmp_path):
    (tmp_path / "run.log").write_text("Error: The operating point could not be simulated successfully.\n"
                                      "range_step_db = 15.7\n")
    run = runs.outcome(runs.read_run(tmp_path), crossed.SWEEPS["step"][2])
    assert run["status"] == "failed"
    assert run["reason"] == "Error: The operating point could not be simulated successfully."


def test_crossed_known_figures():
    combination = ("tt", 3.63, -40)
    figures = crossed.figures_at(full_outcomes(combination), combination)
    assert figures["cg_long_db"] == ("ran", 40.0)
    assert figures["compression_db"][1] == pytest.approx(0.6)
    assert figures["vce_max_v"] == ("ran", 1.38)
    assert figures["nf_back_dsb_db"] == ("ran", 14.0)


@pytest.mark.parametrize("vce", [(1.52, 1.31, 1.30, 1.33, 1.40, 1.44), (1.31, 1.40, 1.30, 1.33, 1.44, 1.52),
                                 (1.40, 1.31, 1.30, 1.33, 1.52, 1.44), (1.40, 1.31, 1.30, 1.52, 1.33, 1.44),
                                 (1.40, 1.31, 1.52, 1.30, 1.33, 1.44)])
def test_crossed_largest_vce_of_every_chain_run(vce):
    combination = ("ff_passive_wcs", 3.63, -40)
    figures = crossed.figures_at(full_outcomes(combination, vce=vce), combination)
    assert figures["vce_max_v"] == ("ran", 1.52)


def test_crossed_failed_short_run_fails_its_figures():
    combination = ("ff_cold", 3.63, 125)
    outcomes = full_outcomes(combination)
    outcomes[crossed.key("short", combination, crossed.short_point(-28))] = crossed_run(
        "short", (CASES / "chain_op_failed.log").read_text())
    figures = crossed.figures_at(outcomes, combination)
    assert figures["cg_short_reference"] == ("ran", 30.0)
    for name in ("cg_short_compression", "compression_db", "vce_max_v"):
        assert figures[name][0] == "failed"
        assert "NaN" in figures[name][1]


def test_crossed_missing_sweep_is_not_run():
    combination = ("tt", 2.97, 125)
    outcomes = full_outcomes(combination)
    del outcomes[crossed.key("chain", combination)]
    figures = crossed.figures_at(outcomes, combination)
    assert figures["cg_long_db"] == ("not run", "")
    assert figures["vce_max_v"] == ("not run", "")


def summary_of(plan, outcomes):
    rows = crossed.specs()
    figures = {combination: crossed.figures_at(outcomes, combination) for combination in plan}
    lines = crossed.summary(plan, figures, rows)
    cells = [[text.strip() for text in line.strip().strip("|").split("|")] for line in lines[2:]]
    return {row[0]: row for row in cells}, figures


@pytest.mark.parametrize("order", [0, 1])
def test_crossed_summary_known_answer(order):
    plan = [("tt", 2.97, -40), ("ss_passive_bcs", 2.97, 125), ("ff_passive_wcs", 3.63, -40)]
    settings = [dict(gain=40.0, s11=-12.0, step=15.7, margins=(66.0, 60.0, 65.0), power=172.0),
                dict(gain=30.5, s11=-8.5, step=14.2, margins=(67.0, 57.9, 64.0), power=150.0),
                dict(gain=47.0, s11=-7.9, step=17.9, margins=(68.0, 61.0, 63.0), power=199.5,
                     shorts=(34.1, 31.0), vce=(1.40, 1.45, 1.42, 1.47, 1.50, 1.555))]
    if order:
        plan, settings = plan[::-1], settings[::-1]
    outcomes = {}
    for combination, setting in zip(plan, settings):
        outcomes.update(full_outcomes(combination, **setting))
    lines, figures = summary_of(plan, outcomes)

    assert lines["cg_long_db (dB)"][3:8] == ["30.50", "ss_passive_bcs, 2.97 V, 125 C", "0", "2", "0"]
    assert lines["s11_max_db (dB)"][3:8] == ["-7.90", "ff_passive_wcs, 3.63 V, -40 C", "1", "2", "0"]
    assert lines["range_step_db (dB)"][3:5] == ["17.90", "ff_passive_wcs, 3.63 V, -40 C"]
    assert lines["pm_short_deg (deg)"][3:7] == ["57.90", "ss_passive_bcs, 2.97 V, 125 C", "0", "1"]
    assert lines["compression at -28 dBm (dB)"][3:6] == ["3.10", "ff_passive_wcs, 3.63 V, -40 C", "1"]
    assert lines["vce_max_v, largest (V)"][3:5] == ["1.555", "ff_passive_wcs, 3.63 V, -40 C"]
    # power is judged at the typical corner alone, tt at 3.3 V and 27 C, which this plan does not hold
    assert lines["pdc_mw (mW) (0 judged)"][3:8] == ["not judged", "the row judges none of these combinations",
                                                    "0", "0", "0"]
    assert lines["nf_lna_db (dB)"][3:5] == ["5.00 to 5.00", "no limit"]
    assert crossed.spread(plan, figures) == (30.5, 47.0, pytest.approx(16.5), 0)


def test_crossed_failed_figure_is_never_met():
    plan = [("tt", 2.97, -40), ("ff_cold", 3.63, 125)]
    outcomes = full_outcomes(plan[0])
    outcomes.update(full_outcomes(plan[1], margins=(70.0, 70.0, 70.0)))
    failed = (CASES / "chain_op_failed.log").read_text()
    outcomes[crossed.key("stability", plan[1])] = crossed_run("stability", failed)
    outcomes[crossed.key("chain", plan[1])] = crossed_run("chain", "cg_long_db = 25\n")
    lines, figures = summary_of(plan, outcomes)
    assert lines["pm_short_deg (deg)"][3:8] == ["62.00", "tt, 2.97 V, -40 C", "0", "0", "1"]
    assert lines["cg_long_db (dB)"][3:8] == ["40.00", "tt, 2.97 V, -40 C", "0", "0", "1"]
    assert crossed.spread(plan, figures) == (40.0, 40.0, 0.0, 1)

    rows = crossed.specs()
    table = crossed.results_table(crossed.TABLES["RF input and IF amplifier"], plan, figures, rows)
    assert table[3].split(" | ")[6] == "failed"
    assert all(line.count("|") == table[0].count("|") for line in table)
    failures = crossed.failures(outcomes, plan, ["stability", "chain"])
    assert failures[0].startswith("stability at ff_cold, 3.63 V, 125 C: The temperature limiting function")
    assert failures[1] == "chain at ff_cold, 3.63 V, 125 C: no pdc_mw; no if_dc_offset_mv; no vce_max_v"

    outcomes = {name: value for name, value in outcomes.items() if name[1] != plan[0]}
    lines, _ = summary_of(plan[1:], outcomes)
    assert lines["pm_short_deg (deg)"][3:5] == ["none", "no run gave it"]


def test_crossed_cells_mark_misses():
    rows = crossed.specs()
    items = {item.name: item for item in crossed.ITEMS}
    vce = items["vce_max_v"]
    bounds = crossed.row_bounds(vce, rows)
    # 1.498 V must not print as 1.5 against a 1.5 V row
    assert crossed.cell(vce, ("ran", 1.4982), bounds, True) == "1.498 misses target"
    assert crossed.cell(vce, ("ran", 1.555), bounds, True) == "**1.555 misses row**"
    assert crossed.cell(vce, ("ran", 1.31), bounds, True) == "1.310"
    assert crossed.cell(vce, ("failed", "Error: x"), bounds, True) == "failed"
    power = items["pdc_mw"]
    assert crossed.cell(power, ("ran", 199.53), crossed.row_bounds(power, rows), False) == "199.5"
    assert crossed.cell(power, ("ran", 199.53), crossed.row_bounds(power, rows), True) == "**199.5 misses row**"
    step = items["range_step_db"]
    assert crossed.cell(step, ("ran", 13.9), crossed.row_bounds(step, rows), True) == "**13.90 misses row**"
    assert crossed.cell(step, ("ran", 18.1), crossed.row_bounds(step, rows), True) == "**18.10 misses row**"


def test_netlists_sentence():
    output = ("row x, met\nNot a sign-off. Schematic of lna, balun; extracted mixer_lo; runs in build/x/spec\n"
              "Not a sign-off. Schematic of lna, balun; extracted mixer_lo; runs in build/y/spec\n")
    assert runs.netlists(output) == "Schematic of lna, balun; extracted mixer_lo."
    assert runs.netlists("nothing here") == "signoff did not say which netlists it simulated."


def test_crossed_noise_run_from_its_log():
    # the noise bench at ff with wcs passives, 3.63 V and -40 C
    run = crossed_run("noise", (CASES / "noise_ff_passive_wcs.log").read_text())
    assert run["status"] == "ran"
    assert run["found"] == {"nf_dsb_db": [2.377], "nf_back_dsb_db": [13.26], "nf_lna_db": [2.146],
                            "gav_lna_db": [23.52]}


def test_crossed_command_log_error_voids_the_run(tmp_path):
    text = (CASES / "noise_ff_passive_wcs.log").read_text()
    (tmp_path / "command.log").write_text(text + "Error: no such vector inoise_spectrum\n")
    run = runs.outcome(runs.read_run(tmp_path), crossed.SWEEPS["noise"][2])
    assert run["status"] == "failed"
    assert run["reason"] == "Error: no such vector inoise_spectrum"
    (tmp_path / "command.log").write_text(text)
    (tmp_path / "start.log").write_text("Error: Transient op failed, timestep too small\n")
    assert runs.outcome(runs.read_run(tmp_path), crossed.SWEEPS["noise"][2])["status"] == "ran"


def test_crossed_power_is_judged_at_tt_alone():
    plan = [("ff_passive_wcs", 3.63, -40)]
    lines, figures = summary_of(plan, full_outcomes(plan[0], power=199.5))
    assert lines["pdc_mw (mW) (0 judged)"][3:5] == ["not judged", "the row judges none of these combinations"]
    table = crossed.results_table(crossed.TABLES["Long range, noise and power"], plan, figures, crossed.specs())
    assert table[2].endswith("| 199.5 | -4.20 |")


def test_crossed_power_is_judged_at_the_typical_corner_only():
    plan = [("tt", 3.3, 27), ("tt", 3.63, 125), ("tt", 2.97, -40)]
    outcomes = {}
    for combination, power in zip(plan, (172.0, 199.9, 137.8)):
        outcomes.update(full_outcomes(combination, power=power))
    lines, _ = summary_of(plan, outcomes)
    assert lines["pdc_mw (mW) (1 judged)"][3:8] == ["172.0", "tt, 3.3 V, 27 C", "0", "1", "0"]


def test_crossed_refuses_a_plan_over_its_bound():
    with pytest.raises(SystemExit, match="160 runs planned, more than --max-runs 159"):
        crossed.main(["--max-runs", "159"])
    with pytest.raises(SystemExit, match="unknown bench or corner ss_cold"):
        crossed.main(["--corners", "ss_cold"])


def test_crossed_band_edge_vce_follows_its_run():
    combination = ("ff_passive_wcs", 3.63, -40)
    figures = crossed.figures_at(full_outcomes(combination, vce=(1.30, 1.35, 1.41, 1.50, 1.32, 1.38)), combination)
    assert figures["vce_edge76_v"] == ("ran", 1.41)
    assert figures["vce_edge81_v"] == ("ran", 1.50)
    assert figures["vce_max_v"] == ("ran", 1.50)
    figures = crossed.figures_at(full_outcomes(combination, vce=(1.30, 1.35, 1.50, 1.41, 1.32, 1.38)), combination)
    assert figures["vce_edge76_v"] == ("ran", 1.50)
    assert figures["vce_edge81_v"] == ("ran", 1.41)
    rows = crossed.specs()
    table = crossed.results_table(crossed.TABLES["Short range and headroom"], [combination], {combination: figures},
                                  rows)
    assert "vce_max_v, LO 81 GHz at -28 dBm (V); row 1.5 V max" in table[0]
    assert table[2].split(" | ")[6:8] == ["1.500 misses target", "1.410"]


def test_crossed_band_edges_fail_with_their_chain_run():
    combination = ("ff_cold", 3.63, -40)
    outcomes = full_outcomes(combination)
    outcomes[crossed.key("chain", combination)] = crossed_run("chain", chain_text(40, 150, 1.3, 1.4) + "vce_max_v = 1.2\n")
    figures = crossed.figures_at(outcomes, combination)
    assert figures["vce_edge81_v"] == ("failed", "5 values of vce_max_v, expected 4")
    assert figures["vce_max_v"][0] == "failed"


def test_crossed_dc_offset_is_tabulated():
    combination = ("tt", 2.97, 125)
    figures = crossed.figures_at(full_outcomes(combination, offset=-12.5), combination)
    assert figures["if_dc_offset_mv"] == ("ran", -12.5)
    table = crossed.results_table(crossed.TABLES["Long range, noise and power"], [combination],
                                  {combination: figures}, crossed.specs())
    assert table[2].endswith("| -12.50 |")


def test_step_method_follows_the_bench(tmp_path):
    deck = tmp_path / "deck.toml"
    deck.write_text('[[bench]]\nname = "step"\ndeck = "benches/step.sp"\n')
    assert crossed.step_method(deck) == "taken with the quad held switched in both ranges (benches/step.sp)"
    command = tmp_path / "command.toml"
    command.write_text('[[bench]]\nname = "step"\ncommand = "python3 -m bermix.step"\n')
    assert crossed.step_method(command) == "taken with the LO running (`python3 -m bermix.step`)"
    none = tmp_path / "none.toml"
    none.write_text('[[bench]]\nname = "chain"\ndeck = "benches/chain.sp"\n')
    with pytest.raises(ValueError):
        crossed.step_method(none)
