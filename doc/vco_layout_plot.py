# Layout pictures of the VCO block

import sys
from pathlib import Path

import klayout.db as db

from desta.block.board import INSTANCE_KEY
from layout_plots import kit_view

CELL = "ftvco"

# Whole block and core band sizes in pixels
BLOCK_SIZE = (900, 2300)
CORE_WIDTH = 2400

# Margin around the core band, in um
MARGIN = 2.0


def coil_box(layout: db.Layout, top: db.Cell, name: str) -> db.DBox:
    found = [instance.dbbox() for instance in top.each_inst() if instance.property(INSTANCE_KEY) == name]
    if len(found) != 1:
        raise ValueError(f"{name} is placed {len(found)} times in {CELL}")
    return found[0]


def main(gds: Path, out: Path) -> int:
    if not gds.is_file():
        print(f"vco_layout_plot: missing {gds}; run make views first", file=sys.stderr)
        return 1

    # Render every level with the kit's colours, markers hidden
    view = kit_view(gds)
    layout = view.cellview(0).layout()
    top = layout.cell(CELL)
    if top is None:
        print(f"vco_layout_plot: {gds} has no cell {CELL}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), 0)

    # Draw the whole block
    view.zoom_fit()
    target = out / "ftvco_layout.png"
    view.save_image(str(target), *BLOCK_SIZE)
    print(f"vco_layout_plot: wrote {target}")

    # Draw the core band between the tank-1 coil and tank 2, full width
    try:
        tank1, tank2 = coil_box(layout, top, "Xtank1"), coil_box(layout, top, "Xtank2")
    except ValueError as error:
        print(f"vco_layout_plot: {error}", file=sys.stderr)
        return 1
    outline = top.dbbox()
    band = db.DBox(outline.left - MARGIN, tank2.top - MARGIN, outline.right + MARGIN, tank1.bottom + MARGIN)
    view.zoom_box(band)
    target = out / "ftvco_layout_core.png"
    view.save_image(str(target), CORE_WIDTH, round(CORE_WIDTH * band.height() / band.width()))
    print(f"vco_layout_plot: wrote {target} ({band.left:.1f}, {band.bottom:.1f}; {band.right:.1f}, "
          f"{band.top:.1f}) um")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/ftvco/ftvco.gds"),
                  Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).parent))
