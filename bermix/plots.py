import argparse
import math
import pathlib
import subprocess
import sys

from bermix import netlist, noise, step

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
WORK = ROOT / "build" / "plots"
CONFIG = "signoff/bermix.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE = (6.4, 4.2)  # inches at 100 dpi, 640 x 420 pixels
DPI = 100
NETLISTS = "lna, balun and bias schematic, mixer_lo extracted"
IF_NETLISTS = "if_amp and bias schematic, mixer_lo extracted"

# DATA OF THE MODEL BENCH AND MAKE COMPRESSION
# Each table is plain text: a first line "# run: COMMAND on COMMIT", further lines starting with #
# as comments, one line of column names, then one row a line, separated by blanks.
MODEL_BAND = ROOT / "build" / "model" / "gain_band.txt"
MODEL_FIGURES = ROOT / "build" / "model" / "figures.txt"
MODEL_COMPRESSION = ROOT / "build" / "model" / "compression.txt"
CHAIN_COMPRESSION = ROOT / "build" / "compression" / "gain.txt"
COLUMNS = {
    MODEL_BAND: ("corner", "rf_ghz", "cg_model_db"),
    MODEL_FIGURES: ("corner", "p1db_short_dbm", "cg_model_db", "cg_chain_db", "cg_error_db"),
    MODEL_COMPRESSION: ("corner", "pin_dbm", "gain_db"),
    CHAIN_COMPRESSION: ("corner", "pin_dbm", "gain_db"),
}
MAKERS = {
    MODEL_BAND: "the model bench (signoff sim signoff/bermix.toml model at the four locked corners)",
    MODEL_FIGURES: "the model bench (signoff sim signoff/bermix.toml model at the four locked corners)",
    MODEL_COMPRESSION: "the model bench (signoff sim signoff/bermix.toml model at the four locked corners)",
    CHAIN_COMPRESSION: "make compression",
}


class MissingData(Exception):
    pass


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# TABLES
def read_table(path, columns):
    """(run, rows) of a data table; every locked corner must have at least one row."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MissingData(f"{shown(path)} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("# run:") or not lines[0][len("# run:"):].strip():
        raise ValueError(f"{path}: the first line must name the run (# run: COMMAND on COMMIT)")
    run = lines[0][len("# run:"):].strip()
    body = [line for line in lines[1:] if not line.startswith("#")]
    if not body or tuple(body[0].split()) != tuple(columns):
        raise ValueError(f"{path}: expected the columns {' '.join(columns)}")

    rows = []
    for number, line in enumerate(body[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields under {len(columns)} columns")
        if fields[0] not in CORNERS:
            raise ValueError(f"{path}: row {number} names an unknown corner {fields[0]}")
        row = {"corner": fields[0]}
        for name, text in zip(columns[1:], fields[1:]):
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: row {number} has {name} = {text}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {number} has {name} = {text}")
            row[name] = value
        rows.append(row)

    absent = [corner for corner in CORNERS if not any(row["corner"] == corner for row in rows)]
    if absent:
        raise ValueError(f"{path}: no rows at {', '.join(absent)}")
    return run, rows


def series(rows, corner, x, y):
    """(x, y) of one corner, sorted by x; a repeated x is an error."""
    points = sorted((row[x], row[y]) for row in rows if row["corner"] == corner)
    xs = [point[0] for point in points]
    if len(set(xs)) != len(xs):
        raise ValueError(f"{corner}: repeated {x}")
    return xs, [point[1] for point in points]


def data(*paths):
    """(run, rows) of each table, with every missing or unreadable one named in one error."""
    found, failures, missing = [], [], False
    for path in paths:
        try:
            found.append(read_table(path, COLUMNS[path]))
        except MissingData as failure:
            failures.append(f"{failure}; it is written by {MAKERS[path]}")
            missing = True
        except ValueError as failure:
            failures.append(str(failure))
    if failures:
        raise (MissingData if missing else ValueError)("\n    ".join(failures))
    return found


# RUNS
def commit():
    text = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if text.returncode != 0:
        raise SystemExit("plots: no commit to name (git rev-parse failed)")
    changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return text.stdout.strip() + (" with local changes to the circuit" if changed else "")


SIMULATED = {}  # command line, and the command as a caption names it


def signoff_sim(bench, corners):
    """Run one bench of signoff/bermix.toml once a call of the script, one simulation at a time."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", "1"]
    key = " ".join(command)
    if key not in SIMULATED:
        print(key, flush=True)
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            raise SystemExit(f"plots: {key} exited with {result.returncode}")
        SIMULATED[key] = " ".join(command[:-2])
    return SIMULATED[key]


