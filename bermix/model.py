import dataclasses
import math

import numpy as np
from scipy import optimize

from bermix import measure, noise

SOURCE_OHM = 50.0
COMPRESSION_FLOOR_DB = 0.2  # a block compressing less may be read outside its runs
FLAT_DB = 0.05  # a block whose runs compress less than this has no saturation to fit
FIT_RESIDUAL_DB = 0.1
SMOOTHNESS_BOUNDS = (0.1, 50.0)
P1DB_BRACKET = (1e-6, 1.0)  # available source amplitude, V


class ModelError(ValueError):
    pass


# RAPP CURVE
def rapp(amplitude, saturation, smoothness):
    """v / (1 + (v / V)^(2p))^(1/(2p)) of an amplitude; an infinite V leaves it linear."""
    amplitude = np.asarray(amplitude, dtype=float)
    exponent = 2.0 * smoothness
    result = amplitude / (1.0 + (np.abs(amplitude) / saturation) ** exponent) ** (1.0 / exponent)
    return result if result.ndim else float(result)


def rapp_compression_db(amplitude, saturation, smoothness):
    """Gain lost by a Rapp curve at an amplitude, as a positive dB figure."""
    ratio = (np.abs(np.asarray(amplitude, dtype=float)) / saturation) ** (2.0 * smoothness)
    result = 10.0 / smoothness * np.log10(1.0 + ratio)
    return result if result.ndim else float(result)


def rapp_p1db(saturation, smoothness):
    """Amplitude, on the curve's own axis, where a Rapp curve has lost exactly 1 dB."""
    return saturation * (10.0 ** (smoothness / 10.0) - 1.0) ** (1.0 / (2.0 * smoothness))


def saturation_from_point(gain, input_amplitude, output_amplitude, smoothness):
    """Output-side V of a Rapp limit that passes through one overdriven point at a known p."""
    linear = gain * input_amplitude
    if not (linear > 0 and output_amplitude > 0 and smoothness > 0):
        raise ModelError("one-point saturation needs a positive gain, amplitudes and smoothness")
    exponent = 2.0 * smoothness
    excess = (linear / output_amplitude) ** exponent - 1.0
    if excess <= 0 or 20.0 * math.log10(linear / output_amplitude) < FLAT_DB:
        raise ModelError(f"output {output_amplitude:.4g} V is not compressed against {linear:.4g} V linear")
    return linear / excess ** (1.0 / exponent)


# STAGES
@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    gain: float  # linear voltage gain
    saturation: float = math.inf  # V, on the side named by referred
    smoothness: float = 1.0
    covered: tuple | None = None  # input amplitudes the block's runs covered, V
    referred: str = "input"  # the Rapp curve acts on the stage's input or on its output

    def __post_init__(self):
        if self.referred not in ("input", "output"):
            raise ModelError(f"{self.name}: referred must be input or output, not {self.referred}")
        if not (self.gain > 0 and self.saturation > 0 and self.smoothness > 0):
            raise ModelError(f"{self.name}: gain, saturation and smoothness must be positive")

    def output(self, amplitude):
        if self.referred == "input":
            return self.gain * rapp(amplitude, self.saturation, self.smoothness)
        return rapp(self.gain * np.asarray(amplitude, dtype=float), self.saturation, self.smoothness)

    def compression_db(self, amplitude):
        drive = amplitude if self.referred == "input" else self.gain * amplitude
        return rapp_compression_db(drive, self.saturation, self.smoothness)


@dataclasses.dataclass(frozen=True)
class Fit:
    gain: float
    saturation: float
    smoothness: float
    covered: tuple  # lowest and highest input amplitude, V
    compression_db: float  # fitted curve's compression at the highest input
    referred: str

    def stage(self, name, gain=None):
        """Stage from the fit; a gain from another run replaces the fitted one (input side only)."""
        if gain is not None and self.referred != "input":
            raise ModelError(f"{name}: an output-side saturation cannot take another gain")
        return Stage(name, self.gain if gain is None else gain, self.saturation, self.smoothness,
                     self.covered, self.referred)


