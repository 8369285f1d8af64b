# Fixed MIM capacitor

import os
from pathlib import Path

import pytest

from desta.prim import KINDS, Mim
from desta.prim.cmim import VIA4_CLEAR
from desta.prim.mim import MOST_UNITS, near_square
from test_benches import run_deck
from test_cmim import AREA_FF_UM2, EDGE_FF_UM, check_grid, check_plates, desta, flat, nm, options
from test_prims import kit_models, labels, params, pin_boxes, read_gds, read_lef, read_spice, refuses

# Largest listed size, four 25 um units of about 3.8 pF
LARGEST = dict(w=25e-6, l=25e-6, count=4)


def rejects(field: str, **changes) -> None:
    refuses(Mim, field, {**LARGEST, **changes})


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    prim = Mim(**LARGEST)
    print(f"writing {prim.name}")
    return prim, {path.suffix: path for path in prim.write_all(folder)}


# Parameter limits, one step past each

@pytest.mark.parametrize("field, changes", [
    pytest.param("count", dict(count=0), id="count-0"),
    pytest.param("count", dict(count=MOST_UNITS + 1), id="count-over-most"),
    pytest.param("count", dict(w=72.975e-6, l=72.975e-6, count=33), id="mim-over-174800um2"),
    pytest.param("columns", dict(columns=0), id="columns-0"),
    pytest.param("columns", dict(columns=5), id="columns-over-count"),
    pytest.param("w", dict(w=1.135e-6), id="w-under-1.14u"),
    pytest.param("l", dict(l=1.135e-6), id="l-under-1.14u"),
    pytest.param("w", dict(w=25.0025e-6), id="w-off-grid"),
    pytest.param("l", dict(l=25.0025e-6), id="l-off-grid"),
    pytest.param("l", dict(w=1.14e-6, l=1.14e-6), id="area-under-1.3um2"),
    pytest.param("l", dict(w=72.98e-6, l=72.98e-6), id="unit-over-8pF"),
    pytest.param("l", dict(w=1.14e-6, l=1.000005e-3), id="l-over-1mm"),
    pytest.param("w", dict(w=1.000005e-3, l=1.14e-6), id="w-over-1mm"),
    pytest.param("w", dict(w=-25e-6), id="w-negative"),
    pytest.param("w", dict(w=25.0), id="w-in-um"),
    pytest.param("w", dict(w="25u"), id="w-string"),
    pytest.param("count", dict(count=True), id="count-bool"),
    pytest.param("count", dict(count=4.0), id="count-float"),
    pytest.param("columns", dict(columns="2"), id="columns-string"),
    pytest.param("w", dict(w=float("nan")), id="w-nan"),
    pytest.param("l", dict(l=float("inf")), id="l-inf"),
])
def test_past_limit_names_field(field, changes):
    rejects(field, **changes)


@pytest.mark.parametrize("changes", [
    pytest.param(dict(count=1), id="count-1"),
    pytest.param(dict(count=MOST_UNITS), id="count-most"),
    pytest.param(dict(w=72.975e-6, l=72.975e-6, count=32), id="mim-170413um2"),
    pytest.param(dict(columns=4), id="columns-count"),
    pytest.param(dict(columns=1), id="columns-1"),
    pytest.param(dict(w=1.14e-6, l=1.145e-6), id="area-1.305um2"),
    pytest.param(dict(w=72.975e-6, l=72.975e-6), id="unit-under-8pF"),
    pytest.param(dict(w=1.14e-6, l=1e-3), id="l-1mm"),
])
def test_at_limit_accepted(changes):
    prim = Mim(**{**LARGEST, **changes})
    print(f"accepted {prim.name}: {prim.capacitance * 1e12:.3f} pF")


# Array shape

@pytest.mark.parametrize("count, w, l, columns", [
    pytest.param(1, 20e-6, 20e-6, 1, id="one"),
    pytest.param(2, 20e-6, 20e-6, 2, id="two-in-a-row"),
    pytest.param(3, 20e-6, 20e-6, 2, id="three-in-two-rows"),
    pytest.param(4, 20e-6, 20e-6, 2, id="2pF-square"),
    pytest.param(9, 20e-6, 20e-6, 3, id="nine-square"),
    pytest.param(4, 5e-6, 20e-6, 4, id="tall-units-in-a-row"),
    pytest.param(4, 20e-6, 5e-6, 1, id="wide-units-in-a-column"),
])
def test_near_square(count, w, l, columns):
    print(f"{count} units of {w * 1e6:g} um by {l * 1e6:g} um: {near_square(count, w, l)} columns")
    assert near_square(count, w, l) == columns


