# Switched MIM capacitor bank

from dataclasses import dataclass

import klayout.db as db

from desta import kit
from desta.prim import mosrow
from desta.prim.base import GUARDS, Primitive, mos, spec
from desta.prim.guard import CLEARANCE, draw_ring
from desta.units import name_part, to_nm, um
from desta.views.draw import Canvas, nm_rule, side_growth

# Source strap above the switch row, clear of the drain strips
STRAP_GAP = 300
STRAP = 400

# Drain bus over the source strap, high enough for two rows of vias up to Metal5
BUS = 1000

# Keep Via4 this far from a MIM, because Magic's rules refuse Via4 on a bottom plate closer than that (MIM.i)
VIA4_CLEAR = 810

GRID = 10

BOTTOMS = ("inner", "port")


def mim_density() -> tuple[float, float]:
    """The kit's MIM capacitance per area in F/m2 and per edge length in F/m."""
    return kit.quantity("cmim_caspec"), kit.quantity("cmim_cpspec")


def mim_capacitance(width: float, length: float) -> float:
    """Nominal capacitance of one MIM in F, with the area and edge terms of the kit's cap_cmim."""
    area, edge = mim_density()
    return area * width * length + edge * 2 * (width + length)


def up(value: int, grid: int = GRID) -> int:
    return -(-value // grid) * grid


def least_length(width: int) -> int:
    """Length in nm of a Metal1 shape of this width that meets the kit's least area (M1.d)."""
    return -(-round(kit.rule("M1_d") * 1e6) // width)


@dataclass(frozen=True)
class CmimBank(Primitive):
    kind = "cmim"

    w: float = spec("width of each MIM unit in m")
    l: float = spec("length of each MIM unit in m")
    sw_w: float = spec("total width of the switch in m")
    count: int = spec("MIM units, all switched together", default=1)
    sw_l: float = spec("gate length of the switch in m", default=0.13e-6)
    sw_nf: int = spec("fingers of the switch", default=2)
    guard: str = spec("ring: enclose in a substrate-tie ring tied to vss; none: no tie, for a block "
                      "whose ring ties it (checked inside the block, not alone)", default="ring")
    bottom: str = spec("inner: the bottom plates reach only the switch; port: also a port, for a resistor "
                       "that gives them a DC path while the switch is off", default="inner")

    @property
    def ports(self) -> tuple[str, ...]:
        plate = ("bottom",) if self.bottom == "port" else ()
        return ("top", *plate, "sw", "vss")

    def check(self) -> None:
        check_units(self)
        self.require_positive("sw_w")
        self.require_gate_length("sw_l")
        self.require_count("sw_nf", least=1)
        self.require_gates("sw_nf", self.sw_nf)
        self.require_choice("guard", GUARDS)
        self.require_choice("bottom", BOTTOMS)
        self.require_finger("sw_w", self.sw_w / self.sw_nf)

    @property
    def unit_capacitance(self) -> float:
        return mim_capacitance(self.w, self.l)

    @property
    def capacitance(self) -> float:
        """Nominal MIM capacitance of the bank in F, as seen at top with the switch on."""
        return self.count * self.unit_capacitance

    def name_parts(self) -> list[str]:
        return [f"w{name_part(self.w)}", f"l{name_part(self.l)}", f"x{self.count}", f"sw{name_part(self.sw_w)}",
                f"swl{name_part(self.sw_l)}", f"nf{self.sw_nf}", *(["bp"] if self.bottom == "port" else []),
                self.guard]

    def devices(self) -> list[str]:
        size = f"w={um(self.w)}u l={um(self.l)}u"
        lines = [f"XC{index + 1} top bottom cap_cmim {size}" for index in range(self.count)]
        lines.append(mos("XS", "bottom", "sw", "vss", "vss", self.sw_w, self.sw_l, self.sw_nf))
        return lines

    def draw(self, canvas: Canvas) -> None:
        row = mosrow.unit(canvas.layout, self.sw_w / self.sw_nf, self.sw_l, self.sw_nf)
        canvas.place(row.cell)

        # Gate: contacted poly bar and strap below the row, long enough for M1.d
        bar = mosrow.gate_bar(canvas, row, top=False)
        gate_top = row.active.bottom - nm_rule("M1_b")
        gate_bottom = min(bar.bottom, gate_top - up(least_length(bar.width())))
        gate = canvas.rect("Metal1", bar.left, gate_bottom, bar.right, gate_top)

        # Sources up to a strap above the row
        low = row.active.top + STRAP_GAP
        source = canvas.rect("Metal1", row.strips[0].left, low, row.strips[-1].right, low + STRAP)
        for strip in row.strips[0::2]:
            canvas.rect("Metal1", strip.left, strip.bottom, strip.right, source.top)

        # Drains up to a bus over the strap, then vias up to Metal5
        bus = canvas.rect("Metal2", row.strips[0].left, source.top, row.strips[-1].right, source.top + BUS)
        drain_width = max(mosrow.via_width("Metal1"), up(least_length(row.active.height())))
        for strip in row.strips[1::2]:
            wide = mosrow.widen_strip(canvas, strip, drain_width)
            canvas.via("Metal1", wide)
            canvas.rect("Metal2", wide.left, wide.bottom, wide.right, bus.top)
        for metal in ("Metal3", "Metal4"):
            canvas.rect(metal, bus.left, bus.bottom, bus.right, bus.top)
        for lower in ("Metal2", "Metal3", "Metal4"):
            canvas.via(lower, bus)

        self._draw_bank(canvas, row.active.center().x, bus)

        canvas.pin("sw", "Metal1", gate)
        if self.guard == "none":
            canvas.pin("vss", "Metal1", source)
            return

        inner = canvas.cell.bbox().enlarged(CLEARANCE, CLEARANCE)
        draw_ring(canvas, inner, to_nm(0.5e-6))

        # Tie the source strap to the ring's sides
        canvas.rect("Metal1", inner.left, source.bottom, inner.right, source.top)

    def _draw_bank(self, canvas: Canvas, middle: int, bus: db.Box) -> None:
        (units,), rail = draw_units(canvas, self.w, self.l, self.count, self.count, middle, bus.top + VIA4_CLEAR)

        # Join the bottom plates and the via stack in one Metal5 plate. Beside the units it keeps to the
        # bus, because a wide switch would leave Metal5 outside the MIM wider than the 30 um of Slt.c.
        enclosure = nm_rule("Mim_c")
        plate = canvas.rect("Metal5", units.left - enclosure, bus.bottom, units.right + enclosure,
                            units.top + enclosure)
        if bus.left < plate.left:
            canvas.rect("Metal5", bus.left, bus.bottom, plate.left, bus.top)
        if bus.right > plate.right:
            canvas.rect("Metal5", plate.right, bus.bottom, bus.right, bus.top)
        canvas.pin("top", "TopMetal1", rail)

        # Pin the bottom plates where the plate runs over the bus, clear of the MIM for Via4
        if self.bottom == "port":
            canvas.pin("bottom", "Metal5", db.Box(plate.left, bus.bottom, plate.right, bus.top))


def check_units(prim: Primitive) -> None:
    """Refuse count units of fields w and l that the kit's cmim PCell cannot draw or its deck refuses."""
    least = kit.rule("Mim_a") * 1e-6
    most = kit.quantity("cmim_maxLW")
    for field in ("w", "l"):
        prim.require_length(field, least)
        value = getattr(prim, field)
        if value > most + 1e-12:
            prim.fail(field, f"must be at most {um(most)} um, the kit's longest MIM side, got {um(value)} um")

    # Unit area and capacitance within MIM.f and the PCell's largest value
    area = prim.w * prim.l * 1e12
    if area < kit.rule("Mim_f") - 1e-9:
        prim.fail("l", f"unit area w x l = {area:.4f} um2 is under the kit's least MIM area of "
                       f"{kit.rule('Mim_f')} um2 (MIM.f)")

    # The 8 pF of the PCell binds before the 5625 um2 of MIM.g
    largest = kit.quantity("cmim_maxC")
    capacitance = mim_capacitance(prim.w, prim.l)
    if capacitance > largest * (1 + 1e-9):
        prim.fail("l", f"unit capacitance {capacitance * 1e12:.3f} pF is over the kit "
                       f"PCell's largest, {largest * 1e12:g} pF")

    # The deck reports MIM.gR on a cell alone, so the units together must keep within it
    prim.require_count("count", least=1)
    total = prim.count * to_nm(prim.w) * to_nm(prim.l)
    most = kit.deck_rule("Mim_gR")
    if total > round(most * 1e6):
        prim.fail("count", f"{prim.count} units hold {total / 1e6:.1f} um2 of MIM, over the kit's "
                           f"recommended {most:g} um2 for a whole chip (MIM.gR)")


def draw_units(canvas: Canvas, w: float, l: float, count: int, columns: int, middle: int,
               bottom: int) -> tuple[list[db.Box], db.Box]:
    """Place count kit cmim units in rows of columns, centred on middle and starting at bottom, with
    every top plate on one TopMetal1 rail above the top row.

    Returns the MIM extent of the array, or of a short bottom row and then of the full rows above
    it, and the rail.
    """
    layout = canvas.layout
    unit = kit.pcell(layout, "cmim", w=f"{um(w)}u", l=f"{um(l)}u")
    mim = db.Region(unit.begin_shapes_rec(kit.layer(layout, "MIM"))).bbox()
    plate = db.Region(unit.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox()

    # Widen a one-via plate's TopMetal1 to the kit's least width
    grow = side_growth(nm_rule("TM1_a") - plate.width())
    strap = db.Box(plate.left - grow, plate.bottom, plate.right + grow, plate.top)

    # Space the columns for MIM.b, the TopMetal1 space and MIM.e, and the rows for MIM.b
    inset = strap.left - mim.left
    gap = up(max(nm_rule("Mim_b"), nm_rule("TM1_b") - 2 * inset, nm_rule("Mim_e") - inset))
    pitch = mim.width() + gap
    rise = mim.height() + up(nm_rule("Mim_b"))
    left = up(middle - (columns * mim.width() + (columns - 1) * gap) // 2, kit.GRID)

    # Leave the empty places in the bottom row, where no strap crosses them. An empty place in a
    # higher row would put a strap and the bottom plate outside any MIM there, wider than the
    # 30 um that Slt.c allows without a slit.
    rows = -(-count // columns)
    first = count - (rows - 1) * columns
    places = [(0, column) for column in range(first)]
    places += [(row, column) for row in range(1, rows) for column in range(columns)]
    for row, column in places:
        canvas.place(unit, left + column * pitch - mim.left, bottom + row * rise - mim.bottom)
    upper = bottom + (rows - 1) * rise + mim.height()
    blocks = [db.Box(left, bottom, left + columns * pitch - gap, upper)]
    if first < columns:
        blocks = [db.Box(left, bottom, left + first * pitch - gap, bottom + mim.height()),
                  db.Box(left, bottom + rise, left + columns * pitch - gap, upper)]

    # Join each column's top plates with one strap up to a rail above the top row
    rail = blocks[-1].top + nm_rule("Mim_e")
    for column in range(columns):
        x = left + column * pitch - mim.left
        y = bottom + (0 if column < first else rise) - mim.bottom
        canvas.rect("TopMetal1", x + strap.left, y + strap.bottom, x + strap.right, rail)
    top = canvas.rect("TopMetal1", left + strap.left - mim.left, rail,
                      left + (columns - 1) * pitch + strap.right - mim.left, rail + nm_rule("TM1_a"))
    return blocks, top
