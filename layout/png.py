"""Render a drawn cell's GDS to a small PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# sky130 layer, colour
LAYERS = [
    ((64, 20), "#9bd6ff"),   # nwell
    ((65, 20), "#60c060"),   # diff
    ((66, 20), "#d04040"),   # poly
    ((66, 44), "#404040"),   # licon
    ((67, 20), "#b080e0"),   # li1
    ((68, 20), "#4060e0"),   # met1
    ((69, 20), "#e0a040"),   # met2
    ((70, 20), "#40c0c0"),   # met3
    ((71, 20), "#c0c040"),   # met4
    ((75, 20), "#ff80ff"),   # capm
    ((69, 16), "#000000"),   # met2 label
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise ValueError(f"{gds}: no top cell")
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"{args.gds}: no such layout", file=sys.stderr)
        return 2
    try:
        render(args.gds, args.png, args.width)
    except (RuntimeError, ValueError) as error:
        print(f"{args.gds}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
