import argparse
import dataclasses
import functools
import itertools
import pathlib
import sys
import time
import tomllib

from bermix import chain, kit, runs

CONFIG = "crossed/crossed.toml"
LIMITS = ["signoff/bermix.limits.toml", "signoff/bermix.toml"]
OUTPUT = runs.ROOT / "doc" / "notes" / "crossed.md"

# process corners with their own passives, then passives against transistors
CORNERS = {
    "tt": "tt process, typical passives",
    "ss_hot": "ss process, wcs passives",
    "ff_cold": "ff process, bcs passives",
    "ss_passive_bcs": "ss process, bcs resistors and capacitors",
    "ff_passive_wcs": "ff process, wcs resistors and capacitors",
}
SUPPLIES = [2.97, 3.63]
TEMPERATURES = [-40, 125]

# SWEEPS
# One signoff sim each, shortest first, so that a broken set-up shows before the chain's long
# runs. Each names its bench, the parameters it adds to supply and temperature, and how many
# values of each figure a run must print (the default chain prints vce_max_v for its long-range
# run, its short-range run at 77 GHz and its two band-edge runs, in that order; the short-range
# sweep has no band-edge runs).
REFERENCE_DBM = -40
COMPRESSION_DBM = -28
SWEEPS = {
    "sparam": ("sparam", {}, {"s11_max_db": 1, "gain_rel_min_db": 1}),
    "step": ("step", {}, {"range_step_db": 1}),
    "stability": ("stability", {}, {"pm_long_deg": 1, "pm_short_deg": 1, "pm_cm_deg": 1}),
    "startup": ("startup", {}, {"cm_error_mv": 1}),
    "noise": ("noise", {}, {"nf_dsb_db": 1, "nf_back_dsb_db": 1, "nf_lna_db": 1, "gav_lna_db": 1}),
    "short": ("chain", {"long": [0], "short_ns": [15], "short_dbm": [REFERENCE_DBM, COMPRESSION_DBM]},
              {"cg_short_db": 1, "vce_max_v": 1}),
    "chain": ("chain", {}, {"cg_long_db": 1, "pdc_mw": 1, "if_dc_offset_mv": 1, "vce_max_v": 4}),
}
CHAIN_VCE_RUNS = ("long", "short", "edge76", "edge81")
EDGE_GHZ = {"edge76": 76, "edge81": 81}

# rows of the long-range run, which the short-range sweep turns off
LONG_ROWS = ("chain_typical", "cg_long", "power")


@dataclasses.dataclass
class Item:
    """One figure of the record, with the row that judges it and the design target."""
    name: str
    label: str
    unit: str
    format: str
    row: str = ""
    limit: tuple = None  # (min, max) where the row judges another figure
    target: tuple = (None, None)


ITEMS = [
    Item("cg_long_db", "cg_long_db", "dB", ".2f", "cg_long", target=(31, 45)),
    Item("nf_dsb_db", "nf_dsb_db", "dB", ".2f", "nf_dsb", target=(None, 9.5)),
    Item("nf_back_dsb_db", "nf_back_dsb_db", "dB", ".2f", target=(None, 16)),
    Item("nf_lna_db", "nf_lna_db", "dB", ".2f"),
    Item("gav_lna_db", "gav_lna_db", "dB", ".2f"),
    Item("pdc_mw", "pdc_mw", "mW", ".1f", "power", target=(None, 170)),
    Item("if_dc_offset_mv", "if_dc_offset_mv", "mV", ".2f"),
    Item("cg_short_reference", f"cg_short_db at {REFERENCE_DBM} dBm", "dB", ".2f"),
    Item("cg_short_compression", f"cg_short_db at {COMPRESSION_DBM} dBm", "dB", ".2f"),
    Item("compression_db", f"compression at {COMPRESSION_DBM} dBm", "dB", ".2f", "p1db_short",
         limit=(None, 1.0), target=(None, 1.0)),
    Item("vce_max_v", "vce_max_v, largest", "V", ".3f", "vce_max", target=(None, 1.45)),
    *[Item(f"vce_{run}_v", f"vce_max_v, LO {frequency} GHz at {COMPRESSION_DBM} dBm", "V", ".3f", "vce_max",
           target=(None, 1.45)) for run, frequency in EDGE_GHZ.items()],
    Item("s11_max_db", "s11_max_db", "dB", ".2f", "s11", target=(None, -9)),
    Item("gain_rel_min_db", "gain_rel_min_db", "dB", ".2f", "band_flatness"),
    Item("range_step_db", "range_step_db", "dB", ".2f", "range_step", target=(14.5, 17.5)),
    Item("pm_long_deg", "pm_long_deg", "deg", ".2f", "pm_long", target=(58, None)),
    Item("pm_short_deg", "pm_short_deg", "deg", ".2f", "pm_short", target=(58, None)),
    Item("pm_cm_deg", "pm_cm_deg", "deg", ".2f", "pm_cm", target=(58, None)),
    Item("cm_error_mv", "cm_error_mv", "mV", ".3g", "if_startup"),
]

