# Kit MOS units and their contacts

from dataclasses import dataclass

import klayout.db as db

from desta import kit
from desta.units import um
from desta.views.draw import Canvas, nm_rule

# Poly bar that joins a unit's fingers above or below the Activ
POLY_OVERLAP = 50
POLY_BAR = 320


@dataclass
class Unit:
    """One kit MOS PCell with its strips and fingers in cell coordinates."""

    cell: db.Cell
    active: db.Box
    strips: list[db.Box]
    fingers: list[db.Box]

    def moved(self, x: int, y: int) -> "Unit":
        return Unit(
            self.cell,
            self.active.moved(x, y),
            [strip.moved(x, y) for strip in self.strips],
            [finger.moved(x, y) for finger in self.fingers],
        )


def unit(layout: db.Layout, width: float, length: float, fingers: int, model: str = "nmos") -> Unit:
    cell = kit.pcell(layout, model, w=f"{um(width * fingers)}u", l=f"{um(length)}u", ng=fingers)
    metal = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal1")))
    poly = db.Region(cell.begin_shapes_rec(kit.layer(layout, "GatPoly")))
    active = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    strips = sorted((polygon.bbox() for polygon in metal.merged().each()), key=lambda box: box.left)
    gates = sorted((polygon.bbox() for polygon in poly.merged().each()), key=lambda box: box.left)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise kit.KitError(f"unexpected {model} PCell: {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    return Unit(cell, active, strips, gates)


def gate_bar(canvas: Canvas, unit: Unit, top: bool) -> db.Box:
    """Join a unit's fingers with contacted poly; return the contact row's extent."""
    left = unit.fingers[0].left
    right = unit.fingers[-1].right

    # Widen a short bar so that one contact fits
    least = nm_rule("Cnt_a") + 2 * nm_rule("Cnt_d")
    if right - left < least:
        grow = (least - (right - left) + 1) // 2
        left -= grow
        right += grow
    if top:
        y1 = unit.fingers[0].top - POLY_OVERLAP
        y2 = y1 + POLY_BAR
    else:
        y2 = unit.fingers[0].bottom + POLY_OVERLAP
        y1 = y2 - POLY_BAR
    bar = canvas.rect("GatPoly", left, y1, right, y2)
    canvas.contacts(bar, margin=nm_rule("Cnt_d"))
    return bar


def widen_strip(canvas: Canvas, strip: db.Box, width: int) -> db.Box:
    """Widen a source or drain strip so that a via column fits on it."""
    grow = max(0, (width - strip.width() + 1) // 2)
    return canvas.rect("Metal1", strip.left - grow, strip.bottom, strip.right + grow, strip.top)


def via_width(lower: str) -> int:
    prefix = "V1" if lower == "Metal1" else "Vn"
    return nm_rule(f"{prefix}_a") + 2 * nm_rule(f"{prefix}_c")
