# Shape drawing in nm on one cell

from dataclasses import dataclass, field

import klayout.db as db

from desta import kit


@dataclass
class Pin:
    port: str
    metal: str
    box: db.Box


@dataclass
class Canvas:
    layout: db.Layout
    cell: db.Cell
    pins: list[Pin] = field(default_factory=list)

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        off = [value for value in (x1, y1, x2, y2) if value % kit.GRID]
        if off:
            raise ValueError(f"{layer} box ({x1}, {y1}; {x2}, {y2}) nm is off the {kit.GRID} nm drawing grid")
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(kit.layer(self.layout, layer)).insert(box)
        return box

    def place(self, child: db.Cell, x: int = 0, y: int = 0) -> db.CellInstArray:
        if x % kit.GRID or y % kit.GRID:
            raise ValueError(f"{child.name} placed at ({x}, {y}) nm, off the {kit.GRID} nm drawing grid")
        return self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    def cuts(self, layer: str, box: db.Box, size: int, space: int, margin: int, margin_y: int | None = None) -> int:
        """Fill a box with square cuts on the drawing grid, centred, keeping margin to its edge."""
        if box.empty():
            raise ValueError(f"no room for a {layer} cut: empty box")
        across_y = margin if margin_y is None else margin_y
        xs = cut_starts(box.left + margin, box.right - margin, size, space)
        ys = cut_starts(box.bottom + across_y, box.top - across_y, size, space)
        if not xs or not ys:
            raise ValueError(f"no room for a {layer} cut in {box}")
        for x in xs:
            for y in ys:
                self.rect(layer, x, y, x + size, y + size)
        return len(xs) * len(ys)

    def contacts(self, box: db.Box, margin: int | None = None) -> int:
        size = nm_rule("Cnt_a")
        space = nm_rule("Cnt_b1")
        return self.cuts("Cont", box, size, space, nm_rule("Cnt_c") if margin is None else margin)

    def via(self, lower: str, box: db.Box) -> int:
        """Via cuts between lower metal and the next one up, inside box."""
        cut = kit.VIAS[lower]
        prefix = "V1" if cut == "Via1" else "Vn"
        size = nm_rule(f"{prefix}_a")
        space = nm_rule(f"{prefix}_b1")
        # Endcap enclosure along the box, the narrow one across it
        narrow = nm_rule(f"{prefix}_c")
        endcap = nm_rule(f"{prefix}_c1")
        if box.width() < box.height():
            return self.cuts(cut, box, size, space, narrow, endcap)
        return self.cuts(cut, box, size, space, endcap, narrow)

    def pin(self, port: str, metal: str, box: db.Box) -> None:
        number, _ = kit.LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, kit.PIN_DATATYPE)).insert(box)
        text = db.Text(port, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(number, kit.TEXT_DATATYPE)).insert(text)
        self.pins.append(Pin(port, metal, box))


def side_growth(shortfall: int) -> int:
    """Growth of each side, on the drawing grid, that widens a shape by at least shortfall."""
    return max(0, -(-shortfall // (2 * kit.GRID)) * kit.GRID)


def cut_starts(low: int, high: int, size: int, space: int) -> list[int]:
    """Lower edges of the most cuts that fit between low and high, centred and on the grid.

    A centred row can start half a grid step off, for instance in a ring around
    a cell whose height is an odd number of grid steps. The start is therefore
    snapped to the grid, and one cut is dropped where no grid point is left.
    """
    pitch = size + space
    if size % kit.GRID or space % kit.GRID:
        raise ValueError(f"cut size {size} nm and space {space} nm must be on the {kit.GRID} nm grid")
    count = max(0, (high - low + space) // pitch)
    while count > 0:
        span = count * pitch - space
        start = kit.GRID * round((low + (high - low - span) / 2) / kit.GRID)
        if start < low:
            start += kit.GRID
        if start + span > high:
            start -= kit.GRID
        if start >= low and start + span <= high:
            return [start + index * pitch for index in range(count)]
        count -= 1
    return []


def nm_rule(name: str) -> int:
    return round(kit.rule(name) * 1000)