# figures read straight from one run of a sweep
DIRECT = {
    "cg_long_db": "chain", "pdc_mw": "chain", "if_dc_offset_mv": "chain",
    "nf_dsb_db": "noise", "nf_back_dsb_db": "noise", "nf_lna_db": "noise", "gav_lna_db": "noise",
    "s11_max_db": "sparam", "gain_rel_min_db": "sparam", "range_step_db": "step",
    "pm_long_deg": "stability", "pm_short_deg": "stability", "pm_cm_deg": "stability",
    "cm_error_mv": "startup",
}

TABLES = {
    "Long range, noise and power": ["cg_long_db", "nf_dsb_db", "nf_back_dsb_db", "nf_lna_db", "gav_lna_db",
                                    "pdc_mw", "if_dc_offset_mv"],
    "Short range and headroom": ["cg_short_reference", "cg_short_compression", "compression_db",
                                 *[f"vce_{run}_v" for run in EDGE_GHZ], "vce_max_v"],
    "RF input and IF amplifier": ["s11_max_db", "gain_rel_min_db", "range_step_db", "pm_long_deg",
                                  "pm_short_deg", "pm_cm_deg", "cm_error_mv"],
}


# PLAN
def combinations(corners=CORNERS, supplies=SUPPLIES, temperatures=TEMPERATURES):
    return list(itertools.product(corners, supplies, temperatures))


def points(sweep):
    """The parameter values of each run that a sweep makes at one combination."""
    _, parameters, _ = SWEEPS[sweep]
    names = sorted(parameters)
    return [dict(zip(names, values)) for values in itertools.product(*(parameters[name] for name in names))]


def run_count(sweeps, plan):
    return len(plan) * sum(len(points(sweep)) for sweep in sweeps)


def key(sweep, combination, values=None):
    return (sweep, combination, tuple(sorted((values or {}).items())))


def where(combination):
    corner, supply, temperature = combination
    return f"{corner}, {supply:g} V, {temperature:g} C"


