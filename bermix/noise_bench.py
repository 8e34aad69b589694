import math
import os
import pathlib

from bermix import measure, noise, raw

RF_HZ = 77e9
IF_HZ = 10e6
SOURCE_OHM = 50.0

# CONVERTING RUN
# The IF is set at 250 MHz so that one whole IF period, which is also a whole number of LO
# periods, fits after the settling, and the run stays near a minute.
LO_HZ = 77e9
CONVERT_IF_HZ = 250e6
SETTLE = 4e-9
WINDOW = 4e-9
RF_EMF = 0.01
LO_EMF = 0.4472

COMMON = """.include {header}
.include {netlist}
Vsupply vdd 0 {{vdd}}
Iref vdd iref 50u
Xbias iref ib_lna ib_lo ib_mix ib_if vdd 0 bias
"""

# input-referred noise of vs into NAME_noise.txt, then the AC point
NOISE_RUN = """set wr_vecnames
set wr_singlescale
noise v(outp,outn) vs lin 1 {hz} {hz}
setplot noise1
wrdata {name}_noise.txt inoise_spectrum
ac lin 1 {hz} {hz}"""

# LNA and balun: noise, open-circuit gain, output impedance
FRONT = """BERMIX LNA and balun noise at 77 GHz
{common}
.options sparse
Vs source 0 dc 0 ac 1
Rs source rfin {source_ohm} noisy=0
Xlna rfin rf_lna vdd 0 ib_lna lna
Xbalun rf_lna outp outn cm 0 balun
Vcm cm 0 dc 0
Rprobe outp outn 1e9 noisy=0
Iprobe outn outp dc 0 ac 0
.control
{noise_run}
let open_gain = mag(v(outp,outn))
wrdata front_gain.txt open_gain
alter vs acmag=0
alter iprobe acmag=1
ac lin 1 {rf_hz} {rf_hz}
let output_ohm = real(v(outp,outn))
wrdata front_output.txt output_ohm
.endc
.end
"""

# OPERATING POINT AIDS OF THE BACK END
# 1 Gohm from every node to ground and a gmin ten times the default, as in the step, stability and
# start-up benches. With the ratio current in the bias cell, gmin stepping from the default gmin
# met the HBTs' self-heating NaN at tt, 2.97 V, 125 C and at ff_cold, 3.63 V, 125 C, and the
# operating point was lost.
AIDS = ".options rshunt=1e9 gmin=1e-10"

# MIXER AND IF AMPLIFIER, LONG RANGE
# Both decks drive the RF pair from the balun's output resistance and load the IF amplifier
# with 10 kohm and 2 pF a side. The held deck also takes the AC gain at the converting IF.
BACK_LOAD = """Rsp source_p rfp {half_ohm} noisy=0
Rsn source_n rfn {half_ohm} noisy=0
Vcm source_n rfcm dc 0
Xif mixp mixn outp outn outp outn range long_select short_select vdd 0 ib_if if_amp
Vrange range 0 {{vdd}}
Rload outp outn 10k
Cloadp outp 0 2p
Cloadn outn 0 2p
"""

BACK = """BERMIX mixer and IF amplifier noise with the quad held
{common}
.options sparse
{aids}
{load}
Vs source_p source_n dc 0 ac 1
Xcore lop lon rfp rfn lobp lobn mixp mixn rfcm long_select short_select vdd 0 ib_lo ib_mix mixer_lo
Rlop lop 0 50
Rlon lon 0 50
Vhold hold_p hold_n dc 0.6
Rholdp hold_p lobp 50
Rholdn hold_n lobn 50
.control
{noise_run}
let held_gain = mag(v(outp,outn))
wrdata back_gain.txt held_gain
ac lin 1 {convert_if_hz} {convert_if_hz}
let held_convert_gain = mag(v(outp,outn))
wrdata back_convert_gain.txt held_convert_gain
.endc
.end
"""

CONVERT = """BERMIX mixer and IF amplifier converting with the LO on
{common}
{aids}
{load}
Vs source_p source_n dc 0 sin(0 {rf_emf} {rf_hz})
Xcore lop lon rfp rfn lobp lobn mixp mixn rfcm long_select short_select vdd 0 ib_lo ib_mix mixer_lo
Vlop lop_source 0 dc 0 sin(0 {lo_emf} {lo_hz})
Rlop lop_source lop 50
Vlon lon_source 0 dc 0 sin(0 {lo_emf_n} {lo_hz})
Rlon lon_source lon 50
.save v(outp) v(outn) v(source_p) v(source_n) v(lobp) v(lobn)
.control
set filetype=binary
tran 0.5p {stop} 0 0.5p
write convert.raw
.endc
.end
"""


