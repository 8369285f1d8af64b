# Primitive parameters and views

import dataclasses
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from desta import kit
from desta.prim import CrossPair, GuardRing, ParameterError, Varactor

PAIR = dict(w=24e-6, l=0.13e-6, nf=12)
VARACTOR = dict(w=60e-6, l=0.3e-6, nf=12)
RING = dict(width=5e-6, height=5e-6)
BASE = {CrossPair: PAIR, Varactor: VARACTOR, GuardRing: RING}

CASES = {
    "pair": CrossPair(**PAIR),
    "pair_none": CrossPair(**PAIR, guard="none"),
    "varactor": Varactor(**VARACTOR),
    "ring": GuardRing(**RING),
}


def refuses(cls, field: str, values: dict) -> ParameterError:
    """Require cls(**values) to be refused, with the error naming field."""
    print(f"expecting {cls.__name__} field {field} refused: {values}")
    with pytest.raises(ParameterError) as caught:
        cls(**values)
    print(f"  {caught.value}")
    assert caught.value.field == field
    assert f"field '{field}'" in str(caught.value)
    return caught.value


def rejects(cls, field: str, **changes) -> ParameterError:
    return refuses(cls, field, {**BASE[cls], **changes})


def kit_models() -> set[str]:
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    names = set()
    for path in folder.glob("*.lib"):
        names.update(re.findall(r"^\.subckt\s+(\S+)", path.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE))
    assert names, f"no .subckt models found under {folder}"
    return names


def read_spice(path: Path) -> tuple[list[str], dict[str, list[str]]]:
    """Ports of the .subckt line and the instance lines by name."""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    head = lines[0].split()
    assert head[0] == ".subckt", lines[0]
    assert lines[-1].split() == [".ends", head[1]]
    devices = {}
    for line in lines[1:-1]:
        words = line.split()
        assert words[0][0] in "Xx", f"not a kit device instance: {line}"
        devices[words[0]] = words
    return head[2:], devices


def params(words: list[str]) -> dict[str, str]:
    return dict(word.split("=", 1) for word in words if "=" in word)


def metal_of(number: int) -> str:
    metals = [metal for metal in kit.METALS if kit.LAYERS[metal][0] == number]
    assert metals, f"label on layer {number}, which is not a metal"
    return metals[0]


