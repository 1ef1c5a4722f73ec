#!/usr/bin/env python3
"""Pictures of the drawn cells: the core's whole row and its left end (the refn switch, its rest string, the
refn dummy and the first two units), and a block whole."""

import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"
# (window in um, picture size in pixels) of each picture
WHOLE = ((-50.0, -5.0, 1295.0, 305.0), (1400, 330))
LEFT_END = ((-46.0, -2.0, 51.0, 302.0), (560, 1440))
# width of a block's picture in pixels, its height in proportion
BLOCK = 800


def add_text_chunk(path, key, text):
    data = path.read_bytes()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    # the text goes right after the header chunk, which is 8 + 25 bytes into the file
    path.write_bytes(data[:33] + chunk + data[33:])


def picture(gds, out, window, size):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if window is None:
        view.zoom_fit()
    else:
        view.zoom_box(db.DBox(*window))
    view.save_image(str(out), *size)
    add_text_chunk(out, "Comment", f"made by layout/picture.py from {gds}")
    print(f"{out}: made by layout/picture.py from {gds}, {out.stat().st_size // 1024} kB")


def main():
    if len(sys.argv) == 4:
        gds = sys.argv[1]
        picture(gds, Path(sys.argv[2]), *WHOLE)
        picture(gds, Path(sys.argv[3]), *LEFT_END)
    elif len(sys.argv) == 3:
        box = db.Layout()
        box.read(sys.argv[1])
        bounds = box.top_cell().dbbox()
        height = round(BLOCK * bounds.height() / bounds.width())
        picture(sys.argv[1], Path(sys.argv[2]), None, (BLOCK, max(height, 100)))
    else:
        raise SystemExit("usage: picture.py CORE.gds WHOLE.png LEFT_END.png, or picture.py BLOCK.gds BLOCK.png")


if __name__ == "__main__":
    main()
