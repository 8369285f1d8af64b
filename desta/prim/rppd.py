# Poly resistor in series segments

import math
from dataclasses import dataclass
from functools import cached_property

import klayout.db as db

from desta import kit
from desta.prim.base import Primitive, spec
from desta.prim.guard import CLEARANCE, draw_ring
from desta.units import name_part, to_nm, um
from desta.views.draw import Canvas, nm_rule

# Kit rppd model at tt: sheet in ohm/sq, end term in ohm m (each end adds END / w)
SHEET = 260.0
END = 35e-6

# The model widens the body twice by 6 nm: once in its subcircuit and once by
# the xw of its r3_cmc card. The PCell's label counts only one, so it reads
# about 0.6 % above the simulation at 1 um.
WIDTH_OFFSET = 12e-9

LEAST_WIDTH = 0.5e-6
WIDTH_GRID = 10
LENGTH_GRID = 5

# Longest segment when the count is computed from r
LONGEST = 10e-6

# Most segments, and the kit's longest body (its rppd_maxL)
MOST_SEGMENTS = 100
MOST_LENGTH = 1e-3


def segment_ohm(w: float, l: float) -> float:
    """Resistance of one straight segment by the kit's model at tt."""
    return SHEET * l / (w + WIDTH_OFFSET) + 2 * END / w


def length_for(w: float, ohm: float) -> float:
    """Segment length in m whose resistance is ohm, before rounding."""
    return (ohm - 2 * END / w) * (w + WIDTH_OFFSET) / SHEET


def snap(length: float) -> float:
    """Round a length to the nearest point of the kit's 5 nm grid."""
    return LENGTH_GRID * round(length * 1e9 / LENGTH_GRID) / 1e9


def gap() -> int:
    """Space between segment bodies that keeps their SalBlock Sal.b apart."""
    return 2 * nm_rule("Sal_c") + nm_rule("Sal_b")