def if_stage(gain, pole_hz, frequency, saturation=math.inf, smoothness=1.0, covered=None, name="if_amp"):
    """IF amplifier at one frequency: single-pole gain, Rapp limit on its output."""
    return Stage(name, abs(if_response(gain, pole_hz, frequency)), saturation, smoothness, covered, "output")


# FIT
def fit_rapp(input_amplitude, output_amplitude, referred="input"):
    """Gain, saturation and smoothness of a block from its measured amplitudes; failure raises."""
    inputs = np.asarray(input_amplitude, dtype=float)
    outputs = np.asarray(output_amplitude, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise ModelError("fit needs input and output amplitudes as vectors of one length")
    if inputs.size < 3:
        raise ModelError(f"fit of three parameters has only {inputs.size} points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ModelError("fit data hold a value that is not finite")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise ModelError("fit data hold an amplitude that is not positive")
    if referred not in ("input", "output"):
        raise ModelError(f"referred must be input or output, not {referred}")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("fit data repeat an input amplitude")

    gains_db = 20.0 * np.log10(outputs / inputs)
    if gains_db[0] - gains_db[-1] < FLAT_DB:
        raise ModelError(f"gain falls {gains_db[0] - gains_db[-1]:.3f} dB over the points, "
                         "so the saturation is unbounded")

    # log parameters, dB residuals
    def residuals(parameters):
        gain, saturation, smoothness = np.exp(parameters)
        curve = gain * rapp(inputs, saturation, smoothness)
        return 20.0 * np.log10(curve / outputs)

    # Start from several smoothness values, because a single start can settle on a bound
    # when the points sit only a little into compression.
    low, high = np.log(SMOOTHNESS_BOUNDS)
    best = None
    for start in (0.5, 1.0, 2.0, 4.0):
        gain = outputs[0] / inputs[0]
        ratio = (gain * inputs[-1] / outputs[-1]) ** (2.0 * start) - 1.0
        saturation = inputs[-1] / ratio ** (1.0 / (2.0 * start))
        guess = np.log([gain, saturation, start])
        result = optimize.least_squares(residuals, guess, method="trf", xtol=1e-12,
                                        ftol=1e-12, gtol=1e-12,
                                        bounds=([-np.inf, -np.inf, low], [np.inf, np.inf, high]))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("Rapp fit did not converge")
    gain, saturation, smoothness = np.exp(best.x)
    if np.isclose(best.x[2], low, atol=1e-6) or np.isclose(best.x[2], high, atol=1e-6):
        raise ModelError(f"Rapp fit ended on its smoothness bound (p = {smoothness:.3g})")
    worst = float(np.max(np.abs(best.fun)))
    if not worst <= FIT_RESIDUAL_DB:
        raise ModelError(f"Rapp fit misses a point by {worst:.3f} dB")

    if referred == "output":
        saturation *= gain
    top = inputs[-1] if referred == "input" else gain * inputs[-1]
    return Fit(float(gain), float(saturation), float(smoothness), (float(inputs[0]), float(inputs[-1])),
               float(rapp_compression_db(top, saturation, smoothness)), referred)


# CASCADE
def cascade(stages, amplitude):
    """Output amplitude of the stages in order, and the amplitude at each stage's input."""
    inputs = []
    for stage in stages:
        inputs.append(amplitude)
        amplitude = stage.output(amplitude)
    return amplitude, inputs


def small_signal_gain(stages):
    return math.prod(stage.gain for stage in stages)


@dataclasses.dataclass(frozen=True)
class P1dB:
    amplitude: float  # available source amplitude, V
    dbm: float
    stage_inputs: dict  # V at each stage's input
    compression_db: dict  # each stage's own compression there


def p1db(stages, bracket=P1DB_BRACKET):
    """Input level where the cascade's gain is 1 dB below its small-signal gain."""
    stages = list(stages)
    if not stages:
        raise ModelError("cascade has no stages")
    small_db = 20.0 * math.log10(small_signal_gain(stages))

    def excess(log_amplitude):
        amplitude = 10.0 ** log_amplitude
        output, _ = cascade(stages, amplitude)
        return 20.0 * math.log10(output / amplitude) - small_db + 1.0

    low, high = (math.log10(value) for value in bracket)
    if excess(low) <= 0:
        raise ModelError(f"cascade is compressed 1 dB already at {bracket[0]:.3g} V")
    if excess(high) >= 0:
        raise ModelError(f"cascade does not compress 1 dB below {bracket[1]:.3g} V")
    log_amplitude, report = optimize.brentq(excess, low, high, xtol=1e-12, full_output=True)
    if not report.converged:
        raise ModelError("1 dB solve did not converge")

    amplitude = 10.0 ** log_amplitude
    _, inputs = cascade(stages, amplitude)
    compression = {}
    for stage, drive in zip(stages, inputs):
        compression[stage.name] = stage.compression_db(drive)
        if compression[stage.name] <= COMPRESSION_FLOOR_DB:
            continue
        if stage.covered is None:
            raise ModelError(f"{stage.name} compresses {compression[stage.name]:.2f} dB at the 1 dB point "
                             "and has no covered range")
        bottom, top = stage.covered
        if not bottom * (1 - 1e-9) <= drive <= top * (1 + 1e-9):
            raise ModelError(f"{stage.name} compresses {compression[stage.name]:.2f} dB at {drive:.4g} V, "
                             f"outside the {bottom:.4g} to {top:.4g} V its runs covered")
    drives = {stage.name: drive for stage, drive in zip(stages, inputs)}
    return P1dB(amplitude, amplitude_to_dbm(amplitude), drives, compression)


# SOURCE LEVELS
def dbm_to_amplitude(dbm):
    """Available amplitude of a 50 ohm source, half its open-circuit amplitude."""
    return measure.dbm_to_emf(dbm, SOURCE_OHM) / 2.0


def amplitude_to_dbm(amplitude):
    if not amplitude > 0:
        raise ModelError(f"amplitude {amplitude} V has no level in dBm")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * SOURCE_OHM) / 1e-3)


