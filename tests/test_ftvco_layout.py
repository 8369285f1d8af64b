# VCO block layout

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from desta import extract, kit
from desta.block import FtVco, read_design
from desta.block.board import INSTANCE_KEY
from desta.block.ftvco_draw import TANK1_ROUTE
from desta.prim import DiffPair
from desta.prim.inductor import spiral_centre
from test_extract import connected, effective, parse_netlist, sheet_resistance
from test_ftvco import DESIGN, desta
from test_prims import read_lef

INNER = {"s1p", "s1n", "tap", "tailg", "bpp", "bpn", "bgp", "bgn", "btail", "bref"}

# Pairs of instances whose cells may overlap; none may
ALLOWED = set()

# Hand figures of the tank-1 route: a corner square counts as 0.56 square, the circulating current is
# the design review's peak figure, in A
CORNER_SQUARES = 0.56
TANK_PEAK = 19e-3

# Small MOS of the route case, placed this far below the route, in nm
CASE_PAIR = DiffPair(w=2.64e-6, nf=4)
CASE_GAP = 100000


@dataclass
class Views:
    folder: Path
    layout: db.Layout
    top: db.Cell
    lef: dict
    description: dict


@pytest.fixture(scope="module")
def views(tmp_path_factory) -> Views:
    folder = tmp_path_factory.mktemp("ftvco_layout")
    result = desta(folder, "block", "ftvco", "--spec", str(DESIGN), "-o", "out", "--no-pex")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    out = folder / "out"
    layout = db.Layout()
    layout.read(str(out / "ftvco.gds"))
    top = layout.cell("ftvco")
    assert top is not None, "no cell ftvco"
    return Views(out, layout, top, read_lef(out / "ftvco.lef"), json.loads((out / "ftvco.json").read_text()))


@pytest.fixture(scope="module")
def vco() -> FtVco:
    return read_design(FtVco, DESIGN)


def placed(top: db.Cell) -> dict[str, db.Instance]:
    found = {}
    for instance in top.each_inst():
        name = instance.property(INSTANCE_KEY)
        assert name is not None, f"instance of {instance.cell.name} without property {INSTANCE_KEY}"
        assert name not in found, f"{name} placed twice"
        found[name] = instance
    return found


def texts(layout: db.Layout, cell: db.Cell, datatype: int = kit.TEXT_DATATYPE) -> list[tuple[str, str, db.Point]]:
    """Texts of one cell on the metals: (text, metal, point)."""
    found = []
    for metal in kit.METALS:
        index = layout.find_layer(kit.LAYERS[metal][0], datatype)
        if index is not None:
            found += [(shape.text_string, metal, shape.text_pos) for shape in cell.shapes(index).each()
                      if shape.is_text()]
    return found


def pins(layout: db.Layout, cell: db.Cell) -> dict[str, list[tuple[str, db.Box]]]:
    """Pin boxes of one cell by the text inside each: {port: [(metal, box)]}; a box without exactly one
    text fails."""
    found = {}
    labels = texts(layout, cell)
    for metal in kit.METALS:
        index = layout.find_layer(kit.LAYERS[metal][0], kit.PIN_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            inside = [text for text, where, point in labels if where == metal and shape.bbox().contains(point)]
            assert len(inside) == 1, f"{cell.name}: {metal} pin box {shape.bbox()} holds texts {inside}"
            found.setdefault(inside[0], []).append((metal, shape.bbox()))
    return found


def pin_of(layout: db.Layout, instance: db.Instance, port: str) -> db.Box:
    """A placed primitive's pin box in the block."""
    [(_, box)] = pins(layout, instance.cell)[port]
    return box.transformed(instance.trans)


def test_every_instance_placed_once(views, vco):
    found = placed(views.top)
    listed = {item["name"]: item["cell"] for item in views.description["instances"]}
    print(f"{len(found)} placed instances, {len(listed)} in the description")
    assert listed == {instance.name: instance.part.name for instance in vco.wired()}
    assert set(found) == set(listed)
    for name, instance in found.items():
        assert instance.cell.name == listed[name], name
        assert instance.size() == 1, name
    assert len(list(views.top.each_inst())) == len(listed)


def test_every_port_has_one_pin(views):
    found = pins(views.layout, views.top)
    print(f"top-cell pins: {found}")
    assert set(found) == set(FtVco.ports)
    assert list(views.lef["pins"]) == list(FtVco.ports)
    for port in FtVco.ports:
        assert len(found[port]) == 1, f"{port}: {found[port]}"
        [(metal, box)] = found[port]
        [(layer, rects)] = views.lef["pins"][port].items()
        rect = tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top))
        print(f"{port}: GDS {metal} {rect}, LEF {layer} {rects}")
        assert layer == metal
        assert rects == [pytest.approx(rect, abs=5e-4)]


