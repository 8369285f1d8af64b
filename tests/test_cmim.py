# Switched MIM bank

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from desta import kit
from desta.prim import KINDS, CmimBank, ParameterError
from desta.prim.cmim import VIA4_CLEAR, mim_density
from test_benches import run_deck, stand_in
from test_prims import kit_models, labels, params, pin_boxes, read_gds, read_lef, read_spice, refuses

ROOT = Path(__file__).resolve().parents[1]

# Tank-1 bank of spec/prims.toml and a second, rectangular size
BANK = dict(w=3.6e-6, l=3.6e-6, count=4, sw_w=30e-6, sw_l=0.13e-6, sw_nf=8)
SECOND = dict(w=5e-6, l=10e-6, count=3, sw_w=10e-6, sw_nf=4)

# Kit figures of cap_cmim, typical corner: 1.5 fF/um2 of area and 0.04 fF/um of edge
AREA_FF_UM2 = 1.5
EDGE_FF_UM = 0.04


def build(**changes) -> CmimBank:
    return CmimBank(**{**BANK, **changes})


def rejects(field: str, **changes) -> ParameterError:
    return refuses(CmimBank, field, {**BANK, **changes})


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmim")
    prim = build()
    print(f"writing {prim.name}")
    return prim, {path.suffix: path for path in prim.write_all(folder)}


# Parameter limits, one step past each

@pytest.mark.parametrize("field, changes", [
    pytest.param("count", dict(count=0), id="count-0"),
    pytest.param("count", dict(w=72.975e-6, l=72.975e-6, count=33), id="mim-over-174800um2"),
    pytest.param("w", dict(w=1.135e-6), id="w-under-1.14u"),
    pytest.param("l", dict(l=1.135e-6), id="l-under-1.14u"),
    pytest.param("w", dict(w=3.6025e-6), id="w-off-grid"),
    pytest.param("l", dict(l=3.6025e-6), id="l-off-grid"),
    pytest.param("l", dict(w=1.14e-6, l=1.14e-6), id="area-under-1.3um2"),
    pytest.param("l", dict(w=72.98e-6, l=72.98e-6), id="unit-over-8pF"),
    pytest.param("l", dict(w=1.14e-6, l=1.000005e-3), id="l-over-1mm"),
    pytest.param("w", dict(w=1.000005e-3, l=1.14e-6), id="w-over-1mm"),
    pytest.param("sw_w", dict(sw_w=2.32e-6, sw_nf=8), id="switch-finger-0.29u"),
    pytest.param("sw_w", dict(sw_w=30.04e-6, sw_nf=8), id="switch-finger-off-grid"),
    pytest.param("sw_w", dict(sw_w=0.0), id="switch-width-0"),
    pytest.param("sw_l", dict(sw_l=0.125e-6), id="switch-l-under-0.13u"),
    pytest.param("sw_nf", dict(sw_nf=0), id="switch-nf-0"),
    pytest.param("sw_nf", dict(sw_w=30.3e-6, sw_nf=101), id="switch-nf-over-kit"),
    pytest.param("sw_l", dict(sw_l=10.005e-6), id="switch-l-over-kit"),
    pytest.param("sw_w", dict(sw_w=80.08e-6, sw_nf=8), id="switch-finger-over-kit"),
    pytest.param("guard", dict(guard="moat"), id="guard-moat"),
    pytest.param("w", dict(w="3.6u"), id="w-string"),
    pytest.param("count", dict(count=True), id="count-bool"),
    pytest.param("count", dict(count=4.0), id="count-float"),
    pytest.param("w", dict(w=float("nan")), id="w-nan"),
    pytest.param("sw_w", dict(sw_w=float("inf")), id="sw_w-inf"),
])
def test_past_limit_names_field(field, changes):
    rejects(field, **changes)