# LIMITS
def specs(paths=LIMITS):
    """Every [[spec]] row of the signoff files, by name."""
    found = {}
    for path in paths:
        with open(runs.ROOT / path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found[row["name"]] = row
    return found


def row_bounds(item, rows):
    if item.limit:
        return item.limit
    if not item.row:
        return (None, None)
    row = rows[item.row]
    return (row.get("min"), row.get("max"))


@functools.cache
def own_conditions():
    """Supply and temperature of each locked corner, by name."""
    return {name: (corner["vdd"], corner["temp"]) for name, corner in kit.corners().items()}


def judged_at(item, rows, combination):
    """Whether the item's row judges this combination. A row without a corner list judges every one.
    A row with one judges its corners at their own supply and temperature only: supply power is set
    at the typical corner, tt at 3.3 V and 27 C, which no crossing is."""
    if not item.row:
        return True
    corners = rows[item.row].get("corners")
    if corners is None:
        return True
    corner, supply, temperature = combination
    own = own_conditions().get(corner)
    return corner in corners and own is not None and (supply, temperature) == own


def within(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def bounds_text(bounds, unit):
    low, high = bounds
    if low is None and high is None:
        return "none"
    if high is None:
        return f"{low:g} {unit} min"
    if low is None:
        return f"{high:g} {unit} max"
    return f"{low:g} to {high:g} {unit}"


def step_method(config="signoff/bermix.toml"):
    """How the step bench of the configuration takes range_step_db, for the note.

    The deck holds the quad switched in both ranges. The command bench runs the whole chain with
    the LO running, so its step is labelled as such.
    """
    with open(runs.ROOT / config, "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle).get("bench", [])}
    bench = benches.get("step")
    if bench is None:
        raise ValueError(f"{config} has no step bench")
    if "command" in bench:
        return f"taken with the LO running (`{bench['command']}`)"
    return f"taken with the quad held switched in both ranges ({bench['deck']})"


# VALUES AT ONE COMBINATION
def lookup(outcomes, sweep, combination, name, values=None):
    """('ran', the figure's values) or (status, reason) for one figure of one run."""
    run = outcomes.get(key(sweep, combination, values))
    if run is None:
        return "not run", ""
    if run["status"] != "ran":
        return run["status"], run["reason"]
    return "ran", run["found"][name]


def short_point(level):
    parameters = SWEEPS["short"][1]
    return {"long": parameters["long"][0], "short_ns": parameters["short_ns"][0], "short_dbm": level}


def figures_at(outcomes, combination):
    """Every item at one combination, as ('ran', value) or (status, reason)."""
    found = {}
    for name, sweep in DIRECT.items():
        status, values = lookup(outcomes, sweep, combination, name)
        found[name] = (status, values[0]) if status == "ran" else (status, values)

    # short range
    gains = {}
    for item, level in (("cg_short_reference", REFERENCE_DBM), ("cg_short_compression", COMPRESSION_DBM)):
        status, values = lookup(outcomes, "short", combination, "cg_short_db", short_point(level))
        found[item] = gains[level] = (status, values[0]) if status == "ran" else (status, values)
    found["compression_db"] = combine(list(gains.values()),
                                      lambda values: values[0] - values[1])

    # band edges, then the largest VCE of every chain run
    chain_vce = lookup(outcomes, "chain", combination, "vce_max_v")
    for run in EDGE_GHZ:
        found[f"vce_{run}_v"] = (("ran", chain_vce[1][CHAIN_VCE_RUNS.index(run)]) if chain_vce[0] == "ran"
                                 else chain_vce)
    parts = [chain_vce]
    parts += [lookup(outcomes, "short", combination, "vce_max_v", short_point(level))
              for level in (REFERENCE_DBM, COMPRESSION_DBM)]
    found["vce_max_v"] = combine(parts, lambda values: max(max(value) for value in values))
    return found


def combine(parts, rule):
    """A figure made from several runs; the first run that failed or did not run decides its status."""
    for wanted in ("failed", "not run"):
        for status, reason in parts:
            if status == wanted:
                return status, reason
    return "ran", rule([value for _, value in parts])


# TABLES
def cell(item, entry, bounds, judged):
    status, value = entry
    if status != "ran":
        return status
    text = format(value, item.format)
    if not judged:
        return text
    if not within(value, bounds):
        return f"**{text} misses row**"
    if not within(value, item.target):
        return f"{text} misses target"
    return text


def results_table(names, plan, figures, rows):
    items = {item.name: item for item in ITEMS}
    head = ["Corner", "vdd (V)", "temp (C)"]
    for name in names:
        item = items[name]
        head.append(f"{item.label} ({item.unit}); row {bounds_text(row_bounds(item, rows), item.unit)}, "
                    f"target {bounds_text(item.target, item.unit)}")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for combination in plan:
        corner, supply, temperature = combination
        cells = [corner, f"{supply:g}", f"{temperature:g}"]
        for name in names:
            item = items[name]
            cells.append(cell(item, figures[combination][name], row_bounds(item, rows),
                              judged_at(item, rows, combination)))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def score(value, bounds):
    """Margin of a value to its bounds, lower is worse: to the nearer of two, else the value itself."""
    low, high = bounds
    if low is not None and high is not None:
        return min(value - low, high - value)
    return value if low is not None else -value


def worst(entries, bounds):
    """The worst (combination, value) against the bounds, or None without bounds; the first wins a tie."""
    if bounds == (None, None) or not entries:
        return None
    found = entries[0]
    for entry in entries[1:]:
        if score(entry[1], bounds) < score(found[1], bounds):
            found = entry
    return found


def summary(plan, figures, rows):
    """One line a figure: the worst value over the judged combinations, and the misses and failures."""
    head = ["Figure", "Row", "Target", "Worst", "Where", "Misses of the row", "Misses of the target",
            "Failed or not run"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for item in ITEMS:
        bounds = row_bounds(item, rows)
        judged = [combination for combination in plan if judged_at(item, rows, combination)]
        entries = [(combination, figures[combination][item.name][1]) for combination in judged
                   if figures[combination][item.name][0] == "ran"]
        missing = len(judged) - len(entries)
        found = worst(entries, bounds if bounds != (None, None) else item.target)
        if not judged:
            value, place = "not judged", "the row judges none of these combinations"
        elif found:
            value, place = format(found[1], item.format), where(found[0])
        elif entries:
            values = [value for _, value in entries]
            value = f"{format(min(values), item.format)} to {format(max(values), item.format)}"
            place = "no limit"
        else:
            value, place = "none", "no run gave it"
        row_misses = count_misses(entries, bounds)
        target_misses = count_misses(entries, item.target)
        scope = "" if len(judged) == len(plan) else f" ({len(judged)} judged)"
        lines.append(f"| {item.label} ({item.unit}){scope} | {bounds_text(bounds, item.unit)} | "
                     f"{bounds_text(item.target, item.unit)} | {value} | {place} | {row_misses} | "
                     f"{target_misses} | {missing} |")
    return lines


def count_misses(entries, bounds):
    if bounds == (None, None):
        return ""
    return str(sum(not within(value, bounds) for _, value in entries))


def spread(plan, figures):
    """Lowest and highest long-range gain and their difference, over the runs that gave it."""
    values = [figures[combination]["cg_long_db"][1] for combination in plan
              if figures[combination]["cg_long_db"][0] == "ran"]
    if not values:
        return None
    return min(values), max(values), max(values) - min(values), len(plan) - len(values)


def failures(outcomes, plan, sweeps):
    lines = []
    for sweep in sweeps:
        bench = SWEEPS[sweep][0]
        for combination in plan:
            for values in points(sweep):
                run = outcomes[key(sweep, combination, values)]
                if run["status"] == "ran":
                    continue
                extra = ", ".join(f"{name} {value:g}" for name, value in values.items())
                lines.append(f"{bench} at {where(combination)}" + (f" ({extra})" if extra else "")
                             + f": {run['reason']}")
    return lines


# NOTE
def note(plan, sweeps, outcomes, records, commit, rows, complete):
    figures = {combination: figures_at(outcomes, combination) for combination in plan}
    text = [
        "# Crossed corners",
        "",
        "This file is generated by `make crossed` (bermix/crossed.py). Do not edit it by hand.",
        "",
        f"Every bench that a row of the specification judges ran at each combination of process, "
        f"supply and temperature below, on commit {commit}. The passive crossings come from "
        "crossed/crossed.toml, which adds two corners to the configuration, because `--at` takes "
        "numbers only. mixer_lo is simulated as its extraction wherever signoff does not name it among "
        "the schematics, and its own words on that are given with each command under Runs.",
        "",
        "The tables are a record, and signoff's row lines at the end are the verdict. A run "
        "failed when the simulator stopped, when its log holds a simulator error, or when a figure "
        "is missing, printed a wrong number of times or not finite, and the log line that tells why "
        "is listed. A figure made from a failed run is written as failed, never as a value.",
    ]
    if not complete:
        text += ["", "This run covered part of the plan only (corners, supplies, temperatures or benches "
                     "were left out), so it does not stand for the whole sweep."]
    text += ["", "| Corner | Models |", "|---|---|"]
    text += [f"| {name} | {about} |" for name, about in CORNERS.items() if name in {c for c, _, _ in plan}]

    text += [
        "",
        "## Figures",
        "",
        "The long-range gain, power, IF DC offset and three VCEs come from the chain's default run "
        f"({chain.LONG_NS:g} ns long range at -40 dBm, then {chain.DEFAULTS['short_ns']:g} ns short range at -28 dBm, "
        f"then {chain.EDGE_NS:g} ns each in short range "
        "at -28 dBm with the LO at 76 and 81 GHz and the RF 100 MHz above it). The DC offset is the mean "
        "of ifp - ifn over the long-range fit window, and no row judges it. The short-range gains come from two more chain "
        f"runs of 15 ns in short range only, at {REFERENCE_DBM} and {COMPRESSION_DBM} dBm, and the "
        f"compression is the gain at {REFERENCE_DBM} dBm less the gain at {COMPRESSION_DBM} dBm. The "
        f"P1dB row asks for {COMPRESSION_DBM} dBm or more, so the compression at that level must be 1 dB "
        "or less. The largest VCE is the highest vce_max_v of all chain runs at the combination. "
        "Supply power is reported everywhere and judged at the tt process only, as the specification "
        f"sets it. The range step is {step_method()}. The noise figures are the noise bench's Friis "
        "estimate. The targets are the design "
        "targets of the BERMIX architecture (Budgets, Status of the third cut) and of the design review "
        "(findings on the second and third cuts).",
        "",
        "A value that misses its row is written in bold with \"misses row\", and one that meets the row "
        "but misses the design target with \"misses target\".",
    ]

    # SUMMARY
    text += ["", "## Summary", ""] + summary(plan, figures, rows)
    found = spread(plan, figures)
    if found:
        low, high, width, missing = found
        gave = len(plan) - missing
        text += ["", f"The long-range gain spans {low:.2f} to {high:.2f} dB, a spread of {width:.2f} dB, "
                     f"over the {gave} of {len(plan)} combinations that gave it."]
    else:
        text += ["", "No run gave the long-range gain, so its spread is unknown."]

    # RESULTS
    for title, names in TABLES.items():
        text += ["", f"## {title}", ""] + results_table(names, plan, figures, rows)

    failed = failures(outcomes, plan, sweeps)
    text += ["", "## Failed runs", ""]
    text += [f"- {line}" for line in failed] if failed else ["No run failed."]

    # SIGNOFF
    text += ["", "## signoff row lines", "",
             "signoff printed these row lines for the same runs. Those of the long-range run are left "
             "out for the short-range sweep, where it is off."]
    for record in records:
        text += ["", f"`{record['command']}`", "", "```"] + (record["verdicts"] or ["(no row line)"]) + ["```"]

    text += ["", "## Runs", "", "| Command | Runs | Wall time (s) | Netlists |", "|---|---|---|---|"]
    text += [f"| `{record['command']}` | {record['runs']} | {record['seconds']:.0f} | {record['netlists']} |"
             for record in records]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bermix.crossed")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, through signoff's -j")
    parser.add_argument("--benches", default=",".join(SWEEPS), help="sweeps to run: " + ", ".join(SWEEPS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--supplies", default=",".join(f"{value:g}" for value in SUPPLIES))
    parser.add_argument("--temperatures", default=",".join(f"{value:g}" for value in TEMPERATURES))
    parser.add_argument("--max-runs", type=int, default=run_count(SWEEPS, combinations()),
                        help="refuse a plan of more runs than this")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    sweeps = [name for name in SWEEPS if name in arguments.benches.split(",")]
    corners = arguments.corners.split(",")
    unknown = ([name for name in arguments.benches.split(",") if name not in SWEEPS]
               + [name for name in corners if name not in CORNERS])
    if unknown:
        raise SystemExit(f"crossed: unknown bench or corner {', '.join(unknown)}")
    supplies = [float(value) for value in arguments.supplies.split(",")]
    temperatures = [float(value) for value in arguments.temperatures.split(",")]
    rows = specs()

    # BOUND BY COUNT
    plan = combinations(corners, supplies, temperatures)
    count = run_count(sweeps, plan)
    if count > arguments.max_runs:
        raise SystemExit(f"crossed: {count} runs planned, more than --max-runs {arguments.max_runs}")
    print(f"crossed: {count} runs, {arguments.jobs} at once", flush=True)

    # RUNS
    # Both chain sweeps use the one run folder of the chain, which signoff empties when it starts,
    # so each sweep's runs are read before the next sweep starts.
    outcomes = {}
    records = []
    for sweep in sweeps:
        bench, parameters, wanted = SWEEPS[sweep]
        at = {"vdd": supplies, "temp": temperatures, **parameters}
        start = time.monotonic()
        command, output, _, folder = runs.simulate(CONFIG, bench, corners, at, arguments.jobs)
        seconds = time.monotonic() - start
        print(output, flush=True)
        verdicts = [line for line in output.splitlines() if line.startswith("row ")]
        if parameters.get("long") == [0]:
            verdicts = [line for line in verdicts if line.split()[1].rstrip(",") not in LONG_ROWS]
        records.append({"command": command, "verdicts": verdicts, "seconds": seconds,
                        "runs": len(plan) * len(points(sweep)), "netlists": runs.netlists(output)})
        for combination in plan:
            corner, supply, temperature = combination
            for values in points(sweep):
                run = runs.read_run(folder / runs.folder_name(corner, {"vdd": supply, "temp": temperature,
                                                                       **values}))
                outcomes[key(sweep, combination, values)] = runs.outcome(run, wanted)

    # NOTE
    complete = (sweeps == list(SWEEPS) and corners == list(CORNERS) and supplies == SUPPLIES
                and temperatures == TEMPERATURES)
    text = note(plan, sweeps, outcomes, records, runs.commit(), rows, complete)
    pathlib.Path(arguments.output).write_text(text)
    print(text)

    # failed runs are a record, but a sweep with nothing in it is a broken set-up
    return 0 if any(run["status"] == "ran" for run in outcomes.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