def test_short_row_at_bottom():
    # The empty places of the array lie in the bottom row, beside the bottom pin and under no strap
    prim = Mim(w=35e-6, l=35e-6, count=3)
    canvas = prim.drawing
    mims = sorted((polygon.bbox() for polygon in flat(canvas.layout, canvas.cell, "MIM").each()),
                  key=lambda box: (box.bottom, box.left))
    print(f"{prim.name}: units at {[(box.left, box.bottom) for box in mims]}")
    assert prim.array == (2, 2)
    assert [box.bottom for box in mims] == [mims[0].bottom, mims[1].bottom, mims[1].bottom]
    assert mims[0].left == mims[1].left
    (strip,) = [pin.box for pin in canvas.pins if pin.port == "bottom"]
    assert strip.right < mims[2].left


def test_2pf_stays_compact():
    # Four 20 um units in two rows and two columns, so no side is much longer than two units
    prim = Mim(w=20e-6, l=20e-6, count=4)
    box = prim.drawing.cell.bbox()
    print(f"{prim.name}: {prim.capacitance * 1e12:.3f} pF in {box.width() / 1000} um by {box.height() / 1000} um")
    assert prim.array == (2, 2)
    assert max(box.width(), box.height()) < 46000
    assert 0.9 < box.height() / box.width() < 1.1


def test_columns_given_change_the_name():
    assert Mim(**LARGEST).name == "mim_w25_l25_x4_c2"
    assert Mim(**LARGEST, columns=2).name == "mim_w25_l25_x4_c2"
    assert Mim(**LARGEST, columns=4).name == "mim_w25_l25_x4_c4"


# Capacitance against the hand figure

# The edge term is 0.4 % of a 25 um unit and 1.3 % of an 8 um unit, so a tolerance
# of 0.1 % catches a lost edge term, a doubled or halved term and a lost unit.
@pytest.mark.parametrize("size, hand", [
    pytest.param(dict(w=20e-6, l=20e-6), AREA_FF_UM2 * 20 * 20 + EDGE_FF_UM * 2 * 40, id="603fF"),
    pytest.param(dict(w=8e-6, l=8e-6, count=2), 2 * (AREA_FF_UM2 * 8 * 8 + EDGE_FF_UM * 2 * 16), id="195fF"),
    pytest.param(LARGEST, 4 * (AREA_FF_UM2 * 25 * 25 + EDGE_FF_UM * 2 * 50), id="3766fF"),
    pytest.param(dict(w=5e-6, l=10e-6, count=3), 3 * (AREA_FF_UM2 * 5 * 10 + EDGE_FF_UM * 2 * 15), id="229fF"),
])
def test_capacitance_by_hand(size, hand):
    prim = Mim(**size)
    print(f"{prim.name}: {prim.capacitance * 1e15:.3f} fF, hand {hand:.3f} fF")
    assert prim.capacitance * 1e15 == pytest.approx(hand, rel=1e-3)


def test_largest_is_3766ff():
    assert Mim(**LARGEST).capacitance * 1e15 == pytest.approx(3766.0, abs=0.01)


def test_schematic_by_hand(tmp_path, views):
    # The kit's typical cap_cmim holds the same area and edge terms, so the schematic must agree closely
    prim, paths = views
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = (f"* Fixed MIM at 8 GHz\n.lib {models / 'cornerCAP.lib'} cap_typ\n.temp 27\n"
            f"{paths['.spice'].read_text()}"
            f"X1 top 0 {prim.name}\nVtop top 0 dc 0.73 ac 1\n"
            ".control\nset num_threads=1\nac lin 1 8e9 8e9\n"
            "let c_ff = -1 / (2 * pi * 8e9 * imag(-1 / i(vtop))) * 1e15\nprint c_ff\n.endc\n.end\n")
    print(f"ngspice on the schematic of {prim.name}, cap_typ")
    figures = run_deck(deck, tmp_path)
    print(f"c {figures['c_ff']:.2f} fF, hand {prim.capacitance * 1e15:.2f} fF")
    assert figures["c_ff"] == pytest.approx(prim.capacitance * 1e15, rel=1e-3)


# SPICE

def test_spice(views):
    prim, paths = views
    ports, devices = read_spice(paths[".spice"])
    assert ports == ["top", "bottom"]
    assert list(devices) == ["XC1", "XC2", "XC3", "XC4"]
    models = kit_models()
    for words in devices.values():
        print(" ".join(words))
        assert words[1:4] == ["top", "bottom", "cap_cmim"], "the MIM top plate comes first"
        assert params(words) == {"w": "25u", "l": "25u"}
        assert words[3] in models


def test_checked_alone(views):
    prim, paths = views
    assert not prim.untied
    assert prim.description()["checked"] == "alone"
    assert prim.description()["drawn"] == {"columns": 2, "rows": 2, "pF": 3.766}
    assert "no substrate tie" not in paths[".spice"].read_text()


