"""Picture of the drawn offset loop: this script made doc/offset_loop_layout.png, with KLayout's own image export."""
import argparse
import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = pathlib.Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"

# layers that carry no information at this scale
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0), (128, 0), (129, 0)}

# the capacitors lie over the rows, so their layers are drawn hollow
HOLLOW = {(36, 0), (67, 0), (126, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "offset_loop.gds"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "offset_loop_layout.png"))
    parser.add_argument("--width", type=int, default=480)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        if source in HIDDEN or source[1] not in (0,):
            layer.visible = False
        if source in HOLLOW:
            layer.dither_pattern = 1
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output} ({args.width} x {height})")


if __name__ == "__main__":
    main()