def run_folder(bench, corner):
    folder = ROOT / "build" / "signoff" / f"bermix.sim.{bench}" / "spec" / bench / corner
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise SystemExit(f"plots: {folder / name} is missing after the {bench} run at {corner}")
    return folder


def own_folder(bench, name):
    """A folder under build/plots with the .spiceinit (thread count, kit OSDI models) of signoff's run."""
    spiceinit = ROOT / "build" / "signoff" / f"bermix.sim.{bench}" / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"plots: {spiceinit} is missing after the {bench} run")
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    return folder


def split_run(folder):
    """Kit header and circuit of a deck bench's run.sp.

    signoff writes a deck bench's kit header at the top of run.sp, then the include of the
    simulated netlist, then the deck's own lines.
    """
    lines = (folder / "run.sp").read_text().splitlines()
    marks = [index for index, line in enumerate(lines) if line.split()[:2] == [".include", "cells.spice"]]
    if len(marks) != 1:
        raise SystemExit(f"plots: {folder / 'run.sp'} has no single include of cells.spice")
    mark = marks[0]
    header = lines[:mark] + [f".include {folder / 'cells.spice'}"]
    return header, lines[mark + 1:]


def without_control(lines):
    body, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside and word != ".end":
            body.append(line)
    return body


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawing, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    return plt, drawing, axis


def save(plt, drawing, axis, name, caption):
    axis.grid(True, which="both", linewidth=0.3)
    drawing.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    drawing.tight_layout(rect=(0, 0.03 * (caption.count("\n") + 1), 1, 1))
    path = DOC / name
    drawing.savefig(path, dpi=DPI)
    plt.close(drawing)
    print(shown(path))


# S11
S11_CONTROL = [".control", "set wr_vecnames", "set wr_singlescale", "sp lin 101 76e9 81e9",
               "let s11_db = db(s_1_1)", "wrdata s11.txt s11_db", ".endc", ".end", ""]


def s11_plot(revision):
    command = signoff_sim("sparam", CORNERS)
    plt, drawing, axis = figure()
    for corner in CORNERS:
        header, body = split_run(run_folder("sparam", corner))
        folder = own_folder("sparam", f"s11_{corner}")
        try:
            noise.run_deck("\n".join(header + without_control(body) + S11_CONTROL), folder, "s11")
        except RuntimeError as failure:
            raise SystemExit(f"plots: {failure}")
        columns = noise.read_table(folder / "s11.txt")
        frequency = [value / 1e9 for value in columns["frequency"]]
        if len(frequency) != 101:
            raise SystemExit(f"plots: {folder / 's11.txt'} holds {len(frequency)} points, expected 101")
        print(f"  {corner}: worst S11 {max(columns['s11_db']):.3f} dB over 101 points")
        axis.plot(frequency, columns["s11_db"], label=corner)
    axis.axhline(-8, color="red", linewidth=0.8, linestyle="--", label="limit -8 dB")
    axis.axhline(-10, color="grey", linewidth=0.8, linestyle=":", label="stretch -10 dB")
    axis.set(xlabel="Frequency (GHz)", ylabel="S11 (dB)", title="LNA input reflection")
    axis.legend(fontsize=7)
    save(plt, drawing, axis, "s11.png", f"{command}, .sp of 101 points, on {revision}; {NETLISTS}")


# IF RESPONSE
IF_CONTROL = ["set wr_vecnames", "set wr_singlescale", "ac dec 40 1e6 1e9",
              "let long_db = db(v(outp_il,outn_il)/v(mixp_il,mixn_il))",
              "let short_db = db(v(outp_is,outn_is)/v(mixp_is,mixn_is))",
              "let held_long_db = db(v(outp_il,outn_il)/v({quadp_il},{quadn_il}))",
              "let held_short_db = db(v(outp_is,outn_is)/v({quadp_is},{quadn_is}))",
              "wrdata if_response.txt long_db short_db held_long_db held_short_db"]


def held_nodes(deck, cells):
    """Quad emitters of each range's core in the held deck, as step.py finds them."""
    subcircuits = netlist.read_subcircuits([cells.read_text()])
    nodes = {}
    for line in netlist.top_instances(deck):
        for suffix in ("il", "is"):
            if line.lower().startswith(f"xcore_{suffix} "):
                quadp, quadn = step.quad_emitters(netlist.hbts(subcircuits, line), suffix)
                nodes.update({f"quadp_{suffix}": quadp, f"quadn_{suffix}": quadn})
    if len(nodes) != 4:
        raise SystemExit("plots: the held deck has no core in each range")
    return nodes


