# ------------------------------------------------------------------------------
# layout_png.py  PNG picture of a built GDS
# ------------------------------------------------------------------------------
"""Draw a GDS with the kit's layer colours.

Run from the shell as ``python3 scripts/layout_png.py GDS PNG [CELL]``, which
starts ``klayout -zz`` on this same file, where the drawing is done.
"""
import os
import subprocess
import sys

WIDTH = 900
HEIGHT = 720


def draw(gds, png, cell):
    import pya

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if cell:
        view.cellview(index).cell = layout.cell(cell)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py GDS PNG [CELL]")
    gds, png = sys.argv[1], sys.argv[2]
    cell = sys.argv[3] if len(sys.argv) > 3 else ""
    command = ["klayout", "-zz", "-r", os.path.abspath(__file__),
               "-rd", f"gds={gds}", "-rd", f"png={png}", "-rd", f"cell={cell}"]
    subprocess.run(command, check=True)
    if not os.path.exists(png):
        sys.exit(f"layout_png.py: klayout wrote no {png}")
    if os.path.getsize(png) > 200_000:
        sys.exit(f"layout_png.py: {png} is over 200 KB")


if "gds" in globals() and "png" in globals():
    draw(gds, png, globals().get("cell", ""))  # noqa: F821, set by klayout -rd
elif __name__ == "__main__":
    main()
