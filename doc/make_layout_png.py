"""Draws doc/albedo_cdac_layout.png from build/layout/albedo_cdac.gds (generated file).
Run with KLayout's Python: $PYTHON_EXE doc/make_layout_png.py"""
import os
import struct
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "albedo_cdac.gds"
PNG = ROOT / "doc" / "albedo_cdac_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# met1 to met5 with their vias, and capm
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (68, 44), (69, 44), (70, 44), (71, 44), (89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(LAYERS)
for properties in view.each_layer():
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), 1200, 480)

# say where the picture comes from, in a PNG text chunk after the header
data = PNG.read_bytes()
words = b"Software\0doc/make_layout_png.py from build/layout/albedo_cdac.gds, drawn by layout/albedo_cdac.tcl"
chunk = struct.pack(">I", len(words)) + b"tEXt" + words + struct.pack(">I", zlib.crc32(b"tEXt" + words))
header_end = 8 + 8 + 13 + 4
PNG.write_bytes(data[:header_end] + chunk + data[header_end:])
print(f"wrote {PNG.relative_to(ROOT)}")
