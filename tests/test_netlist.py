import pathlib

import numpy as np
import pytest

from bermix import chain, netlist, raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_flattened_hbt_nodes():
    cells = netlist.read_subcircuits([(CASES / "hierarchy.spice").read_text()])
    found = netlist.hbts(cells, "Xtop rfin rfout vdd 0 pair")
    assert found == [
        ("xtop.xleft.xq1", "xtop.mid", "rfin", "xtop.xleft.tail"),
        ("xtop.xleft.xq2", "xtop.xleft.tail", "xtop.xleft.bias", "0"),
        ("xtop.xright.xq1", "rfout", "xtop.mid", "xtop.xright.tail"),
        ("xtop.xright.xq2", "xtop.xright.tail", "xtop.xright.bias", "0"),
    ]


def test_port_count_mismatch_fails():
    cells = netlist.read_subcircuits([(CASES / "hierarchy.spice").read_text()])
    with pytest.raises(ValueError, match="ports"):
        netlist.hbts(cells, "Xtop rfin rfout 0 pair")


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        netlist.read_subcircuits([".subckt open a b\nR1 a b 1k\n"])


# WORST PICK
def test_worst_vce_in_both_orders():
    high = np.array([1.0, 1.42, 1.1])
    low = np.array([1.3, 1.2, 1.25])
    assert chain.worst({"xq1": high, "xq2": low}) == ("xq1", pytest.approx(1.42))
    assert chain.worst({"xq2": low, "xq1": high}) == ("xq1", pytest.approx(1.42))


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        chain.worst({})


# RAW FILES
def write_raw(path, names, table, points=None):
    rows = table.shape[0] if points is None else points
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_raw_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    write_raw(tmp_path / "case.raw", ["time", "v(xchip.out)", "i(vsupply)"], table)
    vectors = raw.read_raw(tmp_path / "case.raw")
    assert list(vectors) == ["time", "xchip.out", "i(vsupply)"]
    assert vectors["xchip.out"][3] == 3.0
    assert vectors["i(vsupply)"][4] == -4.0


def test_truncated_raw_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    write_raw(tmp_path / "case.raw", ["time", "out"], table, points=8)
    with pytest.raises(ValueError, match="truncated"):
        raw.read_raw(tmp_path / "case.raw")


def test_raw_without_data_fails(tmp_path):
    (tmp_path / "case.raw").write_text("Title: case\nNo. Variables: 1\n")
    with pytest.raises(ValueError, match="binary"):
        raw.read_raw(tmp_path / "case.raw")


# CHAIN DECK
ROOT = pathlib.Path(__file__).resolve().parent.parent


def chain_saves(core_texts):
    others = [(ROOT / "cells" / f"{name}.spice").read_text() for name in ("lna", "balun", "if_amp", "bias")]
    hbts = chain.deck_hbts(chain.circuit(), others + core_texts + [chain.TOP.read_text()])
    return hbts, " ".join(netlist.save_lines(chain.FIXED_NODES, hbts))


def test_chain_saves_schematic_names():
    core = [(ROOT / "cells" / f"{name}.spice").read_text() for name in ("mixer_lo", "lo_buffer", "mixer")]
    hbts, saves = chain_saves(core)
    assert "v(xchip.xcore.xmixer.quadp)" in saves
    assert "v(xchip.xcore.xlo.emitterp)" in saves
    assert "xchip.xcore.xmixer.xquad4" in [path for path, *_ in hbts]


def test_chain_saves_extracted_names():
    hbts, saves = chain_saves([(CASES / "extracted_core.spice").read_text()])
    assert "v(xchip.xcore.xmixer_quadp)" in saves
    assert "v(xchip.xcore.xmixer_emitterp)" in saves
    assert "v(xchip.xcore.xlo_tail)" in saves
    assert "xmixer.quadp" not in saves
    core = [entry for entry in hbts if entry[0].startswith("xchip.xcore.")]
    assert [path for path, *_ in core] == ["xchip.xcore.x0", "xchip.xcore.x1", "xchip.xcore.x2", "xchip.xcore.x3"]
    assert core[0][1:] == ("xchip.mixp", "xchip.lobp", "xchip.xcore.xmixer_quadp")