def test_every_inner_net_labelled(views, vco):
    nets = {net for instance in vco.wired() for net in instance.nets.values()} - set(FtVco.ports)
    assert nets == INNER
    labels = texts(views.layout, views.top)
    for net in sorted(INNER):
        found = [(metal, point) for text, metal, point in labels if text == net]
        print(f"{net}: {found}")
        assert found, f"inner net {net} has no label in the top cell"

        # Every label lies on drawn metal of its layer
        for metal, point in found:
            region = db.Region(views.top.begin_shapes_rec(kit.layer(views.layout, metal)))
            assert not region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), \
                f"{net} label on {metal} at {point} lies on no {metal}"


def test_coil_centres_as_placed(views, vco):
    found = placed(views.top)
    coils = vco.placement.coils()
    centres = {}
    for field, place in coils.items():
        coil = getattr(vco, field)
        instance = found[f"X{field}"]
        corner = coil.drawing.cell.bbox()
        centre = spiral_centre(coil) - db.Vector(corner.left, corner.bottom)
        centres[field] = instance.trans * centre
        print(f"{field}: centre {centres[field]} nm, turn {instance.trans.angle * 90}, "
              f"mirror {instance.trans.is_mirror()}; design {place}")
        assert (instance.trans.angle * 90, instance.trans.is_mirror()) == (place.angle, place.mirror)
    for field, place in coils.items():
        drawn = centres[field] - centres["tank1"]
        wanted = ((place.x - coils["tank1"].x) * 1e9, (place.y - coils["tank1"].y) * 1e9)
        print(f"{field} from tank1: drawn ({drawn.x}, {drawn.y}) nm, design ({wanted[0]:.0f}, {wanted[1]:.0f}) nm")
        assert abs(drawn.x - wanted[0]) <= 5 and abs(drawn.y - wanted[1]) <= 5


def test_no_cells_overlap(views):
    found = sorted(placed(views.top).items())
    overlaps = []
    for index, (first, one) in enumerate(found):
        for second, other in found[index + 1:]:
            common = one.bbox() & other.bbox()
            if not common.empty() and common.area() > 0 and (first, second) not in ALLOWED:
                overlaps.append(f"{first} and {second} over {common}")
    print(f"{len(found)} cells, overlaps: {overlaps}")
    assert overlaps == []


def test_size_matches_lef(views):
    outline = views.top.bbox()
    width, height = outline.width() / 1000, outline.height() / 1000
    print(f"outline {outline}, LEF SIZE {views.lef['size']}")
    assert (outline.left, outline.bottom) == (0, 0)
    assert views.lef["size"] == pytest.approx((width, height), abs=5e-4)


# Tank-1 route by hand

@dataclass
class Leg:
    box: db.Box
    vertical: bool

    @property
    def width(self) -> int:
        return self.box.width() if self.vertical else self.box.height()


def route_legs(top_boxes: list[db.Box]) -> list[db.Box]:
    """The route's boxes with those inside another dropped and the pieces of one leg joined."""
    boxes = [item for item in top_boxes if not item.empty()]
    joined = True
    while joined:
        joined = False
        for index, one in enumerate(boxes):
            for other in boxes[index + 1:]:
                across = (one.left, one.right) == (other.left, other.right) or \
                         (one.bottom, one.top) == (other.bottom, other.top)
                if one.contains(other.p1) and one.contains(other.p2) or \
                        other.contains(one.p1) and other.contains(one.p2) or across and one.touches(other):
                    boxes.remove(one)
                    boxes.remove(other)
                    boxes.append(one + other)
                    joined = True
                    break
            if joined:
                break
    return boxes


def chain(boxes: list[db.Box], start: db.Point) -> list[Leg]:
    """Order the legs from the one that holds start, each touching the next."""
    [first] = [item for item in boxes if item.contains(start)]
    legs = [first]
    left = [item for item in boxes if item != first]
    while left:
        [following] = [item for item in left if item.touches(legs[-1])]
        legs.append(following)
        left.remove(following)
    return [Leg(item, item.height() > item.width()) for item in legs]


def corner(one: Leg, other: Leg) -> db.Box:
    """The square where a vertical and a horizontal leg cross, which either of them may hold."""
    assert one.vertical != other.vertical, f"legs {one.box} and {other.box} run the same way"
    upright, level = (one, other) if one.vertical else (other, one)
    square = db.Box(upright.box.left, level.box.bottom, upright.box.right, level.box.top)
    assert square.width() == square.height(), f"corner {square} is not square"
    assert (db.Region(square) - db.Region(one.box) - db.Region(other.box)).is_empty(), f"corner {square} not drawn"
    return square


def along(leg: Leg, point: db.Point) -> int:
    return point.y if leg.vertical else point.x


def span(leg: Leg, square: db.Box) -> tuple[int, int]:
    return (square.bottom, square.top) if leg.vertical else (square.left, square.right)


