"""PNG pictures of drawn cells, in the kit's layer colours."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from douse.kit import open_kit
from douse.layout.primitives import LayoutError

# pixels per um, within these bounds on the longer side
PIXELS_PER_UM = 40
SMALLEST = 800
LARGEST = 4000


def size(width_um, height_um):
    """Picture size in pixels for a cell of the given size."""
    longer = max(width_um, height_um)
    if not longer > 0:
        raise LayoutError(f"a cell of {width_um} um by {height_um} um has nothing to draw")
    scale = min(max(PIXELS_PER_UM, SMALLEST / longer), LARGEST / longer)
    return max(1, round(width_um * scale)), max(1, round(height_um * scale))


def render(gds, png=None, kit="sky130"):
    """Writes the GDS's top cell as a PNG beside it, or to png, and returns its path."""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"there is no GDS {gds}")
    png = Path(png) if png else gds.with_suffix(".png")
    properties = open_kit(kit).root / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        raise LayoutError(f"the kit has no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    cell = view.active_cellview().cell
    if cell is None:
        raise LayoutError(f"{gds} has no top cell")
    box = cell.dbbox()
    width, height = size(box.width(), box.height())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box.enlarged(0.5, 0.5), False)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m douse.layout.picture",
                                     description="write a PNG of each GDS beside it")
    parser.add_argument("gds", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        for gds in args.gds:
            print(f"wrote {render(gds)}")
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
