# Substrate-tie guard ring

from dataclasses import dataclass

import klayout.db as db

from desta import kit
from desta.prim.base import Primitive, spec
from desta.units import name_part, to_nm
from desta.views.draw import Canvas, nm_rule

TIES = ("ptap", "ntap")

# Clear space from a device's outline to the ring's inner edge
CLEARANCE = 500

# Cut in a spiral's ring, so that the field of the coil drives no current around the ring
INDUCTOR_CUT = 2000


def corner_inset() -> int:
    return nm_rule("Cnt_b1") - 2 * nm_rule("Cnt_c") + 40


def draw_ring(canvas: Canvas, inner: db.Box, ring: int, port: str = "vss", tie: str = "ptap",
              cut: int = 0) -> db.Box:
    """Draw a tie ring just outside inner; return its outer box.

    A ptap ring ties the substrate. An ntap ring ties an NWell that covers the
    ring and everything inside it, so PMOS devices placed within share its well.
    With cut, the top side is open by that many nm at its middle.
    """
    if tie not in TIES:
        raise ValueError(f"unknown tie {tie!r}; expected one of {', '.join(TIES)}")
    outer = inner.enlarged(ring, ring)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    if cut:
        top = sides.pop(1)
        middle = top.center().x // kit.GRID * kit.GRID
        left = middle - cut // 2 // kit.GRID * kit.GRID
        sides[1:1] = [db.Box(top.left, top.bottom, left, top.top), db.Box(left + cut, top.bottom, top.right, top.top)]
    implant = nm_rule("pSD_c1")
    for side in sides:
        canvas.rect("Activ", side.left, side.bottom, side.right, side.top)
        canvas.rect("Metal1", side.left, side.bottom, side.right, side.top)
        if tie == "ptap":
            canvas.rect("pSD", side.left - implant, side.bottom - implant, side.right + implant, side.top + implant)
    if tie == "ntap":
        well = outer.enlarged(nm_rule("NW_e"), nm_rule("NW_e"))
        canvas.rect("NWell", well.left, well.bottom, well.right, well.top)

    # Keep the side contacts clear of the corner rows
    inset = corner_inset()
    for side in sides[:-2]:
        canvas.contacts(side)
    for side in sides[-2:]:
        canvas.contacts(db.Box(side.left, side.bottom + inset, side.right, side.top - inset))

    canvas.pin(port, "Metal1", sides[0])
    return outer


@dataclass(frozen=True)
class GuardRing(Primitive):
    kind = "guard"

    width: float = spec("inner clear width of the ring in m")
    height: float = spec("inner clear height of the ring in m")
    ring: float = spec("width of the ring's Activ and Metal1 in m", default=0.5e-6)
    tie: str = spec("tie kind: ptap (p+ to substrate) or ntap (n+ to an NWell under the whole ring)", default="ptap")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("vdd",) if self.tie == "ntap" else ("vss",)

    def check(self) -> None:
        self.require_length("width", 0.21e-6)
        # Leave room for one contact on each side beyond the corner rows
        side = nm_rule("Cnt_a") + 2 * nm_rule("Cnt_c") + 2 * corner_inset()
        self.require_length("height", side * 1e-9)
        least = (nm_rule("Cnt_a") + 2 * nm_rule("Cnt_c")) * 1e-9
        self.require_length("ring", least)
        self.require_choice("tie", TIES)

    def name_parts(self) -> list[str]:
        return [f"w{name_part(self.width)}", f"h{name_part(self.height)}", f"r{name_part(self.ring)}", self.tie]

    def devices(self) -> list[str]:
        return []

    def draw(self, canvas: Canvas) -> None:
        draw_ring(canvas, db.Box(0, 0, to_nm(self.width), to_nm(self.height)), to_nm(self.ring), self.ports[0], self.tie)
