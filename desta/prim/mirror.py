# Current mirror, simple or cascode

from dataclasses import dataclass

import klayout.db as db

from desta import kit
from desta.prim import mosrow
from desta.prim.base import GUARDS, Primitive, mos, spec
from desta.prim.guard import CLEARANCE, draw_ring
from desta.prim.xpair import STRAP_GAP, TRACK
from desta.units import name_part, to_nm, um
from desta.views.draw import Canvas, nm_rule

POLARITIES = ("nmos", "pmos")
CASCODES = ("none", "cascode")
GATES = ("joined", "split")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
SUPPLIES = {"nmos": "vss", "pmos": "vdd"}
TIES = {"nmos": "ptap", "pmos": "ntap"}

# Via columns and landings stop this far inside the Activ
LANDING_INSET = 50

# Drawing grid of the Metal3 tracks
TRACK_GRID = 10


def spread(few: int, total: int) -> list[int]:
    """Positions of few units spread evenly over total, symmetric about the middle."""
    step = total / few
    positions = set()
    for index in range((few + 1) // 2):
        ideal = (index + 0.5) * step - 0.5
        place = int(ideal + 0.5)
        positions.update((place, total - 1 - place))
    return sorted(positions)


def centroid_pattern(ref_units: int, out_units: int) -> str:
    """Reference (R) and output (O) units in one row that share a centroid."""
    total = ref_units + out_units
    few, many = ("R", "O") if ref_units <= out_units else ("O", "R")
    spots = set(spread(min(ref_units, out_units), total))
    return "".join(few if index in spots else many for index in range(total))


@dataclass(frozen=True)
class Mirror(Primitive):
    kind = "mirror"

    w: float = spec("finger width in m")
    output: int = spec("output fingers, a multiple of 2")
    l: float = spec("gate length in m", default=0.5e-6)
    reference: int = spec("reference fingers, a multiple of 2", default=2)
    polarity: str = spec("nmos: sinks current to vss; pmos: sources current from vdd", default="nmos")
    cascode: str = spec("none: simple mirror; cascode: a cascode device on each branch, gates on casc",
                        default="none")
    gates: str = spec("joined: the output gates share the reference's diode-connected gates; split: the output "
                      "gates go to their own port gate, for a filter outside the cell (simple mirror only)",
                      default="joined")
    dummies: int = spec("dummy units at each end of the row", default=1)
    guard: str = spec("ring: enclose in a tie ring on the supply (ntap with NWell for pmos); none (nmos "
                      "only): no tie, for a block whose ring ties it (checked inside the block, not alone)",
                      default="ring")

    @property
    def ports(self) -> tuple[str, ...]:
        middle = ("casc",) if self.cascode == "cascode" else ("gate",) if self.gates == "split" else ()
        return ("ref", "out", *middle, self.supply)

    @property
    def supply(self) -> str:
        return SUPPLIES[self.polarity]

    @property
    def per_unit(self) -> int:
        """Kit fingers in one unit: two mirror fingers, plus two cascode fingers in a cascode."""
        return 4 if self.cascode == "cascode" else 2

    @property
    def least_finger(self) -> float:
        """Smallest finger that holds the via columns and the Metal3 tracks over the row."""
        via = max(nm_rule("V1_a") + 2 * nm_rule("V1_c1"), nm_rule("Vn_a") + 2 * nm_rule("Vn_c1"))
        if self.cascode == "cascode":
            height = 3 * (via + LANDING_INSET + TRACK_GRID) + 2 * nm_rule("Mn_e")
        else:
            height = via + 2 * LANDING_INSET

        # A landing must also meet the Metal2 least area
        pad = mosrow.via_width("Metal1") + 50
        landing = -(-round(kit.rule("Mn_d") * 1e6) // pad)
        height = max(height, landing + 2 * LANDING_INSET)
        return (height + -height % 10) * 1e-9

    def check(self) -> None:
        self.require_positive("w")
        self.require_finger("w", self.w)
        self.require_gate_length("l")
        self.require_count("reference", least=2, multiple=2)
        self.require_count("output", least=2, multiple=2)
        if (self.reference // 2) % 2 and (self.output // 2) % 2:
            self.fail("output", f"{self.reference // 2} reference and {self.output // 2} output units are both odd, "
                             "so they cannot share a centroid; make either finger count a multiple of 4")
        self.require_count("dummies", least=1)
        self.require_choice("polarity", POLARITIES)
        self.require_choice("cascode", CASCODES)
        self.require_choice("gates", GATES)
        if self.gates == "split" and self.cascode == "cascode":
            self.fail("gates", "split gates are drawn for the simple mirror only, because the cascode's casc strap "
                               "holds the place above the row; use cascode none or gates joined")
        self.require_choice("guard", GUARDS)
        if self.w < self.least_finger - 1e-12:
            self.fail("w", f"finger width {um(self.w)} um is under {um(self.least_finger)} um, "
                           "which the via columns and Metal3 tracks of this mirror need")
        if self.polarity == "pmos" and self.guard == "none":
            self.fail("guard", "a pmos mirror needs its ring, which ties the NWell to vdd")

    def name_parts(self) -> list[str]:
        parts = [self.polarity]
        if self.cascode == "cascode":
            parts.append("casc")
        if self.gates == "split":
            parts.append("split")
        parts += [f"w{name_part(self.w)}", f"l{name_part(self.l)}", f"r{self.reference}", f"o{self.output}",
                  f"d{self.dummies}", self.guard]
        return parts

    def pattern(self) -> str:
        """Unit order of the row: dummies (D) at both ends, reference (R) and output (O) between."""
        core = centroid_pattern(self.reference // 2, self.output // 2)
        return "D" * self.dummies + core + "D" * self.dummies

    def devices(self) -> list[str]:
        model = MODELS[self.polarity]
        rail = self.supply

        def device(name, drain, gate, source, fingers):
            return mos(name, drain, gate, source, rail, self.w * fingers, self.l, fingers, model)

        if self.cascode == "cascode":
            lines = [
                device("XMR", "xr", "ref", rail, self.reference),
                device("XMO", "xo", "ref", rail, self.output),
                device("XCR", "ref", "casc", "xr", self.reference),
                device("XCO", "out", "casc", "xo", self.output),
            ]
        else:
            lines = [
                device("XMR", "ref", "ref", rail, self.reference),
                device("XMO", "out", "gate" if self.gates == "split" else "ref", rail, self.output),
            ]
        for index in range(2 * self.dummies):
            lines.append(device(f"XD{index + 1}", rail, rail, rail, self.per_unit))
        return lines

    def draw(self, canvas: Canvas) -> None:
        cascode = self.cascode == "cascode"
        split = self.gates == "split"
        template = mosrow.unit(canvas.layout, self.w, self.l, self.per_unit, self.polarity)
        pitch = template.active.width() + nm_rule("Act_b")
        pitch += -pitch % 10
        height = template.active.height()
        strip = mosrow.via_width("Metal1")
        pad = strip + 50

        # Place the units
        units = []
        for index, role in enumerate(self.pattern()):
            canvas.place(template.cell, index * pitch, 0)
            units.append((role, template.moved(index * pitch, 0)))
        active = [placed for role, placed in units if role != "D"]
        dummies = [placed for role, placed in units if role == "D"]
        row_left = active[0].strips[0].left
        row_right = active[-1].strips[-1].right
        ends = (dummies[0].strips[0].left, dummies[-1].strips[-1].right)

        # Gate strap below the row under the ref track, so the reference is diode-connected.
        # The output units of a split mirror have no contact on it, only their bare poly ends.
        reach = template.fingers[0].top - mosrow.POLY_OVERLAP + mosrow.POLY_BAR - height
        gate_strap = canvas.rect("Metal1", row_left, -STRAP_GAP, row_right, -reach)
        track_ref = canvas.rect("Metal2", row_left, -STRAP_GAP - TRACK, row_right, -STRAP_GAP)
        canvas.via("Metal1", gate_strap)

        # Cascode or output gate strap above the row, output track above both. A split strap keeps
        # the output track one space away, so that its own Metal2 landing fits between the drains.
        top = height + STRAP_GAP
        if cascode or split:
            upper = canvas.rect("Metal1", row_left, top, row_right, height + reach)
            top = upper.top + (nm_rule("Mn_b") if split else 0)
            if cascode:
                canvas.pin("casc", "Metal1", upper)
        track_out = canvas.rect("Metal2", row_left, top, row_right, top + TRACK)

        # Metal3 tracks over the row: the supply, and in a cascode the two inner nodes
        tracks = self._tracks(canvas, height, row_left - pad, row_right + pad, ends[0] - pad, ends[1] + pad)

        def via_column(strip_box: db.Box) -> None:
            wide = mosrow.widen_strip(canvas, strip_box, strip)
            canvas.via("Metal1", db.Box(wide.left, LANDING_INSET, wide.right, height - LANDING_INSET))

        def land(strip_box: db.Box, track: db.Box) -> None:
            via_column(strip_box)
            x1 = strip_box.center().x - pad // 2
            landing = canvas.rect("Metal2", x1, LANDING_INSET, x1 + pad, height - LANDING_INSET)
            canvas.via("Metal2", landing & track)

        for role, placed in units:
            if role == "D":
                mosrow.gate_bar(canvas, placed, top=True)
                for strip_box in placed.strips:
                    land(strip_box, tracks["supply"])
                continue
            self._gates(canvas, placed, cascode, split and role == "O")

            # Drain in the middle, stub to its own track
            drain = placed.strips[self.per_unit // 2]
            via_column(drain)
            x1 = drain.center().x - pad // 2
            if role == "R":
                canvas.rect("Metal2", x1, track_ref.top, x1 + pad, height - LANDING_INSET)
            else:
                canvas.rect("Metal2", x1, LANDING_INSET, x1 + pad, track_out.bottom)

            # Sources at the unit's ends, inner cascode nodes between
            land(placed.strips[0], tracks["supply"])
            land(placed.strips[-1], tracks["supply"])
            if cascode:
                inner = tracks["xr" if role == "R" else "xo"]
                land(placed.strips[1], inner)
                land(placed.strips[3], inner)

        canvas.pin("ref", "Metal2", track_ref)
        canvas.pin("out", "Metal2", track_out)
        if split:
            drains = [placed.strips[self.per_unit // 2].center().x for role, placed in units if role == "O"]
            self._gate_access(canvas, upper, drains, pad)
        self._draw_supply(canvas, dummies, tracks["supply"], height)

    def _gate_access(self, canvas: Canvas, strap: db.Box, drains: list[int], pad: int) -> None:
        """Bring the split gate strap up to a Metal4 pin through the widest gap between output drain stubs,
        which always holds a reference unit."""
        gap = nm_rule("Mn_b")
        edges = sorted([strap.left - gap, strap.right + gap] + [x + sign * (pad // 2) for x in drains
                                                                for sign in (-1, 1)])
        spans = [(edges[index], edges[index + 1]) for index in range(0, len(edges), 2)]
        left, right = max(spans, key=lambda span: (span[1] - span[0], span[0]))
        left, right = left + gap, right - gap
        least = mosrow.via_width("Metal2") + 2 * nm_rule("Vn_c1")
        middle = (left + right) // 2
        half = max(least, 600) // 2
        landing = db.Box(max(left, middle - half), strap.bottom, min(right, middle + half), strap.top)
        for metal in ("Metal2", "Metal3"):
            canvas.rect(metal, landing.left, landing.bottom, landing.right, landing.top)
        canvas.via("Metal1", landing)
        canvas.via("Metal2", landing)
        pin = canvas.rect("Metal4", middle - 300, strap.bottom, middle + 300, strap.bottom + 600)
        canvas.via("Metal3", landing)
        canvas.pin("gate", "Metal4", pin)

    def _tracks(self, canvas: Canvas, height: int, left: int, right: int, end_left: int,
                end_right: int) -> dict[str, db.Box]:
        if self.cascode == "none":
            # A split mirror's slab stops short of the row's top, one space from the gate landing
            top = height - LANDING_INSET if self.gates == "split" else height
            return {"supply": canvas.rect("Metal3", end_left, 0, end_right, top)}

        # Split the row's height in three, the supply in the middle, one wide-line space (Mn.e) apart
        gap = nm_rule("Mn_e")
        third = (height - 2 * gap) // 3
        third -= third % TRACK_GRID
        return {
            "xr": canvas.rect("Metal3", left, 0, right, third),
            "supply": canvas.rect("Metal3", end_left, third + gap, end_right, height - third - gap),
            "xo": canvas.rect("Metal3", left, height - third, right, height),
        }

    def _gates(self, canvas: Canvas, placed: mosrow.Unit, cascode: bool, above: bool) -> None:
        if not cascode:
            mosrow.gate_bar(canvas, placed, top=above)
            return

        # Outer fingers are the mirror devices, contacted one by one below the row
        for finger in (placed.fingers[0], placed.fingers[3]):
            mosrow.gate_bar(canvas, mosrow.Unit(placed.cell, placed.active, placed.strips, [finger]), top=False)
        inner = mosrow.Unit(placed.cell, placed.active, placed.strips, placed.fingers[1:3])
        mosrow.gate_bar(canvas, inner, top=True)

    def _draw_supply(self, canvas: Canvas, dummies: list[mosrow.Unit], track: db.Box, height: int) -> None:
        # Join each end's dummies, gates and strips, into one plate
        plates = []
        for end in (dummies[: self.dummies], dummies[self.dummies:]):
            bar_top = end[0].fingers[0].top - mosrow.POLY_OVERLAP + mosrow.POLY_BAR
            plates.append(canvas.rect("Metal1", end[0].strips[0].left, 0, end[-1].strips[-1].right, bar_top))
        if self.guard == "none":
            canvas.pin(self.supply, "Metal3", track)
            return

        inner = canvas.cell.bbox().enlarged(CLEARANCE, CLEARANCE)
        draw_ring(canvas, inner, to_nm(0.5e-6), self.supply, TIES[self.polarity])

        # Tie the end plates to the ring
        canvas.rect("Metal1", inner.left, 0, plates[0].left + 10, height)
        canvas.rect("Metal1", plates[1].right - 10, 0, inner.right, height)
