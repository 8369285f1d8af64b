# Drawing grid of the shared canvas

import klayout.db as db
import pytest

from desta import kit
from desta.prim import CmimBank, Rppd
from desta.views.draw import Canvas, cut_starts, nm_rule, side_growth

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


# Shapes and instances off the grid

@pytest.mark.parametrize("corner", [(3, 0, 100, 100), (0, 0, 100, 102), (0, -7, 100, 100)])
def test_rect_off_grid_refused(corner):
    drawing = canvas()
    with pytest.raises(ValueError, match="off the 5 nm drawing grid"):
        drawing.rect("Metal1", *corner)
    assert drawing.cell.is_empty()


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