@pytest.mark.parametrize("changes", [
    pytest.param(dict(count=1), id="count-1"),
    pytest.param(dict(w=50e-6, l=58.26e-6, count=60), id="mim-174780um2"),
    pytest.param(dict(w=1.14e-6, l=1.145e-6), id="area-1.305um2"),
    pytest.param(dict(w=72.975e-6, l=72.975e-6), id="unit-under-8pF"),
    pytest.param(dict(w=1.14e-6, l=1e-3), id="l-1mm"),
    pytest.param(dict(sw_w=2.4e-6, sw_nf=8), id="switch-finger-0.3u"),
    pytest.param(dict(sw_l=0.13e-6), id="switch-l-0.13u"),
    pytest.param(dict(sw_w=10e-6, sw_nf=1), id="switch-nf-1"),
])
def test_at_limit_accepted(changes):
    prim = build(**changes)
    print(f"accepted {prim.name}: {prim.capacitance * 1e15:.2f} fF")


def test_limits_come_from_kit():
    assert kit.rule("Mim_a") == pytest.approx(1.14)
    assert kit.rule("Mim_f") == pytest.approx(1.3)
    assert kit.quantity("cmim_maxC") == pytest.approx(8e-12)
    assert kit.quantity("cmim_maxLW") == pytest.approx(1e-3)


def test_total_area_from_deck():
    # MIM.gR is a recommended rule for a whole chip, which the deck also reports on a cell alone
    assert kit.deck_rule("Mim_gR") == pytest.approx(174800)
    error = rejects("count", w=50e-6, l=58.27e-6, count=60)
    assert "174810.0 um2" in str(error) and "MIM.gR" in str(error)


def test_area_message_names_both_sides():
    error = rejects("l", w=1.14e-6, l=1.14e-6)
    assert "1.2996 um2" in str(error) and "MIM.f" in str(error)


# Capacitance against the hand figure

def test_kit_density():
    area, edge = mim_density()
    print(f"kit MIM density: {area} F/m2, {edge} F/m")
    assert area == pytest.approx(AREA_FF_UM2 * 1e-15 / 1e-12, rel=1e-9)
    assert edge == pytest.approx(EDGE_FF_UM * 1e-15 / 1e-6, rel=1e-9)


# The edge term is 2.9 % of the 80 fF bank and 0.5 % of the second, so a tolerance
# of 0.1 % catches a lost edge term, a doubled or halved term and a lost unit.
@pytest.mark.parametrize("size, hand", [
    pytest.param(BANK, 4 * (1.5 * 3.6 * 3.6 + 0.04 * 2 * 7.2), id="80fF"),
    pytest.param(SECOND, 3 * (1.5 * 5 * 10 + 0.04 * 2 * 15), id="229fF"),
])
def test_capacitance_by_hand(size, hand):
    prim = CmimBank(**size)
    print(f"{prim.name}: {prim.capacitance * 1e15:.3f} fF, hand {hand:.3f} fF")
    assert prim.capacitance * 1e15 == pytest.approx(hand, rel=1e-3)


def test_bank_is_80ff():
    assert build().capacitance * 1e15 == pytest.approx(80.064, abs=0.001)


# SPICE

def test_spice(views):
    prim, paths = views
    ports, devices = read_spice(paths[".spice"])
    assert ports == ["top", "sw", "vss"]
    caps = [words for name, words in devices.items() if words[3] == "cap_cmim"]
    assert len(caps) == 4
    for words in caps:
        print(" ".join(words))
        assert words[1:3] == ["top", "bottom"], "the MIM top plate comes first"
        assert params(words) == {"w": "3.6u", "l": "3.6u"}
    switch = devices["XS"]
    assert switch[1:6] == ["bottom", "sw", "vss", "vss", "sg13_lv_nmos"]
    assert params(switch) == {"w": "30u", "l": "0.13u", "ng": "8", "m": "1"}
    assert len(devices) == 5


def test_spice_models_are_kit_models(views):
    _, paths = views
    models = kit_models()
    _, devices = read_spice(paths[".spice"])
    for words in devices.values():
        model = words[3] if words[3] == "cap_cmim" else words[5]
        assert model in models, words


