import pytest

from bermix import plots

COLUMNS = ("corner", "pin_dbm", "gain_db")
RUN = "# run: make compression on 0123abc"


def table(tmp_path, lines):
    path = tmp_path / "gain.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def complete(levels=(-40, -28)):
    rows = [f"{corner} {level} {20 + index}.5" for index, corner in enumerate(plots.CORNERS) for level in levels]
    return [RUN, "# chain's cg_short_db", " ".join(COLUMNS), *rows]


# GOOD TABLE
def test_reads_run_and_rows(tmp_path):
    run, rows = plots.read_table(table(tmp_path, complete()), COLUMNS)
    assert run == "make compression on 0123abc"
    assert len(rows) == 8
    assert rows[2] == {"corner": "ss_hot", "pin_dbm": -40.0, "gain_db": 21.5}


def test_series_sorted_by_level(tmp_path):
    lines = complete()
    lines[3], lines[4] = lines[4], lines[3]
    _, rows = plots.read_table(table(tmp_path, lines), COLUMNS)
    assert plots.series(rows, "tt", "pin_dbm", "gain_db") == ([-40.0, -28.0], [20.5, 20.5])


# MISSING OR GARBLED
def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.MissingData):
        plots.read_table(tmp_path / "absent.txt", COLUMNS)


def test_missing_run_line_fails(tmp_path):
    with pytest.raises(ValueError, match="name the run"):
        plots.read_table(table(tmp_path, complete()[1:]), COLUMNS)


def test_empty_run_fails(tmp_path):
    with pytest.raises(ValueError, match="name the run"):
        plots.read_table(table(tmp_path, ["# run:"] + complete()[1:]), COLUMNS)


def test_wrong_columns_fail(tmp_path):
    lines = complete()
    lines[2] = "corner gain_db pin_dbm"
    with pytest.raises(ValueError, match="columns"):
        plots.read_table(table(tmp_path, lines), COLUMNS)


def test_short_row_fails(tmp_path):
    lines = complete()
    lines[5] = "ss_hot -28"
    with pytest.raises(ValueError, match="fields"):
        plots.read_table(table(tmp_path, lines), COLUMNS)


@pytest.mark.parametrize("value", ["nan", "inf", "21.x", "failed"])
def test_bad_number_fails(tmp_path, value):
    lines = complete()
    lines[6] = f"ss_cold -40 {value}"
    with pytest.raises(ValueError, match="gain_db"):
        plots.read_table(table(tmp_path, lines), COLUMNS)


def test_unknown_corner_fails(tmp_path):
    lines = complete() + ["ff_hot -40 20.0"]
    with pytest.raises(ValueError, match="unknown corner"):
        plots.read_table(table(tmp_path, lines), COLUMNS)


def test_missing_corner_fails(tmp_path):
    lines = [line for line in complete() if not line.startswith("ff_cold")]
    with pytest.raises(ValueError, match="ff_cold"):
        plots.read_table(table(tmp_path, lines), COLUMNS)


def test_header_alone_fails(tmp_path):
    with pytest.raises(ValueError, match="no rows"):
        plots.read_table(table(tmp_path, complete()[:3]), COLUMNS)


def test_repeated_level_fails(tmp_path):
    _, rows = plots.read_table(table(tmp_path, complete() + ["tt -40 19.0"]), COLUMNS)
    with pytest.raises(ValueError, match="repeated"):
        plots.series(rows, "tt", "pin_dbm", "gain_db")


