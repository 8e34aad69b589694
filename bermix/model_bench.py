import math
import os
import pathlib
import sys

import numpy as np

from bermix import chain, measure, model, netlist, noise, noise_bench, raw, step

RF_GHZ = (76.0, 77.0, 77.1, 81.0)
LO_HZ = 77e9
IF_HZ = 100e6
STEP_HZ = 50e6
IF_LOW_HZ = 1e6
RF_PERIOD = 1.0 / LO_HZ
RANGES = {"long": "l", "short": "s"}

# LARGE SIGNAL, SHORT RANGE, QUAD HELD
# Each level holds LEVEL_PERIODS RF periods and is fitted over its last FIT_PERIODS. The
# FIT_PERIODS before them are fitted too, and a level whose two gains differ by more than
# SETTLED_DB has not settled.
RF_LEVELS_DBM = (-40.0, -30.0, -27.0, -24.0, -21.0, -18.0, -15.0, -12.0)
FIRST_PERIODS = 24
LEVEL_PERIODS = 40
FIT_PERIODS = 16
SETTLED_DB = 0.15
FIT_DEEPEST_DB = 2.0
FIT_LEVELS = 4
RF_STEP = "0.4p"

# IF AMPLIFIER OVERDRIVE
# Linear output amplitudes (V, differential) that the stepped current would give at the AC
# gain. Each level holds two IF periods, fitted over the second, at 200 points a period.
IF_TARGETS_V = (0.3, 1.2, 1.6, 2.0, 2.4, 2.8)
IF_STEP = "50p"

# LO-ON SHORT-RANGE CONVERSION
# The short range converts at 250 MHz IF so that one IF period fits after 2 ns of settling.
# The model notes (Short-range mixer gain) compare it with the chain at 100 MHz.
DEFAULTS = {"short_if_mhz": 250.0, "short_settle_ns": 2.0, "short_window_ns": 4.0}

OPTIONS = """* 1 Gohm from every node to ground and a gmin ten times the default, as in the other
* benches, against the HBTs' self-heating NaN during gmin stepping at ff, 3.63 V and 125 C
.options rshunt=1e9 gmin=1e-10"""

WIRES = """Xw_rf_{s} rf_lna_{s} 0 cparasitic c=4f
Xw_rfp_{s} rfp_{s} 0 cparasitic c=3f
Xw_rfn_{s} rfn_{s} 0 cparasitic c=3f
Xw_mixp_{s} mixp_{s} 0 cparasitic c=10f
Xw_mixn_{s} mixn_{s} 0 cparasitic c=10f
Xw_ifp_{s} outp_{s} 0 cparasitic c=15f
Xw_ifn_{s} outn_{s} 0 cparasitic c=15f
Xw_ib1_{s} ib_lna_{s} 0 cparasitic c=30f
Xw_ib2_{s} ib_lo_{s} 0 cparasitic c=30f
Xw_ib3_{s} ib_mix_{s} 0 cparasitic c=30f
Xw_ib4_{s} ib_if_{s} 0 cparasitic c=30f"""

# one range: LNA and balun into the held core, IF amplifier with its load
HELD = """Iref_{s} vdd iref_{s} 50u
Xbias_{s} iref_{s} ib_lna_{s} ib_lo_{s} ib_mix_{s} ib_if_{s} vdd 0 bias
Rs_{s} source_{s} rfin_{s} 50
Xlna_{s} rfin_{s} rf_lna_{s} vdd 0 ib_lna_{s} lna
Xbalun_{s} rf_lna_{s} rfp_{s} rfn_{s} rfcm_{s} 0 balun
Xcore_{s} lop_{s} lon_{s} rfp_{s} rfn_{s} lobp_{s} lobn_{s} mixp_{s} mixn_{s} rfcm_{s} long_{s} short_{s} vdd 0 ib_lo_{s} ib_mix_{s} mixer_lo
Rlop_{s} lop_{s} 0 50
Rlon_{s} lon_{s} 0 50
Vhold_{s} hold_p_{s} hold_n_{s} dc 0.6
Rholdp_{s} hold_p_{s} lobp_{s} 50
Rholdn_{s} hold_n_{s} lobn_{s} 50
Xif_{s} mixp_{s} mixn_{s} outp_{s} outn_{s} outp_{s} outn_{s} range_{s} long_{s} short_{s} vdd 0 ib_if_{s} if_amp
Vrange_{s} range_source_{s} 0 {level}
Rrange_{s} range_source_{s} range_{s} 1k
Rload_{s} outp_{s} outn_{s} 10k
Cloadp_{s} outp_{s} 0 2p
Cloadn_{s} outn_{s} 0 2p
{wires}"""


