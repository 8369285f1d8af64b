# Spiral inductor

import math
from dataclasses import dataclass

import klayout.db as db

from desta import kit
from desta.prim.base import Primitive, spec
from desta.prim.guard import CLEARANCE, INDUCTOR_CUT, draw_ring
from desta.units import name_part, to_nm, um
from desta.views.draw import Canvas

MODELS = ("inductor2", "inductor3")

# Least sizes of the kit PCell (its Wmin, Smin and minNr_t)
LEAST_WIDTH = 2e-6
LEAST_SPACE = 2.1e-6
LEAST_TURNS = {"inductor2": 1, "inductor3": 2}

# Most turns: beyond this the leads cross more turns than the PCell was drawn for
MOST_TURNS = 8

# Kit pin names in the order of its symbol
TERMINALS = {"inductor2": ("LA", "LB"), "inductor3": ("LA", "LC", "LB")}

# Grid the PCell snaps w, s and d to, in nm
GRID = 10


def _grid_fix(value: float) -> float:
    """The kit's GridFix: truncate to its 5 nm grid."""
    return math.floor(value / 0.005 + 1e-9) * 0.005


def least_diameter(width_um: float, space_um: float, turns: int) -> float:
    """Smallest inner diameter in um that the kit PCell draws without widening it."""
    root2 = math.sqrt(2)
    if turns == 1:
        return _grid_fix((space_um + 2 * width_um) * (1 + root2) / 2 + 0.02) * 2
    cross = _grid_fix(width_um / root2 + space_um / 2) + _grid_fix(space_um * 0.4143)
    if turns == 2:
        return _grid_fix((cross + 0.02 + width_um) * 2 * (1 + root2) + 0.01)
    return _grid_fix((cross * 2 + 2 * space_um + 4 * width_um) * (1 + root2))


@dataclass(frozen=True)
class Inductor(Primitive):
    kind = "inductor"

    w: float = spec("track width in m (TopMetal2)")
    s: float = spec("space between turns in m")
    d: float = spec("inner diameter of the innermost turn in m, across flats")
    turns: int = spec("number of turns (the PCell's nr_r)")
    model: str = spec("inductor2: two terminals; inductor3: with centre tap", default="inductor3")
    guard: str = spec("ring: enclose in a substrate-tie ring tied to vss, the cell's only vss metal, "
                      "cut once so that it carries no loop current (none is refused)", default="ring")

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(name.lower() for name in TERMINALS[self.model]) + ("vss",)

    def check(self) -> None:
        self.require_choice("model", MODELS)
        self.require_ring()
        for field, least in (("w", LEAST_WIDTH), ("s", LEAST_SPACE)):
            self.require_length(field, least)
            self.require_grid(field)
        self.require_positive("d")
        self.require_grid("d")
        self.require_count("turns", least=LEAST_TURNS[self.model])
        if self.turns > MOST_TURNS:
            self.fail("turns", f"at most {MOST_TURNS}, got {self.turns}")
        if self.model == "inductor3" and self.turns % 2:
            self.fail("turns", f"{self.turns} turns of inductor3: the kit PCell draws odd counts with a "
                               "TopMetal2 notch under TM2.b, and the kit's LVS deck reads their space as 0; "
                               "use an even count")
        least = least_diameter(self.w * 1e6, self.s * 1e6, self.turns)
        if self.d * 1e6 < least - 1e-6:
            self.fail("d", f"{um(self.d)} um is under {least:.2f} um, the least inner diameter "
                           f"of {self.turns} turns at w = {um(self.w)} um and s = {um(self.s)} um "
                           "(the PCell would widen it)")

    def require_grid(self, field: str) -> None:
        nm = getattr(self, field) * 1e9
        if abs(nm - GRID * round(nm / GRID)) > 1e-3:
            self.fail(field, f"{nm:.3f} nm is off the PCell's {GRID} nm grid")

    def name_parts(self) -> list[str]:
        tail = "ct" if self.model == "inductor3" else "2t"
        return [tail, f"w{name_part(self.w)}", f"s{name_part(self.s)}", f"d{name_part(self.d)}",
                f"n{self.turns}", self.guard]

    def parameters(self) -> str:
        return f"w={um(self.w)}u s={um(self.s)}u d={um(self.d)}u nr_r={self.turns}"

    def devices(self) -> list[str]:
        nets = " ".join(self.ports)
        return [f"XL1 {nets} {self.model} {self.parameters()}"]

    def draw(self, canvas: Canvas) -> None:
        spiral = kit.pcell(canvas.layout, self.model, w=f"{um(self.w)}u", s=f"{um(self.s)}u",
                           d=f"{um(self.d)}u", nr_r=self.turns)
        canvas.place(spiral)

        # Label the kit's terminal pins with the port names
        for terminal in TERMINALS[self.model]:
            metal, box = terminal_pin(canvas.layout, spiral, terminal)
            canvas.pin(terminal.lower(), metal, box)

        # Substrate-tie ring, the only vss metal, cut so that it carries no loop current
        inner = canvas.cell.bbox().enlarged(CLEARANCE, CLEARANCE)
        draw_ring(canvas, inner, to_nm(0.5e-6), cut=INDUCTOR_CUT)


def terminal_pin(layout: db.Layout, spiral: db.Cell, terminal: str) -> tuple[str, db.Box]:
    """The metal and box of one kit terminal, from the PCell's own pin shapes and labels."""
    pins = []
    for metal in ("TopMetal1", "TopMetal2"):
        number, _ = kit.LAYERS[metal]
        for shape in spiral.begin_shapes_rec(layout.layer(number, kit.PIN_DATATYPE)):
            box = shape.shape().bbox().transformed(shape.trans())
            pins.append((metal, box))
    texts = []
    for shape in spiral.begin_shapes_rec(kit.layer(layout, "IND", kit.TEXT_DATATYPE)):
        if shape.shape().is_text() and shape.shape().text_string == terminal:
            texts.append(shape.trans() * (db.Point() + shape.shape().text_pos))
    if len(texts) != 1:
        raise kit.KitError(f"kit {spiral.name}: expected one {terminal} label, found {len(texts)}")
    found = [(metal, box) for metal, box in pins if box.contains(texts[0])]
    if len(found) != 1:
        raise kit.KitError(f"kit {spiral.name}: {terminal} label is on {len(found)} pin shapes")
    return found[0]


def spiral_centre(inductor: Inductor) -> db.Point:
    """Centre of the octagon in the cell's coordinates, in nm: the middle of the ring across,
    and the top of the outer turn less half the outer diameter along y."""
    canvas = inductor.drawing
    metal = kit.layer(canvas.layout, "TopMetal2")
    top = db.Region(canvas.cell.begin_shapes_rec(metal)).bbox().top
    outer = inductor.d + 2 * inductor.turns * inductor.w + 2 * (inductor.turns - 1) * inductor.s
    return db.Point(canvas.cell.bbox().center().x, top - round(outer * 1e9 / 2))