def gap(one: tuple[int, int], other: tuple[int, int]) -> int:
    """Length between two spans along a leg, in nm."""
    return max(one[0], other[0]) - min(one[1], other[1])


def segment_table(legs: list[Leg], start: db.Point, end: db.Point) -> list[dict]:
    """Each leg's width, its length between the labels and its drawn length, both without corner squares."""
    squares = [corner(one, other) for one, other in zip(legs, legs[1:])]
    rows = []
    for index, leg in enumerate(legs):
        before = span(leg, squares[index - 1]) if index else None
        after = span(leg, squares[index]) if index < len(squares) else None
        ends = (leg.box.bottom, leg.box.top) if leg.vertical else (leg.box.left, leg.box.right)
        label = along(leg, start if index == 0 else end)
        if before is None:
            between = gap((label, label), after)
            drawn = gap((ends[0], ends[0]), after) if label < after[0] else gap(after, (ends[1], ends[1]))
        elif after is None:
            between = gap(before, (label, label))
            drawn = gap(before, (ends[0], ends[0])) if label < before[0] else gap(before, (ends[1], ends[1]))
        else:
            between = drawn = gap(before, after)
        rows.append({"leg": index + 1, "run": "vertical" if leg.vertical else "horizontal",
                     "width": leg.width / 1000, "between": between / 1000, "drawn": drawn / 1000})
    return rows


def route_case(route: db.Region, start: db.Point, end: db.Point, folder: Path) -> tuple[Path, Path]:
    """A layout of the route alone, labelled wa at start and wb at end, with a small pair far below it so that
    Magic's resistance extraction runs, and its schematic."""
    kit.load_library()
    layout = kit.new_layout()
    top = layout.create_cell("route")
    top.shapes(kit.layer(layout, "TopMetal1")).insert(route)
    text = layout.layer(kit.LAYERS["TopMetal1"][0], kit.TEXT_DATATYPE)
    for name, point in (("wa", start), ("wb", end)):
        top.shapes(text).insert(db.Text(name, point.x, point.y))

    # Place the pair far under the route and label its pins
    layout.read(str(CASE_PAIR.write_gds(folder / "pair")))
    cell = layout.cell(CASE_PAIR.name)
    shift = db.Trans(route.bbox().left, route.bbox().bottom - CASE_GAP - cell.bbox().height())
    instance = top.insert(db.CellInstArray(cell.cell_index(), shift))
    instance.set_property(INSTANCE_KEY, "Xpair")
    for pin in CASE_PAIR.drawing.pins:
        layer = layout.layer(kit.LAYERS[pin.metal][0], kit.TEXT_DATATYPE)
        centre = pin.box.transformed(shift).center()
        top.shapes(layer).insert(db.Text(pin.port, centre.x, centre.y))

    gds = folder / "route.gds"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(gds), options)
    ports = ["wa", "wb", *CASE_PAIR.ports]
    schematic = folder / "route.spice"
    schematic.write_text("\n".join(["* tank-1 route of ftvco with a small pair", CASE_PAIR.spice(),
                                    f".subckt route {' '.join(ports)}",
                                    f"Xpair {' '.join(CASE_PAIR.ports)} {CASE_PAIR.name}", ".ends route", ""]))
    return gds, schematic


