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
    layers: dict[str, db.Shapes] = field(default_factory=dict, init=False, repr=False, compare=False)
    stamps: dict[tuple, tuple[db.Shapes, int]] = field(default_factory=dict, init=False, repr=False, compare=False)

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        if x1 % kit.GRID or y1 % kit.GRID or x2 % kit.GRID or y2 % kit.GRID:
            raise ValueError(f"{layer} box ({x1}, {y1}; {x2}, {y2}) nm is off the {kit.GRID} nm drawing grid")
        box = db.Box(x1, y1, x2, y2)
        self.shapes(layer).insert_box(box)
        return box

    def shapes(self, layer: str) -> db.Shapes:
        shapes = self.layers.get(layer)
        if shapes is None:
            shapes = self.layers[layer] = self.cell.shapes(kit.layer(self.layout, layer))
        return shapes

    def place(self, child: db.Cell, x: int = 0, y: int = 0) -> db.CellInstArray:
        if x % kit.GRID or y % kit.GRID:
            raise ValueError(f"{child.name} placed at ({x}, {y}) nm, off the {kit.GRID} nm drawing grid")
        return self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    def cuts(self, layer: str, box: db.Box, size: int, space: int, margin: int, margin_y: int | None = None) -> int:
        """Fill a box with square cuts on the drawing grid, centred, keeping margin to its edge."""
        if box.empty():
            raise ValueError(f"no room for a {layer} cut: empty box")
        across_y = margin if margin_y is None else margin_y

        # Reuse the cuts of an equal box drawn before, shifted by whole stamp periods
        left = box.left - box.left % STAMP_PERIOD
        bottom = box.bottom - box.bottom % STAMP_PERIOD
        key = (size, space, margin, across_y, box.left - left, box.bottom - bottom, box.width(), box.height())
        stamp = self.stamps.get(key)
        if stamp is None:
            xs = cut_starts(box.left + margin, box.right - margin, size, space)
            ys = cut_starts(box.bottom + across_y, box.top - across_y, size, space)
            if not xs or not ys:
                raise ValueError(f"no room for a {layer} cut in {box}")
            stamp = self.stamps[key] = (cut_array(xs, ys, size, space, -left, -bottom), len(xs) * len(ys))
        self.shapes(layer).insert(stamp[0], db.Trans(left, bottom))
        return stamp[1]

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

    def copy_to(self, layout: db.Layout, name: str) -> "Canvas | None":
        """This drawing again as a new cell of another layout, or None where a child is not a kit PCell
        or the database units differ.

        Each PCell child is made again from its library with the same parameters, so that it stays a
        PCell. Cell.copy_tree would turn it into a plain cell, and the extraction finds the spirals by
        their PCell declaration.
        """
        children = list(self.cell.each_inst())
        if layout.dbu != self.layout.dbu or not all(child.is_pcell() and child.cell.library() for child in children):
            return None
        cell = layout.create_cell(name)
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            if not shapes.is_empty():
                cell.shapes(layout.layer(self.layout.get_info(index))).insert(shapes)
        for child in children:
            variant = layout.create_cell(child.pcell_declaration().name(), child.cell.library().name(),
                                         child.pcell_parameters_by_name())
            array = child.cell_inst.dup()
            array.cell_index = variant.cell_index()
            cell.insert(array)
        return Canvas(layout, cell, [Pin(pin.port, pin.metal, db.Box(pin.box)) for pin in self.pins])

    def pin(self, port: str, metal: str, box: db.Box) -> None:
        number, _ = kit.LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, kit.PIN_DATATYPE)).insert_box(box)
        text = db.Text(port, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(number, kit.TEXT_DATATYPE)).insert_text(text)
        self.pins.append(Pin(port, metal, box))


def cut_array(xs: list[int], ys: list[int], size: int, space: int, dx: int, dy: int) -> db.Shapes:
    """Cuts at every pair of lower-left corners, moved by (dx, dy), in the order of x, then y."""
    cuts = db.Shapes()
    pitch = size + space
    if len(ys) == 1:
        cut_line(cuts, xs[0] + dx, ys[0] + dy, len(xs), size, pitch, False)
    else:
        for x in xs:
            cut_line(cuts, x + dx, ys[0] + dy, len(ys), size, pitch, True)
    return cuts


def cut_line(shapes: db.Shapes, x: int, y: int, count: int, size: int, pitch: int, vertical: bool) -> None:
    """Insert a line of count cuts from (x, y), copying blocks of cuts where the line is long.

    KLayout takes microseconds for each box made and inserted from Python, and the rings hold tens of
    thousands of cuts. A block is copied in one call, so a long line costs a few calls.
    """
    step_x, step_y = (0, pitch) if vertical else (pitch, 0)
    done = 0
    while count - done >= SHORTEST_BLOCK:
        length = min(1 << (count - done).bit_length() - 1, LONGEST_BLOCK)
        shapes.insert(cut_block(size, pitch, vertical, length), db.Trans(x + done * step_x, y + done * step_y))
        done += length
    for index in range(done, count):
        left, bottom = x + index * step_x, y + index * step_y
        shapes.insert_box(db.Box(left, bottom, left + size, bottom + size))


# Cut arrays repeat at shifts of this many nm, because cut_starts rounds halves to even grid steps
STAMP_PERIOD = 2 * kit.GRID

# Lengths of the copied blocks, powers of two; shorter lines are quicker box by box
SHORTEST_BLOCK = 16
LONGEST_BLOCK = 1024

_blocks: dict[tuple[int, int, bool, int], db.Shapes] = {}


def cut_block(size: int, pitch: int, vertical: bool, length: int) -> db.Shapes:
    """A line of length cuts from the origin, built by doubling and kept for reuse."""
    key = (size, pitch, vertical, length)
    if key not in _blocks:
        block = db.Shapes()
        if length == SHORTEST_BLOCK:
            for index in range(length):
                offset = index * pitch
                block.insert_box(db.Box(0, offset, size, offset + size) if vertical
                                 else db.Box(offset, 0, offset + size, size))
        else:
            half = cut_block(size, pitch, vertical, length // 2)
            shift = length // 2 * pitch
            block.insert(half)
            block.insert(half, db.Trans(0, shift) if vertical else db.Trans(shift, 0))
        _blocks[key] = block
    return _blocks[key]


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
