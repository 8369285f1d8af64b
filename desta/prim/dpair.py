# Differential pair with a shared tail

from dataclasses import dataclass

from desta.prim import mosrow
from desta.prim.base import GUARDS, Primitive, mos, spec
from desta.units import name_part
from desta.views.draw import Canvas, nm_rule

POLARITIES = ("nmos", "pmos")

# Space between a gate strap and the source and drain strips
STRAP_GAP = 180

# Height of the drain and gate tracks above and below the row
TRACK = 600

# Smallest finger whose Metal2 source landings meet the kit's least Metal2 area
MIN_FINGER = 0.66e-6


@dataclass(frozen=True)
class DiffPair(Primitive):
    kind = "dpair"

    w: float = spec("total width of each device in m")
    l: float = spec("gate length in m", default=0.13e-6)
    nf: int = spec("fingers of each device, a multiple of 4", default=4)
    polarity: str = spec("nmos: body vss in a ptap ring; pmos: body vdd in an ntap ring over one NWell", default="nmos")
    dummies: int = spec("dummy two-finger units at each end of the row", default=1)
    guard: str = spec("ring: enclose in a tie ring on the body port; none (nmos only): no tie, for a block "
                      "whose ring ties it (checked inside the block, not alone)", default="ring")

    @property
    def body(self) -> str:
        return "vdd" if self.polarity == "pmos" else "vss"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("da", "db", "ga", "gb", "tail", self.body)

    def check(self) -> None:
        self.require_positive("w")
        self.require_gate_length("l")
        self.require_count("nf", least=4, multiple=4)
        self.require_choice("polarity", POLARITIES)
        self.require_count("dummies", least=1)
        self.require_choice("guard", GUARDS)
        self.require_finger("w", self.finger)
        if self.finger < MIN_FINGER - 1e-12:
            self.fail("w", f"finger width must be at least 0.66 um so that the source landings meet the Metal2 area rule, got {self.finger * 1e6:.3f} um")

        # A PMOS pair has no other tie for its NWell
        if self.polarity == "pmos" and self.guard != "ring":
            self.fail("guard", "a pmos pair needs guard 'ring', which ties its NWell to vdd")

    @property
    def finger(self) -> float:
        return self.w / self.nf

    def name_parts(self) -> list[str]:
        return [f"w{name_part(self.w)}", f"l{name_part(self.l)}", f"nf{self.nf}", f"d{self.dummies}",
                self.polarity, self.guard]

    def pattern(self) -> str:
        """Common-centroid order of the two-finger units, dummies included."""
        return "D" * self.dummies + "ABBA" * (self.nf // 4) + "D" * self.dummies

    def devices(self) -> list[str]:
        model = f"sg13_lv_{self.polarity}"
        body = self.body
        lines = [
            mos("XMA", "da", "ga", "tail", body, self.w, self.l, self.nf, model),
            mos("XMB", "db", "gb", "tail", body, self.w, self.l, self.nf, model),
        ]
        for index in range(2 * self.dummies):
            lines.append(mos(f"XD{index + 1}", body, body, body, body, 2 * self.finger, self.l, 2, model))
        return lines

    def draw(self, canvas: Canvas) -> None:
        template = mosrow.unit(canvas.layout, self.finger, self.l, 2, self.polarity)
        row = mosrow.pair_row(canvas, template, self.pattern())
        height = row.height

        # The tracks are wider than 0.39 um, so they keep the wide-line space (Mn.e)
        space = nm_rule("Mn_e")

        # Drain tracks next to the row, gate tracks outside them
        top = height + STRAP_GAP
        bottom = -STRAP_GAP
        track_db = canvas.rect("Metal2", row.left, top, row.right, top + TRACK)
        track_ga = canvas.rect("Metal2", row.left, track_db.top + space, row.right, track_db.top + space + TRACK)
        track_da = canvas.rect("Metal2", row.left, bottom - TRACK, row.right, bottom)
        track_gb = canvas.rect("Metal2", row.left, track_da.bottom - space - TRACK, row.right, track_da.bottom - space)

        # Gate straps from the contact rows out under the gate tracks
        strap_ga = canvas.rect("Metal1", row.left, top, row.right, track_ga.top)
        strap_gb = canvas.rect("Metal1", row.left, bottom, row.right, track_gb.bottom)
        canvas.via("Metal1", strap_ga & track_ga)
        canvas.via("Metal1", strap_gb & track_gb)

        # Tail track over the fingers
        tail = canvas.rect("Metal3", row.left - row.pad, 0, row.right + row.pad, height)

        # Drains to their tracks, sources to the tail
        for role, placed in row.units:
            if role == "A":
                row.drain(placed, track_da.top, height - 50)
            elif role == "B":
                row.drain(placed, 50, track_db.bottom)
            if role != "D":
                row.sources(placed, tail)

        # Ports
        canvas.pin("da", "Metal2", track_da)
        canvas.pin("db", "Metal2", track_db)
        canvas.pin("ga", "Metal2", track_ga)
        canvas.pin("gb", "Metal2", track_gb)
        canvas.pin("tail", "Metal3", tail)

        # Dummies to the body, through the ring when there is one
        plates = row.dummy_plates(self.dummies)
        if self.guard == "none":
            for plate in plates:
                canvas.pin(self.body, "Metal1", plate)
            return
        mosrow.enclose(canvas, plates, height, self.body, "ntap" if self.polarity == "pmos" else "ptap")
