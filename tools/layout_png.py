"""Render a GDS file to a small PNG for the docs: python layout_png.py IN.gds OUT.png"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers worth seeing at this scale, bottom up: layer, datatype, colour
LAYERS = [
    (64, 20, 0x9fc5e8),  # nwell
    (65, 20, 0x6aa84f),  # diffusion
    (66, 20, 0xcc0000),  # poly
    (67, 20, 0xa64d79),  # local interconnect
    (68, 20, 0x3d85c6),  # metal1
    (69, 20, 0xe69138),  # metal2
    (70, 20, 0x674ea7),  # metal3
    (89, 44, 0xb45f06),  # MIM top plate
    (71, 20, 0x38761d),  # metal4
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    source, target = sys.argv[1:]

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    width = 900
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(target, width, height)
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
