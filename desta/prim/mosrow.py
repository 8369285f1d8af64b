# Kit MOS units and their contacts

from dataclasses import dataclass

import klayout.db as db

from desta import kit
from desta.prim.guard import CLEARANCE, draw_ring
from desta.units import to_nm, um
from desta.views.draw import Canvas, nm_rule, side_growth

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
        grow = side_growth(least - (right - left))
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
    grow = side_growth(width - strip.width())
    return canvas.rect("Metal1", strip.left - grow, strip.bottom, strip.right + grow, strip.top)


def via_width(lower: str) -> int:
    prefix = "V1" if lower == "Metal1" else "Vn"
    return nm_rule(f"{prefix}_a") + 2 * nm_rule(f"{prefix}_c")


def via_column(canvas: Canvas, strip: db.Box, height: int) -> db.Box:
    """Widen a strip and fill it with Via1 up its height; return the widened strip."""
    wide = widen_strip(canvas, strip, via_width("Metal1"))
    canvas.via("Metal1", db.Box(wide.left, 50, wide.right, height - 50))
    return wide


@dataclass
class PairRow:
    """A row of two-finger units in common-centroid order, A and B gates contacted on opposite sides."""

    canvas: Canvas
    units: list[tuple[str, Unit]]
    height: int
    reach: int

    @property
    def active(self) -> list[Unit]:
        return [placed for role, placed in self.units if role != "D"]

    @property
    def dummies(self) -> list[Unit]:
        return [placed for role, placed in self.units if role == "D"]

    @property
    def left(self) -> int:
        return self.active[0].strips[0].left

    @property
    def right(self) -> int:
        return self.active[-1].strips[-1].right

    @property
    def pad(self) -> int:
        """Width of the Metal2 stubs and landings over the strips."""
        return via_width("Metal1") + 50

    def stub(self, strip: db.Box, bottom: int, top: int) -> db.Box:
        x1 = strip.center().x - self.pad // 2
        return self.canvas.rect("Metal2", x1, bottom, x1 + self.pad, top)

    def drain(self, unit: Unit, bottom: int, top: int) -> db.Box:
        """Via column on a unit's middle strip and a Metal2 stub from bottom to top."""
        drain = unit.strips[1]
        via_column(self.canvas, drain, self.height)
        return self.stub(drain, bottom, top)

    def sources(self, unit: Unit, track: db.Box) -> None:
        """Via columns on a unit's outer strips, each with a Metal2 landing and a Via2 into track."""
        for source in (unit.strips[0], unit.strips[-1]):
            via_column(self.canvas, source, self.height)
            landing = self.stub(source, 50, self.height - 50)
            self.canvas.via("Metal2", landing & track)

    def dummy_plates(self, per_end: int) -> list[db.Box]:
        """Join each end's dummies, gates and strips, into one Metal1 plate."""
        dummies = self.dummies
        plates = []
        for end in (dummies[:per_end], dummies[per_end:]):
            bar_top = end[0].fingers[0].top - POLY_OVERLAP + POLY_BAR
            plates.append(self.canvas.rect("Metal1", end[0].strips[0].left, 0, end[-1].strips[-1].right, bar_top))
        return plates


def enclose(canvas: Canvas, plates: list[db.Box], height: int, port: str, tie: str) -> None:
    """Draw a tie ring around everything drawn so far and join the two end plates to it."""
    inner = canvas.cell.bbox().enlarged(CLEARANCE, CLEARANCE)
    draw_ring(canvas, inner, to_nm(0.5e-6), port, tie)
    canvas.rect("Metal1", inner.left, 0, plates[0].left + 10, height)
    canvas.rect("Metal1", plates[1].right - 10, 0, inner.right, height)


def pair_row(canvas: Canvas, template: Unit, pattern: str) -> PairRow:
    """Place one unit per letter of pattern at one pitch and contact every gate.

    A's gates and the dummies' are contacted above the row, B's below it.
    """
    pitch = template.active.width() + nm_rule("Act_b")
    pitch += -pitch % 10
    units = []
    for index, role in enumerate(pattern):
        placed = template.moved(index * pitch, 0)
        canvas.place(template.cell, index * pitch, 0)
        units.append((role, placed))
    height = template.active.height()
    reach = template.fingers[0].top - POLY_OVERLAP + POLY_BAR - height
    row = PairRow(canvas, units, height, reach)
    for role, placed in units:
        gate_bar(canvas, placed, top=(role != "B"))
    return row