def if_plot(revision):
    # The stability bench's run folder holds the kit header and the netlist of bias, mixer_lo and
    # if_amp, which is what the held deck of the step bench needs.
    command = signoff_sim("stability", ["tt"])
    source = run_folder("stability", "tt")
    header, _ = split_run(source)
    text = step.DECK.read_text()
    deck = text.splitlines()
    control = [line.format(**held_nodes(text, source / "cells.spice")) for line in IF_CONTROL]
    folder = own_folder("stability", "if_tt")
    try:
        noise.run_deck("\n".join([deck[0]] + header[1:] + without_control(deck[1:])
                                 + [".control", *control, ".endc", ".end", ""]), folder, "if_response")
    except RuntimeError as failure:
        raise SystemExit(f"plots: {failure}")
    columns = noise.read_table(folder / "if_response.txt")
    frequency = [value / 1e6 for value in columns["frequency"]]

    plt, drawing, axis = figure()
    curves = (("long_db", "-", "long range, mixer output to IF output"),
              ("short_db", "-", "short range, mixer output to IF output"),
              ("held_long_db", "--", "long range, quad emitters to IF output"),
              ("held_short_db", "--", "short range, quad emitters to IF output"))
    colors = {"long": "C0", "short": "C1"}
    at = min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index] / 50.0)))
    for name, style, label in curves:
        color = colors["long" if "long" in name else "short"]
        axis.semilogx(frequency, columns[name], style, color=color, label=label)
        print(f"  {label}: {columns[name][at]:.2f} dB at {frequency[at]:.1f} MHz")
    axis.axvspan(1, 100, color="0.92", label="IF band")
    axis.set(xlabel="Frequency (MHz)", ylabel="Gain (dB)", xlim=(1, 1000),
             title="IF amplifier with the quad held, tt")
    axis.legend(fontsize=7, loc="lower left")
    save(plt, drawing, axis, "if_response.png",
         f"AC of the held deck of benches/step.sp with the kit header and netlist of\n{command}, "
         f"on {revision}; {IF_NETLISTS}")


# SUPPLY CURRENT
BLOCK_NAMES = {"xlna": "LNA", "xcore": "LO buffer and mixer", "xif": "IF amplifier", "xbias": "bias"}


