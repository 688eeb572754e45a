#!/usr/bin/env python3
# ============================================================================
# layout_png.py  datasheet pictures of the drawn cells
# ============================================================================

# Run with KLayout's Python ($PYTHON_EXE) after `make layout`, for example
# `$PYTHON_EXE doc/plots/layout_png.py ring_p ring_n`.

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
WIDTH = 800
MARGIN = 0.03

# sky130 drawing layers: (layer, datatype), fill colour
LAYERS = {
    (64, 20): 0xb0d8b0,  # nwell
    (65, 20): 0x60c060,  # diff
    (66, 20): 0xd04040,  # poly
    (67, 20): 0x9090a0,  # li1
    (68, 20): 0x3060e0,  # met1
    (69, 20): 0xc040c0,  # met2
    (70, 20): 0x20a0a0,  # met3
    (71, 20): 0xe09020,  # met4
    (89, 44): 0x806020,  # capm
}


def render(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"no {gds}; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        colour = LAYERS.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 5
        view.set_layer_properties(layer, props)
        layer.next()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(120, round(WIDTH * box.height() / box.width() * (1 + 2 * MARGIN)))
    view.zoom_box(box.enlarged(box.width() * MARGIN, box.height() * MARGIN))

    out = ROOT / "doc" / "plots" / f"{cell}_layout.png"
    view.save_image(str(out), WIDTH, height)
    print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


def main():
    cells = sys.argv[1:] or ["ring_p", "ring_n"]
    for cell in cells:
        render(cell)


if __name__ == "__main__":
    main()
