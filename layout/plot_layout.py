# =============================================================================
# plot_layout.py  writes doc/whelm_quad_layout.png from the drawn GDS
# =============================================================================
"""Run as `$PYTHON_EXE layout/plot_layout.py [GDS] [PNG] [WIDTH]` after `make layout`."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/whelm_quad.gds"
PNG = "doc/whelm_quad_layout.png"
WIDTH = 900

# SKY130 layer, datatype and colour, drawn bottom first
LAYERS = [
    ((65, 20), "#8c8c8c", "diffusion"),
    ((65, 44), "#8c8c8c", "tap"),
    ((66, 20), "#d04040", "poly"),
    ((66, 13), "#30a030", "poly resistor"),
    ((67, 20), "#c080ff", "li1"),
    ((68, 20), "#3060ff", "met1"),
    ((69, 20), "#ff60c0", "met2"),
    ((70, 20), "#20c0c0", "met3"),
    ((89, 44), "#f0a000", "mim"),
    ((71, 20), "#a0a000", "met4"),
    ((72, 20), "#ffffff", "met5"),
]


def main(argv):
    gds = Path(argv[1] if len(argv) > 1 else GDS)
    png = Path(argv[2] if len(argv) > 2 else PNG)
    width = int(argv[3]) if len(argv) > 3 else WIDTH
    if not gds.is_file():
        print(f"error: {gds}: no such file; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()

    # draw only the listed layers, in order
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(db.LayerInfo(layer, datatype)) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if name in ("met4", "met5", "mim") else 1
        props.transparent = name in ("met5", "met4")
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
