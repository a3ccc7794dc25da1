# Renders doc/comparator_layout.png from build/gds/comparator.gds (make render)
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, fill colour, and whether it is drawn hatched
LAYERS = [
    ((64, 20), 0xb0d0b0, True),   # nwell
    ((65, 20), 0x40a040, False),  # diffusion
    ((65, 44), 0x90c090, False),  # tap
    ((66, 20), 0xd04040, False),  # poly
    ((67, 20), 0x8060c0, False),  # li
    ((68, 20), 0x4080e0, False),  # metal1
    ((69, 20), 0xe0a020, False),  # metal2
    ((70, 20), 0x20b0b0, False),  # metal3
    ((70, 5), 0x000000, False),   # metal3 labels
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(gds, False)
    view.max_hier()
    for (layer, datatype), colour, hatched in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if hatched else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image_with_options(png, 420, 1200, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
