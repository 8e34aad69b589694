import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
GDS = ROOT / "build" / "gds" / "mixer_lo.gds"
CORE = ("lo_buffer", "mixer")
UNDRAWN = ("lna", "balun", "bias", "if_amp")
DEVICES = ("cap_cmim", "rppd", "rsil", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def drawn_area(text, name="netlist"):
    """(sum of w times l in um2 of every MOS, resistor and MIM capacitor, coils as (name, henry))."""
    total, coils = 0.0, []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Ll":
            coils.append((words[0], number(words[3])))
            continue
        if words[0][0] not in "Xx":
            continue
        device = next((word for word in words if word in DEVICES), None)
        if device is None:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise ValueError(f"{name}: {words[0]} has no w and l")
        total += number(values["w"]) * number(values["l"]) * 1e12
    return total, coils


def core_area():
    try:
        import klayout.db as db
    except ImportError:
        raise SystemExit("area: the klayout Python module is needed to read the core's GDS")
    if not GDS.is_file():
        raise SystemExit(f"area: {GDS} is missing; make gds draws it")
    layout = db.Layout()
    layout.read(str(GDS))
    bounds = layout.top_cell().dbbox()
    return bounds.width(), bounds.height()


def main():
    width, height = core_area()
    drawn = width * height
    core_devices = sum(drawn_area((CELLS / f"{cell}.spice").read_text(), cell)[0] for cell in CORE)
    packing = drawn / core_devices
    print(f"mixer_lo drawn: {width:.1f} x {height:.1f} um, {drawn:.0f} um2")
    print(f"mixer_lo devices (w times l): {core_devices:.0f} um2, so the drawing takes {packing:.2f} times that")

    estimate = drawn
    for cell in UNDRAWN:
        devices, coils = drawn_area((CELLS / f"{cell}.spice").read_text(), cell)
        estimate += devices * packing
        inductance = ", ".join(f"{name} {1e12 * value:.0f} pH" for name, value in coils)
        print(f"{cell}: devices {devices:.0f} um2, estimated {devices * packing:.0f} um2"
              + (f"; coils not counted: {inductance}" if coils else ""))
    print(f"channel_estimate_um2 = {estimate:.0f} (coils not counted)")


if __name__ == "__main__":
    sys.exit(main())
