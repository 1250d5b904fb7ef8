#!/usr/bin/env python3
import argparse
import os

import klayout.lay as lay

# drawn layers only: implants and cuts would hide the wiring at this scale
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (89, 44): "capm",
    (71, 20): "met4",
    (72, 20): "met5",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(props)

    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        if key in SHOWN:
            node.dither_pattern = 1 if key[0] >= 70 else 2
            node.transparent = False

    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
