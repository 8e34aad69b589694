import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bermix.limits.toml"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
HBT_LIB = {"tt": "hbt_typ", "ss": "hbt_wcs", "ff": "hbt_bcs"}
PASSIVE_LIB = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SystemExit(f"kit not found at {path}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name):
    corner = corners()[name]
    models = kit_root() / "models"
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt")
    hbt_lib = f"hbt_{hbt}" if hbt else HBT_LIB[process]
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{PASSIVE_LIB[res]}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVE_LIB[cap]}",
        f".lib {models}/cornerHBT.lib {hbt_lib}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "header":
        sys.stdout.write(header(sys.argv[2]))
    elif len(sys.argv) == 3 and sys.argv[1] == "spiceinit":
        spiceinit(sys.argv[2])
    else:
        raise SystemExit("usage: python3 -m bermix.kit header CORNER | spiceinit DIR")
