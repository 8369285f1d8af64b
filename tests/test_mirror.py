# Current mirror primitive

import dataclasses
import hashlib
import subprocess
import sys
from decimal import Decimal

import klayout.db as db
import pytest

from desta import kit
from desta.checks import guard
from desta.prim import KINDS, Mirror, ParameterError
from desta.prim.mirror import POLARITIES, centroid_pattern
from desta.views.draw import nm_rule
from test_prims import (kit_models, labels, params, pin_boxes, read_gds,
                        read_lef, read_spice, refuses, ring_region, write_views)

BASE = dict(w=2e-6, l=0.5e-6, reference=2, output=8)

CASES = {
    "nmos": Mirror(**BASE),
    "pmos": Mirror(**BASE, polarity="pmos"),
    "nmos_cascode": Mirror(w=2e-6, l=0.5e-6, reference=4, output=4, cascode="cascode"),
    "pmos_cascode": Mirror(w=2e-6, l=0.5e-6, reference=6, output=8, cascode="cascode", polarity="pmos", dummies=2),
    "nmos_none": Mirror(**BASE, guard="none"),
    "pmos_tail": Mirror(w=5e-6, l=0.5e-6, reference=2, output=200, polarity="pmos"),
    "nmos_split": Mirror(**BASE, gates="split"),
    "pmos_split": Mirror(w=2e-6, l=0.5e-6, reference=4, output=12, polarity="pmos", gates="split", dummies=2),
}

SUPPLY = {"nmos": "vss", "pmos": "vdd"}

# Metal of each port's pin; the supply's follows the guard
PORT_METALS = {"ref": "Metal2", "out": "Metal2", "casc": "Metal1", "gate": "Metal4"}


def port_metal(prim: Mirror, port: str) -> str:
    if port == prim.supply:
        return "Metal1" if prim.guard == "ring" else "Metal3"
    return PORT_METALS[port]


def rejects(field: str, **changes) -> ParameterError:
    return refuses(Mirror, field, {**BASE, **changes})


def builds(**changes) -> Mirror:
    prim = Mirror(**{**BASE, **changes})
    print(f"drawing {prim.name}")
    assert prim.drawing.cell.bbox().width() > 0
    return prim


# Parameter limits

REFUSED = [
    pytest.param("w", dict(w=0.0), id="w-0"),
    pytest.param("w", dict(w=-2e-6), id="w-negative"),
    pytest.param("w", dict(w=0.29e-6), id="w-0.29u-kit"),
    pytest.param("w", dict(w=2.005e-6), id="w-2.005u-grid"),
    pytest.param("w", dict(w=0.65e-6), id="w-0.65u-simple"),
    pytest.param("w", dict(w=1.52e-6, cascode="cascode", reference=4, output=4), id="w-1.52u-cascode"),
    pytest.param("w", dict(w=11e-3), id="w-11mm"),
    pytest.param("l", dict(l=0.125e-6), id="l-0.125u"),
    pytest.param("l", dict(l=10.005e-6), id="l-over-kit"),
    pytest.param("w", dict(w=10.01e-6), id="w-over-kit"),
    pytest.param("l", dict(l=0.5025e-6), id="l-grid"),
    pytest.param("l", dict(l=0.0), id="l-0"),
    pytest.param("reference", dict(reference=0), id="reference-0"),
    pytest.param("reference", dict(reference=1), id="reference-1"),
    pytest.param("reference", dict(reference=3), id="reference-3"),
    pytest.param("output", dict(output=0), id="output-0"),
    pytest.param("output", dict(output=-8), id="output-negative"),
    pytest.param("output", dict(output=9), id="output-9"),
    pytest.param("output", dict(reference=2, output=2), id="units-both-odd"),
    pytest.param("output", dict(reference=6, output=10), id="units-both-odd-6-10"),
    pytest.param("dummies", dict(dummies=0), id="dummies-0"),
    pytest.param("polarity", dict(polarity="cmos"), id="polarity-cmos"),
    pytest.param("cascode", dict(cascode="yes"), id="cascode-yes"),
    pytest.param("gates", dict(gates="apart"), id="gates-apart"),
    pytest.param("gates", dict(gates="split", cascode="cascode", reference=4, output=4), id="split-cascode"),
    pytest.param("gates", dict(gates="split", cascode="cascode", reference=4, output=4, polarity="pmos"),
                 id="split-pmos-cascode"),
    pytest.param("guard", dict(guard="moat"), id="guard-moat"),
    pytest.param("guard", dict(guard="none", polarity="pmos"), id="pmos-without-ring"),
    pytest.param("w", dict(w="2u"), id="w-text"),
    pytest.param("l", dict(l=None), id="l-none"),
    pytest.param("output", dict(output=8.0), id="output-float"),
    pytest.param("reference", dict(reference=True), id="reference-bool"),
    pytest.param("cascode", dict(cascode=True), id="cascode-bool"),
    pytest.param("gates", dict(gates=False), id="gates-bool"),
    pytest.param("polarity", dict(polarity=1), id="polarity-int"),
    pytest.param("dummies", dict(dummies=1.0), id="dummies-float"),
]


