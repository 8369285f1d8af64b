# LEF abstract of a drawn cell

import klayout.db as db

from desta import kit
from desta.views.draw import Pin

GROUND = {"vss", "gnd"}
POWER = {"vdd", "vddb"}


def metal_region(layout: db.Layout, cell: db.Cell, metal: str) -> db.Region:
    region = db.Region(cell.begin_shapes_rec(kit.layer(layout, metal)))
    region.merge()
    return region


def rects(region: db.Region, clear: db.Region) -> list[db.Box]:
    """Rectangles that cover region and leave clear (the pins) open.

    A piece with slanted edges, such as a spiral turn, is covered by its bounding box.
    """
    merged = region.merged()
    covered = (merged.rectilinear() + merged.non_rectilinear().extents() - clear).merged()
    boxes = []
    for piece in covered.decompose_convex():
        if piece.area() != piece.bbox().area():
            raise ValueError(f"non-rectangular piece left in LEF OBS: {piece}")
        boxes.append(piece.bbox())
    return boxes


def write(path, layout: db.Layout, cell: db.Cell, ports: tuple[str, ...], pins: list[Pin]) -> None:
    """Write the abstract, with a pin for every port."""
    missing = [port for port in ports if not any(pin.port == port for pin in pins)]
    if missing:
        raise ValueError(f"{cell.name}: no pin drawn for port(s) {', '.join(missing)}")

    scale = layout.dbu
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell.name}: the cell must start at the origin, not at {box.p1}")

    def coords(rect: db.Box) -> str:
        return " ".join(f"{value * scale:.3f}" for value in (rect.left, rect.bottom, rect.right, rect.top))

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {box.width() * scale:.3f} BY {box.height() * scale:.3f} ;",
    ]

    # Write one PIN per port
    for port in ports:
        if not any(pin.port == port for pin in pins):
            continue
        use = "GROUND" if port in GROUND else "POWER" if port in POWER else "SIGNAL"
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal in kit.METALS:
            shapes = [pin.box for pin in pins if pin.port == port and pin.metal == metal]
            if shapes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        RECT {coords(rect)} ;" for rect in shapes]
        lines += ["    END", f"  END {port}"]

    # Cover all other metal with OBS
    obstruction = []
    for metal in kit.METALS:
        pin_region = db.Region([pin.box for pin in pins if pin.metal == metal])
        rest = metal_region(layout, cell, metal) - pin_region
        boxes = rects(rest, pin_region)
        if boxes:
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      RECT {coords(rect)} ;" for rect in boxes]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))
