# Block layout board

import klayout.db as db
import pytest

from desta import kit
from desta.block.base import Instance
from desta.block.board import INSTANCE_KEY, Board, box, nm
from desta.prim import Rppd
from desta.views.draw import nm_rule

# The bleed resistor: a small cell whose pin a is off centre both ways
RESISTOR = Rppd(r=20e3, w=0.5e-6)
CELL = (6920, 12850)
PIN_A = db.Box(1250, 1210, 1710, 1510)

# Lower-left corner of every placement, in um
X, Y = 10.0, 20.0

CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
        "TopMetal1": "TopVia2"}


def shapes(board: Board, layer: str) -> list[db.Box]:
    return [shape.bbox() for shape in board.cell.shapes(kit.layer(board.layout, layer)).each()]


def resistor(name: str = "Xbleed") -> Instance:
    return Instance(name, RESISTOR, {"a": "a", "b": "b", "vss": "vss"})


@pytest.mark.parametrize("value, expected", [
    (1.2324, 1230), (1.2326, 1235), (1.2376, 1240), (-0.0026, -5), (-0.0024, 0), (100.0, 100000), (0.0, 0),
])
def test_nm_rounds_to_grid(value, expected):
    print(f"nm({value}) = {nm(value)}, expected {expected}")
    assert nm(value) == expected
    assert nm(value) % kit.GRID == 0


def test_box_orders_corners():
    print("box from corners given in either order")
    assert box(3.0, 4.0, 1.0, 2.0) == db.Box(1000, 2000, 3000, 4000) == box(1.0, 2.0, 3.0, 4.0)


@pytest.mark.parametrize("turn, mirror, pin", [
    # Turn by 90: (x, y) goes to (height - y, x) from the corner
    pytest.param(90, False, db.Box(21340, 21250, 21640, 21710), id="turn90"),
    # Turn by 180: (x, y) goes to (width - x, height - y)
    pytest.param(180, False, db.Box(15210, 31340, 15670, 31640), id="turn180"),
    # Mirror about x: (x, y) goes to (x, height - y)
    pytest.param(0, True, db.Box(11250, 31340, 11710, 31640), id="mirror"),
    # Both, as the n-side row of the VCO: (x, y) goes to (width - x, y)
    pytest.param(180, True, db.Box(15210, 21210, 15670, 21510), id="turn180-mirror"),
])
def test_place_corner_and_pins(turn, mirror, pin):
    board = Board("block")
    cell, pins = board.part_cell(RESISTOR)
    assert cell.bbox() == db.Box(0, 0, *CELL)
    assert [item.box for item in pins if item.port == "a"] == [PIN_A]

    placed = board.place(resistor(), X, Y, turn, mirror)
    turned = turn % 180 == 90
    size = CELL[::-1] if turned else CELL
    print(f"turn {turn}, mirror {mirror}: outline {placed.box}, pin a {placed.pin('a')}, by hand {pin}")
    assert (placed.box.left, placed.box.bottom) == (nm(X), nm(Y))
    assert (placed.box.width(), placed.box.height()) == size
    assert placed.pin("a") == pin
    assert placed.metal("a") == "Metal1"

    # The GDS instance agrees with the record, and carries its name
    [instance] = list(board.cell.each_inst())
    assert instance.property(INSTANCE_KEY) == "Xbleed"
    assert instance.bbox() == placed.box
    assert PIN_A.transformed(instance.trans) == pin


def test_place_refuses_name_twice():
    board = Board("block")
    board.place(resistor(), X, Y)
    print("Xbleed placed a second time")
    with pytest.raises(ValueError, match="Xbleed placed twice"):
        board.place(resistor(), X + 20, Y)


def test_place_refuses_overlap():
    board = Board("block")
    first = board.place(resistor("Xone"), X, Y)
    width = first.box.width() / 1000
    print(f"cells {width:g} um wide, the second placed 5 nm into the first and then touching it")
    with pytest.raises(ValueError, match="Xtwo would overlap Xone"):
        board.place(resistor("Xtwo"), X + width - 0.005, Y)
    assert len(list(board.cell.each_inst())) == 1
    board.place(resistor("Xtwo"), X + width, Y)


def test_part_cell_drawn_once():
    board = Board("block")
    board.place(resistor("Xone"), X, Y)
    board.place(resistor("Xtwo"), X + 20, Y)
    names = [cell.name for cell in board.layout.each_cell() if cell.name == RESISTOR.name]
    print(f"two instances, cells named {RESISTOR.name}: {len(names)}")
    assert len(names) == 1
    assert {instance.property(INSTANCE_KEY) for instance in board.cell.each_inst()} == {"Xone", "Xtwo"}


