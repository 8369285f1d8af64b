# MOS varactor

from dataclasses import dataclass

from desta.prim import mosrow
from desta.prim.base import Primitive, mos, spec
from desta.prim.guard import CLEARANCE, draw_ring
from desta.units import name_part, to_nm
from desta.views.draw import Canvas, nm_rule

# Control strap below the row, clear of the gate ends
STRAP_DROP = 300
STRAP = 300


@dataclass(frozen=True)
class Varactor(Primitive):
    kind = "varactor"
    ports = ("g", "c", "vss")

    w: float = spec("total gate width in m")
    l: float = spec("gate length in m", default=0.3e-6)
    nf: int = spec("fingers", default=1)
    guard: str = spec("ring: enclose in a substrate-tie ring tied to vss, the cell's only vss metal "
                      "(none is refused)", default="ring")

    def check(self) -> None:
        self.require_positive("w")
        self.require_gate_length("l")
        self.require_count("nf", least=1)
        self.require_gates("nf", self.nf)
        self.require_ring()
        self.require_finger("w", self.w / self.nf)

    def name_parts(self) -> list[str]:
        return [f"w{name_part(self.w)}", f"l{name_part(self.l)}", f"nf{self.nf}", self.guard]

    def devices(self) -> list[str]:
        return [mos("XV", "c", "g", "c", "vss", self.w, self.l, self.nf)]

    def draw(self, canvas: Canvas) -> None:
        row = mosrow.unit(canvas.layout, self.w / self.nf, self.l, self.nf)
        canvas.place(row.cell)

        # Gate: contacted poly bar along the top
        bar = mosrow.gate_bar(canvas, row, top=True)
        gate = canvas.rect("Metal1", bar.left, row.active.top + nm_rule("M1_b"), bar.right, bar.top)

        # Control: every strip down to one strap
        low = row.fingers[0].bottom - STRAP_DROP
        for strip in row.strips:
            canvas.rect("Metal1", strip.left, low, strip.right, strip.top)
        control = canvas.rect("Metal1", row.strips[0].left, low - STRAP, row.strips[-1].right, low)

        canvas.pin("g", "Metal1", gate)
        canvas.pin("c", "Metal1", control)

        # Substrate-tie ring, the only vss metal
        inner = canvas.cell.bbox().enlarged(CLEARANCE, CLEARANCE)
        draw_ring(canvas, inner, to_nm(0.5e-6))