class BenchError(RuntimeError):
    pass


def parameters(environment):
    values = chain.overridden(DEFAULTS, environment)
    periods = values["short_window_ns"] * values["short_if_mhz"] * 1e-3
    if values["short_if_mhz"] <= 0 or values["short_settle_ns"] < 0 or periods < 0.999 \
            or abs(periods - round(periods)) > 1e-6:
        raise BenchError(f"model: the short-range window must hold whole IF periods, got {values}")
    return values


def held_circuit(suffix, vdd, long_range):
    return HELD.format(s=suffix, level=vdd if long_range else 0, wires=WIRES.format(s=suffix))


def head(title, header, cells):
    return [title, f".include {header}", f".include {cells}", OPTIONS, "Vsupply vdd 0 {vdd}"]


def core_hbts(deck, cells, suffix):
    subcircuits = netlist.read_subcircuits([cells.read_text()])
    for line in netlist.top_instances(deck):
        if line.lower().startswith(f"xcore_{suffix} "):
            return netlist.hbts(subcircuits, line)
    raise BenchError(f"model: no core instance xcore_{suffix} in the deck")


def pair_emitters(hbts, suffix):
    """Emitters (p, n) of the RF pair whose bases sit behind resistors, the short-range pair.

    The two RF pairs share the quad emitters as collectors. The long-range pair has its bases on the
    core's rfp and rfn ports, and the short-range pair reaches them through its base resistors, so
    it is the pair on the quad emitters with its bases elsewhere. Port names survive extraction.
    """
    quadp, quadn = step.quad_emitters(hbts, suffix)
    ports = {f"rfp_{suffix}", f"rfn_{suffix}", f"lobp_{suffix}", f"lobn_{suffix}"}
    emitters = {}
    for path, collector, base, emitter in hbts:
        if collector in (quadp, quadn) and base not in ports:
            side = "p" if collector == quadp else "n"
            if side in emitters and emitters[side] != emitter:
                raise BenchError(f"two short-range RF pair emitters under {collector}: {emitters[side]} and {emitter}")
            emitters[side] = emitter
    if set(emitters) != {"p", "n"}:
        raise BenchError(f"short-range RF pair of core {suffix} not found")
    return emitters["p"], emitters["n"]


