"""Draw a GDS layout to a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plotting import refuse  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    layer_properties = os.path.join(
        os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layer_properties):
        return refuse("plot_layout", f"no layer properties at {layer_properties}")

    # Read once on its own first, because a view shows an unreadable or empty file as blank.
    try:
        layout = db.Layout()
        layout.read(args.gds)
    except RuntimeError as error:
        return refuse("plot_layout", f"cannot read {args.gds}: {error}")
    top_cells = layout.top_cells()
    if len(top_cells) != 1 or top_cells[0].dbbox().empty():
        return refuse("plot_layout", f"{args.gds} has {len(top_cells)} top cells or nothing drawn")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds)
    view.load_layer_props(layer_properties)
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