def test_chain_saved_nodes_exist_in_a_run(tmp_path, monkeypatch):
    from bermix import kit
    kit.spiceinit(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text(kit.header("tt"))
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text()
                               for name in ("lna", "balun", "mixer_lo", "lo_buffer", "mixer", "if_amp", "bias")))
    hbts = chain.write_deck(tmp_path, tmp_path / "header.spice", cells, chain.parameters({}), 3.3)
    deck = tmp_path / "chain.sp"
    text = deck.read_text()
    deck.write_text(text[:text.index(".control")] + ".control\nset filetype=binary\nop\nwrite op.raw\n.endc\n.end\n")
    chain.simulate(tmp_path)
    table = chain.vce(raw.read_raw(tmp_path / "op.raw"), hbts)
    assert len(table) == len(hbts) >= 20


def test_chain_parameters():
    values = chain.parameters({"SIGNOFF_SHORT_DBM": "-24", "SIGNOFF_LONG": "0"})
    assert values["short_dbm"] == -24 and values["long"] == 0 and values["lo_ghz"] == 77
    assert chain.edge_runs(values) == []
    assert chain.edge_runs(chain.parameters({})) == [("edge76", 76.0), ("edge81", 81.0)]
    assert chain.edge_runs(chain.parameters({"SIGNOFF_EDGES": "0"})) == []
    assert len(chain.edge_runs(chain.parameters({"SIGNOFF_LONG": "0", "SIGNOFF_EDGES": "1"}))) == 2
    with pytest.raises(SystemExit):
        chain.parameters({"SIGNOFF_LO_GHZ": "0"})
    with pytest.raises(ValueError):
        chain.parameters({"SIGNOFF_SHORT_NS": "five"})


# BAND EDGES AND DC OFFSET
def control_lines(folder, values):
    cells = folder / "cells.spice"
    cells.write_text((CASES / "extracted_core.spice").read_text())
    chain.write_deck(folder, folder / "header.spice", cells, values, 3.3)
    text = (folder / "chain.sp").read_text()
    return text[text.index(".control"):].splitlines()


def test_chain_deck_runs_both_band_edges(tmp_path):
    lines = control_lines(tmp_path, chain.parameters({}))
    writes = [line for line in lines if line.startswith("write ")]
    assert writes == ["write op.raw", "write long.raw", "write short.raw", "write edge76.raw", "write edge81.raw"]
    edge = lines.index("write edge81.raw")
    assert lines[edge - 4:edge] == ["alterparam lo_hz=8.100000e+10", "alterparam rf_hz=8.110000e+10", "reset",
                                    "tran 0.4p 1.5n 0 0.4p"]
    edge = lines.index("write edge76.raw")
    assert lines[edge - 4:edge - 2] == ["alterparam lo_hz=7.600000e+10", "alterparam rf_hz=7.610000e+10"]
    assert lines.index("alterparam range_level=0") < lines.index("alterparam lo_hz=7.600000e+10")
    assert lines.count("tran 0.4p 1.5n 0 0.4p") == 3  # short range at 77 GHz and both edges
    short = control_lines(tmp_path, chain.parameters({"SIGNOFF_LONG": "0", "SIGNOFF_SHORT_NS": "15"}))
    assert [line for line in short if line.startswith("write ")] == ["write op.raw", "write short.raw"]


def offset_waveform(offset, stop=15e-9, ripple=0.05):
    time = np.linspace(0, stop, 30001)
    tone = 0.2 * np.sin(2 * np.pi * chain.IF_HZ * time + 0.3) + ripple * np.sin(2 * np.pi * 154e9 * time)
    return time, 1.8 + offset / 2 + tone / 2, 1.8 - offset / 2 - tone / 2