@dataclass(frozen=True)
class Rppd(Primitive):
    kind = "rppd"
    ports = ("a", "b", "vss")

    w: float = spec("width of each segment in m, on the 10 nm grid")
    r: float | None = spec("target resistance in ohm; segments and l are computed from it", default=None)
    l: float | None = spec("body length of each segment in m, when r is not given", default=None)
    segments: int | None = spec("segments in series; unless given, the fewest of at most 10 um each "
                                "for r, or 1 for l", default=None)
    guard: str = spec("ring: enclose in a substrate-tie ring tied to vss, the cell's only vss metal "
                      "(none is refused)", default="ring")

    def check(self) -> None:
        self.require_ring()
        self.require_length("w", LEAST_WIDTH)
        nm = self.w * 1e9
        if abs(nm - WIDTH_GRID * round(nm / WIDTH_GRID)) > 1e-3:
            self.fail("w", f"{nm:.3f} nm is off the {WIDTH_GRID} nm grid")
        if self.segments is not None:
            self.require_count("segments", least=1)
            if self.segments > MOST_SEGMENTS:
                self.fail("segments", f"at most {MOST_SEGMENTS}, got {self.segments}")

        # Either a target or a drawn length
        if self.r is None and self.l is None:
            self.fail("r", "give r (a target resistance), or l and segments")
        if self.r is not None and self.l is not None:
            self.fail("l", f"give r or l, not both (r = {self.r!r} ohm, l = {um(self.l)} um)")
        if self.l is not None:
            self.require_positive("l")
            nm = self.l * 1e9
            if abs(nm - LENGTH_GRID * round(nm / LENGTH_GRID)) > 1e-3:
                self.fail("l", f"{nm:.3f} nm is off the {LENGTH_GRID} nm grid")
            if self.l < self.w - 1e-12:
                self.fail("l", f"{um(self.l)} um is under one square at w = {um(self.w)} um")
            if self.l > MOST_LENGTH + 1e-12:
                self.fail("l", f"{um(self.l)} um is over the kit's longest rppd body of {um(MOST_LENGTH)} um")
            return
        if not self.r > 0:
            self.fail("r", f"must be positive, got {self.r!r}")
        count, length = self.sizing
        if count > MOST_SEGMENTS:
            self.fail("r", f"{self.r:g} ohm needs {count} segments of {um(LONGEST)} um, over {MOST_SEGMENTS}; "
                           f"give segments (at most {MOST_SEGMENTS}) so that each is longer")
        if length > MOST_LENGTH + 1e-12:
            self.fail("r", f"{self.r:g} ohm in {count} segment(s) gives {um(length)} um, over the kit's "
                           f"longest rppd body of {um(MOST_LENGTH)} um; give more segments")
        if length < self.w - 1e-12:
            self.fail("r", f"{self.r:g} ohm in {count} segment(s) gives {um(length)} um, under one square "
                           f"at w = {um(self.w)} um, which is {segment_ohm(self.w, self.w):.1f} ohm")

    @cached_property
    def sizing(self) -> tuple[int, float]:
        """Segment count and length as drawn."""
        if self.l is not None:
            return self.segments or 1, self.l

        # Fewest segments no longer than LONGEST, unless the count is given
        count = self.segments
        if count is None:
            most = segment_ohm(self.w, LONGEST)
            count = max(1, math.ceil(self.r / most - 1e-9))
        return count, snap(length_for(self.w, self.r / count))

    @property
    def count(self) -> int:
        return self.sizing[0]

    @property
    def length(self) -> float:
        return self.sizing[1]

    @property
    def resistance(self) -> float:
        """Resistance between a and b in ohm, by the kit's model at tt."""
        return self.count * segment_ohm(self.w, self.length)

    def name_parts(self) -> list[str]:
        return [f"w{name_part(self.w)}", f"l{name_part(self.length)}", f"s{self.count}", self.guard]

    def description(self) -> dict:
        description = super().description()
        description["drawn"] = {"l": self.length, "segments": self.count, "ohm": round(self.resistance, 3)}
        return description

    def nets(self) -> list[str]:
        inner = [f"j{index}" for index in range(1, self.count)]
        return ["a", *inner, "b"]

    def devices(self) -> list[str]:
        nets = self.nets()
        return [f"XR{index + 1} {nets[index]} {nets[index + 1]} vss rppd w={um(self.w)}u l={um(self.length)}u m=1"
                for index in range(self.count)]

    def draw(self, canvas: Canvas) -> None:
        segment = kit.pcell(canvas.layout, "rppd", w=f"{um(self.w)}u", l=f"{um(self.length)}u", b=0, ps="0.18u")
        bottom, top = heads(canvas.layout, segment)
        pitch = to_nm(self.w) + gap()

        # Place the segments side by side
        for index in range(self.count):
            canvas.place(segment, index * pitch, 0)

        # Join neighbours at alternate ends, the first pair at the top
        for index in range(self.count - 1):
            head = top if index % 2 == 0 else bottom
            canvas.rect("Metal1", head.left + index * pitch, head.bottom, head.right + (index + 1) * pitch, head.top)

        # Ports on the free heads
        last = top if self.count % 2 else bottom
        for port, head in (("a", bottom), ("b", last.moved((self.count - 1) * pitch, 0))):
            canvas.pin(port, "Metal1", canvas.rect("Metal1", head.left, head.bottom, head.right, head.top))

        # Substrate-tie ring, the only vss metal
        inner = canvas.cell.bbox().enlarged(CLEARANCE, CLEARANCE)
        draw_ring(canvas, inner, to_nm(0.5e-6))


def heads(layout: db.Layout, segment: db.Cell) -> tuple[db.Box, db.Box]:
    """Bottom and top Metal1 contact heads of one kit rppd segment."""
    metal = db.Region(segment.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    boxes = sorted((polygon.bbox() for polygon in metal.each()), key=lambda box: box.bottom)
    if len(boxes) != 2:
        raise kit.KitError(f"kit {segment.name}: expected two Metal1 heads, found {len(boxes)}")
    return boxes[0], boxes[1]
