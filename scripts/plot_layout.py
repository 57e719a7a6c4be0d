"""Pump layout picture."""

import argparse
import os
import subprocess
import sys

import klayout.db
import klayout.lay


def commit_of_layout(root):
    """Return the commit that the layout script and schematic were drawn from."""
    result = subprocess.run(["git", "-C", root, "log", "-1", "--format=%h", "--", "layout/pump.tcl",
                             "spice/pump.spice"], capture_output=True, text=True, check=True)
    commit = result.stdout.strip()
    if not commit:
        raise RuntimeError("no commit holds layout/pump.tcl")
    dirty = subprocess.run(["git", "-C", root, "diff", "--quiet", "HEAD", "--", "layout/pump.tcl",
                            "spice/pump.spice"]).returncode
    return commit + ("+changes" if dirty else "")


def render(gds, layers, caption, out, width):
    """Draw every layer of the GDS with the kit's layer colours, with the caption under it."""
    view = klayout.lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)

    # Caption as a text on a layer of its own, below the cell
    layout = view.active_cellview().layout()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    text_layer = layout.layer(255, 0)
    size = box.width() / 60
    text = klayout.db.DText(caption, box.left, box.bottom - 2 * size)
    text.size = size
    cell.shapes(text_layer).insert(text)
    view.add_missing_layers()

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", str(size))
    height = int(width * (box.height() + 3 * size) / box.width())
    view.save_image(out, width, height)
    return height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/pump.gds")
    parser.add_argument("--out", default="doc/pump_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}; run make layout")

    # Render with the commit in the caption
    layout = klayout.db.Layout()
    layout.read(args.gds)
    box = layout.top_cell().dbbox()
    caption = (f"pump {box.width():.0f} x {box.height():.0f} um, layout/pump.tcl at {commit_of_layout(root)}, "
               f"scripts/plot_layout.py")
    print(f"plot_layout: {caption}")
    height = render(args.gds, layers, caption, args.out, args.width)
    print(f"plot_layout: wrote {args.out}, {args.width} x {height}, {os.path.getsize(args.out)} bytes")


if __name__ == "__main__":
    main()
