# Writes doc/oscillator_layout.png from build/layout/oscillator.gds:
#   klayout -zz -r layout/plot.py
import os
import struct
import zlib

import pya

COMMAND = "klayout -zz -r layout/plot.py"
GDS = "build/layout/oscillator.gds"
PNG = "doc/oscillator_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def stamp(path, text):
    """Adds a tEXt chunk after the PNG header naming the command that wrote the image."""
    data = open(path, "rb").read()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(path, "wb") as out:
        out.write(data[:33] + chunk + data[33:])


view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(PNG, 1200, 620)
stamp(PNG, COMMAND)
