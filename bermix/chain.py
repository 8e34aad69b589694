import os
import pathlib
import re
import sys

import numpy as np

from bermix import measure, netlist, noise, raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "chain.sp"
TOP = ROOT / "cells" / "bermix.spice"

IF_HZ = 100e6
LONG_NS = 15.0
FIT_NS = 10.0
EDGE_GHZ = (76.0, 81.0)
EDGE_NS = 1.5
STEP = "0.4p"
SUPPLY = "i(vsupply)"
FIXED_NODES = ["v(ifp)", "v(ifn)", "v(rfsrc)", "i(vsupply)", "v(xchip.lobp)", "v(xchip.lobn)"]

# run parameters, overridden by signoff sim ... --at NAME=VALUE
DEFAULTS = {"long": 1.0, "long_dbm": -40.0, "short_dbm": -28.0, "short_ns": 1.5, "lo_ghz": 77.0, "edges": None}


def overridden(defaults, environment):
    """A bench's run parameters, each taken from SIGNOFF_NAME where signoff sim --at sets it."""
    values = dict(defaults)
    for name in defaults:
        text = environment.get(f"SIGNOFF_{name.upper()}", environment.get(f"SIGNOFF_{name}"))
        if text is not None:
            values[name] = float(text)
    return values


def parameters(environment):
    values = overridden(DEFAULTS, environment)
    # The band-edge runs go with the long-range run unless asked for, so that the short-range
    # sweeps (long=0) keep one VCE a run.
    if values["edges"] is None:
        values["edges"] = values["long"]
    if values["short_ns"] <= 0 or values["lo_ghz"] <= 0:
        raise SystemExit(f"chain: bad parameters {values}")
    return values


def edge_runs(values):
    """(name, LO frequency in GHz) of each band-edge run."""
    if not values["edges"]:
        return []
    return [(f"edge{frequency:g}", frequency) for frequency in EDGE_GHZ]


def circuit():
    """The deck's circuit lines, without its title and .end."""
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body) + "\n"


def deck_hbts(deck, cell_texts):
    subcircuits = netlist.read_subcircuits(cell_texts + [deck])
    found = []
    for line in netlist.top_instances(deck):
        found += netlist.hbts(subcircuits, line)
    if not found:
        raise SystemExit("chain: no npn13G2 found below the deck's instances")
    return found


def write_deck(folder, header, cells, values, vdd, nodesets=()):
    """The whole deck of one run, with its saved nodes taken from the netlist that is simulated."""
    body = circuit()
    hbts = deck_hbts(body, [cells.read_text(), TOP.read_text()])
    control = ["set filetype=binary", "op", "write op.raw"]
    if values["long"]:
        control += [f"tran {STEP} {LONG_NS:g}n 0 {STEP}", "write long.raw", "rusage all"]
    short_emf = measure.dbm_to_emf(values["short_dbm"])
    control += [f"alterparam rf_emf={short_emf:.6e}", "alterparam range_level=0", "reset",
                f"tran {STEP} {values['short_ns']:g}n 0 {STEP}", "write short.raw", "rusage all"]
    for name, frequency in edge_runs(values):
        control += [f"alterparam lo_hz={frequency * 1e9:.6e}", f"alterparam rf_hz={frequency * 1e9 + IF_HZ:.6e}",
                    "reset", f"tran {STEP} {EDGE_NS:g}n 0 {STEP}", f"write {name}.raw", "rusage all"]
    lines = circuit_lines(header, cells, values, vdd) + list(nodesets) + netlist.save_lines(FIXED_NODES, hbts)
    (folder / "chain.sp").write_text("\n".join(lines + [".control", *control, ".endc", ".end", ""]))
    return hbts


def simulate(folder):
    try:
        noise.run_deck((folder / "chain.sp").read_text(), folder, "chain")
    except RuntimeError as failure:
        raise SystemExit(f"chain: {failure}")


def circuit_lines(header, cells, values, vdd):
    lo_hz = values["lo_ghz"] * 1e9
    long_emf = measure.dbm_to_emf(values["long_dbm"])
    return [DECK.read_text().splitlines()[0],
            f".include {header}",
            f".include {cells}",
            f".include {TOP}",
            f".param rf_emf={long_emf:.6e} lo_hz={lo_hz:.6e} rf_hz={lo_hz + IF_HZ:.6e} range_level={vdd}",
            circuit().rstrip()]


