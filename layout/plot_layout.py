"""Plot a drawn cell to a small PNG with KLayout's view and the kit's layer colours.

Usage: $PYTHON_EXE layout/plot_layout.py CELL [--gds build/gds/CELL.gds] [--out doc/img/CELL_layout.png]
Reads the GDS that `make layout` writes; only wells, diffusion, poly, the metals and the MIM layer
are drawn, so that the plot stays readable.
"""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layers shown, bottom to top: (layer, datatype), name, colour, KLayout stipple index
LAYERS = [((64, 20), "nwell", 0xc8b400, 9), ((65, 20), "diff", 0x00a000, 2),
          ((65, 44), "tap", 0x006000, 2), ((66, 20), "poly", 0xd00000, 3),
          ((67, 20), "li1", 0x9040c0, 5), ((68, 20), "met1", 0x0050ff, 6),
          ((69, 20), "met2", 0xff00c0, 7), ((70, 20), "met3", 0x00b0b0, 10),
          ((89, 44), "capm", 0x804000, 11), ((71, 20), "met4", 0xff8000, 8)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--gds")
    ap.add_argument("--out")
    ap.add_argument("--width", type=int, default=900)
    args = ap.parse_args()
    gds = args.gds or f"build/gds/{args.cell}.gds"
    out = args.out or f"doc/img/{args.cell}_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), 0)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{name} {layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    height = int(args.width * box.height() / box.width()) + 1
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    view.save_image_with_options(out, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {out} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
