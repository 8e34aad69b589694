import argparse
import csv
import math
import os
import pathlib
import subprocess

import numpy as np

from bermix import kit

TABLES = kit.ROOT / "bermix" / "tables"
PLOT = kit.ROOT / "doc" / "npn13g2_tt.png"
WORK = kit.ROOT / "build" / "sweep"

EMITTER_UM2 = 0.07 * 0.9
VCE = 1.0
# single devices also at the low VCE of the mixer's RF pairs, which run hotter than the LNA
LOW_VCE = (0.7, 0.85)
FREQ = 77e9
FT_FREQ = 20e9
Z0 = 50.0
NX = range(1, 11)
PARALLEL = range(1, 5)
# 40 mA/um2 in 24 equal ratios, continued to 63 mA/um2, past the short-range RF pair
DENSITIES = 40.0 ** (np.arange(28) / 24)
COLUMNS = ["nx", "parallel", "vce_v", "ic_ma", "jc_ma_um2", "ft_ghz", "gmax_db",
           "nfmin_db", "zopt_re_ohm", "zopt_im_ohm", "nm_db"]

DECK = """npn13G2 sweep
.include {header}
* 1 Gohm on every node and a ten times larger gmin: at VCE 0.7 V and 125 C the self-heating
* otherwise sends the operating point to NaN near 20 mA/um2
.options rshunt=1e9 gmin=1e-10
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 {z0}
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 {z0}
* bias tees
Cb p1 b 1
Cc p2 c 1
Lb b 0 1
Lc cdc c 1
Ie e 0 dc 1m
Ce e 0 1
* collector held VCE above the emitter
Vce cdc follow dc {vce}
Efollow follow 0 e 0 1
{devices}
.control
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""

# Each point sets the emitter current, reads the collector current from op and takes the
# two-port with its noise parameters at FT_FREQ and FREQ (lin 3 adds one point between).
POINT = """alter Ie dc = {ie:.6e}
op
echo "point {index} $&lc#branch"
sp lin 3 {ft_freq:.6e} {freq:.6e} 1
wrdata {data} s_1_1 s_1_2 s_2_1 s_2_2 nfmin sopt
"""


def deck(header, nx, parallel, folder, vce=VCE):
    devices = "\n".join(f"Xq{k} c b e 0 npn13G2 Nx={nx}" for k in range(parallel))
    area = nx * parallel * EMITTER_UM2
    points = "".join(
        POINT.format(ie=density * area * 1e-3, index=i, ft_freq=FT_FREQ, freq=FREQ,
                     data=folder / f"point{i}.txt")
        for i, density in enumerate(DENSITIES))
    return DECK.format(header=header, z0=Z0, vce=vce, devices=devices, points=points)


def read_point(path):
    rows = path.read_text().split("\n")
    values = [[float(x) for x in row.split()] for row in rows[1:] if row.strip()]
    data = np.array(values)

    def complex_column(k):
        return data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]

    s11, s12, s21, s22, nfmin, sopt = (complex_column(k) for k in range(6))
    return s11, s12, s21, s22, nfmin.real, sopt


def figures(ic, s11, s12, s21, s22, nfmin, sopt, kelvin):
    h21 = -2 * s21 / ((1 - s11) * (1 + s22) + s12 * s21)
    ft = FT_FREQ * abs(h21[0])

    # MAG where the device is stable, MSG otherwise
    a, b, c, d = s11[-1], s12[-1], s21[-1], s22[-1]
    delta = a * d - b * c
    k = (1 - abs(a) ** 2 - abs(d) ** 2 + abs(delta) ** 2) / (2 * abs(b * c))
    gmax = abs(c / b) * (k - math.sqrt(k * k - 1) if k > 1 else 1.0)

    # ngspice refers .sp noise to the circuit temperature, not to 290 K
    fmin = 1 + (10 ** (nfmin[-1] / 10) - 1) * kelvin / 290.0
    zopt = Z0 * (1 + sopt[-1]) / (1 - sopt[-1])
    measure = (fmin - 1) / (1 - 1 / gmax) if gmax > 1 else math.inf
    return {
        "ic_ma": ic * 1e3,
        "ft_ghz": ft / 1e9,
        "gmax_db": 10 * math.log10(gmax),
        "nfmin_db": 10 * math.log10(fmin),
        "zopt_re_ohm": zopt.real,
        "zopt_im_ohm": zopt.imag,
        "nm_db": 10 * math.log10(1 + measure) if math.isfinite(measure) else math.nan,
    }


def simulate(corner, nx, parallel, vce=VCE):
    kelvin = kit.corners()[corner]["temp"] + 273.15
    folder = WORK / corner / f"nx{nx}_p{parallel}_vce{vce:g}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("point*.txt"):
        old.unlink()
    path = folder / "sweep.sp"
    path.write_text(deck(WORK / corner / "header.spice", nx, parallel, folder, vce))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(WORK / "init"))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         env=environment, cwd=folder, timeout=300)
    currents = {}
    for line in run.stdout.splitlines():
        if line.startswith("point "):
            _, index, value = line.split()
            currents[int(index)] = float(value)
    if len(currents) != len(DENSITIES):
        raise SystemExit(f"{corner} Nx={nx} x{parallel} VCE {vce:g} V: ngspice gave "
                         f"{len(currents)} of {len(DENSITIES)} points\n{run.stderr[-2000:]}")

    rows = []
    area = nx * parallel * EMITTER_UM2
    for i in range(len(DENSITIES)):
        row = {"nx": nx, "parallel": parallel, "vce_v": vce}
        row.update(figures(currents[i], *read_point(folder / f"point{i}.txt"), kelvin))
        row["jc_ma_um2"] = row["ic_ma"] / area
        rows.append(row)
    return rows


def write_table(corner, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"npn13g2_{corner}.csv"
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by bermix/sweep.py: npn13G2 at {corner}, VCE {VCE} V and single devices "
                     f"at {', '.join(f'{vce:g}' for vce in LOW_VCE)} V, "
                     f"gmax, NFmin (290 K), Zopt and noise measure at {FREQ / 1e9:g} GHz\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] if name in ("nx", "parallel", "vce_v") else f"{row[name]:.4g}"
                             for name in COLUMNS])
    return path


def read_table(corner):
    with open(TABLES / f"npn13g2_{corner}.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def best_points(rows):
    best = {}
    for row in rows:
        if row["vce_v"] != VCE:
            continue
        key = (int(row["nx"]), int(row["parallel"]))
        if math.isfinite(row["nm_db"]) and (key not in best or row["nm_db"] < best[key]["nm_db"]):
            best[key] = row
    return best


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(10, 3.2), dpi=100)
    for nx in (1, 7, 10):
        series = [row for row in rows if row["nx"] == nx and row["parallel"] == 1 and row["vce_v"] == VCE]
        density = [row["jc_ma_um2"] for row in series]
        left.semilogx(density, [row["ft_ghz"] for row in series], label=f"Nx={nx}")
        line, = middle.semilogx(density, [row["nfmin_db"] for row in series],
                                label=f"NFmin Nx={nx}")
        middle.semilogx(density, [row["nm_db"] for row in series], "--",
                        color=line.get_color(), label=f"NM Nx={nx}")
    left.set(xlabel="Jc (mA/um2)", ylabel="fT (GHz)", title="fT")
    middle.set(xlabel="Jc (mA/um2)", ylabel="dB", title="NFmin and noise measure, 77 GHz",
               ylim=(1.5, 3.5))
    left.legend(fontsize=7)
    middle.legend(fontsize=6, ncol=2)

    best = best_points(rows)
    for parallel in PARALLEL:
        nx = list(NX)
        right.semilogy(nx, [best[(n, parallel)]["zopt_re_ohm"] for n in nx], "o-",
                       markersize=3, label=f"{parallel} in parallel")
    right.axhline(50, color="grey", linewidth=0.8)
    right.set(xlabel="Nx", ylabel="Re(Zsopt) (ohm)", title="Re(Zsopt) at minimum NM")
    right.legend(fontsize=7)
    for axis in (left, middle, right):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


def sweep(corner):
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(corner))
    rows = []
    for nx in NX:
        for parallel in PARALLEL:
            rows += simulate(corner, nx, parallel)
        for vce in LOW_VCE:
            rows += simulate(corner, nx, 1, vce)
    return write_table(corner, rows)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bermix.sweep")
    parser.add_argument("--corner", choices=sorted(kit.corners()))
    arguments = parser.parse_args()
    kit.spiceinit(WORK / "init")
    for corner in [arguments.corner] if arguments.corner else kit.corners():
        print(sweep(corner))
        if corner == "tt":
            plot(read_table("tt"))
            print(PLOT)


if __name__ == "__main__":
    main()
