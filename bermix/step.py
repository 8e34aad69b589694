import math
import os
import pathlib
import sys

from bermix import chain, measure, netlist, noise, raw

ROOT = chain.ROOT
DECK = ROOT / "benches" / "step.sp"
TARGET_HZ = 50e6
SAVED = ["v(ifp)", "v(ifn)", "v(rfsrc)"]

# run parameters, overridden by signoff sim ... --at NAME=VALUE; the direct run is if_mhz=50
# with settle_ns=5 and window_ns=20
DEFAULTS = {"if_mhz": 200.0, "settle_ns": 2.0, "window_ns": 5.0, "level_dbm": -40.0}


def parameters(environment):
    values = chain.overridden(DEFAULTS, environment)
    periods = values["window_ns"] * 1e-9 * values["if_mhz"] * 1e6
    if values["if_mhz"] <= 0 or values["settle_ns"] < 0 or periods < 0.999 or abs(periods - round(periods)) > 1e-6:
        raise SystemExit(f"step: the window must hold whole IF periods, got {values}")
    return values


# HELD IF PART
def quad_emitters(hbts, suffix):
    """Differential node pair (quadp, quadn) of one core, from the quad devices of the simulated netlist.

    The quad device with its base on lobp and its collector on mixp has quadp as its emitter, and
    the one with its collector on mixn has quadn. Port names survive extraction, inner names do not.
    """
    emitters = {}
    for path, collector, base, emitter in hbts:
        if base != f"lobp_{suffix}":
            continue
        for side in ("p", "n"):
            if collector == f"mix{side}_{suffix}":
                if side in emitters and emitters[side] != emitter:
                    raise ValueError(f"two quad emitters on mix{side}_{suffix}: {emitters[side]} and {emitter}")
                emitters[side] = emitter
    if set(emitters) != {"p", "n"}:
        raise ValueError(f"quad emitters of core {suffix} not found")
    return emitters["p"], emitters["n"]


def held_deck(header, cells, if_hz):
    text = DECK.read_text()
    body = [line for line in text.splitlines()[1:] if line.strip().lower() != ".end"]
    subcircuits = netlist.read_subcircuits([cells.read_text()])
    nodes = {}
    for line in netlist.top_instances(text):
        for suffix in ("il", "is"):
            if line.lower().startswith(f"xcore_{suffix} "):
                nodes[suffix] = quad_emitters(netlist.hbts(subcircuits, line), suffix)
    if set(nodes) != {"il", "is"}:
        raise SystemExit("step: the held deck has no core in each range")
    control = ["set wr_vecnames", "set wr_singlescale"]
    for name, hertz in (("target", TARGET_HZ), ("if", if_hz)):
        control += [f"ac lin 1 {hertz:.6e} {hertz:.6e}"]
        for suffix in ("il", "is"):
            quadp, quadn = nodes[suffix]
            control += [f"let part_{suffix} = mag(v(outp_{suffix},outn_{suffix})/v({quadp},{quadn}))"]
        control += [f"wrdata held_{name}.txt part_il part_is"]
    return "\n".join([text.splitlines()[0], f".include {header}", f".include {cells}", *body,
                      ".control", *control, ".endc", ".end", ""])


def held_step_db(table):
    """IF part's ratio between the ranges, quad emitters to IF output, in dB."""
    columns = noise.read_table(table)
    long_part, short_part = columns["part_il"], columns["part_is"]
    if len(long_part) != 1 or len(short_part) != 1:
        raise ValueError(f"{table}: expected one point")
    return noise.db(long_part[0] ** 2) - noise.db(short_part[0] ** 2)


# WHOLE CHAIN WITH THE LO RUNNING
def chain_deck(folder, header, cells, values, vdd):
    run = dict(chain.DEFAULTS, long_dbm=values["level_dbm"])
    lo_hz = run["lo_ghz"] * 1e9
    if_hz = values["if_mhz"] * 1e6
    stop = values["settle_ns"] + values["window_ns"]
    nodesets = chain.starting_values(folder, header, cells, run, vdd)
    tran = f"tran {chain.STEP} {stop:g}n 0 {chain.STEP}"
    control = ["set filetype=binary", f"alterparam rf_hz={lo_hz + if_hz:.6e}", "reset",
               tran, "write long.raw",
               "alterparam range_level=0", "reset", tran, "write short.raw", "rusage all"]
    lines = chain.circuit_lines(header, cells, run, vdd) + nodesets + [".save " + " ".join(SAVED)]
    (folder / "step_chain.sp").write_text("\n".join(lines + [".control", *control, ".endc", ".end", ""]))
    return lo_hz + if_hz


def gain_db(path, if_hz, rf_hz, values):
    run = raw.read_raw(path)
    start = values["settle_ns"] * 1e-9
    stop = start + values["window_ns"] * 1e-9
    return measure.conversion_gain_db(run["time"], run["ifp"], run["ifn"], run["rfsrc"], if_hz, rf_hz, start, stop)


def carried_step(step_at_if, held_target, held_if):
    """LO-on step at the run's IF, carried to the target IF by the held IF part's change between them."""
    for value in (step_at_if, held_target, held_if):
        if not math.isfinite(value):
            raise ValueError("step parts must be finite")
    return step_at_if + held_target - held_if


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = parameters(os.environ)
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = os.environ["SIGNOFF_HEADER"]

    if_hz = values["if_mhz"] * 1e6
    try:
        noise.run_deck(held_deck(header, cells, if_hz), folder, "held")
        rf_hz = chain_deck(folder, header, cells, values, vdd)
        noise.run_deck((folder / "step_chain.sp").read_text(), folder, "step_chain")
    except RuntimeError as failure:
        raise SystemExit(f"step: {failure}")

    held_target = held_step_db(folder / "held_target.txt")
    held_if = held_step_db(folder / "held_if.txt")
    long_db = gain_db(folder / "long.raw", if_hz, rf_hz, values)
    short_db = gain_db(folder / "short.raw", if_hz, rf_hz, values)
    step_at_if = long_db - short_db
    print(f"LO-on chain at {values['if_mhz']:g} MHz IF, {values['level_dbm']:g} dBm, "
          f"fit from {values['settle_ns']:g} to {values['settle_ns'] + values['window_ns']:g} ns")
    print(f"cg_long_if_db = {long_db:.3f}")
    print(f"cg_short_if_db = {short_db:.3f}")
    print(f"step_lo_on_db = {step_at_if:.3f}")
    print(f"held_if_step_target_db = {held_target:.3f}")
    print(f"held_if_step_run_db = {held_if:.3f}")
    print(f"carry_db = {held_target - held_if:.3f}")
    print(f"range_step_db = {carried_step(step_at_if, held_target, held_if):.3f}")


if __name__ == "__main__":
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("step: no run folder (SIGNOFF_DIR)")
    sys.exit(main())
