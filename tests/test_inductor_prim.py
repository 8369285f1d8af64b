# Inductor primitive

import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from desta import kit
from desta.prim import Inductor, ParameterError
from desta.checks.guard import bridged
from desta.prim.guard import CLEARANCE, INDUCTOR_CUT
from desta.prim.inductor import MOST_TURNS, TERMINALS, least_diameter, terminal_pin
from desta.views.draw import nm_rule
from test_prims import labels, params, pin_boxes, read_gds, read_lef, read_spice, refuses, ring_region

BASE = dict(w=6e-6, s=2.1e-6, d=60e-6, turns=2)

# Ring width that the primitive draws, in nm
RING = 500

CASES = {
    "ct_ring": Inductor(**BASE),
    "2t_ring": Inductor(**BASE, model="inductor2"),
    "2t_n1_ring": Inductor(**{**BASE, "turns": 1}, model="inductor2"),
}


def rejects(field: str, **changes) -> ParameterError:
    return refuses(Inductor, field, {**BASE, **changes})


def builds(**changes) -> Inductor:
    prim = Inductor(**{**BASE, **changes})
    print(f"drawing {prim.name}")
    assert prim.drawing.cell.bbox().width() > 0
    return prim


def on_grid(least_um: float) -> float:
    """The least diameter rounded up to the 10 nm grid, in um."""
    return math.ceil(least_um * 100 - 1e-6) / 100


# Parameter limits

REFUSED = [
    pytest.param("w", dict(w=1.99e-6), id="w-1.99u"),
    pytest.param("w", dict(w=0.0), id="w-0"),
    pytest.param("s", dict(s=2.09e-6), id="s-2.09u"),
    pytest.param("w", dict(w=6.005e-6), id="w-6.005u-grid"),
    pytest.param("w", dict(w=6.0025e-6), id="w-6.0025u-grid"),
    pytest.param("s", dict(s=2.105e-6), id="s-2.105u-grid"),
    pytest.param("d", dict(d=60.005e-6), id="d-60.005u-grid"),
    pytest.param("d", dict(d=0.0), id="d-0"),
    pytest.param("d", dict(d=-60e-6), id="d-negative"),
    pytest.param("turns", dict(model="inductor2", turns=0), id="inductor2-turns-0"),
    pytest.param("turns", dict(turns=1), id="inductor3-turns-1"),
    pytest.param("turns", dict(model="inductor2", turns=9, d=100e-6), id="inductor2-turns-9"),
    pytest.param("turns", dict(turns=9, d=100e-6), id="inductor3-turns-9"),
    pytest.param("turns", dict(turns=10, d=100e-6), id="inductor3-turns-10"),
    pytest.param("turns", dict(turns=2.0), id="turns-float"),
    pytest.param("turns", dict(turns=True), id="turns-bool"),
    pytest.param("model", dict(model="inductor4"), id="model-inductor4"),
    pytest.param("guard", dict(guard="moat"), id="guard-moat"),
    pytest.param("w", dict(w="6u"), id="w-string"),
    pytest.param("d", dict(d=float("nan")), id="d-nan"),
]


@pytest.mark.parametrize("field, changes", REFUSED)
def test_past_limit_names_field(field, changes):
    rejects(field, **changes)


@pytest.mark.parametrize("changes", [
    pytest.param(dict(w=2e-6), id="w-2u"),
    pytest.param(dict(s=2.1e-6), id="s-2.1u"),
    pytest.param(dict(w=6.01e-6, s=2.11e-6, d=60.01e-6), id="on-10nm-grid"),
    pytest.param(dict(model="inductor2", turns=1), id="inductor2-turns-1"),
    pytest.param(dict(turns=2), id="inductor3-turns-2"),
    pytest.param(dict(model="inductor2", turns=MOST_TURNS, d=100e-6), id="inductor2-turns-8"),
    pytest.param(dict(turns=MOST_TURNS, d=100e-6), id="inductor3-turns-8"),
])
def test_at_limit_builds(changes):
    builds(**changes)


def test_guard_none_refused():
    error = rejects("guard", guard="none")
    assert "no drawn shape" in str(error)


def test_turns_over_most_message():
    error = rejects("turns", model="inductor2", turns=MOST_TURNS + 1, d=100e-6)
    assert f"at most {MOST_TURNS}" in str(error)