def starting_values(folder, header, cells, values, vdd):
    """.nodeset lines from the operating point of the same circuit at 27 C.

    At 3.63 V and 125 C the HBTs' self-heating sends gmin and source stepping to NaN from a cold
    start. From the 27 C solution the operating point converges at every crossing tried.
    """
    text = re.sub(r"(?m)^\.temp\s+\S+", ".temp 27", pathlib.Path(header).read_text())
    (folder / "start_header.spice").write_text(text)
    lines = circuit_lines(folder / "start_header.spice", cells, values, vdd)
    try:
        noise.run_deck("\n".join(lines + [".control", "set filetype=binary", "op", "write start.raw",
                                          ".endc", ".end", ""]), folder, "start")
    except RuntimeError:
        print("note: no operating point at 27 C, so the run starts without starting values")
        return []
    nodes = {name: float(value[0]) for name, value in raw.read_raw(folder / "start.raw").items()
             if "#" not in name and "(" not in name and name != "0"}
    pairs = [f"v({name})={value:.6g}" for name, value in nodes.items()]
    return [".nodeset " + " ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]


def dc_offset(time, positive, negative, start, stop):
    """Mean of the differential IF output over the fit window, which holds whole IF periods."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    return float(measure.tone(time, difference, IF_HZ, start, stop)[1].real)


def vce(vectors, hbts):
    table = {}
    for path, collector, _, emitter in hbts:
        try:
            table[path] = node(vectors, collector) - node(vectors, emitter)
        except KeyError as missing:
            raise SystemExit(f"chain: node {missing} of {path} is not in the raw file")
    return table


def worst(table):
    """The HBT with the largest collector-emitter voltage, and that voltage."""
    if not table:
        raise ValueError("no HBT to judge")
    peaks = {path: float(np.max(value)) for path, value in table.items()}
    path = max(peaks, key=peaks.get)
    return path, peaks[path]


def node(vectors, name):
    if name == "0":
        return 0.0
    return vectors[name]


def report(folder, hbts, values, vdd):
    rf_hz = values["lo_ghz"] * 1e9 + IF_HZ

    # OPERATING POINT
    operating = vce(raw.read_raw(folder / "op.raw"), hbts)
    point = {path: float(np.ravel(value)[0]) for path, value in operating.items()}
    print("DC collector-emitter voltage of every HBT:")
    for path, value in point.items():
        print(f"  {path:40s} {value:7.3f} V")
    print(f"vce_dc_min_v = {min(point.values()):.4f}")
    print(f"vce_dc_max_v = {max(point.values()):.4f}")

    # LONG RANGE
    if values["long"]:
        run = raw.read_raw(folder / "long.raw")
        time = run["time"]
        start, stop = (LONG_NS - FIT_NS) * 1e-9, LONG_NS * 1e-9
        gain = measure.conversion_gain_db(time, run["ifp"], run["ifn"], run["rfsrc"], IF_HZ, rf_hz, start, stop)
        print(f"cg_long_db = {gain:.3f}")
        quad = run["xchip.lobp"] - run["xchip.lobn"]
        print(f"lo_swing_v = {measure.amplitude(time, quad, rf_hz - IF_HZ, start, stop):.4f}")
        window = (time >= start) & (time <= stop)
        current = np.trapezoid(-run[SUPPLY][window], time[window]) / (time[window][-1] - time[window][0])
        print(f"pdc_mw = {1e3 * vdd * current:.2f}")
        print(f"if_dc_offset_mv = {1e3 * dc_offset(time, run['ifp'], run['ifn'], start, stop):.3f}")
        path, peak = worst(vce(run, hbts))
        print(f"largest VCE in long range: {path}")
        print(f"vce_max_v = {peak:.4f}")

    # SHORT RANGE
    run = raw.read_raw(folder / "short.raw")
    if values["short_ns"] >= FIT_NS + 5:
        stop = values["short_ns"] * 1e-9
        gain = measure.conversion_gain_db(run["time"], run["ifp"], run["ifn"], run["rfsrc"], IF_HZ, rf_hz,
                                          stop - FIT_NS * 1e-9, stop)
        print(f"cg_short_db = {gain:.3f}")
    path, peak = worst(vce(run, hbts))
    print(f"largest VCE in short range at {values['short_dbm']:g} dBm: {path}")
    print(f"vce_max_v = {peak:.4f}")

    # BAND EDGES
    for name, frequency in edge_runs(values):
        path, peak = worst(vce(raw.read_raw(folder / f"{name}.raw"), hbts))
        print(f"largest VCE in short range at {values['short_dbm']:g} dBm, LO {frequency:g} GHz: {path}")
        print(f"vce_max_v = {peak:.4f}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = parameters(os.environ)
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = os.environ["SIGNOFF_HEADER"]
    nodesets = starting_values(folder, header, cells, values, vdd)
    hbts = write_deck(folder, header, cells, values, vdd, nodesets)
    simulate(folder)
    report(folder, hbts, values, vdd)


if __name__ == "__main__":
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("chain: no run folder (SIGNOFF_DIR)")
    sys.exit(main())
