import math
import os
import pathlib
import sys

from bermix import chain, measure, netlist, raw

CORE = "mixer_lo"
IF_HZ = 100e6
# run file, LO frequency and the window of its LO swing
RUNS = {
    "run77.raw": (77e9, 1.5e-9, 2.5e-9),
    "run76.raw": (76e9, 1.5e-9, 2.5e-9),
    "run81.raw": (81e9, 1.5e-9, 2.5e-9),
}
ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "core.sp"

SAVE_BEGIN = "* SAVED NODES, written by python3 -m bermix.core --update-deck"
SAVE_END = "* END OF SAVED NODES"
FIXED_NODES = ["v(lobp)", "v(lobn)", "v(rfp)", "v(rfn)", "v(mixp)", "v(mixn)"]


def core_hbts(deck, cell_texts):
    """Flattened (path, collector, base, emitter) of every npn13G2 of the core instance."""
    subcircuits = netlist.read_subcircuits(cell_texts + [deck])
    lines = [line for line in netlist.top_instances(deck) if netlist.instance_words(line)["model"] == CORE]
    if len(lines) != 1:
        raise SystemExit(f"core: expected one {CORE} instance in the deck, found {len(lines)}")
    found = netlist.hbts(subcircuits, lines[0])
    if not found:
        raise SystemExit(f"core: no npn13G2 found below the {CORE} instance")
    return found


def update_deck(path):
    deck = path.read_text()
    cells = [cell.read_text() for cell in sorted((ROOT / "cells").glob("*.spice"))]
    block = "\n".join([SAVE_BEGIN] + netlist.save_lines(FIXED_NODES, core_hbts(deck, cells)) + [SAVE_END])
    head, begin, rest = deck.partition(SAVE_BEGIN)
    _, end, tail = rest.partition(SAVE_END)
    if not begin or not end:
        raise SystemExit(f"{path}: no closed saved-node block")
    path.write_text(head + block + tail)


def largest_vce(vectors, hbts):
    """The HBT with the largest collector-emitter voltage over a run, and that voltage."""
    return chain.worst(chain.vce(vectors, hbts))


def lo_swing(vectors, frequency, start, stop):
    """Differential amplitude of the LO tone across the quad bases."""
    return measure.amplitude(vectors["time"], vectors["lobp"] - vectors["lobn"], frequency, start, stop)


def main(folder):
    folder = pathlib.Path(folder)
    hbts = core_hbts((folder / "run.sp").read_text(), [(folder / "cells.spice").read_text()])

    worst_path, worst_run, worst_value = None, None, -math.inf
    for name, (frequency, start, stop) in RUNS.items():
        vectors = raw.read_raw(folder / name)
        path, peak = largest_vce(vectors, hbts)
        if peak > worst_value:
            worst_path, worst_run, worst_value = path, name, peak
        print(f"lo_swing_{round(frequency / 1e9)}_v = {lo_swing(vectors, frequency, start, stop):.4f}")
    print(f"largest VCE of the core: {worst_path} in {worst_run}")
    print(f"vce_max_v = {worst_value:.4f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--update-deck"]:
        update_deck(DECK)
        sys.exit(0)
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("core: no run folder (SIGNOFF_DIR)")
    main(folder)
