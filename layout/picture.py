import os
import pathlib

import pya

ROOT = pathlib.Path(os.environ.get("BERMIX_ROOT", pathlib.Path(__file__).resolve().parent.parent))
GDS = ROOT / "build" / "gds" / "mixer_lo.gds"
PICTURE = ROOT / "doc" / "mixer_lo.png"
PROPERTIES = pathlib.Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
HIDDEN = {(63, 0), (51, 0), (52, 0), (189, 4)}  # device texts and markers
WIDTH = 560

view = pya.LayoutView()
index = view.load_layout(str(GDS), True)
layout = view.cellview(index).layout()
top = layout.top_cell()
bounds = top.dbbox()
area = bounds.width() * bounds.height()

# TITLE
title = layout.layer(230, 0)
top.shapes(title).insert(pya.DText(f"mixer_lo  {bounds.width():.1f} x {bounds.height():.1f} um  {area:.0f} um2",
                                   pya.DTrans(pya.DVector(bounds.left, bounds.top + 5.0))))

view.load_layer_props(str(PROPERTIES))
view.add_missing_layers()
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current()
    if (properties.source_layer, properties.source_datatype) in HIDDEN:
        properties.visible = False
    if (properties.source_layer, properties.source_datatype) == (230, 0):
        properties.fill_color = properties.frame_color = 0xffffff
    view.set_layer_properties(entry, properties)
    entry.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "2")
view.max_hier()
frame = pya.DBox(bounds.left - 4.0, bounds.bottom - 4.0, bounds.right + 10.0, bounds.top + 14.0)
view.zoom_box(frame)
height = int(WIDTH * frame.height() / frame.width())
view.save_image(str(PICTURE), WIDTH, height)
print(f"{PICTURE.name}: {area:.0f} um2")
