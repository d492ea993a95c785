# ==============================================================================
# cell_png.py  Picture of a drawn cell for the documents
# ==============================================================================
import os
import struct
import zlib

import pya

# picture size in pixels, fitted to each cell's aspect
SIZES = {
    "divider": (960, 284),
    "ota":     (640, 440),
    "ldo":     (960, 450),
    "ring":    (960, 170),
    "lshift":  (480, 336),
}

# cell is given on the command line: klayout -zz -rd cell=ring -r layout/cell_png.py
if cell not in SIZES:
    raise ValueError(f"cell_png.py: no picture size for cell {cell!r}")
GDS = f"build/gds/{cell}.gds"
PNG = f"doc/{cell}_layout.png"
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
width, height = SIZES[cell]

# ------------------------------------------------------------------------------
# Render
# ------------------------------------------------------------------------------

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2", True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, width, height)

# ------------------------------------------------------------------------------
# Name the generator in a tEXt chunk ahead of the image data
# ------------------------------------------------------------------------------

with open(PNG, "rb") as image:
    data = image.read()
text = b"Software\0layout/cell_png.py from " + GDS.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
first_data = data.index(b"IDAT") - 4
with open(PNG, "wb") as image:
    image.write(data[:first_data] + chunk + data[first_data:])
print(f"wrote {PNG}: {len(data) + len(chunk)} bytes")
