# Layout pictures for the primitive datasheet

import sys
from pathlib import Path

import klayout.lay as lay

from desta import kit

# Cell and picture size in pixels
CELLS = (
    ("xpair_w24_l0p13_nf12_d1_ring", 1400, 500),
    ("dpair_w16_l0p13_nf8_d1_nmos_ring", 1200, 550),
    ("varactor_w60_l0p3_nf12_ring", 1400, 500),
    ("inductor_ct_w8_s2p1_d170_n2_ring", 900, 900),
    ("cmim_w3p6_l3p6_x4_sw30_swl0p13_nf8_ring", 1000, 750),
    ("mim_w25_l25_x4_c2", 800, 840),
    ("mirror_nmos_casc_w4_l1_r4_o4_d1_ring", 1400, 400),
)

# Marker and blocking layers: IND, PWell block, NoRCX
HIDDEN = {(27, 0), (46, 21), (148, 0)}


def kit_view(gds: Path) -> lay.LayoutView:
    """A view of every level of the layout with the kit's colours, fill blocks and markers hidden."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout_tech() / "tech" / "sg13g2.lyp"))
    view.max_hier()

    # Hide the fill blocks and markers that lie over a whole spiral
    for entry in view.each_layer():
        if (entry.source_layer, entry.source_datatype) in HIDDEN or entry.source_datatype == 23:
            entry.visible = False
    return view


def main(build: Path, out: Path) -> int:
    for cell, width, height in CELLS:
        gds = build / f"{cell}.gds"
        if not gds.is_file():
            print(f"layout_plots: missing {gds}; run make views first", file=sys.stderr)
            return 1
        view = kit_view(gds)
        view.zoom_fit()
        target = out / f"{cell}.png"
        view.save_image(str(target), width, height)
        print(f"layout_plots: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/prims"), Path(__file__).parent))
