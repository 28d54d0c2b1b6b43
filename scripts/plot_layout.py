#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py   PNG picture of a GDS layout
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# SKY130 layers shown
# ----------------------------------------------------------------------------
# GDS layer, datatype, fill colour, stipple (0 solid, 1 hollow), frame colour

LAYERS = [
    (64, 20, 0xd0d0ff, 1, 0x8080c0),   # nwell
    (65, 20, 0x40c040, 0, 0x208020),   # diffusion
    (65, 44, 0xc0c000, 0, 0x808000),   # tap
    (66, 20, 0xe04040, 0, 0xa02020),   # poly
    (67, 20, 0x8040c0, 0, 0x602090),   # local interconnect
    (68, 20, 0x4080ff, 0, 0x2050c0),   # metal1
    (69, 20, 0xff80c0, 0, 0xc04080),   # metal2
    (70, 20, 0x40d0d0, 0, 0x208080),   # metal3
    (89, 44, 0xf0a030, 0, 0xb07010),   # MIM top plate
    (71, 20, 0x909090, 1, 0x404040),   # metal4
    (72, 20, 0x60a060, 1, 0x306030),   # metal5
]


def main():
    parser = argparse.ArgumentParser(description="Write a PNG picture of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds)
    view.max_hier()
    view.clear_layers()

    for layer, datatype, fill, stipple, frame in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
