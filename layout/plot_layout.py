# ----------------------------------------------------------------------------
# plot_layout.py  picture of the drawn core for the documents
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/layout/balun_core.gds")
PNG = Path("doc/plots/balun_core_layout.png")
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# shown layers (GDS layer, datatype); fills, implants and markers stay hidden
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (65, 44),   # tap
    (66, 20),   # poly
    (66, 44),   # licon
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
    (71, 20),   # met4
    (89, 44),   # capm
    (68, 5),    # met1 labels
    (69, 5),    # met2 labels
    (70, 5),    # met3 labels
}

WIDTH_PX = 900


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")

    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} um x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_box(box.enlarged(1.0, 1.0))
    height_px = round(WIDTH_PX * (box.height() + 2) / (box.width() + 2))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH_PX, height_px)
    print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