# GDS and LEF

def test_gds_pins(views):
    prim, paths = views
    layout = read_gds(paths[".gds"])
    top = layout.top_cell()
    assert top.name == prim.name
    found = {text: metal for text, metal, _ in labels(layout, top)}
    assert found == {"top": "TopMetal1", "bottom": "Metal5"}
    for text, metal, point in labels(layout, top):
        assert any(box.contains(point) for box in pin_boxes(layout, top, metal)), text


def test_pins_outside_the_units(views):
    # The top rail lies above every MIM and the bottom strip far enough below for a router's Via4 (MIM.i)
    _, paths = views
    layout = read_gds(paths[".gds"])
    top = layout.top_cell()
    mim = flat(layout, top, "MIM").bbox()
    (rail,) = pin_boxes(layout, top, "TopMetal1")
    (strip,) = pin_boxes(layout, top, "Metal5")
    print(f"MIM {mim}, top pin {rail}, bottom pin {strip}")
    assert rail.bottom >= mim.top + nm("Mim_e")
    assert strip.top <= mim.bottom - VIA4_CLEAR
    assert strip.left <= mim.left and strip.right >= mim.right


def test_lef_pins(views):
    prim, paths = views
    lef = read_lef(paths[".lef"])
    assert lef["macro"] == prim.name
    assert list(lef["pins"]) == ["top", "bottom"]
    assert list(lef["pins"]["top"]) == ["TopMetal1"]
    assert list(lef["pins"]["bottom"]) == ["Metal5"]
    assert "USE GROUND" not in lef["text"]


@pytest.mark.parametrize("size", [
    pytest.param(LARGEST, id="square-array"),
    pytest.param(dict(w=20e-6, l=20e-6, count=3), id="short-bottom-row"),
    pytest.param(dict(w=1.14e-6, l=1.145e-6, count=5), id="least-unit"),
    pytest.param(dict(w=2.4e-6, l=1.14e-6, count=6, columns=3), id="two-via-plates"),
    pytest.param(dict(w=5e-6, l=12e-6, count=4, columns=1), id="one-column"),
    pytest.param(dict(w=35e-6, l=35e-6, count=3), id="empty-place-of-35um"),
    pytest.param(dict(w=72.975e-6, l=72.975e-6, count=32), id="most-mim"),
])
def test_layout_spacing(size):
    layout, cell = check_plates(Mim(**size), size["count"])
    assert flat(layout, cell, "Metal5").count() == 1, "bottom plates not joined"


def test_shapes_on_grid():
    check_grid(Mim(w=1.14e-6, l=1.145e-6, count=5), ("Metal5", "TopMetal1", "MIM"))


# Command line

def test_registered():
    assert KINDS["mim"] is Mim


def test_command(tmp_path):
    result = desta(tmp_path, "prim", "mim", "--w", "20u", "--l", "20u", "--count", "4", "-o", "build/mim")
    assert result.returncode == 0, result.stderr
    for suffix in ("spice", "gds", "lef", "json"):
        path = tmp_path / "build" / "mim" / f"mim.{suffix}"
        assert path.is_file() and path.stat().st_size > 0, path
        assert f"wrote build/mim/mim.{suffix}" in result.stdout
    assert ".subckt mim_w20_l20_x4_c2 top bottom" in (tmp_path / "build/mim/mim.spice").read_text()


def test_help_lists_fields(tmp_path):
    result = desta(tmp_path, "--help")
    assert result.returncode == 0
    assert "write the views of a Mim" in result.stdout
    for option in ("--w", "--l", "--count", "--columns"):
        assert option in result.stdout.split("usage: desta prim mim")[1]


@pytest.mark.parametrize("words, field", [
    pytest.param(["--count", "2x"], "count", id="count-2x"),
    pytest.param(["--w", "20q"], "w", id="w-20q"),
    pytest.param(["--count", "0"], "count", id="count-0"),
    pytest.param(["--count", "4", "--columns", "5"], "columns", id="columns-over-count"),
    pytest.param(["--count", "65"], "count", id="count-65"),
])
def test_bad_value_exits_2(tmp_path, words, field):
    result = desta(tmp_path, "prim", "mim", *options({"--w": "20u", "--l": "20u"}, words))
    assert result.returncode == 2, result.stderr
    assert f"field '{field}'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("words, message", [
    pytest.param(["--w", "20u"], "--l", id="missing-l"),
    pytest.param(["--w", "20u", "--l", "20u", "--guard", "ring"], "--guard", id="no-guard"),
])
def test_refused_line_exits_2(tmp_path, words, message):
    result = desta(tmp_path, "prim", "mim", *words)
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
