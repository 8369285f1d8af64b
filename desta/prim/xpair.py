# Cross-coupled NMOS pair

from dataclasses import dataclass

from desta.prim import mosrow
from desta.prim.base import GUARDS, Primitive, mos, spec
from desta.units import name_part
from desta.views.draw import Canvas, nm_rule

# Space between a gate strap and the source and drain strips
STRAP_GAP = 180

# Drain track height above and below the row
TRACK = 600

# Smallest finger that holds both source tracks and their vias
MIN_FINGER = 1.0e-6


@dataclass(frozen=True)
class CrossPair(Primitive):
    kind = "xpair"
    ports = ("da", "db", "sa", "sb", "vss")

    w: float = spec("total width of each device in m")
    l: float = spec("gate length in m", default=0.13e-6)
    nf: int = spec("fingers of each device, a multiple of 4", default=4)
    dummies: int = spec("dummy two-finger units at each end of the row", default=1)
    guard: str = spec("ring: enclose in a substrate-tie ring tied to vss; none: no tie, for a block "
                      "whose ring ties it (checked inside the block, not alone)", default="ring")

    def check(self) -> None:
        self.require_positive("w")
        self.require_gate_length("l")
        self.require_count("nf", least=4, multiple=4)
        self.require_count("dummies", least=1)
        self.require_choice("guard", GUARDS)
        self.require_finger("w", self.finger)
        if self.finger < MIN_FINGER - 1e-12:
            self.fail("w", f"finger width must be at least 1 um so that both source tracks fit, got {self.finger * 1e6:.3f} um")

    @property
    def finger(self) -> float:
        return self.w / self.nf

    def name_parts(self) -> list[str]:
        return [f"w{name_part(self.w)}", f"l{name_part(self.l)}", f"nf{self.nf}", f"d{self.dummies}", self.guard]

    def pattern(self) -> str:
        """Common-centroid order of the two-finger units, dummies included."""
        return "D" * self.dummies + "ABBA" * (self.nf // 4) + "D" * self.dummies

    def devices(self) -> list[str]:
        lines = [
            mos("XMA", "da", "db", "sa", "vss", self.w, self.l, self.nf),
            mos("XMB", "db", "da", "sb", "vss", self.w, self.l, self.nf),
        ]
        for index in range(2 * self.dummies):
            lines.append(mos(f"XD{index + 1}", "vss", "vss", "vss", "vss", 2 * self.finger, self.l, 2))
        return lines

    def draw(self, canvas: Canvas) -> None:
        template = mosrow.unit(canvas.layout, self.finger, self.l, 2)
        row = mosrow.pair_row(canvas, template, self.pattern())
        height = row.height
        pad = row.pad

        # Gate straps, each carrying the other device's drain track
        top = height + STRAP_GAP
        bottom = -STRAP_GAP
        strap_top = canvas.rect("Metal1", row.left, top, row.right, height + row.reach)
        strap_bottom = canvas.rect("Metal1", row.left, bottom, row.right, -row.reach)
        track_db = canvas.rect("Metal2", row.left, top, row.right, top + TRACK)
        track_da = canvas.rect("Metal2", row.left, bottom - TRACK, row.right, bottom)
        canvas.via("Metal1", strap_top)
        canvas.via("Metal1", strap_bottom)

        # Source tracks over the fingers, one wide-line space (Mn.e) apart
        middle = height // 2
        gap = nm_rule("Mn_e") // 2
        track_sa = canvas.rect("Metal3", row.left - pad, 0, row.right + pad, middle - gap)
        track_sb = canvas.rect("Metal3", row.left - pad, middle + gap, row.right + pad, height)

        # Drains to their own tracks, sources to theirs
        for role, placed in row.units:
            if role == "A":
                row.drain(placed, track_da.top, height - 50)
                row.sources(placed, track_sa)
            elif role == "B":
                row.drain(placed, 50, track_db.bottom)
                row.sources(placed, track_sb)

        # Ports
        canvas.pin("da", "Metal2", track_da)
        canvas.pin("db", "Metal2", track_db)
        canvas.pin("sa", "Metal3", track_sa)
        canvas.pin("sb", "Metal3", track_sb)
        self._draw_ground(canvas, row.dummies, height)

    def _draw_ground(self, canvas: Canvas, dummies: list[mosrow.Unit], height: int) -> None:
        # Join each end's dummies, gates and strips, into one plate
        ends = [dummies[: self.dummies], dummies[self.dummies :]]
        plates = []
        for end in ends:
            bar_top = end[0].fingers[0].top - mosrow.POLY_OVERLAP + mosrow.POLY_BAR
            plates.append(canvas.rect("Metal1", end[0].strips[0].left, 0, end[-1].strips[-1].right, bar_top))
        if self.guard == "none":
            for plate in plates:
                canvas.pin("vss", "Metal1", plate)
            return
        mosrow.enclose(canvas, plates, height, "vss", "ptap")
