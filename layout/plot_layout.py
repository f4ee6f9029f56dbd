"""Dinrex core layout pictures"""

import os
import sys

import klayout.lay as lay

BLOCKS = ["comparator", "gate_driver", "delay_latch", "power_switch"]

# layer, colour, dither pattern
STYLE = [
    ((64, 20), 0x9e9e9e, 1),
    ((65, 20), 0x2e7d32, 2),
    ((65, 44), 0x66bb6a, 2),
    ((66, 20), 0xc62828, 0),
    ((67, 20), 0x8e24aa, 3),
    ((68, 20), 0x1565c0, 5),
    ((69, 20), 0xef6c00, 6),
    ((70, 20), 0x00838f, 7),
    ((89, 44), 0x6d4c41, 8),
    ((71, 20), 0xf9a825, 9),
]


def render(name, size=600):
    path = f"build/gds/{name}.gds"
    if not os.path.exists(path):
        raise SystemExit(f"plot_layout: {path} is missing, run make layout first")

    # load the block on a white background
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(path, True)
    layout = view.cellview(index).layout()

    # show the drawn layers only
    view.clear_layers()
    for (layer, datatype), colour, dither in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)

    # save at most size pixels on the long side
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().bbox()
    scale = size / max(box.width(), box.height())
    width, height = max(100, int(box.width() * scale)), max(100, int(box.height() * scale))
    os.makedirs("doc/plots", exist_ok=True)
    target = f"doc/plots/{name}_layout.png"
    view.save_image(target, width, height)
    print(f"plot_layout: wrote {target}")


def main():
    for name in sys.argv[1:] or BLOCKS:
        render(name)


if __name__ == "__main__":
    main()
