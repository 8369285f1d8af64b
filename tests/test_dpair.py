# Differential pair primitive

import dataclasses
import subprocess
import sys

import klayout.db as db
import pytest

from desta import kit
from desta.prim import KINDS, DiffPair, ParameterError
from desta.prim.dpair import MIN_FINGER
from test_prims import (kit_models, labels, params, pin_boxes, read_gds,
                        read_lef, read_spice, refuses, ring_region, write_views)

BUFFER = dict(w=16e-6, l=0.13e-6, nf=8)

CASES = {
    "nmos": DiffPair(**BUFFER),
    "pmos": DiffPair(**BUFFER, polarity="pmos"),
    "none": DiffPair(**BUFFER, guard="none"),
    "wide": DiffPair(w=24e-6, nf=12, dummies=2),
}

METALS = {"da": "Metal2", "db": "Metal2", "ga": "Metal2", "gb": "Metal2", "tail": "Metal3",
          "vss": "Metal1", "vdd": "Metal1"}

# Kit manufacturing grid in nm
GRID = 5


def rejects(field: str, **changes) -> ParameterError:
    return refuses(DiffPair, field, {**BUFFER, **changes})


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return write_views(tmp_path_factory.mktemp("dpair"), CASES)


def flat(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    return db.Region(top.begin_shapes_rec(kit.layer(layout, name))).merged()


def port_box(layout: db.Layout, top: db.Cell, port: str) -> db.Box:
    found = [(metal, point) for text, metal, point in labels(layout, top) if text == port]
    assert len(found) == 1, f"{port}: {len(found)} labels"
    metal, point = found[0]
    boxes = [box for box in pin_boxes(layout, top, metal) if box.contains(point)]
    assert len(boxes) == 1, f"{port}: {len(boxes)} pin shapes under the label"
    return boxes[0]


def gate_channels(layout: db.Layout, top: db.Cell, port: str) -> list[db.Box]:
    """Channels whose poly reaches a gate port's Metal2 track through Via1, Metal1 and contacts."""
    track = db.Region(port_box(layout, top, port))
    vias = flat(layout, top, "Via1") & track
    strap = flat(layout, top, "Metal1").interacting(vias)
    contacts = db.Region(top.begin_shapes_rec(kit.layer(layout, "Cont"))).interacting(strap)
    poly = flat(layout, top, "GatPoly").interacting(contacts)
    return sorted((polygon.bbox() for polygon in (poly & flat(layout, top, "Activ")).each()), key=lambda box: box.left)


def all_channels(layout: db.Layout, top: db.Cell) -> list[db.Box]:
    channels = flat(layout, top, "GatPoly") & flat(layout, top, "Activ")
    return sorted((polygon.bbox() for polygon in channels.each()), key=lambda box: box.left)


def mean_x(boxes: list[db.Box]) -> float:
    return sum(box.center().x for box in boxes) / len(boxes)


# Parameter limits

REFUSED = [
    pytest.param("w", dict(w=0.0), id="w-0"),
    pytest.param("w", dict(w=-16e-6), id="w-negative"),
    pytest.param("w", dict(w=10.01e-3, nf=4), id="w-over-die"),
    pytest.param("w", dict(w=2.6e-6, nf=4), id="w-finger-0.65u"),
    pytest.param("w", dict(w=16.04e-6), id="w-finger-off-grid"),
    pytest.param("w", dict(w=float("inf")), id="w-inf"),
    pytest.param("w", dict(w=float("nan")), id="w-nan"),
    pytest.param("w", dict(w="16u"), id="w-string"),
    pytest.param("l", dict(l=0.125e-6), id="l-0.125u"),
    pytest.param("l", dict(l=10.005e-6), id="l-over-kit"),
    pytest.param("w", dict(w=40.04e-6, nf=4), id="finger-over-kit"),
    pytest.param("l", dict(l=0.1325e-6), id="l-off-grid"),
    pytest.param("l", dict(l=0.0), id="l-0"),
    pytest.param("l", dict(l=10.01e-3), id="l-over-die"),
    pytest.param("nf", dict(nf=0), id="nf-0"),
    pytest.param("nf", dict(nf=-4), id="nf-negative"),
    pytest.param("nf", dict(w=12e-6, nf=6), id="nf-6"),
    pytest.param("nf", dict(w=3e-6, nf=3), id="nf-3"),
    pytest.param("nf", dict(nf=8.0), id="nf-float"),
    pytest.param("nf", dict(nf=True), id="nf-bool"),
    pytest.param("polarity", dict(polarity="cmos"), id="polarity-cmos"),
    pytest.param("polarity", dict(polarity="NMOS"), id="polarity-upper"),
    pytest.param("polarity", dict(polarity=1), id="polarity-int"),
    pytest.param("dummies", dict(dummies=0), id="dummies-0"),
    pytest.param("dummies", dict(dummies=True), id="dummies-bool"),
    pytest.param("guard", dict(guard="moat"), id="guard-moat"),
    pytest.param("guard", dict(guard=1), id="guard-int"),
    pytest.param("guard", dict(polarity="pmos", guard="none"), id="pmos-without-ring"),
]


@pytest.mark.parametrize("field, changes", REFUSED)
def test_past_limit_names_field(field, changes):
    rejects(field, **changes)


def test_finger_under_least_says_width():
    error = rejects("w", w=2.6e-6, nf=4)
    assert "0.650" in str(error) and "0.66" in str(error)


@pytest.mark.parametrize("changes", [
    pytest.param(dict(w=4 * MIN_FINGER, nf=4), id="finger-0.66u"),
    pytest.param(dict(w=4 * MIN_FINGER, nf=4, polarity="pmos"), id="pmos-finger-0.66u"),
    pytest.param(dict(l=0.13e-6, nf=4, w=8e-6), id="l-nf-least"),
    pytest.param(dict(l=0.135e-6), id="l-grid"),
    pytest.param(dict(dummies=1, guard="none"), id="dummies-none"),
])
def test_at_limit_builds(changes):
    prim = DiffPair(**{**BUFFER, **changes})
    print(f"drawing {prim.name}")
    assert prim.drawing.cell.bbox().width() > 0


def test_name_follows_parameters():
    base = DiffPair(**BUFFER)
    assert base.name == "dpair_w16_l0p13_nf8_d1_nmos_ring"
    changes = [dict(w=16.08e-6), dict(l=0.135e-6), dict(nf=4), dict(polarity="pmos"), dict(dummies=2),
               dict(guard="none")]
    names = {base.name}
    for change in changes:
        other = DiffPair(**{**BUFFER, **change})
        print(f"{change} -> {other.name}")
        names.add(other.name)
    assert len(names) == len(changes) + 1
    assert {key for change in changes for key in change} == {item.name for item in dataclasses.fields(DiffPair)}


# SPICE

@pytest.mark.parametrize("key, body, model", [
    ("nmos", "vss", "sg13_lv_nmos"),
    ("pmos", "vdd", "sg13_lv_pmos"),
])
def test_spice_ports_and_devices(views, key, body, model):
    ports, devices = read_spice(views[key][".spice"])
    print(f"{CASES[key].name}: ports {ports}, devices {sorted(devices)}")
    assert ports == ["da", "db", "ga", "gb", "tail", body]
    assert devices["XMA"][1:5] == ["da", "ga", "tail", body]
    assert devices["XMB"][1:5] == ["db", "gb", "tail", body]
    models = kit_models()
    for words in devices.values():
        assert words[5] == model and model in models

    # Equal total width on each side
    sides = [params(devices[name]) for name in ("XMA", "XMB")]
    assert sides[0] == sides[1] == {"w": "16u", "l": "0.13u", "ng": "8", "m": "1"}
    dummies = [words for name, words in devices.items() if name not in ("XMA", "XMB")]
    assert len(dummies) == 2
    for words in dummies:
        assert words[1:5] == [body] * 4
        assert params(words)["w"] == "4u" and params(words)["ng"] == "2"


# GDS

@pytest.mark.parametrize("key", list(CASES))
def test_labels_on_port_metal(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    assert top.name == prim.name
    found = labels(layout, top)
    print(f"{prim.name}: {sorted((text, metal) for text, metal, _ in found)}")
    assert sorted({text for text, _, _ in found}) == sorted(prim.ports)
    for text, metal, point in found:
        assert metal == METALS[text], f"{text} on {metal}"
        boxes = [box for box in pin_boxes(layout, top, metal) if box.contains(point)]
        assert boxes, f"label {text} has no pin shape under it"
        drawn = db.Region(top.begin_shapes_rec(kit.layer(layout, metal)))
        for box in boxes:
            assert (db.Region(box) - drawn).is_empty(), f"pin {text} is not on drawn {metal}"
    assert (top.bbox().left, top.bbox().bottom) == (0, 0)


@pytest.mark.parametrize("key", list(CASES))
def test_common_centroid_on_layout(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    side_a = gate_channels(layout, top, "ga")
    side_b = gate_channels(layout, top, "gb")
    print(f"{prim.name}: {len(side_a)} A and {len(side_b)} B channels, "
          f"mean x {mean_x(side_a):.1f} and {mean_x(side_b):.1f} nm")

    # Each side has its own fingers, of equal total width
    assert len(side_a) == len(side_b) == prim.nf
    assert not set(map(str, side_a)) & set(map(str, side_b))
    width = round(prim.w * 1e9)
    assert sum(box.height() for box in side_a) == sum(box.height() for box in side_b) == width

    assert abs(mean_x(side_a) - mean_x(side_b)) <= GRID


def test_centroid_measure_sees_a_lopsided_row(tmp_path, monkeypatch):
    monkeypatch.setattr(DiffPair, "pattern", lambda self: "D" + "AABB" * (self.nf // 4) + "D")
    prim = DiffPair(**BUFFER)
    print(f"drawing {prim.name} in order {prim.pattern()}")
    layout = read_gds(prim.write_gds(tmp_path))
    top = layout.top_cell()
    side_a = gate_channels(layout, top, "ga")
    side_b = gate_channels(layout, top, "gb")
    print(f"mean x {mean_x(side_a):.1f} and {mean_x(side_b):.1f} nm")
    assert len(side_a) == len(side_b) == prim.nf
    assert abs(mean_x(side_a) - mean_x(side_b)) > GRID


@pytest.mark.parametrize("key", list(CASES))
def test_dummies_at_both_ends(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    active = {str(box) for port in ("ga", "gb") for box in gate_channels(layout, top, port)}
    channels = all_channels(layout, top)
    roles = ["P" if str(box) in active else "D" for box in channels]
    print(f"{prim.name}: channels left to right {''.join(roles)}")

    # Two fingers in each dummy unit
    ends = 2 * prim.dummies
    assert roles == ["D"] * ends + ["P"] * 2 * prim.nf + ["D"] * ends


def test_pmos_pair_in_one_well(views):
    layout = read_gds(views["pmos"][".gds"])
    top = layout.top_cell()
    well = flat(layout, top, "NWell")
    ring = ring_region(layout, top)
    print(f"NWell {well.count()} region(s), bbox {well.bbox()}; ring bbox {ring.bbox()}")
    assert well.count() == 1
    assert flat(layout, top, "Activ").bbox().inside(well.bbox())
    assert len(list(ring.each())) == 1 and list(ring.each())[0].holes() == 1
    assert ("vdd", "Metal1") in {(text, metal) for text, metal, _ in labels(layout, top)}


def test_nmos_pair_has_no_well(views):
    for key in ("nmos", "none", "wide"):
        layout = read_gds(views[key][".gds"])
        print(f"checking {CASES[key].name} for NWell")
        index = layout.find_layer(*kit.LAYERS["NWell"])
        assert index is None or db.Region(layout.top_cell().begin_shapes_rec(index)).is_empty()


# LEF

@pytest.mark.parametrize("key", list(CASES))
def test_lef_pins(views, key):
    prim = CASES[key]
    lef = read_lef(views[key][".lef"])
    layout = read_gds(views[key][".gds"])
    box = layout.top_cell().bbox()
    print(f"{prim.name}: LEF pins {lef['pins']}")
    assert lef["macro"] == prim.name
    assert lef["size"] == pytest.approx((box.width() * layout.dbu, box.height() * layout.dbu), abs=5e-4)
    assert list(lef["pins"]) == list(prim.ports)
    for port, layers in lef["pins"].items():
        assert list(layers) == [METALS[port]], port
        assert layers[METALS[port]], f"PIN {port} has no shape"


# Command line

def desta(tmp_path, *words):
    print(f"desta {' '.join(words)}")
    return subprocess.run([sys.executable, "-m", "desta.cli", *words], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


def test_command_writes_views(tmp_path):
    result = desta(tmp_path, "prim", "dpair", "--w", "16u", "--l", "0.13u", "--nf", "8", "-o", "build/buffer")
    assert result.returncode == 0, result.stderr
    for suffix in ("spice", "gds", "lef", "json"):
        assert (tmp_path / "build" / "buffer" / f"buffer.{suffix}").is_file()
    text = (tmp_path / "build/buffer/buffer.spice").read_text()
    assert ".subckt dpair_w16_l0p13_nf8_d1_nmos_ring da db ga gb tail vss" in text


def test_help_lists_fields(tmp_path):
    result = desta(tmp_path, "prim", "dpair", "--help")
    assert result.returncode == 0, result.stderr
    for item in dataclasses.fields(DiffPair):
        assert f"--{item.name}" in result.stdout
    assert KINDS["dpair"] is DiffPair


@pytest.mark.parametrize("words, field", [
    pytest.param(["--w", "16q"], "w", id="w-16q"),
    pytest.param(["--w", "16u", "--nf", "8.5"], "nf", id="nf-8.5"),
    pytest.param(["--w", "16u", "--nf", "6"], "nf", id="nf-6"),
    pytest.param(["--w", "16u", "--l", "0.125u"], "l", id="l-0.125u"),
    pytest.param(["--w", "16u", "--polarity", "cmos"], "polarity", id="polarity-cmos"),
    pytest.param(["--w", "16u", "--dummies", "one"], "dummies", id="dummies-one"),
    pytest.param(["--w", "16u", "--polarity", "pmos", "--guard", "none"], "guard", id="pmos-none"),
])
def test_bad_value_exits_2(tmp_path, words, field):
    result = desta(tmp_path, "prim", "dpair", *words)
    print(result.stderr.strip())
    assert result.returncode == 2, result.stderr
    assert f"field '{field}'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()
