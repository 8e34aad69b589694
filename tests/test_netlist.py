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
def test_chain_deck_saves_every_hbt_terminal(tmp_path):
    root = pathlib.Path(__file__).resolve().parent.parent
    copy = tmp_path / "chain.sp"
    copy.write_text((root / "benches" / "chain.sp").read_text())
    chain.update_deck(copy)
    assert copy.read_text() == (root / "benches" / "chain.sp").read_text(), \
        "benches/chain.sp is stale: run python3 -m bermix.chain --update-deck"