@pytest.mark.parametrize("field, changes", REFUSED)
def test_past_limit_names_field(field, changes):
    rejects(field, **changes)


@pytest.mark.parametrize("field", ["w", "l"])
@pytest.mark.parametrize("value", [float("inf"), float("nan")])
def test_non_finite_names_field(field, value):
    rejects(field, **{field: value})


@pytest.mark.parametrize("changes", [
    pytest.param(dict(w=0.66e-6, l=0.13e-6), id="w-0.66u-simple"),
    pytest.param(dict(w=1.53e-6, l=0.13e-6, cascode="cascode"), id="w-1.53u-cascode"),
    pytest.param(dict(w=1.53e-6, l=0.13e-6, cascode="cascode", polarity="pmos"), id="w-1.53u-pmos-cascode"),
    pytest.param(dict(l=0.13e-6), id="l-0.13u"),
    pytest.param(dict(reference=2, output=4), id="units-odd-even"),
    pytest.param(dict(reference=4, output=2), id="units-even-odd"),
    pytest.param(dict(reference=4, output=4), id="units-even-even"),
    pytest.param(dict(dummies=1, guard="none"), id="nmos-without-ring"),
    pytest.param(dict(w=0.66e-6, l=0.13e-6, gates="split"), id="w-0.66u-split"),
    pytest.param(dict(w=0.66e-6, l=0.13e-6, gates="split", polarity="pmos"), id="w-0.66u-pmos-split"),
    pytest.param(dict(gates="split", guard="none"), id="split-without-ring"),
])
def test_at_limit_builds(changes):
    builds(**changes)


def test_least_fingers():
    print("least finger of the simple and the cascode mirror")
    assert Mirror(**BASE).least_finger == pytest.approx(0.66e-6, abs=1e-12)
    assert Mirror(**BASE, cascode="cascode").least_finger == pytest.approx(1.53e-6, abs=1e-12)


def test_odd_units_message():
    error = rejects("output", reference=2, output=6)
    print(error)
    assert "both odd" in str(error) and "centroid" in str(error)


def test_ports_follow_polarity_and_cascode():
    for polarity in ("nmos", "pmos"):
        print(f"ports of the {polarity} mirrors")
        assert Mirror(**BASE, polarity=polarity).ports == ("ref", "out", SUPPLY[polarity])
        assert Mirror(**BASE, polarity=polarity, cascode="cascode").ports == ("ref", "out", "casc", SUPPLY[polarity])
        assert Mirror(**BASE, polarity=polarity, gates="split").ports == ("ref", "out", "gate", SUPPLY[polarity])


def test_split_refused_with_cascode_names_gates():
    error = rejects("gates", gates="split", cascode="cascode", reference=4, output=4)
    assert "cascode" in str(error)


# Common-centroid order

@pytest.mark.parametrize("reference, output, core", [
    (1, 100, "O" * 50 + "R" + "O" * 50),
    (1, 40, "O" * 20 + "R" + "O" * 20),
    (2, 2, "ORRO"),
    (2, 6, "OOROOROO"),
    (3, 8, "OROOOROOORO"),
    (5, 2, "RORRROR"),
])
def test_pattern(reference, output, core):
    print(f"pattern of {reference} reference and {output} output units")
    assert centroid_pattern(reference, output) == core