def test_odd_turns_of_inductor3_names_notch():
    error = rejects("turns", turns=3, d=100e-6)
    assert "TM2.b" in str(error)
    assert "notch" in str(error)

    # The same count of inductor2 is drawn
    builds(model="inductor2", turns=3, d=100e-6)


# Least inner diameter against the kit's own minimum

DIAMETERS = [
    pytest.param("inductor2", 6.0, 2.1, 1, id="inductor2-w6-n1"),
    pytest.param("inductor2", 2.0, 2.1, 1, id="inductor2-w2-n1"),
    pytest.param("inductor2", 6.0, 2.1, 2, id="inductor2-w6-n2"),
    pytest.param("inductor3", 6.0, 2.1, 2, id="inductor3-w6-n2"),
    pytest.param("inductor3", 2.0, 2.1, 2, id="inductor3-w2-n2"),
    pytest.param("inductor2", 6.0, 2.1, 4, id="inductor2-w6-n4"),
    pytest.param("inductor3", 6.0, 2.1, 4, id="inductor3-w6-n4"),
    pytest.param("inductor2", 3.0, 2.5, 4, id="inductor2-w3-s2.5-n4"),
    pytest.param("inductor3", 8.0, 2.1, 2, id="inductor3-w8-n2-5nm-least"),
]


@pytest.mark.parametrize("model, width, space, turns", DIAMETERS)
def test_diameter_limit(model, width, space, turns):
    least = least_diameter(width, space, turns)
    at = on_grid(least)
    print(f"{model} w={width}u s={space}u turns={turns}: least {least:.3f} um, drawn at {at:.2f} um")
    fields = dict(model=model, w=width * 1e-6, s=space * 1e-6, turns=turns)
    builds(**fields, d=at * 1e-6)
    rejects("d", **fields, d=round(at - 0.01, 2) * 1e-6)
    rejects("d", **fields, d=round(least - 0.5, 2) * 1e-6)


@pytest.mark.parametrize("model, width, space, turns", DIAMETERS)
def test_diameter_message_states_least(model, width, space, turns):
    least = least_diameter(width, space, turns)
    under = round(on_grid(least) - 0.01, 2)
    error = rejects("d", model=model, w=width * 1e-6, s=space * 1e-6, turns=turns, d=under * 1e-6)

    # The least diameter quoted must lie above the refused one
    quoted = re.search(r"is under ([0-9.]+) um", str(error))
    assert quoted, str(error)
    print(f"refused {under} um, message quotes {quoted[1]} um")
    assert float(quoted[1]) > under, str(error)


def kit_inner_diameter(model: str, width: float, space: float, diameter: float, turns: int) -> float:
    """Inner diameter across flats, in um, that the kit PCell draws for the asked one."""
    layout = kit.new_layout()
    cell = kit.pcell(layout, model, w=f"{width:g}u", s=f"{space:g}u", d=f"{diameter:.3f}u", nr_r=turns)

    # Cut the TopMetal2 across the middle of the IND outline
    outline = db.Region(cell.begin_shapes_rec(kit.layer(layout, "IND"))).bbox()
    middle = outline.center().y
    spiral = db.Region(cell.begin_shapes_rec(kit.layer(layout, "TopMetal2"))).merged()
    cut = spiral & db.Region(db.Box(outline.left, middle - 1, outline.right, middle + 1))
    right = min(piece.bbox().left for piece in cut.each() if piece.bbox().left > 0)
    left = max(piece.bbox().right for piece in cut.each() if piece.bbox().right < 0)
    return (right - left) * layout.dbu


@pytest.mark.parametrize("model, width, space, turns", DIAMETERS)
def test_least_diameter_matches_kit(model, width, space, turns):
    least = least_diameter(width, space, turns)
    at = on_grid(least)

    # Above and at the least diameter the kit draws what is asked
    for asked in (at + 1, at):
        drawn = kit_inner_diameter(model, width, space, asked, turns)
        print(f"{model} w={width}u s={space}u turns={turns}: asked {asked:.3f} um, kit drew {drawn:.3f} um")
        assert drawn == pytest.approx(asked, abs=0.0015)

    # Below it the kit widens to its own minimum, which is least_diameter
    for asked in (at - 0.01, least - 0.5):
        drawn = kit_inner_diameter(model, width, space, asked, turns)
        print(f"{model} w={width}u s={space}u turns={turns}: asked {asked:.3f} um, kit drew {drawn:.3f} um")
        assert drawn > asked + 0.004
        assert drawn == pytest.approx(least, abs=0.0015)


