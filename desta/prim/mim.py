# Fixed MIM capacitor

from dataclasses import dataclass

import klayout.db as db

from desta import kit
from desta.prim.base import Primitive, spec
from desta.prim.cmim import VIA4_CLEAR, check_units, draw_units, mim_capacitance
from desta.units import name_part, um
from desta.views.draw import Canvas, nm_rule

# Most units in one cell, which keeps its sign-off within a few minutes
MOST_UNITS = 64

# Height of the Metal5 strip that carries the bottom pin, room for two rows of Via4
STRIP = 1000


def near_square(count: int, w: float, l: float) -> int:
    """Columns that give count units of w by l the shortest longest side, the more columns on a tie."""
    space = kit.rule("Mim_b") * 1e-6

    def longest(columns: int) -> float:
        rows = -(-count // columns)
        return max(columns * (w + space), rows * (l + space))

    return min(range(count, 0, -1), key=longest)


@dataclass(frozen=True)
class Mim(Primitive):
    kind = "mim"
    ports = ("top", "bottom")

    w: float = spec("width of each MIM unit in m")
    l: float = spec("length of each MIM unit in m")
    count: int = spec(f"MIM units in parallel, at most {MOST_UNITS}", default=1)
    columns: int | None = spec("columns of the unit array; unless given, the count that makes the "
                               "array nearest to square", default=None)

    def check(self) -> None:
        check_units(self)
        if self.count > MOST_UNITS:
            self.fail("count", f"at most {MOST_UNITS} units, got {self.count}")
        if self.columns is not None:
            self.require_count("columns", least=1)
            if self.columns > self.count:
                self.fail("columns", f"at most the count of {self.count} units, got {self.columns}")

    @property
    def array(self) -> tuple[int, int]:
        """Columns and rows as drawn."""
        columns = self.columns or near_square(self.count, self.w, self.l)
        return columns, -(-self.count // columns)

    @property
    def capacitance(self) -> float:
        """Nominal capacitance between top and bottom in F, with the area and edge terms of the kit's cap_cmim."""
        return self.count * mim_capacitance(self.w, self.l)

    def name_parts(self) -> list[str]:
        return [f"w{name_part(self.w)}", f"l{name_part(self.l)}", f"x{self.count}", f"c{self.array[0]}"]

    def description(self) -> dict:
        description = super().description()
        columns, rows = self.array
        description["drawn"] = {"columns": columns, "rows": rows, "pF": round(self.capacitance * 1e12, 4)}
        return description

    def devices(self) -> list[str]:
        size = f"w={um(self.w)}u l={um(self.l)}u"
        return [f"XC{index + 1} top bottom cap_cmim {size}" for index in range(self.count)]

    def draw(self, canvas: Canvas) -> None:
        blocks, rail = draw_units(canvas, self.w, self.l, self.count, self.array[0], 0, 0)
        canvas.pin("top", "TopMetal1", rail)

        # Join the bottom plates in one Metal5 plate, with a strip below the bottom row for the bottom pin
        enclosure = nm_rule("Mim_c")
        low = blocks[0].bottom - VIA4_CLEAR
        for block in blocks:
            canvas.rect("Metal5", block.left - enclosure, block.bottom - enclosure, block.right + enclosure,
                        block.top + enclosure)
        strip = db.Box(blocks[0].left - enclosure, low - STRIP, blocks[0].right + enclosure, low)
        canvas.rect("Metal5", strip.left, strip.bottom, strip.right, blocks[0].bottom)
        canvas.pin("bottom", "Metal5", strip)
