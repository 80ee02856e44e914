"""Picture of a drawn block for the README, the datasheet and the design notes.

Usage: $PYTHON_EXE scripts/layout_png.py [build/layout/CELL.gds] [doc/CELL_layout.png]
"""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CAPTION = "AlgebraicRef {cell} layout, drawn by make layout-png (scripts/layout_png.py)"


def add_comment(png, text):
    data = Path(png).read_bytes()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = data.rindex(b"IEND") - 4
    Path(png).write_bytes(data[:end] + chunk + data[end:])


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ztc_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else f"doc/{Path(gds).stem}_layout.png"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # a palette picture keeps the file well under 300 kB
    view.save_image_with_options(png, 900, 880, 0, 0, 0, db.DBox(), False)
    add_comment(png, CAPTION.format(cell=Path(gds).stem))
    print(f"{png}: {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
