import math
import pathlib
import subprocess

BOLTZMANN = 1.380649e-23
T0 = 290.0


def db(factor):
    if factor <= 0:
        raise ValueError(f"cannot take dB of {factor}")
    return 10.0 * math.log10(factor)


def noise_factor(added_noise, source_resistance):
    """Noise factor from the input-referred density (V/sqrt(Hz)) that the circuit adds.

    The decks make the source resistor noiseless and add its 290 K noise here, because
    ngspice 45 gives a resistor with the instance parameter temp=T the noise of T + 300.15 K.
    """
    if source_resistance <= 0 or not math.isfinite(added_noise) or added_noise <= 0:
        raise ValueError("noise factor needs a positive noise density and source resistance")
    return 1.0 + added_noise ** 2 / (4.0 * BOLTZMANN * T0 * source_resistance)


def dsb_factor(held_factor, efficiency=2.0 / math.pi):
    """Back-end noise factor referred to the DSB conversion gain instead of the held gain.

    The output noise is taken as that of the held quad, while the signal of both sidebands is
    converted with 2 efficiency^2 of the held power gain. The efficiency is the conversion
    voltage gain over the held gain at the same IF, 2/pi for ideal switching.
    """
    if held_factor < 1:
        raise ValueError(f"held noise factor {held_factor} is below 1")
    if not 0 < efficiency <= 1:
        raise ValueError(f"switching efficiency {efficiency} is outside 0 to 1")
    return held_factor / (2.0 * efficiency ** 2)


def switching_efficiency(conversion_gain, held_gain):
    """Conversion voltage gain with the LO on over the held gain, both at one IF."""
    for name, value in (("conversion", conversion_gain), ("held", held_gain)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} gain {value} is not a positive number")
    return conversion_gain / held_gain


def friis(first, second, available_gain):
    if available_gain <= 0:
        raise ValueError("available gain must be positive")
    return first + (second - 1.0) / available_gain


def available_gain(open_voltage_gain, source_resistance, output_resistance):
    """Available power gain from the open-circuit voltage gain and both resistances."""
    if output_resistance <= 0:
        raise ValueError(f"output resistance {output_resistance} ohm is not positive")
    return open_voltage_gain ** 2 * source_resistance / output_resistance


def pad_factor(loss, temperature):
    """Noise factor of a matched lossy network at a physical temperature in kelvin."""
    return 1.0 + (loss - 1.0) * temperature / T0


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise ValueError(f"{path}: row of {len(row)} values under {len(names)} names")
        for name, text in zip(names, row):
            value = float(text)
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} is {text}")
            columns[name].append(value)
    return columns


def run_deck(deck, folder, name):
    """Run one ngspice deck in a folder; a failed run raises."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "error" in text.lower().replace("errors: 0", ""):
        raise RuntimeError(f"ngspice failed on {path}; see {log}")
    return log