def test_tank1_route_by_hand(views, tmp_path):
    found = placed(views.top)
    stub = pin_of(views.layout, found["Xtank1"], "la")
    plate = pin_of(views.layout, found["Xbank_p"], "top")
    bank = found["Xbank_p"].bbox()

    # Select the top cell's TopMetal1 piece on the la stub, inside the window from the bank plate's outer
    # edge and the bank's bottom to the stub's far corner
    window = db.Box(plate.left, bank.bottom, stub.right, stub.top)
    layer = kit.layer(views.layout, "TopMetal1")
    shapes = list(views.top.shapes(layer).each())
    assert all(shape.is_box() for shape in shapes), "the top cell's TopMetal1 holds shapes other than boxes"
    drawn = [shape.box for shape in shapes]
    piece = db.Region(drawn).merged().interacting(db.Region(stub))
    route = (piece & db.Region(window)).merged()
    assert route.count() == 1, f"the route is {route.count()} pieces"
    start = stub.center()
    end = plate.center()
    assert route.interacting(db.Region(plate)).count() == 1, "the route does not reach the bank plate"

    # Cut the route into legs and tabulate them
    boxes = [item & window for item in drawn if not piece.interacting(db.Region(item)).is_empty()]
    legs = chain(route_legs(boxes), start)
    rows = segment_table(legs, start, end)
    print(f"window {window}; labels wa at {start} (la stub), wb at {end} (bank plate)")
    print(f"{'leg':>4} {'run':>10} {'width um':>9} {'between um':>11} {'drawn um':>9} {'squares':>8}")
    for row in rows:
        print(f"{row['leg']:>4} {row['run']:>10} {row['width']:>9.3f} {row['between']:>11.3f} {row['drawn']:>9.3f} "
              f"{row['between'] / row['width']:>8.3f}")
    corners = len(legs) - 1
    print(f"{corners} corner squares of {CORNER_SQUARES} square each")
    assert [leg.vertical for leg in legs] == [True, False, True, False]
    assert {row["width"] for row in rows} == {TANK1_ROUTE}

    # Hand figures from the table
    sheet, line, rule = sheet_resistance("TopMetal1")
    per_area, per_edge = kit.magic_substrate_cap("TopMetal1")
    width = TANK1_ROUTE
    squares = sum(row["between"] / row["width"] for row in rows) + corners * CORNER_SQUARES
    hand_ohm = sheet * squares
    centreline = sum(row["drawn"] for row in rows) + corners * width
    area, perimeter = width * centreline, 2 * centreline + 2 * width
    hand_farad = (per_area * area + per_edge * perimeter) * 1e-18
    print(f"TopMetal1 {sheet * 1e3:g} mohm/sq (line {line} of {kit.magic_extract_file().name}: {rule}), "
          f"{per_area} aF/um2 and {per_edge} aF/um")
    print(f"drawn: area {route.area() / 1e6:.3f} um2, perimeter {route.perimeter() / 1e3:.3f} um; "
          f"table: {area:.3f} um2, {perimeter:.3f} um")
    assert route.area() / 1e6 == pytest.approx(area, abs=1e-3)
    assert route.perimeter() / 1e3 == pytest.approx(perimeter, abs=1e-3)

    # Extract the route alone
    folder = tmp_path / "case"
    folder.mkdir()
    gds, schematic = route_case(route, start, end, folder)
    output = folder / "pex" / "route.spice"
    extract.extract(gds, "route", schematic, output, folder / "work", "vss", resistance=True)
    netlist = parse_netlist(output)
    resistors = list(netlist.resistors.values())
    ohm = effective(resistors, "wa", "wb")
    wire = connected(resistors, "wa")
    farad = sum(value for first, second, value in netlist.capacitors.values()
                if {first, second} & wire and {first, second} - wire == {"vss"})
    print(f"R: hand {sheet:g} x {squares:.3f} squares = {hand_ohm * 1e3:.2f} mohm, extracted {ohm * 1e3:.2f} mohm "
          f"({(ohm / hand_ohm - 1) * 100:+.1f} %)")
    print(f"C: hand {area:.2f} um2 x {per_area} + {perimeter:.2f} um x {per_edge} = {hand_farad * 1e15:.3f} fF, "
          f"extracted {farad * 1e15:.3f} fF ({(farad / hand_farad - 1) * 100:+.1f} %)")
    density = TANK_PEAK * 1e3 / width
    print(f"current density: {TANK_PEAK * 1e3:g} mA peak on the {width:g} um route, {density:.3f} mA/um")
    assert not [name for name, (first, second, _) in netlist.capacitors.items()
                if {first, second} & wire and {first, second} - wire - {"vss"}]
    assert ohm == pytest.approx(hand_ohm, rel=0.2)
    assert farad == pytest.approx(hand_farad, rel=0.2)


# Design files whose layout must still build, or be refused by name

def variant(tmp_path: Path, old: str, new: str) -> Path:
    text = DESIGN.read_text()
    assert old in text, old
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    pytest.param('w = "64u"\nl = "0.13u"\nnf = 32', 'w = "4u"\nl = "0.13u"\nnf = 4', id="pair-a-sixteenth"),
    pytest.param('w = "8.6u"\nl = "8.6u"\n', 'w = "8.6u"\nl = "8.6u"\ncount = 4\ncolumns = 4\n', id="cs-four-in-a-row"),
])
def test_variant_builds_without_overlap(tmp_path, old, new):
    """The pair's and Cs's routes follow their cells' sizes, so the faults' designs still draw."""
    vco = read_design(FtVco, variant(tmp_path, old, new))
    board = vco.drawing
    boxes = {name: placed.box for name, placed in board.placed.items()}
    print(f"{len(boxes)} cells placed, block {board.cell.bbox().width() / 1000:g} by "
          f"{board.cell.bbox().height() / 1000:g} um")
    assert set(boxes) == {instance.name for instance in vco.wired()}


def test_cs_too_tall_refused(tmp_path):
    vco = read_design(FtVco, variant(tmp_path, 'w = "8.6u"\nl = "8.6u"\n', 'w = "17.2u"\nl = "17.2u"\n'))
    with pytest.raises(Exception, match="field 'layout': Cs .* does not fit between the pair and tank 2"):
        vco.drawing
    print("a 17.2 um Cs is refused by name")
