import math

import numpy as np
import pytest

from bermix import core

ROOT = core.ROOT
LO_HZ = 77e9
RF_HZ = 77.1e9


def runs(rf_amplitude, if_amplitude, lo_amplitude, stop=2.5e-9, points=12000):
    time = np.linspace(0.0, stop, points + 1)
    rf = 0.5 * rf_amplitude * np.sin(2 * math.pi * RF_HZ * time)
    intermediate = 0.5 * if_amplitude * np.sin(2 * math.pi * core.IF_HZ * time + 0.3)
    lo = 0.5 * lo_amplitude * np.sin(2 * math.pi * LO_HZ * time)
    return {
        "time": time,
        "rfp": 2.4 + rf, "rfn": 2.4 - rf,
        "mixp": 2.9 + intermediate + 0.01 * lo, "mixn": 2.9 - intermediate + 0.01 * lo,
        "lobp": 2.1 + lo, "lobn": 2.1 - lo,
    }


# KNOWN TONES
def test_lo_swing_is_the_differential_amplitude():
    vectors = runs(0.1, 0.2, 0.46)
    assert core.lo_swing(vectors, LO_HZ, 1.5e-9, 2.5e-9) == pytest.approx(0.46, rel=2e-3)
    assert core.lo_swing(runs(0.1, 0.2, 0.23), LO_HZ, 1.5e-9, 2.5e-9) == pytest.approx(0.23, rel=2e-3)


# WORST HBT
def test_largest_vce_in_both_orders():
    time = np.linspace(0, 1e-9, 101)
    vectors = {"time": time, "c1": 1.2 + 0.1 * np.sin(1e10 * time), "e1": np.zeros(101),
               "c2": np.full(101, 2.5), "e2": np.full(101, 1.3)}
    first = ("x.q1", "c1", "b", "e1")
    second = ("x.q2", "c2", "b", "e2")
    for order in ([first, second], [second, first]):
        path, value = core.largest_vce(vectors, order)
        assert path == "x.q1"
        assert value == pytest.approx(1.2 + 0.1 * np.max(np.sin(1e10 * time)))


# BAD INPUT
def test_missing_node_fails():
    vectors = {"time": np.linspace(0, 1e-9, 11), "c1": np.ones(11)}
    with pytest.raises(SystemExit):
        core.largest_vce(vectors, [("x.q1", "c1", "b", "e1")])


def test_truncated_run_fails():
    vectors = runs(0.1, 0.2, 0.5, stop=2e-9, points=10000)
    with pytest.raises(ValueError):
        core.lo_swing(vectors, LO_HZ, 1.5e-9, 2.5e-9)


# NETLIST
def test_core_hbts_come_from_the_core_instance():
    deck = (ROOT / "benches" / "core.sp").read_text()
    cells = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))]
    hbts = core.core_hbts(deck, cells)
    paths = {path for path, _, _, _ in hbts}
    assert "xdut.xmixer.xquad1" in paths and "xdut.xlo.xpairp" in paths
    assert not any(path.startswith("xlna") for path in paths)


def test_deck_without_core_fails():
    cells = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))]
    with pytest.raises(SystemExit):
        core.core_hbts("title\nXlna rfin out vdd 0 ib lna\n.end\n", cells)