# SMALL SIGNAL, QUAD HELD
def ac_deck(header, cells, vdd, short_if_hz):
    lines = head("BERMIX model bench, LNA, balun and IF amplifier gains with the quad held", header, cells)
    for name, suffix in RANGES.items():
        lines += [f"Vs_{suffix} source_{suffix} 0 dc 0 ac 1",
                  f"Iif_{suffix} mixn_{suffix} mixp_{suffix} dc 0 ac 0",
                  held_circuit(suffix, vdd, name == "long")]
    control = ["set wr_vecnames", "set wr_singlescale"]
    for ghz in RF_GHZ:
        control += [f"ac lin 1 {ghz * 1e9:.6e} {ghz * 1e9:.6e}"]
        control += [f"let lna_{s} = mag(v(rfp_{s},rfn_{s}))/0.5" for s in RANGES.values()]
        control += [f"wrdata lna_{ghz:g}.txt lna_l lna_s"]
    control += [f"alter vs_{s} acmag=0" for s in RANGES.values()]
    control += [f"alter iif_{s} acmag=1" for s in RANGES.values()]
    for label, hertz in (("low", IF_LOW_HZ), ("step", STEP_HZ), ("if", IF_HZ), ("short", short_if_hz)):
        control += [f"ac lin 1 {hertz:.6e} {hertz:.6e}"]
        control += [f"let if_{s} = mag(v(outp_{s},outn_{s})/v(mixp_{s},mixn_{s}))" for s in RANGES.values()]
        control += [f"let z_{s} = mag(v(mixp_{s},mixn_{s}))" for s in RANGES.values()]
        control += [f"wrdata if_{label}.txt if_l if_s z_l z_s"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def read_point(path, names):
    columns = noise.read_table(path)
    point = {}
    for name in names:
        if name not in columns:
            raise BenchError(f"{path}: no column {name}")
        if len(columns[name]) != 1:
            raise BenchError(f"{path}: {len(columns[name])} values of {name}, expected one")
        point[name] = columns[name][0]
    return point


def single_pole(low_gain, gain, frequency):
    """Pole of a single-pole response with a low-frequency gain and a gain at a frequency."""
    if not (low_gain > 0 and gain > 0 and frequency > 0):
        raise BenchError("single pole needs positive gains and frequency")
    ratio = (low_gain / gain) ** 2 - 1.0
    if ratio <= 0:
        raise BenchError(f"gain {gain:.4g} at {frequency:.4g} Hz is not below {low_gain:.4g}, so no pole")
    return frequency / math.sqrt(ratio)


# LARGE SIGNAL, SHORT RANGE, QUAD HELD
def stepped_sources(name, plus, minus, amplitudes, frequency, starts, kind="V"):
    """Sine sources in series (V) or in parallel (I), each adding the next amplitude at its start.

    Every start is a whole number of periods, so the sum stays in phase and steps at a zero crossing.
    """
    lines = []
    previous = 0.0
    for index, (amplitude, start) in enumerate(zip(amplitudes, starts)):
        low = plus if kind == "I" or index == 0 else f"{name}_{index}"
        high = minus if kind == "I" or index == len(amplitudes) - 1 else f"{name}_{index + 1}"
        lines.append(f"{kind}{name}{index} {low} {high} dc 0 sin(0 {amplitude - previous:.6e} {frequency:.6e} "
                     f"{start:.6e})")
        previous = amplitude
    return lines


def level_windows(count, first_periods, level_periods, fit_periods, period):
    """(start of each level, and its fit and check windows) on a grid of whole periods."""
    if fit_periods * 2 > level_periods:
        raise BenchError("a level must hold its fit window and the check window before it")
    windows = []
    for index in range(count):
        begin = 0 if index == 0 else first_periods + index * level_periods
        end = first_periods + (index + 1) * level_periods
        fit = ((end - fit_periods) * period, end * period)
        check = ((end - 2 * fit_periods) * period, (end - fit_periods) * period)
        windows.append((begin * period, fit, check))
    return windows


def large_deck(header, cells, vdd):
    lines = head("BERMIX model bench, short-range large signal at 77 GHz with the quad held", header, cells)
    windows = level_windows(len(RF_LEVELS_DBM), FIRST_PERIODS, LEVEL_PERIODS, FIT_PERIODS, RF_PERIOD)
    emfs = [measure.dbm_to_emf(level) for level in RF_LEVELS_DBM]
    lines += stepped_sources("rf", "source_s", "0", emfs, LO_HZ, [window[0] for window in windows])
    lines += [held_circuit("s", vdd, False)]
    deck = "\n".join(lines)
    pairp, pairn = pair_emitters(core_hbts(deck, cells, "s"), "s")
    # a few steps past the last window, so that rounding cannot end the run inside it
    stop = windows[-1][1][1] + 2e-12
    lines += [f".save v(source_s) v(rfp_s) v(rfn_s) v({pairp}) v({pairn})",
              ".control", "set filetype=binary", f"tran {RF_STEP} {stop:.6e} 0 {RF_STEP}", "write large.raw",
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), (pairp, pairn), windows


def tone_gains(run, nodes, windows, frequency):
    """Per level: source available amplitude, RF pair base amplitude, short-range pair emitter amplitude."""
    time = run["time"]
    source = run[nodes["source"]]
    base = run[nodes["basep"]] - run[nodes["basen"]]
    emitter = run[nodes["pairp"]] - run[nodes["pairn"]]
    levels = []
    for _, fit, check in windows:
        row = []
        for window in (fit, check):
            available = measure.amplitude(time, source, frequency, *window) / 2.0
            rf = measure.amplitude(time, base, frequency, *window)
            quad = measure.amplitude(time, emitter, frequency, *window)
            row.append((available, rf, quad))
        levels.append(row)
    return levels


def settled(levels, tolerance=SETTLED_DB, deepest_db=FIT_DEEPEST_DB):
    """Fit-window amplitudes of every level and the largest drift; a level still moving by more raises.

    A stage's level that block_fit leaves out (compressed more than deepest_db, and not one of the
    lowest FIT_LEVELS) is not judged, because the LNA's bias is still recovering there at ff_cold.
    """
    points = np.array([fit for fit, _ in levels])
    largest = 0.0
    for stage in range(2):
        gains_db = 20.0 * np.log10(points[:, stage + 1] / points[:, stage])
        order = np.argsort(points[:, stage])
        judged = np.zeros(len(levels), dtype=bool)
        judged[order[:FIT_LEVELS]] = True
        judged |= gains_db >= gains_db[order[0]] - deepest_db
        for index, (fit, check) in enumerate(levels):
            if not judged[index]:
                continue
            drift = abs(20.0 * math.log10((fit[stage + 1] / fit[stage]) / (check[stage + 1] / check[stage])))
            if not drift <= tolerance:
                raise BenchError(f"level {index} stage {stage} moves {drift:.3f} dB between its windows")
            largest = max(largest, drift)
    return points, largest


def block_fit(name, inputs, outputs, referred="input", deepest_db=FIT_DEEPEST_DB):
    """Rapp fit of one block, or a linear stage over the levels when it does not compress.

    Levels compressed more than deepest_db below the lowest level's gain are left out, but never
    the four lowest, because the Rapp curve does not follow a block far into saturation. The
    covered range shrinks with them.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < FIT_LEVELS:
        raise BenchError(f"{name}: a fit needs {FIT_LEVELS} levels or more")
    gains_db = 20.0 * np.log10(outputs / inputs)
    lowest = np.zeros(inputs.size, dtype=bool)
    lowest[np.argsort(inputs)[:FIT_LEVELS]] = True
    keep = lowest | (gains_db >= gains_db[np.argmin(inputs)] - deepest_db)
    inputs, outputs, gains_db = inputs[keep], outputs[keep], gains_db[keep]
    covered = (float(inputs.min()), float(inputs.max()))
    if gains_db[np.argmin(inputs)] - gains_db[np.argmax(inputs)] < model.FLAT_DB:
        return model.Stage(name, float(outputs[np.argmin(inputs)] / inputs.min()), covered=covered), None
    fit = model.fit_rapp(inputs, outputs, referred)
    return fit.stage(name), fit


# IF AMPLIFIER OVERDRIVE
def overdrive_deck(header, cells, vdd, drive):
    """Held core in short range with the IF amplifier; a stepped IF current into the mixer's output."""
    lines = head("BERMIX model bench, IF amplifier overdrive in short range", header, cells)
    period = 1.0 / IF_HZ
    windows = level_windows(len(drive), 2, 2, 1, period)
    lines += ["Vs_s source_s 0 dc 0"]
    lines += stepped_sources("if", "mixn_s", "mixp_s", drive, IF_HZ, [window[0] for window in windows], kind="I")
    lines += [held_circuit("s", vdd, False), ".save v(mixp_s) v(mixn_s) v(outp_s) v(outn_s)",
              ".control", "set filetype=binary", f"tran {IF_STEP} {windows[-1][1][1] + 1e-10:.6e} 0 {IF_STEP}",
              "write overdrive.raw", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), windows


def if_levels(run, windows):
    time = run["time"]
    mix = run["mixp_s"] - run["mixn_s"]
    out = run["outp_s"] - run["outn_s"]
    inputs = [measure.amplitude(time, mix, IF_HZ, *fit) for _, fit, _ in windows]
    outputs = [measure.amplitude(time, out, IF_HZ, *fit) for _, fit, _ in windows]
    return np.array(inputs), np.array(outputs)


# LO-ON RUNS OF THE WHOLE CHAIN
SAVED = ["v(ifp)", "v(ifn)", "v(rfsrc)", "v(xchip.rfp)", "v(xchip.rfn)", "v(xchip.mixp)", "v(xchip.mixn)"]


def chain_deck(folder, header, cells, values, vdd):
    """The chain bench's circuit: 15 ns long range at -40 dBm, then short range at the short IF."""
    run = dict(chain.DEFAULTS)
    nodesets = chain.starting_values(folder, header, cells, run, vdd)
    short_stop = values["short_settle_ns"] + values["short_window_ns"]
    short_rf = LO_HZ + values["short_if_mhz"] * 1e6
    control = ["set filetype=binary", f"tran {chain.STEP} {chain.LONG_NS:g}n 0 {chain.STEP}", "write long.raw",
               "rusage all", f"alterparam rf_hz={short_rf:.6e}", "alterparam range_level=0", "reset",
               f"tran {chain.STEP} {short_stop:g}n 0 {chain.STEP}", "write short.raw", "rusage all"]
    lines = chain.circuit_lines(header, cells, run, vdd) + nodesets + [".save " + " ".join(SAVED)]
    (folder / "model_chain.sp").write_text("\n".join(lines + [".control", *control, ".endc", ".end", ""]))


def mixer_gain(run, if_hz, rf_hz, start, stop):
    """Mixer output at the IF amplifier's input over the RF pair's base voltage."""
    time = run["time"]
    base = measure.amplitude(time, run["xchip.rfp"] - run["xchip.rfn"], rf_hz, start, stop)
    mix = measure.amplitude(time, run["xchip.mixp"] - run["xchip.mixn"], if_hz, start, stop)
    if not base > 0:
        raise BenchError("no RF tone at the RF pair's bases")
    return mix / base


# NOISE, AS IN THE NOISE BENCH
def noise_decks(header, cells, folder):
    """LNA and held back end .noise from the noise bench's decks; the back end's gain from the bases at 100 MHz."""
    common = noise_bench.COMMON.format(header=header, netlist=cells)
    noise.run_deck(noise_bench.FRONT.format(common=common, source_ohm=noise_bench.SOURCE_OHM, rf_hz=LO_HZ,
                                            noise_run=noise_bench.NOISE_RUN.format(hz=LO_HZ, name="front")),
                   folder, "front")
    front_noise = read_point(folder / "front_noise.txt", ["inoise_spectrum"])["inoise_spectrum"]
    open_gain = read_point(folder / "front_gain.txt", ["open_gain"])["open_gain"]
    output_ohm = read_point(folder / "front_output.txt", ["output_ohm"])["output_ohm"]

    load = noise_bench.BACK_LOAD.format(half_ohm=output_ohm / 2)
    # The back end's gain from the RF pair's bases at 100 MHz is taken after its .noise run, and
    # the 10 MHz point is run again after it, so that the deck's own gain lines read 10 MHz.
    noise_run = "\n".join([noise_bench.NOISE_RUN.format(hz=noise_bench.IF_HZ, name="back"),
                           f"ac lin 1 {IF_HZ:.6e} {IF_HZ:.6e}",
                           "let base_gain = mag(v(outp,outn)/v(rfp,rfn))",
                           "wrdata back_base.txt base_gain",
                           f"ac lin 1 {noise_bench.IF_HZ:.6e} {noise_bench.IF_HZ:.6e}"])
    noise.run_deck(noise_bench.BACK.format(common=common, aids=noise_bench.AIDS, load=load, convert_if_hz=IF_HZ,
                                           noise_run=noise_run), folder, "back")
    back_noise = read_point(folder / "back_noise.txt", ["inoise_spectrum"])["inoise_spectrum"]
    base_gain = read_point(folder / "back_base.txt", ["base_gain"])["base_gain"]
    return {"lna_factor": noise.noise_factor(front_noise, noise_bench.SOURCE_OHM),
            "lna_available": noise.available_gain(open_gain, noise_bench.SOURCE_OHM, output_ohm),
            "back_factor": noise.noise_factor(back_noise, output_ohm),
            "base_gain": base_gain}


def noise_figure(parts, lo_on_gain):
    """DSB noise figure by Friis; the back end is referred to its LO-on gain from the RF pair's bases."""
    efficiency = noise.switching_efficiency(lo_on_gain, parts["base_gain"])
    back = noise.dsb_factor(parts["back_factor"], efficiency)
    figures = {"nf_lna_db": noise.db(parts["lna_factor"]), "gav_lna_db": noise.db(parts["lna_available"]),
               "switching_efficiency": efficiency, "nf_back_dsb_db": noise.db(back)}
    figures["nf_model_db"] = model.noise_figure_db(figures["nf_lna_db"], figures["nf_back_dsb_db"],
                                                   figures["gav_lna_db"])
    return figures


def run(folder, header, cells, vdd, values):
    figures = {}

    # AC, QUAD HELD
    short_if = values["short_if_mhz"] * 1e6
    noise.run_deck(ac_deck(header, cells, vdd, short_if), folder, "held_ac")
    lna = {ghz: read_point(folder / f"lna_{ghz:g}.txt", ["lna_l", "lna_s"]) for ghz in RF_GHZ}
    if_points = {label: read_point(folder / f"if_{label}.txt", ["if_l", "if_s", "z_l", "z_s"])
                 for label in ("low", "step", "if", "short")}
    ranges_if = {}
    for name, suffix in RANGES.items():
        gain = if_points["low"][f"if_{suffix}"]
        pole = single_pole(gain, if_points["if"][f"if_{suffix}"], IF_HZ)
        ranges_if[name] = (gain, pole)
        for ghz in RF_GHZ:
            figures[f"g_lna_{name}_{ghz:g}ghz_db".replace(".", "p")] = 20 * math.log10(lna[ghz][f"lna_{suffix}"])
        figures[f"if_gain_{name}_db"] = 20 * math.log10(gain)
        figures[f"if_pole_{name}_mhz"] = pole / 1e6
        predicted = abs(model.if_response(gain, pole, STEP_HZ))
        figures[f"if_pole_error_{name}_db"] = 20 * math.log10(if_points["step"][f"if_{suffix}"] / predicted)

    # LARGE SIGNAL
    deck, (pairp, pairn), windows = large_deck(header, cells, vdd)
    noise.run_deck(deck, folder, "large")
    levels = tone_gains(raw.read_raw(folder / "large.raw"),
                        {"source": "source_s", "basep": "rfp_s", "basen": "rfn_s", "pairp": pairp, "pairn": pairn},
                        windows, LO_HZ)
    points, drift = settled(levels)
    figures["large_drift_db"] = drift
    lna_stage, lna_fit = block_fit("lna", points[:, 0], points[:, 1])
    pair_stage, pair_fit = block_fit("rf_pair", points[:, 1], points[:, 2])
    if pair_fit is None:
        raise BenchError("the short-range RF pair does not compress over the levels run")

    # IF OVERDRIVE
    short_gain, short_pole = ranges_if["short"]
    transfer = abs(model.if_response(short_gain, short_pole, IF_HZ)) * if_points["if"]["z_s"]
    deck, if_windows = overdrive_deck(header, cells, vdd, [target / transfer for target in IF_TARGETS_V])
    noise.run_deck(deck, folder, "overdrive")
    mix_levels, out_levels = if_levels(raw.read_raw(folder / "overdrive.raw"), if_windows)
    if_fit = model.fit_rapp(mix_levels, out_levels, "output")

    # LO-ON CHAIN
    chain_deck(folder, header, cells, values, vdd)
    noise.run_deck((folder / "model_chain.sp").read_text(), folder, "model_chain")
    long_run = raw.read_raw(folder / "long.raw")
    start, stop = (chain.LONG_NS - chain.FIT_NS) * 1e-9, chain.LONG_NS * 1e-9
    rf_long = LO_HZ + IF_HZ
    cg_chain = measure.conversion_gain_db(long_run["time"], long_run["ifp"], long_run["ifn"], long_run["rfsrc"],
                                          IF_HZ, rf_long, start, stop)
    mix_long = mixer_gain(long_run, IF_HZ, rf_long, start, stop)
    short_start = values["short_settle_ns"] * 1e-9
    mix_short_run = mixer_gain(raw.read_raw(folder / "short.raw"), short_if, LO_HZ + short_if, short_start,
                               short_start + values["short_window_ns"] * 1e-9)
    mix_short = carried_gain(mix_short_run, if_points["if"]["z_s"], if_points["short"]["z_s"])

    # MODEL
    long_range = model.Range(mix_long, *ranges_if["long"])
    short_range = model.Range(mix_short, *ranges_if["short"])
    cg_model = model.conversion_gain_db(lna[77.1]["lna_l"], long_range, IF_HZ)
    step_model = (model.conversion_gain_db(lna[77.0]["lna_l"], long_range, STEP_HZ)
                  - model.conversion_gain_db(lna[77.0]["lna_s"], short_range, STEP_HZ))
    if_stage = model.if_stage(short_gain, short_pole, IF_HZ, if_fit.saturation, if_fit.smoothness, if_fit.covered)
    mixer_stage = renamed(pair_stage, "mixer", mix_short)
    stages = [lna_stage, mixer_stage, if_stage]
    p1db = model.p1db(stages)
    check_flat(stages, p1db)
    figures["compression_28_db"] = cascade_compression_db(stages, model.dbm_to_amplitude(-28.0))
    write_curve(folder / "compression_curve.txt", stages)
    figures["cg_short_model_db"] = model.conversion_gain_db(lna[77.1]["lna_s"], short_range, IF_HZ)

    # NOISE
    parts = noise_decks(header, cells, folder)
    figures.update(noise_figure(parts, mix_long * abs(model.if_response(*ranges_if["long"], IF_HZ))))

    figures.update({
        "g_mix_long": mix_long, "g_mix_short_run": mix_short_run, "g_mix_short": mix_short,
        "rf_pair_saturation_v": pair_fit.saturation, "rf_pair_smoothness": pair_fit.smoothness,
        "rf_pair_top_compression_db": pair_fit.compression_db,
        "if_saturation_v": if_fit.saturation, "if_smoothness": if_fit.smoothness,
        "lna_compression_at_p1db_db": p1db.compression_db["lna"],
        "mixer_compression_at_p1db_db": p1db.compression_db["mixer"],
        "if_compression_at_p1db_db": p1db.compression_db["if_amp"],
        "p1db_short_dbm": p1db.dbm,
        "cg_model_db": cg_model, "cg_chain_db": cg_chain,
        "cg_error_db": model.agreement_db(cg_model, cg_chain),
        "step_model_db": step_model,
        "rolloff_long_db": model.rolloff_db(long_range, IF_HZ),
        "rolloff_short_db": model.rolloff_db(short_range, IF_HZ),
    })
    # a flat LNA has no curve to print
    if lna_fit is not None:
        figures.update({"lna_smoothness": lna_fit.smoothness, "lna_top_compression_db": lna_fit.compression_db})
    return figures


def carried_gain(gain, impedance_target, impedance_run):
    """Mixer gain at the run's IF carried to the target IF by the held mixer output impedance.

    The converted current sees the loads, filter capacitors and the IF amplifier's input at the
    mixer's output, whose impedance rises with frequency as the amplifier's loop gain falls.
    """
    for value in (gain, impedance_target, impedance_run):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"carry needs positive gains and impedances, got {value}")
    return gain * impedance_target / impedance_run


