# ----------------------------------------------------------------------
# picture.py   PNG of a GDS cell in the kit's layer colours
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def write(gds, out, top, width=1400):
    import os
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    properties = root / LAYER_PROPERTIES
    if not properties.exists():
        raise FileNotFoundError(f"no layer properties at {properties}")
    view.load_layer_props(str(properties))
    view.select_cell(view.active_cellview().layout().cell(top).cell_index(), 0)
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out
