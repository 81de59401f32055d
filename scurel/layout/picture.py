# ----------------------------------------------------------------------
# picture.py   PNG of a GDS cell in the kit's layer colours
# ----------------------------------------------------------------------

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MARGIN = 0.02


def write(gds, out, top, width=1400, target="phases-picture"):
    """Every level of `top`, framed by its bounding box, `width` pixels wide."""
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not properties.exists():
        raise FileNotFoundError(f"no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.active_cellview().layout()
    if not layout.has_cell(top):
        raise ValueError(f"{gds} has no cell {top}")
    cell = layout.cell(top)
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.load_layer_props(str(properties))

    box = cell.dbbox()
    box = box.enlarged(db.DVector(box.width() * MARGIN, box.height() * MARGIN))
    height = max(1, round(width * box.height() / box.width()))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)
    note(out, f"Made by scurel/layout/picture.py (make {target}) from cell {top} of {gds}")
    return out


def note(path, text):
    """Put a tEXt comment after the PNG header, so that the file says what made it."""
    data = Path(path).read_bytes()
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    Path(path).write_bytes(data[:header_end] + chunk + data[header_end:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scurel.layout.picture", description="PNG of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--top", default="csbpf_phases")
    parser.add_argument("--out", default="doc/reports/phases_layout.png")
    parser.add_argument("--width", type=int, default=1400, help="image width in pixels")
    parser.add_argument("--make", default="phases-picture", help="make target named in the picture's note")
    args = parser.parse_args(argv)
    try:
        write(args.gds, args.out, args.top, args.width, args.make)
    except (OSError, ValueError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    print(f"{'picture':<22} {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