def test_pattern_shares_centroid_and_spreads_evenly():
    print("patterns up to 12 reference and 60 output units")
    for reference in range(1, 13):
        for output in range(1, 61):
            if reference % 2 and output % 2:
                continue
            core = centroid_pattern(reference, output)
            assert (core.count("R"), core.count("O")) == (reference, output)
            assert core == core[::-1]
            few = "R" if reference <= output else "O"
            spots = [index for index, role in enumerate(core) if role == few]
            gaps = [right - left for left, right in zip(spots, spots[1:])]
            if gaps:
                assert max(gaps) - min(gaps) <= 1, (reference, output, core)


def test_dummies_frame_the_pattern():
    prim = Mirror(**BASE, dummies=2)
    print(f"pattern of {prim.name}: {prim.pattern()}")
    assert prim.pattern().startswith("DDO") and prim.pattern().endswith("ODD")
    assert prim.pattern().count("D") == 4


# Cell names

def test_names_of_listed_sizes():
    print("names of the listed mirrors")
    assert Mirror(w=5e-6, l=0.5e-6, reference=2, output=200, polarity="pmos").name == \
        "mirror_pmos_w5_l0p5_r2_o200_d1_ring"
    assert Mirror(w=5e-6, l=0.5e-6, reference=2, output=80).name == "mirror_nmos_w5_l0p5_r2_o80_d1_ring"
    assert Mirror(w=4e-6, l=1e-6, reference=4, output=4, cascode="cascode").name == \
        "mirror_nmos_casc_w4_l1_r4_o4_d1_ring"
    assert Mirror(w=5e-6, l=0.5e-6, reference=4, output=144, polarity="pmos", gates="split").name == \
        "mirror_pmos_split_w5_l0p5_r4_o144_d1_ring"
    assert Mirror(w=5e-6, l=0.5e-6, reference=2, output=8, gates="split").name == \
        "mirror_nmos_split_w5_l0p5_r2_o8_d1_ring"


def test_name_follows_parameters():
    changes = [dict(w=2.01e-6), dict(l=0.51e-6), dict(reference=4), dict(output=12), dict(polarity="pmos"),
               dict(cascode="cascode"), dict(gates="split"), dict(dummies=2), dict(guard="none")]
    base = Mirror(**BASE)
    names = {base.name}
    for change in changes:
        other = Mirror(**{**BASE, **change})
        print(f"{change}: {other.name}")
        names.add(other.name)
    assert len(names) == len(changes) + 1
    assert {key for change in changes for key in change} == {item.name for item in dataclasses.fields(Mirror)}


# Views

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return write_views(tmp_path_factory.mktemp("mirror_views"), CASES)


def width_um(words: list[str]) -> Decimal:
    value = params(words)["w"]
    assert value.endswith("u"), value
    return Decimal(value[:-1])


@pytest.mark.parametrize("key", list(CASES))
def test_spice(views, key):
    prim = CASES[key]
    rail = prim.supply
    print(f"reading {views[key]['.spice'].name}")
    ports, devices = read_spice(views[key][".spice"])
    assert ports == list(prim.ports)

    # Device count and models
    main = ["XMR", "XMO", "XCR", "XCO"] if prim.cascode == "cascode" else ["XMR", "XMO"]
    dummies = [name for name in devices if name.startswith("XD")]
    assert sorted(devices) == sorted(main + dummies)
    assert len(dummies) == 2 * prim.dummies
    model = f"sg13_lv_{prim.polarity}"
    assert model in kit_models()
    for words in devices.values():
        assert words[5] == model
        assert words[4] == rail
        assert params(words)["l"] == "0.5u"

    # Ratio of the total widths, exactly
    ratio = Decimal(prim.output) / Decimal(prim.reference)
    assert width_um(devices["XMO"]) / width_um(devices["XMR"]) == ratio
    assert params(devices["XMR"])["ng"] == str(prim.reference)
    assert params(devices["XMO"])["ng"] == str(prim.output)
    assert width_um(devices["XMR"]) == Decimal(str(round(prim.w * 1e6, 4))) * prim.reference

    # Topology
    if prim.cascode == "cascode":
        assert devices["XMR"][1:4] == ["xr", "ref", rail]
        assert devices["XMO"][1:4] == ["xo", "ref", rail]
        assert devices["XCR"][1:4] == ["ref", "casc", "xr"]
        assert devices["XCO"][1:4] == ["out", "casc", "xo"]
        assert width_um(devices["XCO"]) / width_um(devices["XCR"]) == ratio
    else:
        assert devices["XMR"][1:4] == ["ref", "ref", rail]
        assert devices["XMO"][1:4] == ["out", "gate" if prim.gates == "split" else "ref", rail]
    for name in dummies:
        assert devices[name][1:5] == [rail] * 4


