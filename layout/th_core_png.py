# ==============================================================================
# th_core_png.py  Generates doc/th_core_layout.png from the th_core GDS
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/th_core.gds"
PNG = "doc/th_core_layout.png"
WIDTH = 700

# drawing layers shown, bottom to top, with fill colour and stipple
LAYERS = [
    ((1, 0),   "Activ",     0xff00c000, 1),
    ((5, 0),   "GatPoly",   0xffd00000, 1),
    ((128, 0), "PolyRes",   0xffd00000, 3),
    ((8, 0),   "Metal1",    0xff2040ff, 5),
    ((10, 0),  "Metal2",    0xff909090, 6),
    ((30, 0),  "Metal3",    0xffe07000, 7),
    ((50, 0),  "Metal4",    0xff00a0a0, 8),
    ((67, 0),  "Metal5",    0xffa000c0, 9),
    ((36, 0),  "MIM",       0xff603000, 2),
    ((126, 0), "TopMetal1", 0xffc0a000, 1),
]


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing; run make gds first")

    view = lay.LayoutView()
    view.load_layout(GDS, False)
    view.clear_layers()
    for (layer, datatype), name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier_levels = 20
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
    print(f"{PNG}: {WIDTH} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