# GDS and LEF

def test_gds_labels(views):
    prim, paths = views
    layout = read_gds(paths[".gds"])
    top = layout.top_cell()
    assert top.name == prim.name
    found = {text: metal for text, metal, _ in labels(layout, top)}
    assert found == {"top": "TopMetal1", "sw": "Metal1", "vss": "Metal1"}
    for text, metal, point in labels(layout, top):
        assert any(box.contains(point) for box in pin_boxes(layout, top, metal)), text


def test_gds_units(views):
    _, paths = views
    layout = read_gds(paths[".gds"])
    mims = list(db.Region(layout.top_cell().begin_shapes_rec(kit.layer(layout, "MIM"))).each())
    assert len(mims) == 4
    for polygon in mims:
        assert (polygon.bbox().width(), polygon.bbox().height()) == (3600, 3600)


def test_lef_pins(views):
    prim, paths = views
    lef = read_lef(paths[".lef"])
    assert lef["macro"] == prim.name
    assert list(lef["pins"]) == ["top", "sw", "vss"]
    assert list(lef["pins"]["top"]) == ["TopMetal1"]
    assert list(lef["pins"]["sw"]) == ["Metal1"]
    assert list(lef["pins"]["vss"]) == ["Metal1"]
    assert "USE GROUND" in lef["text"].split("PIN vss")[1].split("END vss")[0]


def test_bottom_port(tmp_path):
    prim = build(sw_w=60e-6, sw_nf=16, bottom="port")
    print(f"writing {prim.name}")
    assert prim.name == "cmim_w3p6_l3p6_x4_sw60_swl0p13_nf16_bp_ring"
    assert prim.ports == ("top", "bottom", "sw", "vss")
    assert ".subckt cmim_w3p6_l3p6_x4_sw60_swl0p13_nf16_bp_ring top bottom sw vss" in prim.spice()
    assert "XS bottom sw vss vss" in prim.spice()

    # Pin the bottom plates on Metal5, clear of every MIM by the Via4 space
    layout = read_gds(prim.write_gds(tmp_path))
    top = layout.top_cell()
    found = {text: metal for text, metal, _ in labels(layout, top)}
    assert found["bottom"] == "Metal5"
    mims = db.Region(top.begin_shapes_rec(kit.layer(layout, "MIM")))
    for box in pin_boxes(layout, top, "Metal5"):
        assert (mims & db.Region(box.enlarged(VIA4_CLEAR - 1, VIA4_CLEAR - 1))).is_empty()
    lef = read_lef(prim.write_lef(tmp_path))
    assert list(lef["pins"]) == ["top", "bottom", "sw", "vss"]
    assert list(lef["pins"]["bottom"]) == ["Metal5"]


def test_bottom_inner_keeps_cell():
    assert build(bottom="inner") == build()
    assert build().ports == ("top", "sw", "vss")


def test_bottom_choice_refused():
    rejects("bottom", bottom="plate")


def test_no_ring_pins_source_strap(tmp_path):
    prim = build(guard="none")
    print(f"writing {prim.name}")
    lef = read_lef(prim.write_lef(tmp_path))
    assert list(lef["pins"]) == ["top", "sw", "vss"]
    assert prim.description()["checked"] == "inside a block"
    assert "no substrate tie of its own" in prim.spice()


# Geometry the kit deck judges, on sizes that signoff/prims.toml does not list