def cascade_compression_db(stages, amplitude):
    output, _ = model.cascade(stages, amplitude)
    return 20.0 * math.log10(model.small_signal_gain(stages) * amplitude / output)


def write_curve(path, stages, levels_dbm=np.arange(RF_LEVELS_DBM[0], RF_LEVELS_DBM[-1] + 0.25, 0.5)):
    """Short-range gain of the model against input level, over the levels that the block runs covered."""
    rows = ["pin_dbm gain_db"]
    for level in levels_dbm:
        amplitude = model.dbm_to_amplitude(level)
        output, _ = model.cascade(stages, amplitude)
        rows.append(f"{level:.2f} {20.0 * math.log10(output / amplitude):.4f}")
    path.write_text("\n".join(rows) + "\n")


def renamed(stage, name, gain):
    return model.Stage(name, gain, stage.saturation, stage.smoothness, stage.covered, stage.referred)


def check_flat(stages, result):
    """A stage taken as linear holds only over the levels that its runs covered."""
    for stage in stages:
        if math.isinf(stage.saturation) and stage.covered is not None:
            drive = result.stage_inputs[stage.name]
            if drive > stage.covered[1] * (1 + 1e-9):
                raise BenchError(f"{stage.name} was flat up to {stage.covered[1]:.4g} V, "
                                 f"but the 1 dB point drives it with {drive:.4g} V")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = os.environ["SIGNOFF_HEADER"]
    try:
        values = parameters(os.environ)
        figures = run(folder, header, cells, vdd, values)
    except (BenchError, model.ModelError, RuntimeError, ValueError, KeyError) as failure:
        raise SystemExit(f"model: {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("model: no run folder (SIGNOFF_DIR)")
    sys.exit(main())
