# Rppd resistor primitive

import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from desta import kit
from desta.prim import KINDS, ParameterError, Rppd
from desta.prim import rppd
from test_benches import run_deck
from test_prims import kit_models, labels, params, pin_boxes, read_gds, read_lef, read_spice, refuses

NGSPICE = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The VCO's bias resistor, as spec/prims.toml lists it
BIAS = dict(w=1e-6, r=5000.0)
BASE = dict(w=1e-6, l=10e-6, segments=2)


def rejects(field: str, **values) -> ParameterError:
    return refuses(Rppd, field, values)


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rppd")
    written = {}
    for key, prim in {"bias": Rppd(**BIAS), "three": Rppd(w=0.5e-6, l=2e-6, segments=3)}.items():
        print(f"writing {prim.name}")
        written[key] = (prim, {path.suffix: path for path in prim.write_all(folder)})
    return written


# Parameter limits

LIMITS = [
    ("w", dict(w=0.49e-6, l=1e-6)),
    ("w", dict(w=1.005e-6, l=2e-6)),
    ("w", dict(w=0.0, l=2e-6)),
    ("w", dict(w=-1e-6, l=2e-6)),
    ("l", dict(w=1e-6, l=0.995e-6)),
    ("l", dict(w=1e-6, l=2.0025e-6)),
    ("l", dict(w=1e-6, l=1000.005e-6)),
    ("l", dict(w=1e-6, l=0.0)),
    ("l", dict(w=1e-6, l=-2e-6)),
    ("segments", dict(w=1e-6, l=2e-6, segments=0)),
    ("segments", dict(w=1e-6, l=2e-6, segments=-1)),
    ("segments", dict(w=1e-6, l=2e-6, segments=101)),
    ("segments", dict(w=1e-6, r=5000.0, segments=0)),
    ("l", dict(w=1e-6, r=5000.0, l=10e-6)),
    ("r", dict(w=1e-6)),
    ("r", dict(w=1e-6, segments=2)),
    ("r", dict(w=1e-6, r=0.0)),
    ("r", dict(w=1e-6, r=-5000.0)),
    # Just under one square: 326 ohm at 1 um gives 0.995 um
    ("r", dict(w=1e-6, r=326.0)),
    # Over 100 segments of 10 um at 0.5 um (5218.1 ohm each)
    ("r", dict(w=0.5e-6, r=522e3)),
    # A 1 mm segment at 1 um is 256987 ohm
    ("r", dict(w=1e-6, r=256.99e3, segments=1)),
    ("guard", dict(w=1e-6, l=2e-6, guard="moat")),
    ("r", dict(w=1e-6, r="5k")),
    ("r", dict(w=1e-6, r=float("inf"))),
    ("r", dict(w=1e-6, r=float("nan"))),
    ("w", dict(w="1u", r=5000.0)),
    ("l", dict(w=1e-6, l=True)),
    ("segments", dict(w=1e-6, l=2e-6, segments=2.0)),
    ("segments", dict(w=1e-6, l=2e-6, segments=True)),
]


@pytest.mark.parametrize("field, values", [
    pytest.param(field, values, id="-".join(f"{key}={value}" for key, value in values.items()))
    for field, values in LIMITS
])
def test_past_limit_names_field(field, values):
    rejects(field, **values)


@pytest.mark.parametrize("values", [
    pytest.param(dict(w=0.5e-6, l=0.5e-6), id="least-w-one-square"),
    pytest.param(dict(w=1.01e-6, l=1.01e-6), id="w-grid"),
    pytest.param(dict(w=1e-6, l=1.005e-6), id="l-grid"),
    pytest.param(dict(w=1e-6, l=1000e-6), id="longest-l"),
    pytest.param(dict(w=1e-6, l=2e-6, segments=100), id="most-segments"),
    pytest.param(dict(w=1e-6, r=327.5), id="r-one-square"),
    pytest.param(dict(w=0.5e-6, r=521e3), id="r-100-segments"),
    pytest.param(dict(w=1e-6, r=256.98e3, segments=1), id="r-longest-segment"),
])
def test_at_limit_accepted(values):
    prim = Rppd(**values)
    print(f"accepted {prim.name}: {prim.count} x {prim.length * 1e6:.3f} um, {prim.resistance:.1f} ohm")
    assert prim.length >= prim.w
    assert 1 <= prim.count <= 100


def test_at_limit_draws():
    prim = Rppd(w=0.5e-6, l=0.5e-6)
    print(f"drawing {prim.name}")
    assert prim.drawing.cell.bbox().width() > 0


