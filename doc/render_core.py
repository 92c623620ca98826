"""Render the placed array, the core, its three periphery parts and one cam_cell to small PNGs."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawing layers only, so the picture shows devices and wiring and not implants
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (31, 0)}


def render(gds, cell, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


# cell, width and height of its picture
PICTURES = [
    ("cam_array", 700, 800),
    ("cam_core", 800, 720),
    ("cam_cell", 600, 520),
    ("sense_column", 400, 560),
    ("replica_timing", 900, 200),
    ("driver_row", 500, 800),
]


def main():
    gds, folder = sys.argv[1], sys.argv[2]
    for cell, width, height in PICTURES:
        render(gds, cell, os.path.join(folder, f"{cell}.png"), width, height)


if __name__ == "__main__":
    main()