def test_listed_ratios(tmp_path):
    for prim, ratio in ((Mirror(w=5e-6, l=0.5e-6, reference=2, output=200, polarity="pmos"), 100),
                        (Mirror(w=5e-6, l=0.5e-6, reference=2, output=80), 40)):
        print(f"ratio of {prim.name}")
        _, devices = read_spice(prim.write_spice(tmp_path))
        assert width_um(devices["XMO"]) / width_um(devices["XMR"]) == ratio
        assert width_um(devices["XMR"]) == 10


def flat(layout: db.Layout, top: db.Cell, layer: str) -> db.Region:
    return db.Region(top.begin_shapes_rec(kit.layer(layout, layer))).merged()


def units(layout: db.Layout, top: db.Cell) -> list[db.Box]:
    """Activ boxes of the placed units, left to right."""
    boxes = []
    for instance in top.each_inst():
        activ = db.Region(instance.cell.begin_shapes_rec(kit.layer(layout, "Activ")))
        boxes.append(activ.bbox().transformed(instance.trans))
    return sorted(boxes, key=lambda box: box.left)


def strips(metal: db.Region, unit: db.Box) -> list[db.Polygon]:
    """The Metal1 polygon over each contact column of a unit, left to right."""
    found = []
    for polygon in metal.each():
        if polygon.bbox().overlaps(unit):
            found.append(polygon)
    return found


def roles(layout: db.Layout, top: db.Cell) -> list[str]:
    """Role of each unit read from the layout: D if its strips are shorted, else R or O by drain track."""
    metal1 = flat(layout, top, "Metal1")
    metal2 = flat(layout, top, "Metal2")
    found = {text: point for text, _, point in labels(layout, top)}
    ref = [polygon for polygon in metal2.each() if polygon.inside(found["ref"])]
    out = [polygon for polygon in metal2.each() if polygon.inside(found["out"])]
    assert len(ref) == 1 and len(out) == 1
    result = []
    for unit in units(layout, top):
        centre = db.Point(unit.center().x, unit.center().y)
        middle = db.Region(db.Box(centre.x - 5, centre.y - 5, centre.x + 5, centre.y + 5))
        left = db.Region(db.Box(unit.left + 100, centre.y - 5, unit.left + 110, centre.y + 5))
        shorted = [polygon for polygon in metal1.each()
                   if not (db.Region(polygon) & middle).is_empty() and not (db.Region(polygon) & left).is_empty()]
        if shorted:
            result.append("D")
        elif ref[0].inside(centre):
            result.append("R")
        elif out[0].inside(centre):
            result.append("O")
        else:
            result.append("?")
    return result


def gate_xs(layout: db.Layout, top: db.Cell, unit: db.Box) -> list[int]:
    gates = flat(layout, top, "GatPoly") & flat(layout, top, "Activ") & db.Region(unit)
    return [polygon.bbox().center().x for polygon in gates.each()]


