import os
import pathlib
import sys

import numpy as np

from bermix import measure, netlist, raw

RF_HZ = 77.1e9
LO_HZ = 77e9
IF_HZ = 100e6
FIT_START = 5e-9
FIT_STOP = 15e-9
SUPPLY = "i(vsupply)"
ROOT = pathlib.Path(__file__).resolve().parent.parent


SAVE_BEGIN = "* SAVED NODES, written by python3 -m bermix.chain --update-deck"
SAVE_END = "* END OF SAVED NODES"
FIXED_NODES = ["v(ifp)", "v(ifn)", "v(rfsrc)", "i(vsupply)", "v(xchip.lobp)", "v(xchip.lobn)"]


def deck_hbts(deck, cell_texts):
    subcircuits = netlist.read_subcircuits(cell_texts + [deck])
    found = []
    for line in netlist.top_instances(deck):
        found += netlist.hbts(subcircuits, line)
    if not found:
        raise SystemExit("chain: no npn13G2 found below the deck's instances")
    return found


def save_lines(hbts):
    names = list(FIXED_NODES)
    for _, collector, _, emitter in hbts:
        for node in (collector, emitter):
            if node != "0" and f"v({node})" not in names:
                names.append(f"v({node})")
    return [".save " + " ".join(names[start:start + 6]) for start in range(0, len(names), 6)]


def update_deck(path):
    """Rewrite the deck's .save block from the cells, so that it holds every HBT terminal."""
    deck = path.read_text()
    cells = [cell.read_text() for cell in sorted((ROOT / "cells").glob("*.spice"))]
    block = "\n".join([SAVE_BEGIN] + save_lines(deck_hbts(deck, cells)) + [SAVE_END])
    head, begin, rest = deck.partition(SAVE_BEGIN)
    if not begin:
        raise SystemExit(f"{path}: no saved-node block")
    _, end, tail = rest.partition(SAVE_END)
    if not end:
        raise SystemExit(f"{path}: saved-node block is not closed")
    path.write_text(head + block + tail)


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


def main(folder):
    folder = pathlib.Path(folder)
    hbts = deck_hbts((folder / "run.sp").read_text(), [(folder / "cells.spice").read_text()])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # OPERATING POINT
    operating = vce(raw.read_raw(folder / "op.raw"), hbts)
    point = {path: float(np.ravel(value)[0]) for path, value in operating.items()}
    print("DC collector-emitter voltage of every HBT:")
    for path, value in point.items():
        print(f"  {path:40s} {value:7.3f} V")
    print(f"vce_dc_min_v = {min(point.values()):.4f}")
    print(f"vce_dc_max_v = {max(point.values()):.4f}")

    # LONG RANGE
    long_run = raw.read_raw(folder / "long.raw")
    time = long_run["time"]
    gain = measure.conversion_gain_db(time, long_run["ifp"], long_run["ifn"], long_run["rfsrc"],
                                      IF_HZ, RF_HZ, FIT_START, FIT_STOP)
    print(f"cg_long_db = {gain:.3f}")
    quad = long_run["xchip.lobp"] - long_run["xchip.lobn"]
    print(f"lo_swing_v = {measure.amplitude(time, quad, LO_HZ, FIT_START, FIT_STOP):.4f}")
    window = (time >= FIT_START) & (time <= FIT_STOP)
    current = np.trapezoid(-long_run[SUPPLY][window], time[window]) / (time[window][-1] - time[window][0])
    print(f"pdc_mw = {1e3 * vdd * current:.2f}")
    path, peak = worst(vce(long_run, hbts))
    print(f"largest VCE in long range: {path}")
    print(f"vce_max_v = {peak:.4f}")

    # SHORT RANGE
    short_run = raw.read_raw(folder / "short.raw")
    path, peak = worst(vce(short_run, hbts))
    print(f"largest VCE in short range at -28 dBm: {path}")
    print(f"vce_max_v = {peak:.4f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--update-deck"]:
        update_deck(ROOT / "benches" / "chain.sp")
        sys.exit(0)
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("chain: no run folder (SIGNOFF_DIR)")
    main(folder)