def test_dc_offset_known_answer():
    time, positive, negative = offset_waveform(3e-3)
    assert chain.dc_offset(time, positive, negative, 5e-9, 15e-9) == pytest.approx(3e-3, abs=2e-5)
    assert chain.dc_offset(time, negative, positive, 5e-9, 15e-9) == pytest.approx(-3e-3, abs=2e-5)
    time, positive, negative = offset_waveform(6e-3)
    assert chain.dc_offset(time, positive, negative, 5e-9, 15e-9) == pytest.approx(6e-3, abs=2e-5)


def test_dc_offset_needs_the_whole_window():
    time, positive, negative = offset_waveform(3e-3, stop=12e-9)
    with pytest.raises(ValueError):
        chain.dc_offset(time, positive, negative, 5e-9, 15e-9)
    with pytest.raises(ValueError):
        chain.dc_offset(time, positive, negative * np.nan, 2e-9, 12e-9)


def write_run(path, time, vectors):
    names = ["time"] + [f"v({name})" if not name.startswith("i(") else name for name in vectors]
    write_raw(path, names, np.column_stack([time] + list(vectors.values())))


def test_chain_report_prints_every_run(tmp_path, capsys):
    hbts = [("xchip.xq1", "xchip.c1", "xchip.b1", "0"), ("xchip.xq2", "xchip.c2", "xchip.b2", "xchip.e2")]
    time = np.linspace(0, 15e-9, 6001)
    peaks = {"long": (1.30, 1.20), "short": (1.35, 1.38), "edge76": (1.33, 1.31), "edge81": (1.36, 1.41)}
    for name, (first, second) in peaks.items():
        run_time = time if name == "long" else time[time <= 5e-9]
        swing = 0.1 * np.sin(2 * np.pi * 77e9 * run_time)
        vectors = {"ifp": 1.8 + 2e-3 + 0.1 * np.sin(2 * np.pi * chain.IF_HZ * run_time), "ifn": 1.8 + 0 * run_time,
                   "rfsrc": 0.0063 * np.sin(2 * np.pi * 77.1e9 * run_time), "i(vsupply)": -0.05 + 0 * run_time,
                   "xchip.lobp": 2 + swing, "xchip.lobn": 2 - swing,
                   "xchip.c1": first - 0.1 + 0.1 * np.sin(2 * np.pi * 77e9 * run_time) ** 2,
                   "xchip.c2": second - 0.1 + 1.0 + 0.1 * np.cos(2 * np.pi * 77e9 * run_time) ** 2,
                   "xchip.e2": 1.0 + 0 * run_time}
        write_run(tmp_path / f"{name}.raw", run_time, vectors)
    write_run(tmp_path / "op.raw", np.array([0.0]), {"xchip.c1": np.array([1.2]), "xchip.c2": np.array([2.1]),
                                                     "xchip.e2": np.array([1.0])})
    chain.report(tmp_path, hbts, chain.parameters({}), 3.3)
    printed = capsys.readouterr().out
    from bermix import runs
    values = dict(runs.figures(printed))
    vce = [value for name, value in runs.figures(printed) if name == "vce_max_v"]
    assert vce == pytest.approx([1.30, 1.38, 1.33, 1.41], abs=1e-3)
    assert values["if_dc_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert "LO 81 GHz: xchip.xq2" in printed and "LO 76 GHz: xchip.xq1" in printed


def test_chain_report_fails_without_a_band_edge_run(tmp_path):
    hbts = [("xchip.xq1", "xchip.c1", "xchip.b1", "0")]
    time = np.linspace(0, 5e-9, 2001)
    for name in ("op", "short", "edge76"):
        write_run(tmp_path / f"{name}.raw", time, {"xchip.c1": 1.2 + 0 * time})
    with pytest.raises(FileNotFoundError):
        chain.report(tmp_path, hbts, chain.parameters({"SIGNOFF_LONG": "0", "SIGNOFF_EDGES": "1"}), 3.3)