def flat(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()


def nm(rule: str) -> int:
    return round(kit.rule(rule) * 1000)


def wide_metal(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    """Metal outside the MIM wider than 30 um both ways, which Slt.c wants slit."""
    metal = flat(layout, cell, name) - flat(layout, cell, "MIM")
    return metal.sized(-3000).sized(-12000).sized(15000)


def check_plates(prim, count: int) -> tuple[db.Layout, db.Cell]:
    """Check the rules of the MIM units and their plates on a drawn primitive."""
    print(f"drawing {prim.name}")
    canvas = prim.drawing
    layout, cell = canvas.layout, canvas.cell
    mim = flat(layout, cell, "MIM")
    plate = flat(layout, cell, "TopMetal1")
    assert mim.count() == count

    # MIM.b, MIM.c, MIM.e, TM1.a and TM1.b, and the top plates joined
    assert mim.space_check(nm("Mim_b")).is_empty()
    assert (mim.sized(nm("Mim_c")) - flat(layout, cell, "Metal5")).is_empty()
    assert plate.width_check(nm("TM1_a")).is_empty()
    assert plate.space_check(nm("TM1_b")).is_empty()
    assert plate.separation_check(mim, nm("Mim_e")).is_empty()
    assert plate.count() == 1, "top plates not joined"

    # Slt.c on the plates outside the MIM
    for metal in ("Metal5", "TopMetal1"):
        assert wide_metal(layout, cell, metal).is_empty(), metal
    return layout, cell


@pytest.mark.parametrize("size", [
    pytest.param(BANK, id="bank-wider-than-switch"),
    pytest.param(dict(w=1.14e-6, l=1.145e-6, count=3, sw_w=0.3e-6, sw_nf=1), id="least-unit-least-switch"),
    pytest.param(dict(w=2.4e-6, l=1.14e-6, count=2, sw_w=3e-6, sw_nf=3), id="two-via-plates"),
    pytest.param(dict(w=7.25e-6, l=7.25e-6, count=1, sw_w=100e-6, sw_nf=10), id="switch-wider-than-bank"),
    pytest.param(dict(w=2e-6, l=40e-6, count=1, sw_w=30e-6, sw_l=1e-6, sw_nf=60), id="switch-far-wider-than-bank"),
])
def test_layout_spacing(size):
    layout, cell = check_plates(CmimBank(**size), size["count"])

    # Via4 inside the bottom plate
    assert (flat(layout, cell, "Via4") - flat(layout, cell, "Metal5")).is_empty()

    # M1.d on the switch's gate and drain strips
    metal1 = flat(layout, cell, "Metal1")
    least = round(kit.rule("M1_d") * 1e6)
    small = [polygon for polygon in metal1.each() if polygon.area() < least]
    assert not small, small


def check_grid(prim, names: tuple[str, ...]) -> None:
    print(f"drawing {prim.name}")
    canvas = prim.drawing
    layout, cell = canvas.layout, canvas.cell
    for name in names:
        region = db.Region(cell.begin_shapes_rec(kit.layer(layout, name)))
        for polygon in region.each():
            for point in polygon.each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, (name, point)


def test_shapes_on_grid():
    prim = build(w=1.14e-6, l=1.145e-6, count=3, sw_w=0.3e-6, sw_nf=1)
    check_grid(prim, ("Cont", "Activ", "Metal1", "Metal2", "Metal5", "TopMetal1", "MIM"))


# Command line

def desta(tmp_path, *words):
    print(f"desta {' '.join(words)}")
    return subprocess.run([sys.executable, "-m", "desta.cli", *words], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


def options(values: dict[str, str], words: list[str]) -> list[str]:
    """Option words of values, with those of words in their place."""
    pairs = dict(zip(words[::2], words[1::2]))
    return [word for key, value in {**values, **pairs}.items() for word in (key, value)]


def test_registered():
    assert KINDS["cmim"] is CmimBank


def test_command(tmp_path):
    result = desta(tmp_path, "prim", "cmim", "--w", "3.6u", "--l", "3.6u", "--count", "4", "--sw_w", "30u",
                   "--sw_nf", "8", "-o", "build/bank")
    assert result.returncode == 0, result.stderr
    assert ".subckt cmim_w3p6_l3p6_x4_sw30_swl0p13_nf8_ring top sw vss" in \
        (tmp_path / "build/bank/bank.spice").read_text()


def test_help_lists_fields(tmp_path):
    result = desta(tmp_path, "prim", "cmim", "--help")
    assert result.returncode == 0
    for option in ("--w", "--l", "--count", "--sw_w", "--sw_l", "--sw_nf", "--guard"):
        assert option in result.stdout


@pytest.mark.parametrize("words, field", [
    pytest.param(["--count", "2x"], "count", id="count-2x"),
    pytest.param(["--w", "3.6q"], "w", id="w-3.6q"),
    pytest.param(["--count", "0"], "count", id="count-0"),
    pytest.param(["--sw_w", "2.32u", "--sw_nf", "8"], "sw_w", id="switch-narrow"),
])
def test_bad_value_exits_2(tmp_path, words, field):
    result = desta(tmp_path, "prim", "cmim", *options({"--w": "3.6u", "--l": "3.6u", "--sw_w": "30u"}, words))
    assert result.returncode == 2, result.stderr
    assert f"field '{field}'" in result.stderr


def test_missing_field_exits_2(tmp_path):
    result = desta(tmp_path, "prim", "cmim", "--w", "3.6u", "--l", "3.6u")
    assert result.returncode == 2
    assert "--sw_w" in result.stderr


# Bench deck

def cmim_deck(on: tuple[float, float], off: tuple[float, float]) -> str:
    """Each bank as a series R and C from top to ground."""
    replacements = {}
    for name, node, (capacitance, resistance) in (("Xon", "ton", on), ("Xoff", "toff", off)):
        replacements[name] = f"R{name} {node} m{name} {resistance}\nC{name} m{name} 0 {capacitance}"
    deck = stand_in((ROOT / "benches" / "cmim.sp").read_text(), replacements)
    return deck.replace("\nVss vss 0 0\n", "\nVss vss 0 0\n.param vdd=1.2\n")


def test_bench_reads_known_rc(tmp_path):
    # Hand values: C in fF, Q = 1 / (2 pi f R C) at 8 GHz
    print("cmim bench on series RC stand-ins")
    figures = run_deck(cmim_deck((80e-15, 20.0), (20e-15, 500.0)), tmp_path)
    omega = 2 * 3.14159265358979 * 8e9
    assert figures["c_on_ff"] == pytest.approx(80, rel=1e-4)
    assert figures["q_on"] == pytest.approx(1 / (omega * 20.0 * 80e-15), rel=1e-4)
    assert figures["c_off_ff"] == pytest.approx(20, rel=1e-4)
    assert figures["q_off"] == pytest.approx(1 / (omega * 500.0 * 20e-15), rel=1e-4)
    assert figures["c_ratio"] == pytest.approx(4, rel=1e-4)


def test_bench_ratio_follows_order(tmp_path):
    figures = run_deck(cmim_deck((20e-15, 20.0), (80e-15, 500.0)), tmp_path)
    assert figures["c_ratio"] == pytest.approx(0.25, rel=1e-4)


def kit_header() -> str:
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return (f".lib {models / 'cornerMOSlv.lib'} mos_tt\n"
            f".lib {models / 'cornerCAP.lib'} cap_typ\n"
            ".temp 27\n.param vdd=1.2\n")


def test_bench_on_schematic_by_hand(tmp_path):
    # With the switch on, its drain capacitance lies across about 20 ohm, which moves
    # the series capacitance by well under 1 % at 8 GHz, so 1 % still catches a lost unit.
    prim = build()
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    assert osdi, "no kit OSDI models"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    title, body = (ROOT / "benches" / "cmim.sp").read_text().split("\n", 1)
    deck = f"{title}\n{kit_header()}{prim.spice()}{body}"
    print(f"cmim bench on the schematic of {prim.name}, tt")
    figures = run_deck(deck, tmp_path)
    print(f"c_on {figures['c_on_ff']:.2f} fF, q_on {figures['q_on']:.2f}, c_off {figures['c_off_ff']:.2f} fF")
    assert figures["c_on_ff"] == pytest.approx(prim.capacitance * 1e15, rel=0.01)
    assert figures["c_off_ff"] < figures["c_on_ff"] / 2
    assert figures["q_on"] > 1
