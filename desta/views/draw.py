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
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(kit.layer(self.layout, layer)).insert(box)
        return box

    def place(self, child: db.Cell, x: int = 0, y: int = 0) -> db.CellInstArray:
        return self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    def cuts(self, layer: str, box: db.Box, size: int, space: int, margin: int, margin_y: int | None = None) -> int:
        """Fill a box with square cuts, centred, keeping margin to its edge."""
        if box.empty():
            raise ValueError(f"no room for a {layer} cut: empty box")
        pitch = size + space
        width = box.width() - 2 * margin
        height = box.height() - 2 * (margin if margin_y is None else margin_y)
        columns = max(0, (width + space) // pitch)
        rows = max(0, (height + space) // pitch)
        if columns == 0 or rows == 0:
            raise ValueError(f"no room for a {layer} cut in {box}")
        x0 = box.left + (box.width() - (columns * pitch - space)) // 2
        y0 = box.bottom + (box.height() - (rows * pitch - space)) // 2
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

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


def nm_rule(name: str) -> int:
    return round(kit.rule(name) * 1000)