# Command line

def desta(tmp_path, *words):
    print(f"desta {' '.join(words)}")
    return subprocess.run([sys.executable, "-m", "desta.cli", *words], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("words, field", [
    pytest.param(["--w", "6q", "--s", "2.1u", "--d", "60u", "--turns", "2"], "w", id="w-6q"),
    pytest.param(["--w", "6u", "--s", "2.1u", "--d", "60u", "--turns", "two"], "turns", id="turns-two"),
    pytest.param(["--w", "6u", "--s", "2.1u", "--d", "60.005u", "--turns", "2"], "d", id="d-grid"),
    pytest.param(["--w", "6u", "--s", "2.1u", "--d", "60u", "--turns", "3"], "turns", id="turns-3"),
])
def test_cli_bad_value_exits_2(tmp_path, words, field):
    result = desta(tmp_path, "prim", "inductor", *words)
    assert result.returncode == 2, result.stderr
    assert f"field '{field}'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()


def test_cli_builds(tmp_path):
    result = desta(tmp_path, "prim", "inductor", "--w", "6u", "--s", "2.1u", "--d", "60u", "--turns", "2",
                   "-o", "build/coil")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "build" / "coil" / "coil.spice").read_text()
    assert ".subckt inductor_ct_w6_s2p1_d60_n2_ring la lc lb vss" in text


# Cell names

def test_names_of_listed_sizes():
    print(f"naming {Inductor(**BASE).name} and its variants")
    assert Inductor(w=6e-6, s=2.1e-6, d=60e-6, turns=2).name == "inductor_ct_w6_s2p1_d60_n2_ring"
    assert Inductor(**BASE, model="inductor2").name == "inductor_2t_w6_s2p1_d60_n2_ring"
    assert Inductor(w=8e-6, s=2.1e-6, d=170e-6, turns=2).name == "inductor_ct_w8_s2p1_d170_n2_ring"


def test_name_follows_parameters():
    base = dict(w=6e-6, s=2.1e-6, d=100e-6, turns=2)
    changes = [dict(w=6.01e-6), dict(s=2.2e-6), dict(d=100.01e-6), dict(turns=4),
               dict(model="inductor2")]
    names = {Inductor(**base).name}
    for change in changes:
        other = Inductor(**{**base, **change})
        print(f"{change}: {other.name}")
        assert other.name != Inductor(**base).name, change
        names.add(other.name)
    assert len(names) == len(changes) + 1


# Views

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inductor_views")
    written = {}
    for key, prim in CASES.items():
        print(f"writing {prim.name}")
        written[key] = {
            ".spice": prim.write_spice(folder),
            ".gds": prim.write_gds(folder),
            ".lef": prim.write_lef(folder),
        }
    return written


@pytest.mark.parametrize("key", list(CASES))
def test_spice(views, key):
    prim = CASES[key]
    print(f"reading {views[key]['.spice'].name}")
    ports, devices = read_spice(views[key][".spice"])
    expected = ["la", "lc", "lb", "vss"] if prim.model == "inductor3" else ["la", "lb", "vss"]
    assert ports == expected
    assert list(devices) == ["XL1"]
    words = devices["XL1"]
    assert words[1:len(expected) + 2] == [*expected, prim.model]
    assert params(words) == {"w": "6u", "s": "2.1u", "d": "60u", "nr_r": str(prim.turns)}


def test_spice_line_of_tank_coil(views):
    text = views["ct_ring"][".spice"].read_text()
    print(f"reading {views['ct_ring']['.spice'].name}")
    assert "\nXL1 la lc lb vss inductor3 w=6u s=2.1u d=60u nr_r=2\n" in text


def spiral_instance(layout: db.Layout, top: db.Cell) -> db.Instance:
    instances = list(top.each_inst())
    assert len(instances) == 1, f"{top.name}: expected one kit spiral, found {len(instances)} instances"
    return instances[0]


