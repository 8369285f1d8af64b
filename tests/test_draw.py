# Drawing grid of the shared canvas

import klayout.db as db
import pytest

from desta import kit
from desta.prim import CmimBank, Rppd
from desta.views.draw import (LONGEST_BLOCK, SHORTEST_BLOCK, STAMP_PERIOD, Canvas, cut_line, cut_starts,
                              nm_rule, side_growth)

SIZE = 160
SPACE = 180
PITCH = SIZE + SPACE


def canvas() -> Canvas:
    layout = kit.new_layout()
    return Canvas(layout, layout.create_cell("grid"))


def contacts(layout: db.Layout, cell: db.Cell) -> list[db.Box]:
    index = layout.find_layer(*kit.LAYERS["Cont"])
    if index is None:
        return []
    return [item.shape().bbox().transformed(item.trans()) for item in cell.begin_shapes_rec(index)]


# Cut rows

@pytest.mark.parametrize("low, high", [(0, 500), (3, 503), (1, 1000), (2, 343), (7, 1361)])
def test_cut_row_on_grid_within_margins(low, high):
    starts = cut_starts(low, high, SIZE, SPACE)
    print(f"[{low}, {high}]: cuts at {starts}")
    assert starts
    assert all(start % kit.GRID == 0 for start in starts)
    assert starts[0] >= low and starts[-1] + SIZE <= high
    assert all(right - left == PITCH for left, right in zip(starts, starts[1:]))


def test_cut_row_stays_centred():
    starts = cut_starts(0, 1000, SIZE, SPACE)
    left = starts[0]
    right = 1000 - (starts[-1] + SIZE)
    print(f"cuts at {starts}: {left} nm left, {right} nm right")
    assert len(starts) == 3
    assert abs(left - right) <= 2 * kit.GRID


def test_cut_row_drops_a_cut_with_no_grid_point():
    # Room for exactly one cut, starting at 382 or 383 only: neither is on the 5 nm grid
    assert cut_starts(382, 544, SIZE, SPACE) == []
    assert cut_starts(382, 545, SIZE, SPACE) == [385]

    # Two cuts fit only off the grid, so one is drawn
    starts = cut_starts(2, 2 + SIZE + PITCH + 1, SIZE, SPACE)
    print(f"two cuts off the grid, one drawn: {starts}")
    assert len(starts) == 1 and starts[0] % kit.GRID == 0


def test_cut_row_just_past_its_room():
    assert cut_starts(0, SIZE, SIZE, SPACE) == [0]
    assert cut_starts(0, SIZE - kit.GRID, SIZE, SPACE) == []
    assert len(cut_starts(0, SIZE + PITCH, SIZE, SPACE)) == 2
    assert len(cut_starts(0, SIZE + PITCH - kit.GRID, SIZE, SPACE)) == 1


def test_cut_size_off_grid_refused():
    with pytest.raises(ValueError, match="grid"):
        cut_starts(0, 1000, 162, SPACE)


def test_contacts_of_an_odd_box_on_grid():
    drawing = canvas()
    drawing.contacts(db.Box(0, 0, 500, 4345))
    boxes = contacts(drawing.layout, drawing.cell)
    print(f"{len(boxes)} contacts, first {boxes[0]}")
    assert len(boxes) > 1
    for box in boxes:
        assert all(value % kit.GRID == 0 for value in (box.left, box.bottom, box.right, box.top)), box


# Cut arrays drawn from blocks and stamps

def box_list(shapes: db.Shapes) -> list[tuple[int, int, int, int]]:
    assert all(shape.is_box() for shape in shapes.each()), "a cut was drawn as another shape than a box"
    return sorted((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top) for shape in shapes.each())


def reference_cuts(box: db.Box, size: int, space: int, margin: int, margin_y: int) -> list[tuple]:
    """The cuts as the box-by-box loop drew them."""
    xs = cut_starts(box.left + margin, box.right - margin, size, space)
    ys = cut_starts(box.bottom + margin_y, box.top - margin_y, size, space)
    return sorted((x, y, x + size, y + size) for x in xs for y in ys)


