# ----------------------------------------------------------------------------
# layout_png.py  datasheet pictures of the drawn core
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

CELLS   = ["wurgate_clamp", "wurgate_driver", "wurgate_shifter"]
VIEWS   = Path("build/layout")
OUTPUT  = Path("doc")
WIDTH   = 900      # px, the height follows the cell's aspect ratio
LAYERS  = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


class LayoutPngError(Exception):
    pass


def render(gds, png, layers):
    # klayout ships with the flow's Python ($PYTHON_EXE), not with every Python
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        raise LayoutPngError("the klayout module is missing; run with $PYTHON_EXE") from None
    if not Path(gds).is_file():
        raise LayoutPngError(f"{gds} not found; run make layout first")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise LayoutPngError(f"{gds} holds no cell")
    box = top.dbbox()
    height = max(120, int(WIDTH * box.height() / max(box.width(), 1e-3)))

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if layers and Path(layers).is_file():
        view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wurgate.layout_png",
                                     description="PNG of each drawn block for the datasheet.")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT", "")
    layers = Path(root) / LAYERS if root else None
    try:
        for cell in args.cells:
            png = OUTPUT / f"layout_{cell}.png"
            width, height = render(VIEWS / f"{cell}.gds", png, layers)
            print(f"{png}: {width:.1f} x {height:.1f} um")
    except LayoutPngError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