@pytest.mark.parametrize("key", list(CASES))
def test_gds_roles_and_centroid(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    found = roles(layout, top)
    print(f"{prim.name}: units read from the layout {''.join(found)}")

    # Dummies at both ends, the pattern between
    assert "".join(found) == prim.pattern()
    assert found[: prim.dummies] == ["D"] * prim.dummies
    assert found[-prim.dummies:] == ["D"] * prim.dummies

    # Gates of each branch: count and mean x
    boxes = units(layout, top)
    per_branch = {"R": [], "O": []}
    for role, unit in zip(found, boxes):
        if role in per_branch:
            per_branch[role] += gate_xs(layout, top, unit)
    stack = 2 if prim.cascode == "cascode" else 1
    assert len(per_branch["R"]) == stack * prim.reference
    assert len(per_branch["O"]) == stack * prim.output
    means = {role: sum(xs) / len(xs) for role, xs in per_branch.items()}
    print(f"mean gate x: reference {means['R']:.1f} nm, output {means['O']:.1f} nm")
    assert abs(means["R"] - means["O"]) <= 5


@pytest.mark.parametrize("key", list(CASES))
def test_gds_labels_on_port_metal(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    found = labels(layout, top)
    print(f"{prim.name}: labels {[(text, metal) for text, metal, _ in found]}")
    assert sorted(text for text, _, _ in found) == sorted(prim.ports)
    for text, metal, point in found:
        assert metal == port_metal(prim, text), text
        boxes = [box for box in pin_boxes(layout, top, metal) if box.contains(point)]
        assert boxes, f"label {text} on {metal} has no pin shape under it"
        drawn = flat(layout, top, metal)
        for box in boxes:
            assert (db.Region(box) - drawn).is_empty(), f"pin {text} on {metal} is not on drawn metal"


@pytest.mark.parametrize("key", list(CASES))
def test_gds_origin_and_top_cell(views, key):
    print(f"top cell and origin of {CASES[key].name}")
    layout = read_gds(views[key][".gds"])
    tops = list(layout.top_cells())
    assert [cell.name for cell in tops] == [CASES[key].name]
    box = tops[0].bbox()
    assert (box.left, box.bottom) == (0, 0)


@pytest.mark.parametrize("key", [key for key, prim in CASES.items() if prim.guard == "ring"])
def test_ring_and_well(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    region = ring_region(layout, top)
    polygons = list(region.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1, f"{key}: top Activ is not one closed ring"
    hole = db.Polygon(list(polygons[0].each_point_hole(0))).bbox()
    for instance in top.each_inst():
        assert instance.bbox().inside(hole)

    # A pmos ring is an ntap in one NWell over everything; an nmos ring a ptap with no well
    well = flat(layout, top, "NWell")
    implant = db.Region(top.shapes(kit.layer(layout, "pSD")))
    print(f"{prim.name}: {well.count()} NWell, {implant.count()} top-level pSD shapes")
    if prim.polarity == "pmos":
        enclosure = kit.rule("NW_e") * 1000
        assert well.count() == 1
        assert well.bbox() == region.bbox().enlarged(enclosure, enclosure)
        assert implant.is_empty()
    else:
        assert well.is_empty()
        assert not implant.is_empty()

    # The guard check reads the ring
    result = guard.check_cell(views[key][".json"])
    assert result.ok, result.line()


def test_no_ring_has_no_tie(views):
    layout = read_gds(views["nmos_none"][".gds"])
    top = layout.top_cell()
    print("nmos mirror without a ring")
    assert ring_region(layout, top).is_empty()
    assert db.Region(top.shapes(kit.layer(layout, "pSD"))).is_empty()


@pytest.mark.parametrize("key", list(CASES))
def test_lef(views, key):
    prim = CASES[key]
    print(f"reading {views[key]['.lef'].name}")
    lef = read_lef(views[key][".lef"])
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    box = top.bbox()

    assert lef["macro"] == prim.name
    assert "  CLASS BLOCK ;" in lef["text"]
    assert lef["size"] == pytest.approx((box.width() * layout.dbu, box.height() * layout.dbu), abs=5e-4)
    assert list(lef["pins"]) == list(prim.ports)
    assert "\n  OBS\n" in lef["text"]
    for port in prim.ports:
        assert list(lef["pins"][port]) == [port_metal(prim, port)], port

    # Each pin is its label's pin shape
    for text, metal, point in labels(layout, top):
        shapes = [item for item in pin_boxes(layout, top, metal) if item.contains(point)]
        want = [tuple(value * layout.dbu for value in (item.left, item.bottom, item.right, item.top)) for item in shapes]
        assert list(lef["pins"][text]) == [metal], text
        rects = sorted(lef["pins"][text][metal])
        assert len(rects) == len(want), text
        for rect, box in zip(rects, sorted(want)):
            assert rect == pytest.approx(box, abs=5e-4), text
    supply = lef["text"].split(f"  PIN {prim.supply}\n", 1)[1]
    assert supply.split("\n", 2)[1].strip() == ("USE GROUND ;" if prim.polarity == "nmos" else "USE POWER ;")


# Split gates

SPLIT = [key for key, prim in CASES.items() if prim.gates == "split"]

# Geometry digests of joined mirrors. The simple mirrors' were recorded before the gates field
# existed, the cascodes' when their Metal3 tracks took the wide-line space (M3.e). A kit or KLayout
# change that moves their shapes needs them recorded again.
JOINED = [
    (Mirror(w=5e-6, l=0.5e-6, reference=2, output=200, polarity="pmos"), "c755c64464d3ef3e"),
    (Mirror(w=5e-6, l=0.5e-6, reference=2, output=80), "8f2df34164f45f18"),
    (Mirror(w=10e-6, l=1e-6, reference=4, output=4, polarity="pmos", cascode="cascode"), "3feccfa402cffa44"),
    (Mirror(w=4e-6, l=1e-6, reference=4, output=4, cascode="cascode"), "078083918770dcf0"),
    (Mirror(**BASE, guard="none"), "167028750baa43ce"),
]


def geometry_digest(layout: db.Layout, top: db.Cell) -> str:
    """Hash of every layer's merged flat shapes and the top cell's labels."""
    lines = []
    for index in sorted(layout.layer_indexes(), key=lambda item: (layout.get_info(item).layer,
                                                                  layout.get_info(item).datatype)):
        info = layout.get_info(index)
        polygons = sorted(str(polygon) for polygon in db.Region(top.begin_shapes_rec(index)).merged().each())
        texts = sorted(str(shape.text) for shape in top.shapes(index).each() if shape.is_text())
        if polygons or texts:
            lines.append(f"{info.layer}/{info.datatype}: {' '.join(polygons)} {' '.join(texts)}")
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


# Poly up to Metal4, each layer joined to the next
STACK = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def connectivity(layout: db.Layout, top: db.Cell) -> tuple[db.LayoutToNetlist, dict[str, db.Region]]:
    """Nets of the stack from poly to Metal4, with each layer's region in the extractor."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(kit.layer(layout, name), name) for name in STACK}
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def port_nets(extractor: db.LayoutToNetlist, layers: dict[str, db.Region], layout: db.Layout,
              top: db.Cell) -> dict[str, int]:
    """Net of each port label on a metal of the stack."""
    nets = {}
    for text, metal, point in labels(layout, top):
        if metal in layers:
            net = extractor.probe_net(layers[metal], point)
            assert net is not None, f"label {text} on {metal} is on no net"
            nets[text] = net.cluster_id
    return nets


def output_strap(layout: db.Layout, top: db.Cell) -> tuple[db.Polygon, db.Region]:
    """The one Metal1 shape under every gate contact of the output units, and those contacts."""
    poly = flat(layout, top, "GatPoly")
    contacts = flat(layout, top, "Cont")
    bars = db.Region()
    output = [unit for role, unit in zip(roles(layout, top), units(layout, top)) if role == "O"]
    for unit in output:
        bar = contacts.interacting(poly.interacting(db.Region(unit) & poly))
        assert not bar.is_empty(), f"output unit at {unit} has no gate contact"
        bars += bar
    straps = list(flat(layout, top, "Metal1").interacting(bars).each())
    assert len(straps) == 1, f"output gate contacts on {len(straps)} Metal1 shapes"
    assert (bars - db.Region(straps[0])).is_empty(), "an output gate contact is off the strap"
    print(f"gate contacts of {len(output)} output units on the strap {straps[0].bbox()}")
    return straps[0], bars


def check_gate_reaches_strap(layout: db.Layout, top: db.Cell) -> None:
    """The Metal4 gate pin sits on a via stack down to the strap, on a net of its own."""
    strap, contacts = output_strap(layout, top)
    pins = {text: [box for box in pin_boxes(layout, top, metal) if box.contains(point)]
            for text, metal, point in labels(layout, top)}
    assert len(pins["gate"]) == 1, f"gate label on {len(pins['gate'])} pin shapes"
    pin = db.Region(pins["gate"][0])

    # Cuts of every via under the pin, Via1 on the strap
    for cut in ("Via1", "Via2", "Via3"):
        under = flat(layout, top, cut) & pin
        print(f"{cut}: {under.count()} cuts under the gate pin")
        assert not under.is_empty(), f"no {cut} under the gate pin"
    assert ((flat(layout, top, "Via1") & pin) - db.Region(strap)).is_empty(), "Via1 under the pin is off the strap"

    # Pin and strap on one net, apart from ref and out
    extractor, layers = connectivity(layout, top)
    nets = port_nets(extractor, layers, layout, top)
    point = next(contacts.each()).bbox().center()
    strap_net = extractor.probe_net(layers["Metal1"], point).cluster_id
    print(f"nets by port {nets}, strap {strap_net}")
    assert nets["gate"] == strap_net
    assert strap_net not in (nets["ref"], nets["out"])


def gate_points(layout: db.Layout, top: db.Cell, unit: db.Box) -> list[db.Point]:
    gates = flat(layout, top, "GatPoly") & flat(layout, top, "Activ") & db.Region(unit)
    return [polygon.bbox().center() for polygon in gates.each()]


@pytest.mark.parametrize("prim, digest", [pytest.param(prim, digest, id=prim.name) for prim, digest in JOINED])
def test_joined_unchanged(prim, digest):
    canvas = prim.drawing
    found = geometry_digest(canvas.layout, canvas.cell)
    print(f"{prim.name}: geometry digest {found}")
    assert prim.gates == "joined"
    assert found == digest
    assert "gate" not in prim.ports
    assert not any(" gate " in line for line in prim.devices())


@pytest.mark.parametrize("key", SPLIT)
def test_split_gate_strap_above_row(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    boxes = {text: [box for box in pin_boxes(layout, top, metal) if box.contains(point)][0]
             for text, metal, point in labels(layout, top)}
    row = units(layout, top)
    row_top = max(unit.top for unit in row)
    row_bottom = min(unit.bottom for unit in row)
    strap = output_strap(layout, top)[0].bbox()
    print(f"{prim.name}: gate strap {strap}, Activ from {row_bottom} to {row_top} nm, out track {boxes['out']}")

    # Strap between the row and the out track, at least one Metal2 space under the track
    assert strap.bottom > row_top
    assert boxes["out"].bottom - strap.top >= nm_rule("Mn_b")
    assert boxes["ref"].top < row_bottom

    # Gate pin on Metal4 over the strap's via stack
    assert boxes["gate"] in pin_boxes(layout, top, "Metal4")
    check_gate_reaches_strap(layout, top)


@pytest.mark.parametrize("key", SPLIT)
def test_split_gates_apart(views, key):
    prim = CASES[key]
    layout = read_gds(views[key][".gds"])
    top = layout.top_cell()
    extractor, layers = connectivity(layout, top)

    # Each port is its own net
    nets = port_nets(extractor, layers, layout, top)
    print(f"{prim.name}: nets by port {nets}")
    assert set(nets) == set(prim.ports)
    assert len(set(nets.values())) == len(nets)

    # Output poly on gate, reference poly on ref, and no output poly under a contact below the row
    wanted = {"O": nets["gate"], "R": nets["ref"]}
    row = units(layout, top)
    outline = top.bbox()
    below = db.Region(db.Box(outline.left, outline.bottom, outline.right, min(unit.bottom for unit in row)))
    contacts = flat(layout, top, "Cont") & below
    poly = flat(layout, top, "GatPoly")
    for role, unit in zip(roles(layout, top), row):
        if role not in wanted:
            continue
        for point in gate_points(layout, top, unit):
            assert extractor.probe_net(layers["GatPoly"], point).cluster_id == wanted[role], (role, point)
        if role == "O":
            fingers = poly.interacting(db.Region(unit) & poly)
            assert contacts.interacting(fingers).is_empty(), f"output unit at {unit} contacted below the row"
    print(f"{prim.name}: {prim.output} output and {prim.reference} reference fingers on their own gate nets")


# Legal split sizes from the least finger and gate length up
SPREAD = [Mirror(w=w, l=l, reference=2, output=output, polarity=polarity, dummies=dummies, gates="split")
          for w in (0.66e-6, 1e-6, 5e-6) for l in (0.13e-6, 0.5e-6, 2e-6) for polarity in POLARITIES
          for dummies in (1, 2) for output in (4, 160)]


@pytest.mark.parametrize("prim", [pytest.param(prim, id=prim.name) for prim in SPREAD])
def test_split_gate_pin_on_strap_net(prim):
    print(f"drawing {prim.name}")
    canvas = prim.drawing
    assert [pin.port for pin in canvas.pins if pin.metal == "Metal4"] == ["gate"]
    check_gate_reaches_strap(canvas.layout, canvas.cell)


# Command line

def desta(tmp_path, *words):
    print(f"desta {' '.join(words)}")
    return subprocess.run([sys.executable, "-m", "desta.cli", *words], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("words, field", [
    pytest.param(["--w", "5q", "--output", "200"], "w", id="w-5q"),
    pytest.param(["--w", "5u", "--output", "2x"], "output", id="output-2x"),
    pytest.param(["--w", "5u", "--output", "200", "--reference", "0"], "reference", id="reference-0"),
    pytest.param(["--w", "5u", "--output", "0"], "output", id="output-0"),
    pytest.param(["--w", "5u", "--output", "200", "--polarity", "cmos"], "polarity", id="polarity-cmos"),
    pytest.param(["--w", "5u", "--output", "200", "--cascode", "yes"], "cascode", id="cascode-yes"),
    pytest.param(["--w", "5u", "--output", "8", "--gates", "split", "--cascode", "cascode"], "gates",
                 id="split-cascode"),
    pytest.param(["--w", "5u", "--output", "200", "--polarity", "pmos", "--guard", "none"], "guard",
                 id="pmos-guard-none"),
])
def test_cli_bad_value_exits_2(tmp_path, words, field):
    result = desta(tmp_path, "prim", "mirror", *words)
    assert result.returncode == 2, result.stderr
    assert f"field '{field}'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()


def test_cli_builds(tmp_path):
    result = desta(tmp_path, "prim", "mirror", "--w", "4u", "--l", "1u", "--reference", "4", "--output", "4",
                   "--cascode", "cascode", "-o", "build/mirror")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "build" / "mirror" / "mirror.spice").read_text()
    assert ".subckt mirror_nmos_casc_w4_l1_r4_o4_d1_ring ref out casc vss" in text
    assert "cell mirror_nmos_casc_w4_l1_r4_o4_d1_ring: ports ref out casc vss" in result.stdout


def test_cli_builds_split(tmp_path):
    result = desta(tmp_path, "prim", "mirror", "--polarity", "pmos", "--w", "5u", "--reference", "4",
                   "--output", "144", "--gates", "split", "-o", "build/tail")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "build" / "tail" / "tail.spice").read_text()
    assert ".subckt mirror_pmos_split_w5_l0p5_r4_o144_d1_ring ref out gate vdd" in text
    assert "XMO out gate vdd vdd sg13_lv_pmos w=720u" in text


def test_cli_help_lists_fields(tmp_path):
    result = desta(tmp_path, "prim", "mirror", "--help")
    assert result.returncode == 0
    for name in (item.name for item in dataclasses.fields(Mirror)):
        assert f"--{name}" in result.stdout, name
    assert KINDS["mirror"] is Mirror