@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("count", [1, SHORTEST_BLOCK - 1, SHORTEST_BLOCK, SHORTEST_BLOCK + 1, 3 * SHORTEST_BLOCK - 1,
                                   LONGEST_BLOCK - 1, LONGEST_BLOCK, LONGEST_BLOCK + 1, 2 * LONGEST_BLOCK + 37])
def test_cut_line_equals_box_by_box(count, vertical):
    shapes = db.Shapes()
    cut_line(shapes, -35, 1005, count, SIZE, PITCH, vertical)
    found = box_list(shapes)
    steps = [(-35, 1005 + index * PITCH) if vertical else (-35 + index * PITCH, 1005) for index in range(count)]
    expected = sorted((x, y, x + SIZE, y + SIZE) for x, y in steps)
    print(f"{count} cuts {'up' if vertical else 'across'}: {len(found)} boxes drawn")
    assert found == expected


# Widths and heights in nm with room for one cut, a row or column of many, and a small array
ARRAYS = [(500, 500), (500, 4345), (4345, 500), (1361, 1001), (500, 268045), (75005, 500)]

# Lower-left corners; those a whole stamp period apart share a stamp, the rest need their own
CORNERS = [(0, 0), (STAMP_PERIOD, 3 * STAMP_PERIOD), (5, 0), (0, 5), (-5, -5), (-STAMP_PERIOD, 5),
           (7 * STAMP_PERIOD + 5, -9 * STAMP_PERIOD)]


def test_stamped_cuts_equal_box_by_box():
    drawing = canvas()
    expected, calls = [], 0
    for row, (width, height) in enumerate(ARRAYS):
        for column, (x, y) in enumerate(CORNERS):
            # Keep the arrays apart, on whole stamp periods
            left = x + column * 400 * STAMP_PERIOD
            bottom = y + row * 30000 * STAMP_PERIOD
            box = db.Box(left, bottom, left + width, bottom + height)
            count = drawing.cuts("Cont", box, SIZE, SPACE, 70, 90)
            cuts = reference_cuts(box, SIZE, SPACE, 70, 90)
            assert count == len(cuts), box
            expected += cuts
            calls += 1
    found = box_list(drawing.shapes("Cont"))
    print(f"{calls} arrays, {len(drawing.stamps)} stamps, {len(found)} cuts")
    assert len(drawing.stamps) < calls
    assert found == sorted(expected)


@pytest.mark.parametrize("width, cuts", [(SIZE + 2 * 70, 1), (SIZE + 2 * 70 - kit.GRID, 0), (0, 0)])
def test_cut_room_just_past_its_limit(width, cuts):
    drawing = canvas()
    drawing.cuts("Cont", db.Box(0, 0, 1000, 1000), SIZE, SPACE, 70)
    box = db.Box(5, 5, 5 + width, 5 + SIZE + 2 * 70) if width else db.Box()
    if cuts:
        assert drawing.cuts("Cont", box, SIZE, SPACE, 70) == cuts
        print(f"{width} nm wide: {cuts} cut")
        return
    with pytest.raises(ValueError, match="no room") as caught:
        drawing.cuts("Cont", box, SIZE, SPACE, 70)
    print(f"{width} nm wide: {caught.value}")


# Copies of a drawing

def test_copy_keeps_pcells_shapes_and_pins():
    layout = kit.new_layout()
    drawing = Canvas(layout, layout.create_cell("source"))
    drawing.place(kit.pcell(layout, "nmos", w="1.37u", l="0.17u", ng=1), 100, -200)
    drawing.rect("Metal2", -500, -500, 2000, 300)
    drawing.pin("d", "Metal2", db.Box(-500, -500, 0, 300))
    drawing.contacts(db.Box(-2000, 0, -1000, 5000))

    target = kit.new_layout()
    copy = drawing.copy_to(target, "copy")
    children = list(copy.cell.each_inst())
    print(f"copy: {len(children)} child, {children[0].pcell_declaration().name()}, pins {copy.pins}")
    assert [child.pcell_declaration().name() for child in children] == ["nmos"]
    assert children[0].pcell_parameters_by_name() == next(drawing.cell.each_inst()).pcell_parameters_by_name()
    assert children[0].cell_inst.trans == db.Trans(100, -200)
    assert [(pin.port, pin.metal, pin.box) for pin in copy.pins] == [("d", "Metal2", db.Box(-500, -500, 0, 300))]
    for index in layout.layer_indexes():
        source = db.Region(drawing.cell.begin_shapes_rec(index))
        copied = db.Region(copy.cell.begin_shapes_rec(target.layer(layout.get_info(index))))
        assert (source ^ copied).is_empty(), layout.get_info(index)


