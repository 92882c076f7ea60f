# Draws doc/plots/flats_int1_layout.png from the GDS: $PYTHON_EXE layout/plot_layout.py GDS PNG
import os
import struct
import sys
import zlib

import klayout.lay as lay

LAYERS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")


def with_comment(path, text):
    """Adds a tEXt Comment chunk after the PNG header."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    open(path, "wb").write(data[:end] + chunk + data[end:])


gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 760)
with_comment(png, "drawn by layout/plot_layout.py from layout/flats_int1.py")
