# Layout pictures for the primitive datasheet

import sys
from pathlib import Path

import klayout.lay as lay

from desta import kit

CELLS = ("xpair_w24_l0p13_nf12_d1_ring", "varactor_w60_l0p3_nf12_ring")


def main(build: Path, out: Path) -> int:
    for cell in CELLS:
        gds = build / f"{cell}.gds"
        if not gds.is_file():
            print(f"layout_plots: missing {gds}; run make views first", file=sys.stderr)
            return 1

        # Render every level of the cell with the kit's colours
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(kit.klayout_tech() / "tech" / "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        target = out / f"{cell}.png"
        view.save_image(str(target), 1400, 500)
        print(f"layout_plots: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/prims"), Path(__file__).parent))