def subcircuit(text, name):
    """The lines of one .subckt of a netlist, from .subckt to .ends."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SystemExit(f"plots: expected one .subckt {name}, found {len(starts)}")
    for index in range(starts[0], len(lines)):
        if lines[index].lower().startswith(".ends"):
            return lines[starts[0]:index + 1]
    raise SystemExit(f"plots: .subckt {name} has no .ends")


def split_supply(top):
    """The top level's body at the deck's level, each block on its own probe from vdd."""
    body = subcircuit(top, "bermix")[1:-1]
    lines, probes = [], []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        words = ["0" if word == "vss" else word for word in words]
        name = words[0].lower()
        if name in BLOCK_NAMES:
            if words.count("vdd") != 1:
                raise SystemExit(f"plots: {words[0]} of the top level has {words.count('vdd')} vdd terminals")
            words[words.index("vdd")] = f"vdd_{name}"
            lines.append(f"Vprobe_{name} vdd vdd_{name} 0")
            probes.append(name)
        elif "vdd" in words:
            raise SystemExit(f"plots: {words[0]} of the top level reaches vdd outside the listed blocks")
        lines.append(" ".join(words))
    if sorted(probes) != sorted(BLOCK_NAMES):
        raise SystemExit(f"plots: top-level blocks {probes}, expected {list(BLOCK_NAMES)}")
    return lines


def supply_plot(revision):
    # The sparam run's netlist holds lna, balun, bias and mixer_lo at its corner, and the stability
    # run's holds if_amp, which is schematic and the same at every corner.
    command = signoff_sim("sparam", CORNERS)
    stability = signoff_sim("stability", ["tt"])
    amplifier = subcircuit((run_folder("stability", "tt") / "cells.spice").read_text(), "if_amp")
    deck = (ROOT / "benches" / "chain.sp").read_text().splitlines()
    circuit = [line for line in without_control(deck[1:]) if not line.lower().startswith("xchip ")]
    circuit += [".param rf_emf=0 rf_hz=77.1e9 lo_hz=77e9 range_level={vdd}"]
    circuit += split_supply((ROOT / "cells" / "bermix.spice").read_text())
    probes = [f"i(vprobe_{name})" for name in BLOCK_NAMES]

    currents = {}
    for corner in CORNERS:
        source = run_folder("sparam", corner)
        header, _ = split_run(source)
        folder = own_folder("sparam", f"supply_{corner}")
        (folder / "if_amp.spice").write_text("\n".join(amplifier) + "\n")
        control = [".control", "set wr_vecnames", "op", f"wrdata supply.txt i(vsupply) {' '.join(probes)}",
                   ".endc", ".end", ""]
        try:
            noise.run_deck("\n".join([deck[0]] + header[1:] + [f".include {folder / 'if_amp.spice'}"]
                                     + circuit + control), folder, "supply")
        except RuntimeError as failure:
            raise SystemExit(f"plots: {failure}")
        columns = noise.read_table(folder / "supply.txt")
        total = -1e3 * columns["i(vsupply)"][0]
        blocks = {name: 1e3 * columns[probe][0] for name, probe in zip(BLOCK_NAMES, probes)}
        print(f"  {corner}: {total:.2f} mA in all, "
              + ", ".join(f"{BLOCK_NAMES[name]} {value:.2f}" for name, value in blocks.items()))
        if abs(total - sum(blocks.values()) - 0.05) > 0.01:
            raise SystemExit(f"plots: at {corner} the blocks draw {sum(blocks.values()):.3f} mA of {total:.3f}")
        currents[corner] = blocks

    plt, drawing, axis = figure()
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        places = [place + (index - 1.5) * width for place in range(len(BLOCK_NAMES))]
        bars = axis.bar(places, list(currents[corner].values()), width, label=corner)
        axis.bar_label(bars, fmt="%.1f", fontsize=6)
    axis.set_xticks(range(len(BLOCK_NAMES)), list(BLOCK_NAMES.values()))
    axis.set(ylabel="Supply current (mA)", title="Supply current by block, operating point with no LO")
    axis.legend(fontsize=7)
    save(plt, drawing, axis, "supply.png",
         f"op of the chain's circuit with the kit header and netlists of\n{command}\nand {stability}, "
         f"on {revision}; {NETLISTS}, if_amp schematic")


# MODEL PLOTS
def gain_band_plot():
    (band_run, band), (figures_run, figures) = data(MODEL_BAND, MODEL_FIGURES)
    plt, drawing, axis = figure()
    for corner in CORNERS:
        frequency, gain = series(band, corner, "rf_ghz", "cg_model_db")
        line, = axis.plot(frequency, gain, label=f"{corner} model")
        chain = [row["cg_chain_db"] for row in figures if row["corner"] == corner]
        if len(chain) != 1:
            raise ValueError(f"{MODEL_FIGURES}: expected one row at {corner}")
        axis.plot([77.1], chain, "o", color=line.get_color(), markersize=4)
    axis.axhline(28, color="red", linewidth=0.8, linestyle="--", label="limit 28 dB")
    axis.set(xlabel="RF frequency (GHz)", ylabel="Conversion gain (dB)",
             title="Long-range conversion gain, model (lines) and chain (points)")
    axis.legend(fontsize=7)
    caption = band_run if band_run == figures_run else f"{band_run}; {figures_run}"
    save(plt, drawing, axis, "gain_band.png", f"model: {caption}")


def compression_plot():
    (model_run, model), (chain_run, chain) = data(MODEL_COMPRESSION, CHAIN_COMPRESSION)
    plt, drawing, axis = figure()
    for corner in CORNERS:
        level, gain = series(model, corner, "pin_dbm", "gain_db")
        line, = axis.plot(level, gain, label=f"{corner} model")
        level, gain = series(chain, corner, "pin_dbm", "gain_db")
        axis.plot(level, gain, "o", color=line.get_color(), markersize=4)
    axis.axvline(-28, color="red", linewidth=0.8, linestyle="--", label="P1dB limit -28 dBm")
    axis.set(xlabel="Input power (dBm)", ylabel="Conversion gain (dB)",
             title="Short-range gain, model (lines) and chain (points)")
    axis.legend(fontsize=7)
    save(plt, drawing, axis, "compression.png", f"model: {model_run}; chain: {chain_run}")


PLOTS = {"s11": s11_plot, "if_response": if_plot, "supply": supply_plot, "gain_band": gain_band_plot, "compression": compression_plot}
MODEL_PLOTS = ("gain_band", "compression")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bermix.plots")
    parser.add_argument("names", nargs="*", metavar="PLOT", help=f"one or more of {', '.join(PLOTS)} (default: all)")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    revision = commit()
    DOC.mkdir(exist_ok=True)

    # Every plot that has its data is drawn, and a missing or unreadable table then fails the run.
    failures = []
    for name in arguments.names or PLOTS:
        try:
            if name in MODEL_PLOTS:
                PLOTS[name]()
            else:
                PLOTS[name](revision)
        except (MissingData, ValueError) as failure:
            failures.append(f"{name}: {failure}")
    if failures:
        print("plots: not drawn for lack of data:", *failures, sep="\n  ", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
