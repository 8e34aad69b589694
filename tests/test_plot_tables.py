import pytest

from bermix import plot_tables, plots

FIGURES = {"p1db_short_dbm": -22.5, "cg_model_db": 40.0, "cg_chain_db": 39.5, "cg_error_db": 0.5,
           "g_lna_long_76ghz_db": 24.0, "g_lna_long_77ghz_db": 24.5, "g_lna_long_77p1ghz_db": 24.6,
           "g_lna_long_81ghz_db": 25.6}


def bench_runs(folder, figures=FIGURES, curve="pin_dbm gain_db\n-40.00 23.0\n-28.00 22.8\n"):
    for corner in plots.CORNERS:
        run = folder / corner
        run.mkdir(parents=True)
        lines = ["LO-on chain at 100 MHz"] + [f"{name} = {value}" for name, value in figures.items()]
        (run / "command.log").write_text("\n".join(lines) + "\n")
        (run / "compression_curve.txt").write_text(curve)
    return folder


# MODEL BENCH RUNS
def test_band_follows_the_lna_from_the_model_gain(tmp_path):
    band, figures, curve = plot_tables.model_tables(bench_runs(tmp_path))
    tt = {ghz: gain for corner, ghz, gain in band if corner == "tt"}
    assert tt[77.1] == pytest.approx(40.0)
    assert tt[81.0] == pytest.approx(41.0)
    assert tt[76.0] == pytest.approx(39.4)
    assert figures[0] == ["tt", -22.5, 40.0, 39.5, 0.5]
    assert len(curve) == 2 * len(plots.CORNERS)


def test_missing_figure_fails(tmp_path):
    figures = dict(FIGURES)
    del figures["g_lna_long_81ghz_db"]
    with pytest.raises(ValueError, match="g_lna_long_81ghz_db"):
        plot_tables.model_tables(bench_runs(tmp_path, figures))


def test_garbled_curve_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_tables.model_tables(bench_runs(tmp_path, curve="level gain\n-40 23\n"))
    with pytest.raises(plots.MissingData):
        plot_tables.model_tables(tmp_path / "none")


# MAKE COMPRESSION
def test_compression_note_gives_every_corner_and_level():
    run, rows = plot_tables.compression_rows()
    assert "make compression" not in run and run.startswith("signoff sim")
    assert {row[0] for row in rows} == set(plots.CORNERS)
    assert sorted({row[1] for row in rows}) == [-40.0, -28.0, -24.0]


def test_compression_note_without_table_fails(tmp_path):
    note = tmp_path / "compression.md"
    note.write_text("# Short-range compression\n\nNo runs.\n")
    with pytest.raises(ValueError):
        plot_tables.compression_rows(note)