def kit_pins(layout: db.Layout, top: db.Cell) -> dict[str, tuple[str, db.Box]]:
    """Kit terminal name to (metal, pin box in top coordinates), from the kit cell's own shapes."""
    instance = spiral_instance(layout, top)
    spiral = layout.cell(instance.cell_index)
    place = instance.cplx_trans
    texts = {}
    index = layout.find_layer(kit.LAYERS["IND"][0], kit.TEXT_DATATYPE)
    assert index is not None, "kit cell has no IND text layer"
    for shape in spiral.shapes(index).each():
        if shape.is_text():
            texts[shape.text_string] = place * shape.text.trans.disp.to_p()
    found = {}
    for metal in ("TopMetal1", "TopMetal2"):
        for box in pin_boxes(layout, spiral, metal):
            moved = box.transformed(place)
            for name, point in texts.items():
                if moved.contains(point):
                    assert name not in found, f"kit terminal {name} on two pin shapes"
                    found[name] = (metal, moved)
    return found


@pytest.mark.parametrize("key", list(CASES))
def test_gds_pins_on_kit_pins(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    assert top.name == prim.name
    assert layout.cell(spiral_instance(layout, top).cell_index).name == prim.model

    kit_found = kit_pins(layout, top)
    assert sorted(kit_found) == sorted(TERMINALS[prim.model])
    found = {text: (metal, point) for text, metal, point in labels(layout, top)}
    for terminal, (kit_metal, kit_box) in kit_found.items():
        port = terminal.lower()
        assert port in found, f"no {port} label in {prim.name}"
        metal, point = found[port]
        print(f"{prim.name}: {port} on {metal} at {point}, kit {terminal} on {kit_metal} {kit_box}")
        assert metal == kit_metal
        assert kit_box.contains(point)
        assert kit_box in pin_boxes(layout, top, metal)

    # The kit draws the leads on TopMetal1 except inductor2 of one turn; the tap is TopMetal2
    lead = "TopMetal2" if prim.model == "inductor2" and prim.turns == 1 else "TopMetal1"
    assert kit_found["LA"][0] == lead and kit_found["LB"][0] == lead
    if prim.model == "inductor3":
        assert kit_found["LC"][0] == "TopMetal2"


@pytest.mark.parametrize("key", ["ct_ring", "2t_ring", "2t_n1_ring"])
def test_ring_cut_once_with_vss_on_metal1(views, key):
    print(f"checking the ring of {CASES[key].name}")
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()

    # One piece with no hole, which closes round the spiral once its cut is bridged
    ring = ring_region(layout, top)
    polygons = list(ring.each())
    assert len(polygons) == 1 and polygons[0].holes() == 0, f"{key}: top Activ is not one piece cut once"
    closed = list(bridged(ring, INDUCTOR_CUT).each())
    assert len(closed) == 1 and closed[0].holes() == 1, f"{key}: top Activ does not close across its cut"
    hole = db.Polygon(list(closed[0].each_point_hole(0))).bbox()
    assert spiral_instance(layout, top).bbox().inside(hole)

    # The cut is INDUCTOR_CUT wide, in the middle of the top side
    gap = (bridged(ring, INDUCTOR_CUT) - ring).merged().bbox()
    print(f"{key}: cut {gap}, ring {ring.bbox()}")
    assert gap.width() == INDUCTOR_CUT and gap.top == ring.bbox().top
    assert abs(gap.center().x - ring.bbox().center().x) <= kit.GRID

    vss = [(metal, point) for text, metal, point in labels(layout, top) if text == "vss"]
    assert len(vss) == 1 and vss[0][0] == "Metal1"
    metal1 = db.Region(top.shapes(kit.layer(layout, "Metal1"))).merged()
    pieces = list(metal1.each())
    assert len(pieces) == 1 and pieces[0].holes() == 0, f"{key}: ring Metal1 is not one piece cut once"
    assert bridged(metal1, INDUCTOR_CUT).count() == 1 and list(bridged(metal1, INDUCTOR_CUT).each())[0].holes() == 1
    assert any(box.contains(vss[0][1]) and (db.Region(box) - metal1).is_empty()
               for box in pin_boxes(layout, top, "Metal1"))


@pytest.mark.parametrize("key", ["ct_ring", "2t_ring"])
def test_ring_adds_its_width(views, key):
    prim = CASES[key]
    layout = kit.new_layout()
    spiral = kit.pcell(layout, prim.model, w=f"{prim.w * 1e6:g}u", s=f"{prim.s * 1e6:g}u",
                       d=f"{prim.d * 1e6:g}u", nr_r=prim.turns).bbox()
    drawn = read_gds(views[key][".gds"])
    with_ring = drawn.top_cell().bbox()
    margin = CLEARANCE + RING + nm_rule("pSD_c1")
    print(f"{prim.name} {with_ring}, kit spiral {spiral}, margin {margin} nm a side")
    assert with_ring.width() == spiral.width() + 2 * margin
    assert with_ring.height() == spiral.height() + 2 * margin


@pytest.mark.parametrize("key", list(CASES))
def test_lef(views, key):
    prim = CASES[key]
    print(f"reading {views[key]['.lef'].name}")
    lef = read_lef(views[key][".lef"])
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    box = top.bbox()

    assert lef["macro"] == prim.name
    assert lef["size"] == pytest.approx((box.width() * layout.dbu, box.height() * layout.dbu), abs=5e-4)
    assert "\n  OBS\n" in lef["text"]
    assert list(lef["pins"]) == list(prim.ports)

    # Each lead pin is the kit's pin box
    for terminal, (metal, kit_box) in kit_pins(layout, top).items():
        want = tuple(value * layout.dbu for value in (kit_box.left, kit_box.bottom, kit_box.right, kit_box.top))
        assert list(lef["pins"][terminal.lower()]) == [metal]
        assert lef["pins"][terminal.lower()][metal] == [pytest.approx(want, abs=5e-4)]
    assert list(lef["pins"]["vss"]) == ["Metal1"]

    # The spiral metal is obstructed; inductor2 of one turn has no TopMetal1
    obstruction = lef["text"].split("\n  OBS\n", 1)[1]
    metals = ["TopMetal2"] if prim.model == "inductor2" and prim.turns == 1 else ["TopMetal1", "TopMetal2"]
    for metal in metals:
        assert f"LAYER {metal} ;" in obstruction, metal


# Kit terminal lookup

def plain_spiral(name: str = "inductor3") -> tuple[db.Layout, db.Cell]:
    """A plain copy of the kit PCell, so that its labels can be edited."""
    layout = kit.new_layout()
    spiral = kit.pcell(layout, name, w="6u", s="2.1u", d="60u", nr_r=2)
    plain = layout.create_cell("plain")
    plain.copy_tree(spiral)
    return layout, plain


def ind_texts(layout: db.Layout, cell: db.Cell, terminal: str) -> list[db.Shape]:
    shapes = cell.shapes(kit.layer(layout, "IND", kit.TEXT_DATATYPE))
    return [shape for shape in shapes.each() if shape.is_text() and shape.text_string == terminal]


def test_terminal_pin_of_plain_copy():
    layout, plain = plain_spiral()
    for terminal in ("LA", "LC", "LB"):
        metal, box = terminal_pin(layout, plain, terminal)
        print(f"{terminal}: {metal} {box}")
        assert box.width() == 6000


def test_terminal_pin_missing_label():
    layout, plain = plain_spiral()
    for shape in ind_texts(layout, plain, "LC"):
        plain.shapes(kit.layer(layout, "IND", kit.TEXT_DATATYPE)).erase(shape)
    print("looking up LC with its label erased")
    with pytest.raises(kit.KitError, match="expected one LC label, found 0"):
        terminal_pin(layout, plain, "LC")


def test_terminal_pin_twice_labelled():
    layout, plain = plain_spiral()
    plain.shapes(kit.layer(layout, "IND", kit.TEXT_DATATYPE)).insert(db.Text("LB", 0, 0))
    print("looking up LB with a second label")
    with pytest.raises(kit.KitError, match="expected one LB label, found 2"):
        terminal_pin(layout, plain, "LB")


def test_terminal_pin_label_off_pin():
    layout, plain = plain_spiral()
    shapes = plain.shapes(kit.layer(layout, "IND", kit.TEXT_DATATYPE))
    for shape in ind_texts(layout, plain, "LA"):
        shapes.erase(shape)
    shapes.insert(db.Text("LA", 0, 50000))
    print("looking up LA with its label off the pins")
    with pytest.raises(kit.KitError, match="LA label is on 0 pin shapes"):
        terminal_pin(layout, plain, "LA")