# RUN FILES
def test_split_run_at_the_netlist(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n.include cells.spice\nVdd vdd 0 3.3\n.end\n")
    header, body = plots.split_run(tmp_path)
    assert header == ["* run at tt", ".temp 27", f".include {tmp_path / 'cells.spice'}"]
    assert body == ["Vdd vdd 0 3.3", ".end"]


def test_run_without_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\nVdd vdd 0 3.3\n.end\n")
    with pytest.raises(SystemExit):
        plots.split_run(tmp_path)


def test_control_dropped():
    lines = ["Vdd vdd 0 3.3", ".control", "sp lin 51 76e9 81e9", ".endc", ".end"]
    assert plots.without_control(lines) == ["Vdd vdd 0 3.3"]


def test_missing_model_data_names_its_run(monkeypatch, tmp_path):
    path = tmp_path / "figures.txt"
    monkeypatch.setitem(plots.COLUMNS, path, plots.COLUMNS[plots.MODEL_FIGURES])
    monkeypatch.setitem(plots.MAKERS, path, plots.MAKERS[plots.MODEL_FIGURES])
    with pytest.raises(plots.MissingData, match="model bench"):
        plots.data(path)


def test_every_missing_table_named(monkeypatch, tmp_path):
    for name in ("model.txt", "chain.txt"):
        monkeypatch.setitem(plots.COLUMNS, tmp_path / name, COLUMNS)
        monkeypatch.setitem(plots.MAKERS, tmp_path / name, f"the run of {name}")
    with pytest.raises(plots.MissingData) as failure:
        plots.data(tmp_path / "model.txt", tmp_path / "chain.txt")
    assert "model.txt" in str(failure.value) and "chain.txt" in str(failure.value)


def test_garbled_table_beside_a_good_one_fails(monkeypatch, tmp_path):
    good = table(tmp_path, complete())
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(complete()[:-1] + ["ff_cold -28"]) + "\n")
    for path in (good, bad):
        monkeypatch.setitem(plots.COLUMNS, path, COLUMNS)
        monkeypatch.setitem(plots.MAKERS, path, "make compression")
    with pytest.raises(ValueError, match="fields"):
        plots.data(good, bad)


# DRAWING
def test_model_plots_drawn_from_their_tables(monkeypatch, tmp_path):
    rows = {
        plots.MODEL_BAND: [f"{corner} {frequency} 38.0" for corner in plots.CORNERS for frequency in (76.1, 81.1)],
        plots.MODEL_FIGURES: [f"{corner} -20.0 38.0 38.5 0.5" for corner in plots.CORNERS],
        plots.MODEL_COMPRESSION: [f"{corner} {level} 22.0" for corner in plots.CORNERS for level in (-40, -20)],
        plots.CHAIN_COMPRESSION: [f"{corner} {level} 22.1" for corner in plots.CORNERS for level in (-40, -28)],
    }
    for path, lines in rows.items():
        copy = tmp_path / path.name
        copy.write_text("\n".join([RUN, " ".join(plots.COLUMNS[path]), *lines]) + "\n")
        monkeypatch.setitem(plots.COLUMNS, copy, plots.COLUMNS[path])
        monkeypatch.setitem(plots.MAKERS, copy, plots.MAKERS[path])
        monkeypatch.setattr(plots, {plots.MODEL_BAND: "MODEL_BAND", plots.MODEL_FIGURES: "MODEL_FIGURES",
                                    plots.MODEL_COMPRESSION: "MODEL_COMPRESSION",
                                    plots.CHAIN_COMPRESSION: "CHAIN_COMPRESSION"}[path], copy)
    monkeypatch.setattr(plots, "DOC", tmp_path)
    plots.gain_band_plot()
    plots.compression_plot()
    assert (tmp_path / "gain_band.png").stat().st_size > 1000
    assert (tmp_path / "compression.png").stat().st_size > 1000


# SUPPLY PROBES
TOP = (plots.ROOT / "cells" / "bermix.spice").read_text()


def test_every_block_on_its_own_probe():
    lines = plots.split_supply(TOP)
    probes = [line for line in lines if line.startswith("Vprobe_")]
    assert probes == [f"Vprobe_{name} vdd vdd_{name} 0" for name in ("xlna", "xif", "xcore", "xbias")]
    assert "Xlna rfin rf_lna vdd_xlna 0 ib_lna lna" in lines
    assert not any(" vdd " in f" {line} " for line in lines if not line.startswith("Vprobe_"))


def test_block_left_off_supply_fails():
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith("Xbias "))
    with pytest.raises(SystemExit, match="blocks"):
        plots.split_supply(text)


def test_unprobed_load_on_vdd_fails():
    text = TOP.replace(".ends bermix", "Rleak vdd vss 1meg\n.ends bermix")
    with pytest.raises(SystemExit, match="Rleak"):
        plots.split_supply(text)


def test_missing_subcircuit_fails():
    with pytest.raises(SystemExit, match="if_amp"):
        plots.subcircuit(TOP, "if_amp")
