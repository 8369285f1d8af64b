# Block layout: placed primitive cells and routing in the top cell

from dataclasses import dataclass, field

import klayout.db as db

from desta import kit
from desta.kit import INSTANCE_KEY
from desta.block.base import Instance
from desta.views.draw import Canvas, Pin, nm_rule

# Cut size, space, and enclosure by the metals below and above, in nm
TOP_VIAS = {
    "Metal5": ("TopVia1", "TV1_a", "TV1_b", "TV1_c", "TV1_d"),
    "TopMetal1": ("TopVia2", "TV2_a", "TV2_b", "TV2_c", "TV2_d"),
}


def nm(value_um: float) -> int:
    """um to nm on the drawing grid."""
    return kit.GRID * round(value_um * 1000 / kit.GRID)


@dataclass
class Placed:
    instance: Instance
    box: db.Box                                           # cell outline in the block
    pins: dict[str, list[Pin]] = field(default_factory=dict)

    def pin(self, port: str, index: int = 0) -> db.Box:
        return self.pins[port][index].box

    def metal(self, port: str) -> str:
        return self.pins[port][0].metal


class Board:
    """A block's top cell: primitive cells placed by instance, wires, via stacks and pins."""

    def __init__(self, name: str):
        self.layout = kit.new_layout()
        self.cell = self.layout.create_cell(name)
        self.canvas = Canvas(self.layout, self.cell)
        self.cells: dict[str, tuple[db.Cell, list[Pin]]] = {}
        self.placed: dict[str, Placed] = {}

    # Cells

    def part_cell(self, part) -> tuple[db.Cell, list[Pin]]:
        """The primitive's own cell, drawn once into this layout and moved to the origin."""
        if part.name not in self.cells:
            # Copy a drawing that the part already holds, such as a coil drawn for its placement box
            drawn = vars(part).get("drawing")
            canvas = drawn.copy_to(self.layout, part.name) if drawn else None
            if canvas is None:
                canvas = Canvas(self.layout, self.layout.create_cell(part.name))
                part.draw(canvas)
            cell = canvas.cell
            box = cell.bbox()
            cell.transform(db.Trans(-box.left, -box.bottom))
            pins = [Pin(pin.port, pin.metal, pin.box.moved(-box.left, -box.bottom)) for pin in canvas.pins]
            self.cells[part.name] = (cell, pins)
        return self.cells[part.name]

    def place(self, instance: Instance, x: float, y: float, turn: int = 0, mirror: bool = False) -> Placed:
        """Place an instance with its cell's lower-left corner, after turn and mirror, at (x, y) um."""
        if instance.name in self.placed:
            raise ValueError(f"{instance.name} placed twice")
        cell, pins = self.part_cell(instance.part)
        orient = db.Trans(turn // 90, mirror, 0, 0)
        moved = cell.bbox().transformed(orient)
        trans = db.Trans(turn // 90, mirror, nm(x) - moved.left, nm(y) - moved.bottom)
        placed = Placed(instance, cell.bbox().transformed(trans))
        for other in self.placed.values():
            common = placed.box & other.box
            if not common.empty() and common.area() > 0:
                raise ValueError(f"{instance.name} would overlap {other.instance.name} as placed")
        placed_instance = self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        placed_instance.set_property(INSTANCE_KEY, instance.name)
        for pin in pins:
            placed.pins.setdefault(pin.port, []).append(Pin(pin.port, pin.metal, pin.box.transformed(trans)))
        self.placed[instance.name] = placed
        return placed

    # Shapes

    def rect(self, metal: str, box: db.Box) -> db.Box:
        return self.canvas.rect(metal, box.left, box.bottom, box.right, box.top)

    def wire(self, metal: str, x1: float, y1: float, x2: float, y2: float) -> db.Box:
        """A rectangle between two corners in um."""
        return self.canvas.rect(metal, nm(x1), nm(y1), nm(x2), nm(y2))

    def stack(self, box: db.Box, low: str, high: str, first: db.Box | None = None) -> None:
        """Pads of box on every metal from low to high with the cuts between them. The lowest pad and
        its cuts keep to first, where the lower metal is a pin bar that must not grow."""
        metals = kit.METALS[kit.METALS.index(low): kit.METALS.index(high) + 1]
        if len(metals) < 2:
            raise ValueError(f"no metal between {low} and {high}")
        for index, metal in enumerate(metals):
            pad = (first & box) if index == 0 and first is not None else box
            if index:
                self.rect(metal, box)
            elif first is None:
                self.rect(metal, pad)
            if metal != high:
                self.cut(metal, pad if index == 0 else box)

    def cut(self, lower: str, box: db.Box) -> None:
        if lower in kit.VIAS:
            self.canvas.via(lower, box)
            return
        via, size, space, below, above = TOP_VIAS[lower]
        margin = max(nm_rule(below), nm_rule(above))
        self.canvas.cuts(via, box, nm_rule(size), nm_rule(space), margin)

    def label(self, net: str, metal: str, box: db.Box, pin: bool = False) -> None:
        """A net's text on its metal; a port also gets its pin shape."""
        if pin:
            self.canvas.pin(net, metal, box)
            return
        number, _ = kit.LAYERS[metal]
        centre = box.center()
        self.cell.shapes(self.layout.layer(number, kit.TEXT_DATATYPE)).insert(db.Text(net, centre.x, centre.y))

    def finish(self) -> None:
        """Move the block's lower-left corner to the origin; the placed records keep the drawing's frame."""
        box = self.cell.bbox()
        self.cell.transform(db.Trans(-box.left, -box.bottom))
        for pin in self.canvas.pins:
            pin.box = pin.box.moved(-box.left, -box.bottom)


def box(x1: float, y1: float, x2: float, y2: float) -> db.Box:
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