def read_gds(path: Path) -> db.Layout:
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labels(layout: db.Layout, cell: db.Cell) -> list[tuple[str, str, db.Point]]:
    """Port labels of the top cell as (text, metal, point)."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.TEXT_DATATYPE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, metal_of(info.layer), shape.text.trans.disp.to_p()))
    return found


def pin_boxes(layout: db.Layout, cell: db.Cell, metal: str) -> list[db.Box]:
    index = layout.find_layer(kit.LAYERS[metal][0], kit.PIN_DATATYPE)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each()]


def read_lef(path: Path) -> dict:
    text = path.read_text()
    macro = re.search(r"^MACRO (\S+)$", text, re.MULTILINE)
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;$", text, re.MULTILINE)
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        assert name not in pins, f"PIN {name} twice"
        layers = {}
        current = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                current = words[1]
                layers.setdefault(current, [])
            elif words[:1] == ["RECT"]:
                layers[current].append(tuple(float(value) for value in words[1:5]))
        pins[name] = layers
    return {
        "text": text,
        "macro": macro and macro[1],
        "size": size and (float(size[1]), float(size[2])),
        "pins": pins,
    }


def write_views(folder: Path, cases: dict) -> dict[str, dict[str, Path]]:
    """Every view of each case, by case key and file suffix."""
    written = {}
    for key, prim in cases.items():
        print(f"writing {prim.name}")
        written[key] = {path.suffix: path for path in prim.write_all(folder)}
    return written


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return write_views(tmp_path_factory.mktemp("views"), CASES)


# Parameter limits

LIMITS = [
    (CrossPair, "w", dict(w=0.0)),
    (CrossPair, "w", dict(w=-24e-6)),
    (CrossPair, "l", dict(l=0.12e-6)),
    (CrossPair, "l", dict(l=0.0)),
    (CrossPair, "l", dict(l=-0.13e-6)),
    (CrossPair, "l", dict(l=0.1325e-6)),
    (CrossPair, "nf", dict(nf=10)),
    (CrossPair, "nf", dict(nf=0)),
    (CrossPair, "nf", dict(nf=-4)),
    (CrossPair, "dummies", dict(dummies=0)),
    (CrossPair, "guard", dict(guard="moat")),
    (CrossPair, "w", dict(w=24.06e-6)),
    (CrossPair, "w", dict(w=11.88e-6)),
    (CrossPair, "w", dict(w="24u")),
    (CrossPair, "l", dict(l="0.13u")),
    (CrossPair, "nf", dict(nf=True)),
    (CrossPair, "nf", dict(nf=12.0)),
    (CrossPair, "dummies", dict(dummies=True)),
    (CrossPair, "guard", dict(guard=1)),
    (Varactor, "w", dict(w=0.0)),
    (Varactor, "w", dict(w=-60e-6)),
    (Varactor, "l", dict(l=0.12e-6)),
    (Varactor, "l", dict(l=0.3025e-6)),
    (Varactor, "nf", dict(nf=0)),
    (Varactor, "guard", dict(guard="moat")),
    (Varactor, "w", dict(w=2.9e-6, nf=10)),
    (Varactor, "w", dict(w=24.1e-6, nf=12)),
    (Varactor, "w", dict(w="60u")),
    (Varactor, "nf", dict(nf=True)),
    (Varactor, "l", dict(l=10.005e-6)),
    (Varactor, "w", dict(w=10.01e-6, nf=1)),
    (Varactor, "nf", dict(w=30.3e-6, nf=101)),
    (CrossPair, "l", dict(l=10.005e-6)),
    (CrossPair, "w", dict(w=40.04e-6, nf=4)),
    (GuardRing, "width", dict(width=0.0)),
    (GuardRing, "width", dict(width=-5e-6)),
    (GuardRing, "width", dict(width=0.205e-6)),
    (GuardRing, "height", dict(height=0.495e-6)),
    (GuardRing, "width", dict(width=5.0025e-6)),
    (GuardRing, "ring", dict(ring=0.295e-6)),
    (GuardRing, "tie", dict(tie="moat")),
    (GuardRing, "width", dict(width="5u")),
    (GuardRing, "ring", dict(ring=True)),
]


def case_id(cls, field, changes) -> str:
    return "-".join([cls.kind, *(f"{key}={value}" for key, value in changes.items())])


@pytest.mark.parametrize("cls, field, changes", [pytest.param(*case, id=case_id(*case)) for case in LIMITS])
def test_past_limit_names_field(cls, field, changes):
    rejects(cls, field, **changes)


@pytest.mark.parametrize("cls, field", [
    (CrossPair, "w"), (CrossPair, "l"), (Varactor, "w"), (Varactor, "l"),
    (GuardRing, "width"), (GuardRing, "ring"),
])
@pytest.mark.parametrize("value", [float("inf"), float("nan")])
def test_non_finite_names_field(cls, field, value):
    rejects(cls, field, **{field: value})


@pytest.mark.parametrize("cls, changes", [
    pytest.param(CrossPair, dict(w=12e-6, nf=12), id="pair-finger-1um"),
    pytest.param(CrossPair, dict(w=4e-6, nf=4), id="pair-nf4"),
    pytest.param(CrossPair, dict(l=0.13e-6, dummies=1), id="pair-l-dummies"),
    pytest.param(CrossPair, dict(l=0.135e-6, guard="none"), id="pair-l-grid-none"),
    pytest.param(Varactor, dict(w=3e-6, nf=10), id="varactor-finger-0.3um"),
    pytest.param(Varactor, dict(l=0.13e-6), id="varactor-l"),
    pytest.param(Varactor, dict(w=0.3e-6, nf=1), id="varactor-nf1"),
    pytest.param(Varactor, dict(l=0.13e-6, w=10e-6, nf=1), id="varactor-nf1-l"),
    pytest.param(Varactor, dict(l=10e-6, w=10e-6, nf=1), id="varactor-kit-longest-widest"),
    pytest.param(Varactor, dict(w=30e-6, nf=100), id="varactor-kit-most-gates"),
    pytest.param(CrossPair, dict(l=10e-6, w=40e-6, nf=4), id="pair-kit-longest-widest"),
    pytest.param(GuardRing, dict(width=0.21e-6), id="ring-width"),
    pytest.param(GuardRing, dict(height=0.5e-6), id="ring-height"),
    pytest.param(GuardRing, dict(ring=0.3e-6), id="ring-ring"),
])
def test_at_limit_builds(cls, changes):
    prim = cls(**{**BASE[cls], **changes})
    print(f"drawing {prim.name}")
    assert prim.drawing.cell.bbox().width() > 0


def test_pair_finger_under_one_um():
    error = rejects(CrossPair, "w", w=11.88e-6, nf=12)
    assert "0.990" in str(error)


def test_varactor_finger_under_min():
    error = rejects(Varactor, "w", w=2.9e-6, nf=10)
    assert "0.29" in str(error)


# Cell names

@pytest.mark.parametrize("cls, changes", [
    (CrossPair, [dict(w=24.12e-6), dict(l=0.135e-6), dict(nf=8), dict(dummies=2), dict(guard="none")]),
    (Varactor, [dict(w=60.12e-6), dict(l=0.35e-6), dict(nf=10)]),
    (GuardRing, [dict(width=5.005e-6), dict(height=5.005e-6), dict(ring=0.6e-6)]),
])
def test_name_follows_parameters(cls, changes):
    base = cls(**BASE[cls])
    assert cls(**BASE[cls]).name == base.name
    assert cls(**BASE[cls]) == base
    names = {base.name}
    for change in changes:
        other = cls(**{**BASE[cls], **change})
        assert other.name != base.name, change
        names.add(other.name)
    assert len(names) == len(changes) + 1

    # Vary every field but those with one legal value here: a ring's tie and a varactor's guard
    changed = {key for change in changes for key in change}
    fixed = {item.name for item in dataclasses.fields(cls)} - changed
    assert fixed <= {"tie", "guard"}


def test_names_of_listed_sizes():
    assert CrossPair(**PAIR).name == "xpair_w24_l0p13_nf12_d1_ring"
    assert Varactor(**VARACTOR).name == "varactor_w60_l0p3_nf12_ring"
    assert GuardRing(**RING).name == "guard_w5_h5_r0p5_ptap"


# SPICE

def test_pair_spice(views):
    ports, devices = read_spice(views["pair"][".spice"])
    assert ports == ["da", "db", "sa", "sb", "vss"]
    assert devices["XMA"][1:5] == ["da", "db", "sa", "vss"]
    assert devices["XMB"][1:5] == ["db", "da", "sb", "vss"]
    for name in ("XMA", "XMB"):
        assert params(devices[name]) == {"w": "24u", "l": "0.13u", "ng": "12", "m": "1"}
    dummies = [words for name, words in devices.items() if name not in ("XMA", "XMB")]
    assert len(dummies) == 2
    for words in dummies:
        assert words[1:5] == ["vss"] * 4
        assert params(words)["ng"] == "2"
        assert params(words)["w"] == "4u"


def test_varactor_spice(views):
    ports, devices = read_spice(views["varactor"][".spice"])
    assert ports == ["g", "c", "vss"]
    assert list(devices) == ["XV"]
    assert devices["XV"][1:5] == ["c", "g", "c", "vss"]
    assert params(devices["XV"]) == {"w": "60u", "l": "0.3u", "ng": "12", "m": "1"}


def test_ring_spice(views):
    ports, devices = read_spice(views["ring"][".spice"])
    assert ports == ["vss"]
    assert devices == {}


def test_spice_uses_kit_models_only(views):
    models = kit_models()
    for key, paths in views.items():
        _, devices = read_spice(paths[".spice"])
        for words in devices.values():
            assert words[5] == "sg13_lv_nmos", words
            assert words[5] in models


def test_spice_subckt_name(views):
    for key, paths in views.items():
        assert paths[".spice"].stem == CASES[key].name
        assert f".subckt {CASES[key].name} " in paths[".spice"].read_text()


# GDS

@pytest.mark.parametrize("key", list(CASES))
def test_gds_top_cell_and_pins(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    tops = list(layout.top_cells())
    assert [cell.name for cell in tops] == [prim.name]
    top = tops[0]

    found = labels(layout, top)
    assert sorted({text for text, _, _ in found}) == sorted(prim.ports)
    for text, metal, point in found:
        boxes = [box for box in pin_boxes(layout, top, metal) if box.contains(point)]
        assert boxes, f"label {text} on {metal} has no pin shape under it"

        # Pin shapes lie on drawn metal
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[metal])))
        for box in boxes:
            assert (db.Region(box) - drawn).is_empty(), f"pin {text} on {metal} is not on drawn metal"


def test_gds_origin(views):
    for key in list(CASES):
        layout = read_gds(views[key][".gds"])
        box = layout.top_cell().bbox()
        assert (box.left, box.bottom) == (0, 0), key


# LEF

@pytest.mark.parametrize("key", list(CASES))
def test_lef(views, key):
    prim = CASES[key]
    lef = read_lef(views[key][".lef"])
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    box = top.bbox()

    assert lef["macro"] == prim.name
    assert "  CLASS BLOCK ;" in lef["text"]
    assert lef["size"] == pytest.approx((box.width() * layout.dbu, box.height() * layout.dbu), abs=5e-4)
    assert "\n  OBS\n" in lef["text"]
    assert list(lef["pins"]) == list(prim.ports)

    # Each pin on the metal of its label, with the pin shapes of the GDS
    found = labels(layout, top)
    for text, metal, _ in found:
        assert metal in lef["pins"][text], f"PIN {text} has no {metal} shape"
    for port, layers in lef["pins"].items():
        for metal, rects in layers.items():
            assert (port, metal) in {(text, where) for text, where, _ in found}, (port, metal)
            expected = []
            for item in pin_boxes(layout, top, metal):
                texts = [text for text, where, point in found if where == metal and item.contains(point)]
                if port in texts:
                    expected.append(tuple(value * layout.dbu for value in (item.left, item.bottom, item.right, item.top)))
            assert len(rects) == len(expected), (port, metal)
            for rect, want in zip(sorted(rects), sorted(expected)):
                assert rect == pytest.approx(want, abs=5e-4), (port, metal)


# Common-centroid order

@pytest.mark.parametrize("nf, pattern", [
    (12, "D" + "ABBA" * 3 + "D"),
    (24, "D" + "ABBA" * 6 + "D"),
    (4, "DABBAD"),
])
def test_common_centroid(nf, pattern):
    prim = CrossPair(w=2e-6 * nf, nf=nf)
    assert prim.pattern() == pattern
    a = [index for index, role in enumerate(pattern) if role == "A"]
    b = [index for index, role in enumerate(pattern) if role == "B"]
    assert sum(a) / len(a) == sum(b) / len(b)

    # Two fingers to a unit
    assert 2 * len(a) == nf and 2 * len(b) == nf


def test_dummies_at_both_ends(tmp_path):
    prim = CrossPair(**PAIR, dummies=2)
    pattern = prim.pattern()
    assert pattern.startswith("DDA") and pattern.endswith("ADD")
    assert pattern.count("D") == 4
    _, devices = read_spice(prim.write_spice(tmp_path))
    assert len(devices) == 2 + 4


def test_pair_units_placed_per_pattern(views):
    layout = read_gds(views["pair"][".gds"])
    top = layout.top_cell()
    xs = sorted(instance.trans.disp.x for instance in top.each_inst())
    assert len(xs) == len(CASES["pair"].pattern())
    steps = {right - left for left, right in zip(xs, xs[1:])}
    assert len(steps) == 1, f"units not on one pitch: {sorted(steps)}"


# Guard ring

def ring_region(layout: db.Layout, cell: db.Cell) -> db.Region:
    return db.Region(cell.shapes(layout.layer(*kit.LAYERS["Activ"]))).merged()


@pytest.mark.parametrize("key", ["pair", "varactor", "ring"])
def test_ring_closed_around_devices(views, key):
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    region = ring_region(layout, top)
    polygons = list(region.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1, f"{key}: top Activ is not one closed ring"
    hole = db.Polygon(list(polygons[0].each_point_hole(0))).bbox()
    for instance in top.each_inst():
        assert instance.bbox().inside(hole), f"{key}: a device lies outside the ring"


@pytest.mark.parametrize("key", ["pair", "varactor", "ring"])
def test_ring_has_psd_and_vss_on_metal1(views, key):
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["pSD"])))
    assert not psd.is_empty()
    assert ("vss", "Metal1") in {(text, metal) for text, metal, _ in labels(layout, top)}


def test_no_ring_has_no_psd(views):
    layout = read_gds(views["pair_none"][".gds"])
    top = layout.top_cell()
    psd_index = layout.find_layer(*kit.LAYERS["pSD"])
    if psd_index is not None:
        assert db.Region(top.begin_shapes_rec(psd_index)).is_empty()
    assert ring_region(layout, top).is_empty()
    assert ("vss", "Metal1") in {(text, metal) for text, metal, _ in labels(layout, top)}


def test_varactor_guard_none_refused():
    error = rejects(Varactor, "guard", guard="none")
    assert "no drawn shape" in str(error)


def test_ntap_ring_ties_a_well(tmp_path):
    ring = GuardRing(width=5e-6, height=5e-6, tie="ntap")
    print(f"building {ring.name}")
    assert ring.ports == ("vdd",)
    gds = ring.write_gds(tmp_path)
    layout = read_gds(gds)
    top = layout.top_cell()
    region = {name: db.Region(top.begin_shapes_rec(kit.layer(layout, name))).merged()
              for name in ("Activ", "NWell", "pSD")}

    # The well covers the ring and its inside with the kit's enclosure
    enclosure = kit.rule("NW_e") * 1000
    assert region["pSD"].is_empty()
    assert region["NWell"].count() == 1
    assert region["NWell"].bbox() == region["Activ"].bbox().enlarged(enclosure, enclosure)
    assert ("vdd", "Metal1") in {(text, metal) for text, metal, _ in labels(layout, top)}


def test_unknown_tie_names_field():
    with pytest.raises(ParameterError) as caught:
        GuardRing(width=5e-6, height=5e-6, tie="nwell")
    print(caught.value)
    assert caught.value.field == "tie"
