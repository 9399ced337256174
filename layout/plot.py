"""Generates a PNG picture of a drawn cell with KLayout's batch mode (doc/layout_itd_buf.png comes from here).

Run with the Python that has the klayout module: $PYTHON_EXE layout/plot.py GDS PNG
"""

import os
import struct
import sys
import zlib

import klayout.lay as lay

# drawn layers and metal labels, in the kit's colours
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (68, 5), (69, 5)}


def picture(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "0.6")
    view.set_config("apply-text-trans", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    _stamp(png, "Software", f"layout/plot.py (KLayout batch mode) from {os.path.basename(gds)}")


def _stamp(png, key, text):
    """Adds a tEXt chunk after the PNG header, which names the generator."""
    data = open(png, "rb").read()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header = 8 + 25  # signature and IHDR
    with open(png, "wb") as out:
        out.write(data[:header] + chunk + data[header:])


if __name__ == "__main__":
    picture(sys.argv[1], sys.argv[2])