# SMALL-SIGNAL FIGURES
@dataclasses.dataclass(frozen=True)
class Range:
    mixer_gain: float  # RF pair base to mixer output, LO running
    if_gain: float  # low-frequency IF gain
    if_pole_hz: float


def if_response(gain, pole_hz, frequency):
    if not pole_hz > 0:
        raise ModelError(f"IF pole {pole_hz} Hz is not positive")
    return gain / (1.0 + 1j * frequency / pole_hz)


def conversion_gain_db(lna_gain, gain_range, if_hz=100e6):
    """Source available amplitude to IF output, small signal (LNA gain at the RF)."""
    if_gain = abs(if_response(gain_range.if_gain, gain_range.if_pole_hz, if_hz))
    total = lna_gain * gain_range.mixer_gain * if_gain
    if not total > 0:
        raise ModelError("conversion gain is not positive")
    return 20.0 * math.log10(total)


def range_step_db(long, short, if_hz=50e6):
    return conversion_gain_db(1.0, long, if_hz) - conversion_gain_db(1.0, short, if_hz)


def rolloff_db(gain_range, if_hz=100e6):
    """IF gain at if_hz against its low-frequency gain."""
    return 20.0 * math.log10(abs(if_response(1.0, gain_range.if_pole_hz, if_hz)))


def noise_figure_db(lna_nf_db, back_nf_db, lna_available_gain_db):
    """DSB noise figure by Friis, with the back end already referred to the DSB gain."""
    factor = noise.friis(10.0 ** (lna_nf_db / 10.0), 10.0 ** (back_nf_db / 10.0),
                         10.0 ** (lna_available_gain_db / 10.0))
    return noise.db(factor)


def agreement_db(model_gain_db, chain_gain_db):
    """Magnitude of the model's gain less the chain transient's gain."""
    for name, value in (("model", model_gain_db), ("chain", chain_gain_db)):
        if not math.isfinite(value):
            raise ModelError(f"{name} gain {value} dB is not finite")
    return abs(model_gain_db - chain_gain_db)