def test_one_square_by_r():
    # 327.5 ohm at 1 um rounds to exactly one square, 326 ohm to 0.995 um
    assert Rppd(w=1e-6, r=327.5).length == pytest.approx(1e-6, abs=1e-15)
    assert "under one square" in str(rejects("r", w=1e-6, r=326.0))


# Computed resistance against the kit's figures

def hand_ohm(count: int, w_um: float, l_um: float) -> float:
    """260 ohm/sq over w + 12 nm, plus 35 ohm um at each end, per segment."""
    return count * (260.0 * l_um / (w_um + 0.012) + 2 * 35.0 / w_um)


def test_bias_resistor_by_hand():
    prim = Rppd(**BIAS)
    print(f"{prim.name}: {prim.count} segments of {prim.length * 1e6:.3f} um, {prim.resistance:.2f} ohm")

    # 2 x (260 x 9.46 / 1.012 + 70) = 2 x 2500.43 = 5000.87 ohm
    assert prim.count == 2
    assert prim.length == pytest.approx(9.46e-6, abs=1e-15)
    assert prim.resistance == pytest.approx(hand_ohm(2, 1.0, 9.46), rel=1e-4)
    assert prim.resistance == pytest.approx(5000.87, rel=1e-4)
    assert abs(prim.resistance - 5000.0) / 5000.0 < 0.005


def test_second_size_by_hand():
    # 3 x (260 x 2 / 0.512 + 140) = 3 x 1155.625 = 3466.875 ohm
    prim = Rppd(w=0.5e-6, l=2e-6, segments=3)
    print(f"{prim.name}: {prim.resistance:.3f} ohm")
    assert prim.resistance == pytest.approx(hand_ohm(3, 0.5, 2.0), rel=1e-4)
    assert prim.resistance == pytest.approx(3466.875, rel=1e-4)

    # 20 kOhm at 0.5 um: 4 x (260 x 9.57 / 0.512 + 140) = 19999.06 ohm
    prim = Rppd(w=0.5e-6, r=20e3)
    print(f"{prim.name}: {prim.count} segments of {prim.length * 1e6:.3f} um, {prim.resistance:.2f} ohm")
    assert (prim.count, round(prim.length * 1e9)) == (4, 9570)
    assert prim.resistance == pytest.approx(19999.06, rel=1e-4)


def test_given_count_sets_length():
    prim = Rppd(w=1e-6, r=5000.0, segments=1)
    print(f"{prim.name}: {prim.resistance:.2f} ohm")
    assert prim.count == 1
    assert prim.length == pytest.approx(19.19e-6, abs=1e-15)
    assert prim.resistance == pytest.approx(hand_ohm(1, 1.0, 19.19), rel=1e-4)


@pytest.mark.parametrize("w", [0.5e-6, 1e-6, 2e-6])
def test_rounding_within_stated_tolerance(w):
    # Half a 5 nm step on each segment, and never more than 0.5 %
    draw = random.Random(4)
    least = 1.01 * rppd.segment_ohm(w, w)
    most = 0.99 * rppd.MOST_SEGMENTS * rppd.segment_ohm(w, rppd.LONGEST)
    for _ in range(200):
        target = least * (most / least) ** draw.random()
        prim = Rppd(w=w, r=target)
        bound = prim.count * 260.0 * 2.5e-9 / (w + 12e-9)
        assert abs(prim.resistance - target) <= bound * (1 + 1e-9), (target, prim.name)
        assert abs(prim.resistance - target) / target < 0.005
        assert prim.length <= rppd.LONGEST + 2.5e-9
        if prim.count > 1:
            assert rppd.length_for(w, target / (prim.count - 1)) > rppd.LONGEST
    print(f"w = {w * 1e6:g} um: 200 targets within half a grid step per segment")