def test_stack_every_metal_and_via():
    board = Board("block")
    pad = box(0.0, 0.0, 10.0, 10.0)
    board.stack(pad, "Metal1", "TopMetal2")
    for metal in kit.METALS:
        print(f"{metal}: {shapes(board, metal)}")
        assert shapes(board, metal) == [pad]

    # Cuts of the kit's size, centred in the pad with the kit's enclosure (the narrow one of the lower vias)
    enclosure = {"Via1": nm_rule("V1_c"), "TopVia1": 420, "TopVia2": 500}
    size = {"Via1": nm_rule("V1_a"), "TopVia1": nm_rule("TV1_a"), "TopVia2": nm_rule("TV2_a")}
    for lower, cut in CUTS.items():
        found = shapes(board, cut)
        margin = enclosure.get(cut, nm_rule("Vn_c"))
        left = min(item.left for item in found) - pad.left
        right = pad.right - max(item.right for item in found)
        bottom = min(item.bottom for item in found) - pad.bottom
        top = pad.top - max(item.top for item in found)
        print(f"{cut} over {lower}: {len(found)} cuts, margins {left} {right} {bottom} {top} nm, at least {margin}")
        assert found
        assert all(pad.contains(item.p1) and pad.contains(item.p2) for item in found)
        assert min(left, right, bottom, top) >= margin
        assert abs(left - right) <= kit.GRID and abs(bottom - top) <= kit.GRID
        side = size.get(cut, nm_rule("Vn_a"))
        assert {(item.width(), item.height()) for item in found} == {(side, side)}


@pytest.mark.parametrize("low, high, side, cut, margin", [
    pytest.param("Metal5", "TopMetal1", 1.26, "TopVia1", 420, id="topvia1"),
    pytest.param("TopMetal1", "TopMetal2", 1.9, "TopVia2", 500, id="topvia2"),
])
def test_stack_least_box_holds_one_cut(low, high, side, cut, margin):
    board = Board("block")
    pad = box(0.0, 0.0, side, side)
    board.stack(pad, low, high)
    found = shapes(board, cut)
    print(f"{cut} in a {side} um pad: {found}")
    assert found == [pad.enlarged(-margin, -margin)]


@pytest.mark.parametrize("low, high, side, cut", [
    pytest.param("Metal5", "TopMetal1", 1.255, "TopVia1", id="topvia1"),
    pytest.param("TopMetal1", "TopMetal2", 1.895, "TopVia2", id="topvia2"),
])
def test_stack_refuses_box_under_one_cut(low, high, side, cut):
    board = Board("block")
    print(f"{low} to {high} in a {side} um pad")
    with pytest.raises(ValueError, match=f"no room for a {cut} cut"):
        board.stack(box(0.0, 0.0, side, side), low, high)


@pytest.mark.parametrize("low, high", [("Metal3", "Metal3"), ("TopMetal1", "Metal2")])
def test_stack_refuses_no_metal_between(low, high):
    board = Board("block")
    print(f"stack from {low} to {high}")
    with pytest.raises(ValueError, match=f"no metal between {low} and {high}"):
        board.stack(box(0.0, 0.0, 5.0, 5.0), low, high)


def test_stack_keeps_first_pad():
    board = Board("block")
    bar = box(0.0, 0.0, 10.0, 0.3)
    pad = box(2.0, 0.0, 4.0, 2.0)
    board.stack(pad, "Metal1", "Metal3", first=bar)
    cuts = shapes(board, "Via1")
    print(f"Metal1: {shapes(board, 'Metal1')}, Metal2: {shapes(board, 'Metal2')}, Via1: {cuts}")
    assert shapes(board, "Metal1") == []
    assert shapes(board, "Metal2") == shapes(board, "Metal3") == [pad]
    assert cuts and all((bar & pad).contains(item.p1) and (bar & pad).contains(item.p2) for item in cuts)


def test_finish_moves_corner_to_origin():
    board = Board("block")
    board.wire("Metal2", -30.0, -40.0, 10.0, 5.0)
    board.label("out", "Metal2", box(-30.0, -40.0, -29.0, -39.0), pin=True)
    board.place(resistor(), 12.0, -10.0)
    before = board.cell.bbox()
    board.finish()
    after = board.cell.bbox()
    print(f"outline {before} moved to {after}; pin {board.canvas.pins[0].box}")
    assert (after.left, after.bottom) == (0, 0)
    assert (after.width(), after.height()) == (before.width(), before.height())
    assert board.canvas.pins[0].box == db.Box(0, 0, 1000, 1000)
    [instance] = list(board.cell.each_inst())
    assert (instance.bbox().left, instance.bbox().bottom) == (nm(12.0) + 30000, nm(-10.0) + 40000)
