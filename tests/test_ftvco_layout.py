# VCO block layout

import json
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from desta import extract, kit
from desta.checks import spacing
from desta.block import FtVco, read_design
from desta.block.board import INSTANCE_KEY
from desta.block.ftvco_draw import TANK1_ROUTE, VTUNE_RISER, VTUNE_STRAP
from desta.measure import startup
from desta.prim import DiffPair
from desta.prim.inductor import spiral_centre
from desta.prim.mirror import MODELS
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

# Largest resistance between the varactors' control bars in the extracted block, in ohm. The 0.6 um
# Metal4 line that joined them before the TopMetal2 strap gave about 25 ohm.
CONTROL_LIMIT = 5.0

# Tail output fingers of the wide-tail build, well past the design's
WIDE_TAIL = 300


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


def tail_variant(folder: Path, output: int) -> Path:
    """The design file with the tail mirror's output fingers changed."""
    text, count = re.subn(r"(\[tail\]\n(?:[^\[\n]*\n)*?output = )\d+\n", lambda match: f"{match[1]}{output}\n",
                          DESIGN.read_text())
    assert count == 1, f"{DESIGN}: no output line in [tail]"
    path = folder / f"tail_{output}.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, vco) -> dict[str, Path]:
    """Output folders of the design and of its wide-tail variant, both built with extraction.

    The two builds run side by side, because each spends about a minute in Magic.
    """
    folder = tmp_path_factory.mktemp("ftvco_pex")
    designs = {"design": DESIGN, f"tail-{WIDE_TAIL}": tail_variant(folder, WIDE_TAIL)}
    print(f"tail output fingers: design {vco.tail.output}, wide {WIDE_TAIL}")
    runs = {}
    for name, design in designs.items():
        (folder / name).mkdir()
        words = ["block", "ftvco", "--spec", str(design), "-o", "out"]
        print(f"{name}: desta {' '.join(words)}")
        runs[name] = subprocess.Popen([sys.executable, "-m", "desta.cli", *words], cwd=folder / name,
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {name: (run.communicate(timeout=900), run.returncode) for name, run in runs.items()}
    for name, ((stdout, stderr), status) in results.items():
        print(f"{name}:\n{stdout}")
        assert status == 0, f"{name}: {stderr}"
    return {name: folder / name / "out" for name in designs}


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


def route_case(route: db.Region, start: db.Point, end: db.Point, folder: Path,
               metal: str = "TopMetal1") -> tuple[Path, Path]:
    """A layout of the route alone on one metal, labelled wa at start and wb at end, with a small pair far below
    it so that Magic's resistance extraction runs, and its schematic."""
    kit.load_library()
    layout = kit.new_layout()
    top = layout.create_cell("route")
    top.shapes(kit.layer(layout, metal)).insert(route)
    text = layout.layer(kit.LAYERS[metal][0], kit.TEXT_DATATYPE)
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
    schematic.write_text("\n".join([f"* {metal} route of ftvco with a small pair", CASE_PAIR.spice(),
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


# Control strap by hand

def bend(riser: Leg, strap: Leg) -> tuple[db.Box, float]:
    """The corner where a riser turns into the strap's end, and its squares.

    A square corner counts as CORNER_SQUARES. The riser is wider than the strap, so the corner's
    squares along its centre line, (strap width / 2) / riser width + (riser width / 2) / strap width,
    which are 1 for a square corner, are scaled by the same factor.
    """
    assert riser.vertical and not strap.vertical, f"legs {riser.box} and {strap.box} are not a riser and a strap"
    square = riser.box & strap.box
    assert square == db.Box(riser.box.left, strap.box.bottom, riser.box.right, strap.box.top), \
        f"the strap {strap.box} does not run across the riser {riser.box}"
    assert riser.box.top == strap.box.top, f"the riser {riser.box} reaches past the strap {strap.box}"
    assert square.left == strap.box.left or square.right == strap.box.right, \
        f"the strap {strap.box} runs on past the riser {riser.box}"
    ratio = strap.width / riser.width
    return square, CORNER_SQUARES * (ratio / 2 + 1 / (2 * ratio))


def control_pieces(netlist) -> dict[str, str]:
    """The vtune piece of each tank-1 node's varactors: MOS devices with the gate on the node and drain
    and source on vtune."""
    found = {"t1p": set(), "t1n": set()}
    for name, (nodes, model, _) in netlist.devices.items():
        if not re.search(r"(?i)[np]mos", model):
            continue
        assert len(nodes) == 4, f"{name} ({model}) has {len(nodes)} nodes"
        drain, gate, source, _ = nodes
        if not (startup.piece_of(drain, "vtune") and startup.piece_of(source, "vtune")):
            continue
        for node, pieces in found.items():
            if startup.piece_of(gate, node):
                print(f"{name} {' '.join(nodes)} {model}: varactor on {node}")
                pieces.update((drain, source))
    for node, pieces in found.items():
        assert len(pieces) == 1, f"the varactors on {node} have their control on pieces {sorted(pieces)}"
    return {node: pieces.pop() for node, pieces in found.items()}


def test_vtune_strap_by_hand(views, extracted, tmp_path):
    # Select the TopMetal2 piece under the strap's vtune label
    layer = kit.layer(views.layout, "TopMetal2")
    shapes = list(views.top.shapes(layer).each())
    assert all(shape.is_box() for shape in shapes), "the top cell's TopMetal2 holds shapes other than boxes"
    drawn = [shape.box for shape in shapes]
    [label] = [point for text, metal, point in texts(views.layout, views.top) if (text, metal) == ("vtune", "TopMetal2")]
    piece = db.Region(drawn).merged().interacting(db.Region(db.Box(label, label).enlarged(1, 1)))
    assert piece.count() == 1, f"the vtune label lies on {piece.count()} TopMetal2 pieces"
    boxes = [item for item in drawn if not piece.interacting(db.Region(item)).is_empty()]

    # Put the ends in the middle of each riser's pad, where its TopVia2 cuts land
    joined = route_legs(boxes)
    cuts = db.Region(views.top.begin_shapes_rec(kit.layer(views.layout, "TopVia2"))) & piece
    pads = sorted(((cuts & db.Region(item)).bbox() for item in joined if item.height() > item.width()),
                  key=lambda pad: pad.left)
    assert len(pads) == 2 and not any(pad.empty() for pad in pads), f"riser pads with TopVia2 cuts: {pads}"
    start, end = pads[0].center(), pads[1].center()
    legs = chain(joined, start)
    assert [leg.vertical for leg in legs] == [True, False, True], [leg.box for leg in legs]
    assert legs[2].box.contains(end)
    first, strap, last = legs
    corners = [bend(first, strap), bend(last, strap)]

    # Tabulate legs and corners along the path
    (left_corner, _), (right_corner, _) = corners
    lengths = [left_corner.bottom - start.y, gap((left_corner.left, left_corner.right),
                                                 (right_corner.left, right_corner.right)), right_corner.bottom - end.y]
    rows = []
    for index, leg in enumerate(legs):
        rows.append(("riser" if leg.vertical else "strap", f"{leg.width / 1000:.3f}", f"{lengths[index] / 1000:.3f}",
                     lengths[index] / leg.width))
        if index < len(corners):
            square, count = corners[index]
            rows.append(("corner", f"{square.width() / 1000:g} x {square.height() / 1000:g}", "", count))
    print(f"vtune label at {label}; path from {start} to {end}, pads {pads}")
    print(f"{'part':>7} {'width um':>12} {'length um':>10} {'squares':>8}")
    for part, width, length, squares in rows:
        print(f"{part:>7} {width:>12} {length:>10} {squares:>8.3f}")
    assert strap.width == VTUNE_STRAP * 1000
    assert min(first.width, last.width) >= VTUNE_RISER * 1000

    # Hand figure from the table
    sheet, line, rule = sheet_resistance("TopMetal2")
    squares = sum(row[3] for row in rows)
    hand_ohm = sheet * squares
    print(f"TopMetal2 {sheet * 1e3:g} mohm/sq (line {line} of {kit.magic_extract_file().name}: {rule})")

    # Extract the piece alone
    folder = tmp_path / "case"
    folder.mkdir()
    gds, schematic = route_case(piece, start, end, folder, "TopMetal2")
    output = folder / "pex" / "route.spice"
    extract.extract(gds, "route", schematic, output, folder / "work", "vss", resistance=True)
    ohm = effective(list(parse_netlist(output).resistors.values()), "wa", "wb")
    print(f"strap: hand {sheet:g} x {squares:.3f} squares = {hand_ohm * 1e3:.1f} mohm, extracted "
          f"{ohm * 1e3:.1f} mohm ({(ohm / hand_ohm - 1) * 100:+.1f} %)")

    # Measure control to control in the whole block
    netlist = parse_netlist(extracted["design"] / "pex" / "ftvco.spice")
    controls = control_pieces(netlist)
    between = effective(list(netlist.resistors.values()), controls["t1p"], controls["t1n"])
    print(f"control to control in the extracted block: {controls['t1p']} to {controls['t1n']} {between:.2f} ohm, "
          f"limit {CONTROL_LIMIT:g} ohm")
    assert ohm == pytest.approx(hand_ohm, rel=0.2)
    assert between < CONTROL_LIMIT


# Design files whose layout must still build, or be refused by name

def variant(tmp_path: Path, old: str, new: str) -> Path:
    text = DESIGN.read_text()
    assert old in text, old
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    pytest.param('w = "64u"\nl = "0.13u"\nnf = 32', 'w = "4u"\nl = "0.13u"\nnf = 4', id="pair-a-sixteenth"),
    pytest.param('[cs]\nw = "4u"\nl = "4u"\n', '[cs]\nw = "6u"\nl = "6u"\ncount = 4\ncolumns = 4\n', id="cs-fault"),
    pytest.param('[cs]\nw = "4u"\nl = "4u"\n', '[cs]\nw = "9.5u"\nl = "9.5u"\n', id="cs-tallest"),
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
    """Cs's cell stands 4.05 um taller than its plate and the design leaves it 13.56 um, so Cs fits up to
    9.51 um: 9.5 um builds and 9.55 um is refused."""
    vco = read_design(FtVco, variant(tmp_path, '[cs]\nw = "4u"\nl = "4u"\n', '[cs]\nw = "9.55u"\nl = "9.55u"\n'))
    with pytest.raises(Exception, match=r"field 'layout': Cs \(13.6 um tall\) does not fit between the pair and tank 2"):
        vco.drawing
    print("a 9.55 um Cs is refused by name")


# Wide tail

def mos_widths(path: Path) -> tuple[dict[tuple, float], list[str]]:
    """Total MOS width in m by model, drain and source (either way), gate and body, all on whole nets;
    and the devices left out."""
    flat = startup.read_flat(path)
    widths, left_out = defaultdict(float), []
    for leaf in flat.cards:
        if not startup.is_mos(leaf):
            continue
        assert len(leaf.nodes) == 4, f"{path}: {leaf.name} ({leaf.model}) has {len(leaf.nodes)} nodes"
        drain, gate, source, body = (startup.whole_net(node.lower()) for node in leaf.nodes)

        # Leave out devices on the extraction's unnamed a_... nets and on the inner j... nets of the
        # schematic's resistor chains, which have no name on the other side. Such a device's width still
        # goes missing from its row on the other side, so the comparison fails.
        if any(net.startswith("a_") or re.fullmatch(r".+\.j\d+", net) for net in (drain, gate, source, body)):
            left_out.append(leaf.text())
            continue
        values = startup.parameters(leaf)
        width = startup.number(leaf, values, "w") * startup.whole(leaf, values, "m")
        widths[(leaf.model.lower(), tuple(sorted({drain, source})), gate, body)] += width
    return dict(widths), left_out


@pytest.mark.parametrize("output", [None, WIDE_TAIL], ids=["design", f"tail-{WIDE_TAIL}"])
def test_wide_line_spaces(views, tmp_path, output):
    """The kit's width-dependent metal spaces hold on the block and on its wide-tail variant."""
    folder = views.folder
    if output is not None:
        design = tail_variant(tmp_path, output)
        result = desta(tmp_path, "block", "ftvco", "--spec", str(design), "-o", "out", "--no-pex")
        assert result.returncode == 0, result.stderr
        folder = tmp_path / "out"
    checked = spacing.check_file(folder / "ftvco.gds")
    print("\n".join(checked.lines()))
    assert checked.ok


@pytest.mark.parametrize("name", ["design", f"tail-{WIDE_TAIL}"])
def test_wide_tail_keeps_its_nets(extracted, vco, name):
    """Every MOS device of the schematic sits on the same nets in the extracted block. A Metal2 vss strap
    across the tail mirror shorts vdd, the tap and ibias to vss, and puts the tail's output on vss."""
    folder = extracted[name]
    schematic, left_schematic = mos_widths(folder / "ftvco.spice")
    layout, left_layout = mos_widths(folder / "pex" / "ftvco.spice")
    print(f"{name}: left out of the schematic {left_schematic}, of the extraction {left_layout}")
    print(f"{'model':>13} {'drain, source':>22} {'gate':>6} {'body':>5} {'schematic um':>13} {'extracted um':>13}")
    for key in sorted(set(schematic) | set(layout)):
        model, ends, gate, body = key
        print(f"{model:>13} {', '.join(ends):>22} {gate:>6} {body:>5} {schematic.get(key, 0) * 1e6:>13.2f} "
              f"{layout.get(key, 0) * 1e6:>13.2f}")

    # Check the tail's output row, then every row both ways
    output = WIDE_TAIL if name != "design" else vco.tail.output
    tail = (MODELS[vco.tail.polarity], ("tap", "vdd"), "tailg", "vdd")
    assert schematic.get(tail) == pytest.approx(output * vco.tail.w, rel=1e-9), f"no tail output row {tail}"
    assert set(layout) == set(schematic)
    for key, width in schematic.items():
        assert layout[key] == pytest.approx(width, rel=1e-9), key