def test_kit_figures_match_constants():
    techparams = json.loads((kit.klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())
    table = techparams["techParams"]
    assert float(table["rppdG2_rspec"]) == rppd.SHEET
    assert float(table["rppd_rzspec"]) == rppd.END
    assert table["rppd_minW"] == "0.50u"
    assert table["rppd_maxL"] == "1m"

    # The model's own width offsets: subcircuit weff and the card's xw
    model = (NGSPICE / "models" / "resistors_mod.lib").read_text()
    body = re.search(r"^\.subckt rppd .*?^\.ends rppd", model, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, "no rppd subcircuit in the kit model"
    text = body.group(0)
    assert "+weff=w+0.006e-6" in text
    assert re.search(r"^\+xw=0\.006\s*$", text, re.MULTILINE)
    assert "+rzspec=35e-6" in text
    corners = (NGSPICE / "models" / "cornerRES.lib").read_text()
    typical = re.search(r"^\.LIB res_typ\n(.*?)^\.ENDL res_typ", corners, re.MULTILINE | re.DOTALL)
    assert re.search(r"rsh_rppd\s*=\s*260\.0", typical.group(1))
    print("kit figures: 260 ohm/sq, 35 ohm um per end, 2 x 6 nm width offset")


@pytest.mark.parametrize("key", ["bias", "three"])
def test_ngspice_operating_point(views, tmp_path, key):
    prim, paths = views[key]
    osdi = NGSPICE / "osdi" / "r3_cmc.osdi"
    assert osdi.is_file(), f"kit resistor model missing: {osdi}"
    deck = f"""* {prim.name} operating point at tt
.control
pre_osdi {osdi}
.endc
.lib {NGSPICE / 'models' / 'cornerRES.lib'} res_typ
.include {paths['.spice']}
.temp 27
Xdut a 0 0 {prim.name}
V1 a 0 dc 1
.control
set num_threads=1
op
let r_ohm = -1 / i(v1)
print r_ohm
.endc
.end
"""
    figures = run_deck(deck, tmp_path, warnings=False)
    print(f"ngspice: {figures['r_ohm']:.2f} ohm, computed {prim.resistance:.2f} ohm")
    assert figures["r_ohm"] == pytest.approx(prim.resistance, rel=1e-3)


# SPICE

def test_spice_lines(views):
    models = kit_models()
    for key in ("bias", "three"):
        prim, paths = views[key]
        ports, devices = read_spice(paths[".spice"])
        assert ports == ["a", "b", "vss"]
        assert len(devices) == prim.count
        chain = []
        for index, (name, words) in enumerate(devices.items(), 1):
            assert name == f"XR{index}"
            assert words[3] == "vss"
            assert words[4] == "rppd" and "rppd" in models
            assert params(words) == {"w": f"{prim.w * 1e6:g}u", "l": f"{prim.length * 1e6:g}u", "m": "1"}
            chain.append(words[1:3])

        # One chain from a to b through inner nets used twice each
        assert chain[0][0] == "a" and chain[-1][1] == "b"
        for left, right in zip(chain, chain[1:]):
            assert left[1] == right[0] and left[1] not in ("a", "b", "vss")
        print(f"{prim.name}: {' - '.join([chain[0][0]] + [pair[1] for pair in chain])}")


def test_bias_spice_text(views):
    prim, paths = views["bias"]
    assert paths[".spice"].read_text().splitlines()[1:5] == [
        ".subckt rppd_w1_l9p46_s2_ring a b vss",
        "XR1 a j1 vss rppd w=1u l=9.46u m=1",
        "XR2 j1 b vss rppd w=1u l=9.46u m=1",
        ".ends rppd_w1_l9p46_s2_ring",
    ]


# GDS

def layer_region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()


@pytest.mark.parametrize("key", ["bias", "three"])
def test_gds_labels_and_bodies(views, key):
    prim, paths = views[key]
    layout = read_gds(paths[".gds"])
    top = layout.top_cell()
    assert top.name == prim.name

    found = labels(layout, top)
    assert sorted(text for text, _, _ in found) == ["a", "b", "vss"]
    for text, metal, point in found:
        assert metal == "Metal1"
        assert any(box.contains(point) for box in pin_boxes(layout, top, metal)), text

    # One body per segment, each w by l, under EXTBlock and SalBlock
    bodies = [polygon.bbox() for polygon in layer_region(layout, top, "PolyRes").each()]
    assert len(bodies) == prim.count
    for body in bodies:
        assert (body.width(), body.height()) == (round(prim.w * 1e9), round(prim.length * 1e9))
    for name in ("EXTBlock", "SalBlock"):
        assert (layer_region(layout, top, "PolyRes") - layer_region(layout, top, name)).is_empty(), name
    print(f"{prim.name}: {len(bodies)} bodies under EXTBlock and SalBlock")


def test_straps_at_alternate_ends(views):
    prim, paths = views["three"]
    layout = read_gds(paths[".gds"])
    top = layout.top_cell()
    bodies = sorted((polygon.bbox() for polygon in layer_region(layout, top, "PolyRes").each()), key=lambda box: box.left)
    hole = layer_region(layout, top, "Activ").bbox().enlarged(-500, -500)
    inner = [polygon.bbox() for polygon in layer_region(layout, top, "Metal1").each() if polygon.bbox().inside(hole)]

    # a below the first body, a strap above 1-2, one below 2-3, b above the third
    above = sorted((box for box in inner if box.bottom >= bodies[0].top), key=lambda box: box.left)
    below = sorted((box for box in inner if box.top <= bodies[0].bottom), key=lambda box: box.left)
    assert len(above) == 2 and len(below) == 2 and len(inner) == 4
    strap_top, head_b = above
    head_a, strap_bottom = below
    assert strap_top.left < bodies[0].right and strap_top.right > bodies[1].left and strap_top.right < bodies[2].left
    assert strap_bottom.left > bodies[0].right and strap_bottom.left < bodies[1].right
    assert strap_bottom.right > bodies[2].left
    assert head_a.right < bodies[1].left and head_b.left > bodies[1].right
    points = {text: point for text, _, point in labels(layout, top)}
    assert head_a.contains(points["a"]) and head_b.contains(points["b"])
    print(f"{prim.name}: a below, straps above and below, b above")


def test_ring_carries_the_body(views):
    prim, paths = views["bias"]
    layout = read_gds(paths[".gds"])
    assert sorted(text for text, _, _ in labels(layout, layout.top_cell())) == ["a", "b", "vss"]
    assert read_lef(paths[".lef"])["pins"].keys() == {"a", "b", "vss"}


def test_guard_none_refused():
    error = rejects("guard", **BIAS, guard="none")
    assert "no drawn shape" in str(error)


# LEF

@pytest.mark.parametrize("key", ["bias", "three"])
def test_lef_pins(views, key):
    prim, paths = views[key]
    lef = read_lef(paths[".lef"])
    layout = read_gds(paths[".gds"])
    top = layout.top_cell()
    assert lef["macro"] == prim.name
    assert list(lef["pins"]) == ["a", "b", "vss"]
    box = top.bbox()
    assert lef["size"] == pytest.approx((box.width() / 1000, box.height() / 1000), abs=5e-4)
    for text, metal, point in labels(layout, top):
        rects = lef["pins"][text][metal]
        assert any(x1 * 1000 <= point.x <= x2 * 1000 and y1 * 1000 <= point.y <= y2 * 1000
                   for x1, y1, x2, y2 in rects), text
    print(f"{prim.name}: LEF pins {', '.join(lef['pins'])}")


def test_description_holds_drawn_sizes(views):
    prim, paths = views["bias"]
    description = json.loads(paths[".json"].read_text())
    assert description["params"]["r"] == 5000.0 and description["params"]["l"] is None
    assert description["drawn"] == {"l": 9.46e-6, "segments": 2, "ohm": 5000.87}


def test_equal_sizes_share_a_cell():
    by_r = Rppd(**BIAS)
    by_l = Rppd(w=1e-6, l=9.46e-6, segments=2)
    assert by_r.name == by_l.name == "rppd_w1_l9p46_s2_ring"
    assert by_r.resistance == by_l.resistance
    assert Rppd(w=1e-6, l=9.465e-6, segments=2).name != by_l.name


# Command line

def desta(tmp_path, *words):
    print(f"desta {' '.join(words)}")
    return subprocess.run([sys.executable, "-m", "desta.cli", *words], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("words, field", [
    pytest.param(["--r", "5kq"], "r", id="r-5kq"),
    pytest.param(["--r", "5kq", "--w", "1u"], "r", id="r-5kq-w"),
    pytest.param(["--w", "1u", "--l", "10u", "--segments", "two"], "segments", id="segments-two"),
    pytest.param(["--w", "1u", "--l", "0.99u"], "l", id="l-under-one-square"),
    pytest.param(["--w", "1u", "--r", "5k", "--l", "10u"], "l", id="r-and-l"),
    pytest.param(["--w", "1u"], "r", id="neither"),
    pytest.param(["--w", "0.49u", "--r", "5k"], "w", id="w-under-min"),
])
def test_cli_bad_value_exits_2(tmp_path, words, field):
    result = desta(tmp_path, "prim", "rppd", *words)
    assert result.returncode == 2, result.stderr
    assert f"field '{field}'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()


def test_cli_writes_bias_resistor(tmp_path):
    result = desta(tmp_path, "prim", "rppd", "--r", "5k", "--w", "1u", "-o", "build/rppd")
    assert result.returncode == 0, result.stderr
    for suffix in ("spice", "gds", "lef", "json"):
        assert (tmp_path / "build" / "rppd" / f"rppd.{suffix}").is_file()
    assert "cell rppd_w1_l9p46_s2_ring: ports a b vss" in result.stdout
    assert KINDS["rppd"] is Rppd