@pytest.mark.parametrize("case", ["plain child", "other database unit"])
def test_copy_refused(case):
    layout = kit.new_layout()
    drawing = Canvas(layout, layout.create_cell("source"))
    target = kit.new_layout()
    if case == "plain child":
        drawing.place(layout.create_cell("plain"))
    else:
        drawing.place(kit.pcell(layout, "nmos", w="1.37u", l="0.17u", ng=1))
        target.dbu = kit.DBU / 2
    copy = drawing.copy_to(target, "copy")
    print(f"{case}: copy {copy}, {target.cells()} cells made")
    assert copy is None and target.cells() == 0


# Shapes and instances off the grid

@pytest.mark.parametrize("corner", [(3, 0, 100, 100), (0, 0, 100, 102), (0, -7, 100, 100)])
def test_rect_off_grid_refused(corner):
    drawing = canvas()
    with pytest.raises(ValueError, match="off the 5 nm drawing grid"):
        drawing.rect("Metal1", *corner)
    assert drawing.cell.is_empty()


@pytest.mark.parametrize("corners", [(-20, 0, 100, 50), (100, 50, -20, 0), (-20, 50, 100, 0), (100, 0, -20, 50)])
def test_rect_corners_in_any_order(corners):
    drawing = canvas()
    box = drawing.rect("Metal1", *corners)
    drawn = [shape.box for shape in drawing.shapes("Metal1").each()]
    print(f"corners {corners}: {box}")
    assert box == db.Box(-20, 0, 100, 50) and drawn == [box]


def test_place_off_grid_refused():
    drawing = canvas()
    child = drawing.layout.create_cell("child")
    with pytest.raises(ValueError, match="off the 5 nm drawing grid"):
        drawing.place(child, 2, 0)
    drawing.place(child, 5, -10)


# Sizes that once drew off the grid

def test_rppd_half_micron_contacts_on_grid(tmp_path):
    prim = Rppd(w=0.5e-6, l=1.695e-6)
    assert prim.name == "rppd_w0p5_l1p695_s1_ring"
    layout = kit.new_layout()
    layout.read(str(prim.write_gds(tmp_path)))
    boxes = contacts(layout, layout.top_cell())
    print(f"{prim.name}: {len(boxes)} contacts")
    off = [box for box in boxes if any(value % kit.GRID for value in (box.left, box.bottom, box.right, box.top))]
    assert not off, off[:4]


@pytest.mark.parametrize("values", [
    pytest.param(dict(w=5.48e-6, l=2.26e-6, count=6, sw_w=4.64e-6, sw_l=0.185e-6, sw_nf=1), id="short-gate-bar"),
    pytest.param(dict(w=4.695e-6, l=13.79e-6, count=1, sw_w=20.65e-6, sw_l=0.225e-6, sw_nf=7), id="odd-switch-middle"),
])
def test_cmim_odd_sizes_draw(values):
    prim = CmimBank(**values)
    print(f"drawing {prim.name}")
    assert prim.drawing.cell.bbox().width() > nm_rule("Mim_a")


# Widening on the grid

@pytest.mark.parametrize("shortfall, growth", [(-5, 0), (0, 0), (1, 5), (10, 5), (11, 10), (20, 10)])
def test_side_growth_covers_shortfall_on_grid(shortfall, growth):
    assert side_growth(shortfall) == growth
    assert 2 * side_growth(shortfall) >= shortfall
