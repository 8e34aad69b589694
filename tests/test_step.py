import math

import pytest

from bermix import netlist, step, step_direct

CASES = step.ROOT / "tests" / "cases"


def core_hbts(text, suffix):
    subcircuits = netlist.read_subcircuits([text])
    line = next(line for line in netlist.top_instances(step.DECK.read_text())
                if line.lower().startswith(f"xcore_{suffix} "))
    return netlist.hbts(subcircuits, line)


# QUAD EMITTERS
def test_quad_emitters_of_extraction():
    hbts = core_hbts((CASES / "step_core.spice").read_text(), "is")
    assert step.quad_emitters(hbts, "is") == ("xcore_is.xmixer_quadp", "xcore_is.xmixer_quadn")


def test_quad_emitters_of_schematic():
    cells = [(step.ROOT / "cells" / name).read_text() for name in ("mixer_lo.spice", "mixer.spice", "lo_buffer.spice")]
    subcircuits = netlist.read_subcircuits(cells)
    line = next(line for line in netlist.top_instances(step.DECK.read_text()) if line.lower().startswith("xcore_il "))
    found = step.quad_emitters(netlist.hbts(subcircuits, line), "il")
    assert found == ("xcore_il.xmixer.quadp", "xcore_il.xmixer.quadn")


def test_swapped_collectors_swap_the_emitters():
    text = (CASES / "step_core.spice").read_text().replace("X0 ifn", "X0 ifx").replace("X2 ifp", "X2 ifn")
    text = text.replace("X0 ifx", "X0 ifp")
    hbts = core_hbts(text, "il")
    assert step.quad_emitters(hbts, "il") == ("xcore_il.xmixer_quadn", "xcore_il.xmixer_quadp")


def test_missing_quad_fails():
    text = "\n".join(line for line in (CASES / "step_core.spice").read_text().splitlines()
                     if not line.startswith("X0 "))
    with pytest.raises(ValueError):
        step.quad_emitters(core_hbts(text, "il"), "il")


# PARTS OF THE STEP
def test_carried_step_known_answer():
    # 18.0 dB with the LO at 200 MHz, IF part 8.46 dB at 50 MHz and 8.04 dB at 200 MHz
    assert step.carried_step(18.0, 8.46, 8.04) == pytest.approx(18.42)
    assert step.carried_step(18.0, 8.04, 8.46) == pytest.approx(17.58)


def test_carried_step_refuses_nan():
    with pytest.raises(ValueError):
        step.carried_step(math.nan, 8.46, 8.04)


def held_table(path, long_part, short_part):
    path.write_text(" frequency part_il part_is\n"
                    f" 5.0e+07 {long_part:.10e} {short_part:.10e}\n")
    return path


def test_held_step_known_answer(tmp_path):
    # a factor of 10 against 4 is 7.96 dB, and the other way round -7.96 dB
    assert step.held_step_db(held_table(tmp_path / "a.txt", 10.0, 4.0)) == pytest.approx(7.9588, abs=1e-4)
    assert step.held_step_db(held_table(tmp_path / "b.txt", 4.0, 10.0)) == pytest.approx(-7.9588, abs=1e-4)


def test_held_step_garbled_or_missing(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency part_il part_is\n 5.0e+07 nan 4.0\n")
    with pytest.raises(ValueError):
        step.held_step_db(bad)
    with pytest.raises(FileNotFoundError):
        step.held_step_db(tmp_path / "absent.txt")


# PARAMETERS
def test_parameters_default_and_direct():
    assert step.parameters({})["if_mhz"] == 200
    direct = step.parameters({"SIGNOFF_IF_MHZ": "50", "SIGNOFF_WINDOW_NS": "20"})
    assert direct["if_mhz"] == 50 and direct["window_ns"] == 20


def test_window_of_part_periods_fails():
    with pytest.raises(SystemExit):
        step.parameters({"SIGNOFF_IF_MHZ": "50", "SIGNOFF_WINDOW_NS": "5"})
    with pytest.raises(ValueError):
        step.parameters({"SIGNOFF_IF_MHZ": "fifty"})


# DIRECT RUNS AGAINST THE SPLIT
def ran(**figures):
    return {"status": "ran", "found": {name: [value] for name, value in figures.items()}, "reason": ""}


def split_run(step_db):
    return ran(range_step_db=step_db, step_lo_on_db=step_db - 0.4, carry_db=0.4)


def direct_run(step_db):
    return ran(range_step_db=step_db, cg_long_if_db=40.0, cg_short_if_db=40.0 - step_db)


def test_compare_within_and_outside_tolerance():
    rows = step_direct.compare({"tt": direct_run(16.30), "ff_cold": direct_run(18.00)},
                               {"tt": split_run(16.35), "ff_cold": split_run(17.80)})
    assert rows[0]["within"] and rows[0]["difference"] == pytest.approx(0.05)
    assert not rows[1]["within"] and rows[1]["difference"] == pytest.approx(-0.20)


def test_compare_failed_or_missing_split():
    failed = {"status": "failed", "found": {}, "reason": "no range_step_db"}
    rows = step_direct.compare({"tt": direct_run(16.3), "ss_hot": failed}, {"ss_hot": split_run(15.0)})
    assert rows[0]["failed"] == "no split run"
    assert rows[1]["failed"] == "no range_step_db"
    assert all("failed" in line for line in step_direct.table(rows)[2:])
