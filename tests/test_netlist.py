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
    hbts = chain.write_deck(tmp_path, tmp_path / "header.spice", cells, dict(chain.DEFAULTS), 3.3)
    deck = tmp_path / "chain.sp"
    text = deck.read_text()
    deck.write_text(text[:text.index(".control")] + ".control\nset filetype=binary\nop\nwrite op.raw\n.endc\n.end\n")
    chain.simulate(tmp_path)
    table = chain.vce(raw.read_raw(tmp_path / "op.raw"), hbts)
    assert len(table) == len(hbts) >= 20


def test_chain_parameters():
    values = chain.parameters({"SIGNOFF_SHORT_DBM": "-24", "SIGNOFF_LONG": "0"})
    assert values["short_dbm"] == -24 and values["long"] == 0 and values["lo_ghz"] == 77
    with pytest.raises(SystemExit):
        chain.parameters({"SIGNOFF_LO_GHZ": "0"})
    with pytest.raises(ValueError):
        chain.parameters({"SIGNOFF_SHORT_NS": "five"})