def single(table, name):
    values = table[name]
    if len(values) != 1:
        raise ValueError(f"{name}: {len(values)} values, expected one")
    return values[0]


def converting_gain(run):
    """IF differential amplitude over the RF source's open-circuit amplitude, and the LO at the quad."""
    time = run["time"]
    start, stop = SETTLE, SETTLE + WINDOW
    output = measure.amplitude(time, run["outp"] - run["outn"], CONVERT_IF_HZ, start, stop)
    source = measure.amplitude(time, run["source_p"] - run["source_n"], LO_HZ + CONVERT_IF_HZ, start, stop)
    swing = measure.amplitude(time, run["lobp"] - run["lobn"], LO_HZ, start, stop)
    if abs(source / RF_EMF - 1) > 0.01:
        raise ValueError(f"RF source reads {source:.4g} V, set to {RF_EMF:.4g} V")
    return output / source, swing


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    common = COMMON.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])

    # FRONT END
    noise.run_deck(FRONT.format(common=common, source_ohm=SOURCE_OHM, rf_hz=RF_HZ,
                               noise_run=NOISE_RUN.format(hz=RF_HZ, name="front")), folder, "front")
    front_noise = single(noise.read_table(folder / "front_noise.txt"), "inoise_spectrum")
    open_gain = single(noise.read_table(folder / "front_gain.txt"), "open_gain")
    output_ohm = single(noise.read_table(folder / "front_output.txt"), "output_ohm")
    factor_front = noise.noise_factor(front_noise, SOURCE_OHM)
    gain_front = noise.available_gain(open_gain, SOURCE_OHM, output_ohm)

    # BACK END HELD, FROM THE BALUN'S OUTPUT RESISTANCE
    load = BACK_LOAD.format(half_ohm=output_ohm / 2)
    noise.run_deck(BACK.format(common=common, aids=AIDS, load=load, convert_if_hz=CONVERT_IF_HZ,
                               noise_run=NOISE_RUN.format(hz=IF_HZ, name="back")), folder, "back")
    back_noise = single(noise.read_table(folder / "back_noise.txt"), "inoise_spectrum")
    held_gain = single(noise.read_table(folder / "back_gain.txt"), "held_gain")
    held_convert_gain = single(noise.read_table(folder / "back_convert_gain.txt"), "held_convert_gain")
    factor_held = noise.noise_factor(back_noise, output_ohm)

    # BACK END CONVERTING, SAME SOURCE
    noise.run_deck(CONVERT.format(common=common, aids=AIDS, load=load, rf_emf=RF_EMF, rf_hz=LO_HZ + CONVERT_IF_HZ,
                                  lo_emf=LO_EMF, lo_emf_n=-LO_EMF, lo_hz=LO_HZ, stop=SETTLE + WINDOW),
                   folder, "convert")
    convert_gain, lo_swing = converting_gain(raw.read_raw(folder / "convert.raw"))
    efficiency = noise.switching_efficiency(convert_gain, held_convert_gain)
    factor_back = noise.dsb_factor(factor_held, efficiency)

    total = noise.friis(factor_front, factor_back, gain_front)
    print(f"balun output resistance {output_ohm:.1f} ohm, back end held noise figure {noise.db(factor_held):.2f} dB")
    print(f"held gain at {CONVERT_IF_HZ / 1e6:.0f} MHz {20 * math.log10(held_convert_gain):.3f} dB, "
          f"LO at the quad {lo_swing:.3f} V, ideal switching efficiency {2 / math.pi:.4f}")
    print(f"nf_lna_db = {noise.db(factor_front):.3f}")
    print(f"gav_lna_db = {noise.db(gain_front):.3f}")
    print(f"held_gain_db = {20 * math.log10(held_gain):.3f}")
    print(f"conversion_gain_db = {20 * math.log10(convert_gain):.3f}")
    print(f"switching_efficiency = {efficiency:.4f}")
    print(f"nf_back_dsb_db = {noise.db(factor_back):.3f}")
    print(f"nf_dsb_db = {noise.db(total):.3f}")


if __name__ == "__main__":
    main()
