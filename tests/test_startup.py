# Start-up bench in command form

import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from desta.block import DesignError, FtVco, read_design
from desta.measure import startup
from desta.measure.startup import Setting, StartupError
from desta.spice import read_corners, run
from desta.units import parse_si

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "startup"
EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted_vco" / "ftvco.spice"
LIMITS = ROOT / "signoff" / "ftvco.limits.toml"

# Stand-in tank across t1p/t1n: 1 kOhm, 2 nH and 148 fF, with half of each side's varactor 198 fF in
# all, resonant at 8.0 GHz
R_TANK = 1e3
L_HALF = 1e-9
C_TANK = 148e-15

# Each stand-in varactor (120 um) from its gate to vtune: its capacitance, its conductance in the
# quasi-static model and the loss that rfmode=1 adds; and the drain loss that rfmode=1 adds to each
# pair device (64 um)
C_VAR = 100e-15
G_VAR = 0.1e-3
G_VAR_RF = 0.3e-3
G_PAIR_RF = 0.1e-3

# Differential loss of the stand-in, 1.05 mS quasi-static and 1.25 mS in the RF model. Each side's shunt
# conductance counts half across t1p/t1n.
LOSS_QS = 1 / R_TANK + G_VAR / 2
LOSS_RF = LOSS_QS + (G_VAR_RF + G_PAIR_RF) / 2
RESONANCE = 1 / (2 * math.pi * math.sqrt(2 * L_HALF * (C_TANK + C_VAR / 2)))

# How signoff reads a printed figure
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")

# The off pair still loads the tank with its junction and overlap capacitances, whose loss comes to
# 0.1 to 0.3 % of Goff at tt, slow and fast. A pair left conducting at 5 % of its running gm (about
# 11 mS a side) would move Goff by some 30 %, so 2 % tells the two apart.
REMOVED_TOLERANCE = 0.02

# Flat-band factor of every thin-oxide NMOS (1 in the kit), which raises the threshold by 0.66 V
SHIFTED_VFBO = 0.3


def corner_header(name: str, folder: Path, seed: int | None = None) -> Path:
    """The corner header that signoff writes, from a corner of the limits file."""
    path = folder / f"header_{name}{f'_{seed}' if seed else ''}.spice"
    path.write_text(read_corners(LIMITS)[name].header(seed))
    return path


def standin_header(folder: Path, gm: float, r_tank: float = R_TANK, c_tank: float = C_TANK,
                   loss_sw: float = 0.0, loss_tune: float = 0.0) -> Path:
    text = "\n".join([
        "* stand-in corner",
        f'.include "{CASES / "ideal_devices.lib"}"',
        ".option seed=1",
        ".temp 27",
        ".param vdd=1.2",
        f".param r_tank={r_tank!r} l_half={L_HALF!r} c_tank={c_tank!r} gm_pair={gm!r}",
        f".param loss_sw={loss_sw!r} loss_tune={loss_tune!r}",
        f".param c_var={C_VAR!r} g_var={G_VAR!r} g_var_rf={G_VAR_RF!r} g_pair_rf={G_PAIR_RF!r}",
        ""])
    path = folder / "header_standin.spice"
    path.write_text(text)
    return path


def gm_for(margin: float) -> float:
    """The ideal pair's -gm/2 is margin times the quasi-static loss, so margin = gm / (2 LOSS_QS), which is
    gm R / 2 for the tank alone."""
    return 2 * margin * LOSS_QS


def limit() -> float:
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return float(next(row for row in rows if row["name"] == "startup_margin")["min"])


@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("schematic")
    read_design(FtVco, ROOT / "spec" / "ftvco.toml").write_spice(folder)
    print(f"schematic written to {folder / 'ftvco.spice'}")
    return folder / "ftvco.spice"


def show(settings: list[Setting]):
    for setting in settings:
        print(f"  {setting.name}: {setting.f_res / 1e9:.4f} GHz, Re Yon {setting.re_yon * 1e3:.4f} mS, "
              f"Goff {setting.goff * 1e3:.4f} mS, margin {setting.margin:.4f}")


# Hand check on the ideal tank

@pytest.mark.parametrize("margin", [3.0, 2.0])
def test_ideal_tank_margin(tmp_path, margin):
    print(f"ideal RLC tank with a negative conductance of {margin:g} times its loss")
    header = standin_header(tmp_path, gm_for(margin))
    settings = startup.measure(CASES / "rlc_tank.spice", header, tmp_path / "run")
    show(settings)
    print(f"by hand: gm {gm_for(margin) * 1e3:g} mS against {LOSS_QS * 1e3:g} mS at {RESONANCE / 1e9:.4f} GHz")
    for setting in settings:
        assert setting.margin == pytest.approx(margin, rel=0.01)
        assert setting.goff == pytest.approx(LOSS_QS, rel=1e-3)
        assert setting.re_yon == pytest.approx((1 - margin) * LOSS_QS, rel=1e-3)
        assert setting.f_res == pytest.approx(RESONANCE, rel=1e-3)
    assert startup.figures(settings)[0] == ("margin", pytest.approx(margin, rel=0.01))


@pytest.mark.parametrize("margin", [1.99, 2.01])
def test_margin_just_past_limit(tmp_path, margin):
    floor = limit()
    header = standin_header(tmp_path, gm_for(margin))
    settings = startup.measure(CASES / "rlc_tank.spice", header, tmp_path / "run")
    read = dict(startup.figures(settings))["margin"]
    print(f"margin set to {margin}, read {read:.5f} against the limit {floor:g}")
    assert read == pytest.approx(margin, rel=1e-3)
    assert (read >= floor) == (margin > floor)


# Worst of the four settings

# Loss added by the switch and by vtune in S/V: the worst setting comes first, then last
ORDERS = {"v0_on": (0.2e-3, -0.1e-3), "v1_off": (-0.2e-3, 0.1e-3)}


@pytest.mark.parametrize("expected", ORDERS)
def test_worst_setting_through_ngspice(tmp_path, expected):
    loss_sw, loss_tune = ORDERS[expected]
    header = standin_header(tmp_path, gm_for(3.0), loss_sw=loss_sw, loss_tune=loss_tune)
    settings = startup.measure(CASES / "rlc_tank.spice", header, tmp_path / "run")
    show(settings)
    for (name, vtune, switch), setting in zip(startup.SETTINGS, settings):
        loss = LOSS_QS + loss_sw * (1.2 if switch else 0.0) + loss_tune * vtune
        assert setting.name == name
        assert setting.margin == pytest.approx(gm_for(3.0) / 2 / loss, rel=1e-3)
    assert len({round(setting.margin, 3) for setting in settings}) == 4
    assert startup.worst(settings).name == expected
    assert dict(startup.figures(settings))["margin"] == min(setting.margin for setting in settings)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_setting_in_either_order(order):
    margins = [2.4, 2.2, 3.1, 1.9] if order == "rising" else [1.9, 3.1, 2.2, 2.4]
    settings = [Setting(name, 0.57, 8e9, (1 - margin) * 1e-3, 1e-3)
                for (name, _, _), margin in zip(startup.SETTINGS, margins)]
    figures = dict(startup.figures(settings))
    print(f"{order}: margins {[round(setting.margin, 3) for setting in settings]}, worst {figures['margin']:.3f}")
    assert figures["margin"] == pytest.approx(1.9)
    assert startup.worst(settings).margin == pytest.approx(1.9)
    for setting, margin in zip(settings, margins):
        assert figures[f"margin_{setting.name}"] == pytest.approx(margin)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_of_each_model_in_either_order(order):
    rf_margins, qs_margins = [2.4, 2.2, 3.1, 1.9], [2.6, 3.3, 2.1, 2.8]
    if order == "falling":
        rf_margins, qs_margins = rf_margins[::-1], qs_margins[::-1]
    rf, quasi_static = ([Setting(name, 0.57, 8e9, (1 - margin) * 1e-3, 1e-3)
                         for (name, _, _), margin in zip(startup.SETTINGS, margins)]
                        for margins in (rf_margins, qs_margins))
    figures = startup.figures(rf, quasi_static)
    found = dict(figures)
    print(f"{order}: RF {rf_margins}, quasi-static {qs_margins}: margin {found['margin']:.3f}, "
          f"margin_qs {found['margin_qs']:.3f}")
    assert [name for name, _ in figures[:2]] == ["margin", "margin_qs"]
    assert found["margin"] == pytest.approx(1.9)
    assert found["margin_qs"] == pytest.approx(2.1)
    for (name, _, _), rf_margin, qs_margin in zip(startup.SETTINGS, rf_margins, qs_margins):
        assert found[f"margin_{name}"] == pytest.approx(rf_margin)
        assert found[f"margin_qs_{name}"] == pytest.approx(qs_margin)


# Failures

def test_no_crossing_fails(tmp_path):
    header = standin_header(tmp_path, gm_for(3.0), c_tank=10e-12)
    with pytest.raises(StartupError, match="no upward zero crossing") as failure:
        startup.measure(CASES / "rlc_tank.spice", header, tmp_path / "run")
    print(f"tank at 1.1 GHz: {failure.value}")


def test_crossings_counted():
    frequency = np.linspace(3e9, 15e9, 13)
    twice = np.array([-3, -1, 1, 2, 1, -1, -2, 1, 3, 4, 5, 6, 7], dtype=float)
    with pytest.raises(StartupError, match="2 times"):
        startup.resonance(frequency, 1e-3 + 1j * twice)
    once = np.array([-3, -1, 1, 2, 3, 4, 5, 6, 7, 8, 2, -1, -2], dtype=float)
    found = startup.resonance(frequency, 1e-3 + 1j * once)
    print(f"one upward and one downward crossing: resonance at {found / 1e9:.2f} GHz")
    assert found == pytest.approx(4.5e9)


def test_goff_not_positive_fails(tmp_path):
    header = standin_header(tmp_path, 0.0, r_tank=-R_TANK)
    with pytest.raises(StartupError, match="Goff is .* not positive") as failure:
        startup.measure(CASES / "rlc_tank.spice", header, tmp_path / "run")
    print(f"negative tank resistor: {failure.value}")


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "unknown.spice"
    netlist.write_text((CASES / "rlc_tank.spice").read_text().replace("ideal_nmos", "nosuch_nmos"))
    with pytest.raises(StartupError, match="ngspice failed") as failure:
        startup.measure(netlist, standin_header(tmp_path, gm_for(3.0)), tmp_path / "run")
    print(f"unknown device: {failure.value}")


def test_missing_tap_fails(tmp_path):
    netlist = tmp_path / "no_tap.spice"
    netlist.write_text(re.sub(r"\btap\b", "centre", (CASES / "rlc_tank.spice").read_text()))
    with pytest.raises(StartupError, match="no net tap") as failure:
        startup.measure(netlist, standin_header(tmp_path, gm_for(3.0)), tmp_path / "run")
    print(f"tap renamed: {failure.value}")


@pytest.mark.parametrize("name, message", [
    ("ac_missing.txt", "wrote no"),
    ("ac_empty.txt", "is empty"),
    ("ac_header_only.txt", "has 0 rows, not 1201"),
    ("ac_no_names.txt", "no column frequency"),
    ("ac_swapped_names.txt", "not with the names frequency yre yim"),
    ("ac_truncated.txt", "has 2 values for 3 columns"),
    ("ac_short.txt", "has 4 rows, not 1201"),
    ("ac_garbled.txt", "garbled"),
    ("ac_nan.txt", "not finite"),
])
def test_bad_sweep_fails(name, message):
    with pytest.raises(StartupError, match=message) as failure:
        startup.read_sweep(CASES / name)
    print(f"{name}: {failure.value}")


def test_sweep_off_grid_fails(tmp_path):
    frequency = np.linspace(startup.SWEEP_START, startup.SWEEP_STOP * 1.01, startup.SWEEP_POINTS)
    path = tmp_path / "ac_off_grid.txt"
    rows = "\n".join(f" {value:.12e}  1.0e-03 -1.0e-03" for value in frequency)
    path.write_text(" frequency yre yim\n" + rows + "\n")
    with pytest.raises(StartupError, match="not on the sweep") as failure:
        startup.read_sweep(path)
    print(f"sweep 1 % long: {failure.value}")


@pytest.mark.parametrize("name, message", [
    ("op_absent.txt", "wrote no"),
    ("op_empty.txt", r"lacks v\(xdut.tap\), v\(t1p\), v\(t1n\)"),
    ("op_missing.txt", r"lacks v\(t1n\)"),
    ("op_truncated.txt", "not a value"),
    ("op_garbled.txt", "garbled"),
    ("op_nan.txt", "as nan"),
])
def test_bad_point_fails(name, message):
    with pytest.raises(StartupError, match=message) as failure:
        startup.read_point(CASES / name)
    print(f"{name}: {failure.value}")


def test_good_point_reads():
    print(f"op_good.txt: {startup.read_point(CASES / 'op_good.txt')}")
    assert startup.read_point(CASES / "op_good.txt") == (0.5746776430948, 0.5737371847797, 0.5737371847797)


# Pair finding

def names(flat, indices) -> list[str]:
    return [flat.cards[index].name for index in indices]


def test_pair_in_schematic(schematic):
    flat = startup.read_flat(schematic)
    forward, backward = startup.find_pair(flat)
    print(f"schematic: {len(flat.cards)} leaves, pair {names(flat, forward)} and {names(flat, backward)}")
    assert names(flat, forward) == ["Xcore.XMA"]
    assert names(flat, backward) == ["Xcore.XMB"]

    # Check that only the pair's gates change, in place
    off = startup.pair_off(flat)
    changed = [index for index, (on, after) in enumerate(zip(flat.cards, off.cards)) if on != after]
    assert len(off.cards) == len(flat.cards)
    assert changed == forward + backward
    for index in changed:
        assert off.cards[index].nodes[1] == "0"
        assert off.cards[index].nodes[0::2] == flat.cards[index].nodes[0::2]
    differing = [pair for pair in zip(flat.text().splitlines(), off.text().splitlines()) if pair[0] != pair[1]]
    assert [on.split()[0] for on, _ in differing] == ["Xcore.XMA", "Xcore.XMB"]


def test_schematic_flattened(schematic):
    flat = startup.read_flat(schematic)
    cards = {leaf.name: leaf for leaf in flat.cards}
    print(f"schematic flattened to {len(flat.cards)} leaves, e.g. {flat.cards[-1].text()}")
    assert cards["Xfilter_r.XR2"].nodes == ("Xfilter_r.j1", "Xfilter_r.j2", "vss")
    assert cards["Xtail.XMO"].nodes == ("tap", "tailg", "vdd", "vdd")
    assert cards["Xvaractor_p.XV"].nodes == ("vtune", "t1p", "vtune", "vss")
    assert cards["Xbank_n.XS"].nodes == ("bpn", "sw", "vss", "vss")
    assert {leaf.model for leaf in flat.cards} == {"sg13_lv_nmos", "sg13_lv_pmos", "inductor3", "rppd", "cap_cmim"}


def test_pair_in_extracted_pieces():
    flat = startup.read_flat(CASES / "flat_pieces.spice")
    forward, backward = startup.find_pair(flat)
    print(f"flat stand-in: pair {names(flat, forward)} and {names(flat, backward)}")
    assert names(flat, forward) == ["XM1", "XM2"]
    assert names(flat, backward) == ["XM3", "XM4"]


def test_pair_in_ideal_standin():
    flat = startup.read_flat(CASES / "rlc_tank.spice")
    forward, backward = startup.find_pair(flat)
    print(f"ideal stand-in: pair {names(flat, forward)} and {names(flat, backward)}")
    assert names(flat, forward) == ["Xcore.XMA"] and names(flat, backward) == ["Xcore.XMB"]
    assert {leaf.name: leaf.nodes for leaf in flat.cards}["l.Xtank1.L1"] == ("t1p", "tap")
    found = startup.find_varactors(flat)
    print(f"ideal stand-in: varactors {names(flat, found['t1p'])} and {names(flat, found['t1n'])}")
    assert names(flat, found["t1p"]) == ["Xvaractor_p.XV"] and names(flat, found["t1n"]) == ["Xvaractor_n.XV"]


def edited(tmp_path, pattern: str, replacement: str) -> Path:
    path = tmp_path / "edited.spice"
    path.write_text(re.sub(pattern, replacement, (CASES / "flat_pieces.spice").read_text(), flags=re.M))
    return path


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^XM[1-4] .*\n", "", "no cross-coupled pair"),
    (r"^XM[34] .*\n", "", "no cross-coupled pair"),
    (r"^XM4 .*\n", "", "lopsided pair: 2 .* 1 the other way"),
    (r"^(XM[1-4] .*)sg13_lv_nmos", r"\1sg13_lv_pmos", "is a PMOS"),
])
def test_pair_refused(tmp_path, pattern, replacement, message):
    flat = startup.read_flat(edited(tmp_path, pattern, replacement))
    with pytest.raises(StartupError, match=message) as failure:
        startup.find_pair(flat)
    print(f"refused: {failure.value}")


# Extracted netlist: flat devices on net pieces, spirals in wrapper cells

def extracted(tmp_path, pattern: str, replacement: str) -> Path:
    path = tmp_path / "extracted.spice"
    text, count = re.subn(pattern, replacement, EXTRACTED.read_text(), flags=re.M)
    assert count, pattern
    path.write_text(text)
    return path


def test_pair_on_extracted_pieces():
    flat = startup.read_flat(EXTRACTED)
    forward, backward = startup.find_pair(flat)
    print(f"extracted: pair {names(flat, forward)} and {names(flat, backward)}")
    assert names(flat, forward) == ["XM1", "XM2"]
    assert names(flat, backward) == ["XM3", "XM4"]

    # Check that only the pair's gates go to ground
    off = startup.pair_off(flat)
    changed = [index for index, (on, after) in enumerate(zip(flat.cards, off.cards)) if on != after]
    assert changed == forward + backward
    assert [off.cards[index].nodes[1] for index in changed] == ["0"] * 4


def test_extracted_spirals_flattened():
    flat = startup.read_flat(EXTRACTED)
    cards = {leaf.name: leaf for leaf in flat.cards}
    for name in ("Xtank1.XL1", "Xtank2.XL1"):
        print(f"{name}: {cards[name].text()}")
    assert cards["Xtank1.XL1"].nodes == ("t1p", "tap", "t1n", "vss")
    assert cards["Xtank1.XL1"].model == "inductor3"
    assert cards["Xtank2.XL1"].nodes == ("s1p", "vss", "s1n", "vss")
    assert not {leaf.model.lower() for leaf in flat.cards} & {"ftvco_xtank1", "ftvco_xtank2"}
    assert startup.TAP in flat.nets()


def test_pair_on_extracted_plain_nets(tmp_path):
    flat = startup.read_flat(extracted(tmp_path, r"__\d+\b", ""))
    forward, backward = startup.find_pair(flat)
    print(f"pieces joined: {flat.cards[0].text()}; pair {names(flat, forward)} and {names(flat, backward)}")
    assert not any("__" in net for net in flat.nets())
    assert names(flat, forward) == ["XM1", "XM2"]
    assert names(flat, backward) == ["XM3", "XM4"]


@pytest.mark.parametrize("side", ["p", "n"])
def test_pair_with_drain_and_source_swapped(tmp_path, side):
    # Turn one device of a side around, as an extractor may name a symmetric device's ends
    pattern, replacement = {"p": (r"^XM2 t1p__2 t1n__1 s1p ", "XM2 s1p t1n__1 t1p__2 "),
                            "n": (r"^XM4 t1n__2 t1p__1 s1n ", "XM4 s1n t1p__1 t1n__2 ")}[side]
    flat = startup.read_flat(extracted(tmp_path, pattern, replacement))
    forward, backward = startup.find_pair(flat)
    print(f"{side} side turned: pair {names(flat, forward)} and {names(flat, backward)}")
    assert names(flat, forward) == ["XM1", "XM2"]
    assert names(flat, backward) == ["XM3", "XM4"]


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^XM4 .*\n", "", "lopsided pair: 2 .* 1 the other way"),
    (r"^(XM3 \S+ \S+ \S+ vss) sg13_lv_nmos.*", r"\1", "names its net vss as its cell"),
    (r"^(XM1 \S+ \S+ \S+) vss (sg13_lv_nmos)", r"\1 \2", "XM1 .* has 3 nodes"),
    (r"^(XM2 .*)w=32u", r"\1w={32u", "unbalanced braces"),
    (r"^Xtank1 t1p tap t1n vss", "Xtank1 t1p tap t1n", "gives 3 nodes to ftvco_xtank1"),
    (r"^\.ends ftvco_xtank2\n", "", "nested .subckt"),
])
def test_extracted_refused(tmp_path, pattern, replacement, message):
    with pytest.raises(StartupError, match=message) as failure:
        startup.find_pair(startup.read_flat(extracted(tmp_path, pattern, replacement)))
    print(f"refused: {failure.value}")


# Same mismatch sample in both runs

def draws(flat_text: str, header: Path, folder: Path, name: str) -> dict[str, float]:
    """Width, threshold shift and mobility factor that the kit drew for every MOS leaf."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / f"{name}.spice"
    cells.write_text(flat_text)
    flat = startup.read_flat(cells)
    vectors = [f"@n.xdut.{leaf.name.lower()}.n{leaf.model.lower()}[{part}]"
               for leaf in flat.cards if startup.is_mos(leaf) for part in ("w", "delvto", "factuo")]
    deck = "\n".join([f"* draws of {name}", f'.include "{header}"', f'.include "{cells}"',
                      f"Xdut {' '.join(startup.PORTS)} {startup.TOP}", "Vdd vdd 0 {vdd}", "Vddb vddb 0 {vdd}",
                      "Vss vss 0 0", "Vtune vtune 0 0", "Vsw sw 0 0", "Ibias ibias 0 0",
                      ".control", "set num_threads=1", "op", *(f"print {vector}" for vector in vectors), ".endc", ".end", ""])
    output = startup.run_ngspice(deck, folder, name)
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(@\S+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    assert sorted(found) == sorted(vectors)
    return found


def test_same_sample_in_both_runs(tmp_path, schematic):
    header = corner_header("tt", tmp_path, seed=5)
    flat = startup.read_flat(schematic)
    on = draws(flat.text(), header, tmp_path / "on", "on")
    off = draws(startup.pair_off(flat).text(), header, tmp_path / "off", "off")
    hierarchical = draws(schematic.read_text(), header, tmp_path / "hierarchical", "hierarchical")
    other_seed = draws(flat.text(), corner_header("tt", tmp_path, seed=6), tmp_path / "seed6", "seed6")
    removed = draws(startup.pair_removed(flat).text(), header, tmp_path / "removed", "removed")
    varactor = "@n.xdut.xvaractor_p.xv.nsg13_lv_nmos[delvto]"
    print(f"{len(on)} drawn values; varactor delvto {on[varactor] * 1e3:.4f} mV on, {off[varactor] * 1e3:.4f} mV off, "
          f"{other_seed[varactor] * 1e3:.4f} mV at seed 6, {removed[varactor] * 1e3:.4f} mV with the pair removed")

    # Check equal draws on every device, the pair's own too
    assert off == on
    assert hierarchical == on

    # Check that another seed moves every threshold draw
    assert all(other_seed[vector] != on[vector] for vector in on if "delvto" in vector)

    # Check that removing the pair moves the later draws
    assert removed[varactor] != on[varactor]


# Goff against the pair removed

@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_goff_against_pair_removed(tmp_path, schematic, corner):
    header = corner_header(corner, tmp_path)
    vdd = startup.header_vdd(header)
    flat = startup.read_flat(schematic)
    cells = {}
    for name, netlist in (("on", flat), ("off", startup.pair_off(flat)), ("removed", startup.pair_removed(flat))):
        cells[name] = tmp_path / f"{name}_cells.spice"
        cells[name].write_text(netlist.text())
    points, on_sweeps = startup.run_on(cells["on"], header, tmp_path / "on", vdd)
    off = startup.run_off(cells["off"], header, tmp_path / "off", vdd, points)
    removed = startup.run_off(cells["removed"], header, tmp_path / "removed", vdd, points)
    shifted = startup.run_off(cells["on"], header, tmp_path / "shifted", vdd, points,
                              f".param sg13g2_lv_nmos_vfbo={SHIFTED_VFBO}")

    shifts = []
    for name, _, _ in startup.SETTINGS:
        f_res = startup.resonance(*on_sweeps[name])
        goff = startup.real_at(*off[name], f_res)
        bare = startup.real_at(*removed[name], f_res)
        moved = startup.real_at(*shifted[name], f_res)
        shifts.append(abs(moved / bare - 1))
        print(f"{corner} {name}: Goff {goff * 1e3:.4f} mS, pair removed {bare * 1e3:.4f} mS ({goff / bare - 1:+.2%}), "
              f"every NMOS shifted {moved * 1e3:.4f} mS ({moved / bare - 1:+.2%})")
        assert goff == pytest.approx(bare, rel=REMOVED_TOLERANCE)
    assert max(shifts) > 5 * REMOVED_TOLERANCE


# The kit's RF model, finger by finger

DESIGN_VARACTORS = startup.Varactors.of_design()

# Junction areas and perimeters (as, ad, ps, pd) as the kit computes them for XM5's 24 fingers of 5 um,
# 47.1 pm2 and 268.84 um in all
AREAS = "as=24.3p ad=22.8p ps=139.72u pd=129.12u"


def test_design_varactors():
    print(f"spec/ftvco.toml: {DESIGN_VARACTORS}")
    assert DESIGN_VARACTORS.fingers == 24
    assert DESIGN_VARACTORS.width == pytest.approx(120e-6, rel=1e-12)


def test_design_varactors_need_their_file(tmp_path):
    with pytest.raises(DesignError, match="not found") as failure:
        startup.Varactors.of_design(tmp_path / "none.toml")
    print(f"missing design: {failure.value}")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text((ROOT / "spec" / "ftvco.toml").read_text().replace("nf = 24", 'nf = "x"'))
    with pytest.raises(DesignError, match="varactor") as failure:
        startup.Varactors.of_design(garbled)
    print(f"garbled nf: {failure.value}")


@pytest.mark.parametrize("line, width, copies", [
    ("XM5 vtune t1p__3 vtune vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1 pre_layout=0", "5e-06", "24"),
    ("XM5 vtune t1p__3 vtune vss sg13_lv_nmos w=120u l=0.25u ng=24 m=2 pre_layout=0", "5e-06", "48"),
    ("XM1 t1p__1 t1n__2 s1p__1 vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 pre_layout=0", "2e-06", "16"),
    ("XM8 vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=3 m=1", "3.33333333333e-06", "3"),
])
def test_finger_by_finger_keeps_totals(line, width, copies):
    before = startup.card(line)
    after = startup.finger_by_finger(before)
    old, new = startup.parameters(before), startup.parameters(after)
    print(f"{before.text()}\n  -> {after.text()}")
    assert (after.name, after.nodes, after.model) == (before.name, before.nodes, before.model)
    assert (new["w"], new["ng"], new["m"], new["rfmode"]) == (width, "1", copies, "1")

    # Check the total width and finger count, and the other words kept
    assert parse_si(new["w"]) * int(new["m"]) == pytest.approx(parse_si(old["w"]) * int(old["m"]), rel=1e-9)
    assert int(new["m"]) == int(old["ng"]) * int(old["m"])
    kept = ("w", "ng", "m", "rfmode")
    assert {key: value for key, value in new.items() if key not in kept} == \
        {key: value for key, value in old.items() if key not in kept}
    assert not set(new) & {"as", "ad", "ps", "pd"}


@pytest.mark.parametrize("copies", [1, 2])
def test_finger_by_finger_shares_areas(copies):
    before = startup.card(f"XM5 vtune t1p__3 vtune vss sg13_lv_nmos w=120u l=0.25u ng=24 m={copies} {AREAS}")
    new = startup.parameters(startup.finger_by_finger(before))
    count = int(new["m"])
    area, perimeter = (count * (parse_si(new[source]) + parse_si(new[drain])) for source, drain in
                       (("as", "ad"), ("ps", "pd")))
    print(f"m={copies}: {count} fingers of as=ad={new['as']}, ps=pd={new['ps']}; {area * 1e12:.6g} pm2 and "
          f"{perimeter * 1e6:.6g} um in all, by hand {47.1 * copies:g} pm2 and {268.84 * copies:g} um")
    assert count == 24 * copies
    assert new["as"] == new["ad"] and new["ps"] == new["pd"]

    # Share by hand: (24.3 + 22.8) pm2 and (139.72 + 129.12) um over 48 sides
    assert parse_si(new["as"]) == pytest.approx(0.98125e-12, rel=1e-9)
    assert parse_si(new["ps"]) == pytest.approx(268.84e-6 / 48, rel=1e-9)
    assert area == pytest.approx(47.1e-12 * copies, rel=1e-9)
    assert perimeter == pytest.approx(268.84e-6 * copies, rel=1e-9)


def test_finger_by_finger_zero_source_area():
    before = startup.card("XM5 vtune t1p vtune vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1 as=0 ad=22.8p "
                          "ps=139.72u pd=129.12u")
    after = startup.finger_by_finger(before)
    print(f"as=0, which the kit reads as no areas given: -> {after.text()}")
    assert not set(startup.parameters(after)) & {"as", "ad", "ps", "pd"}


@pytest.mark.parametrize("areas, message", [
    ("as=24.3p ad=22.8p", "XM5 gives as, ad but not ps, pd"),
    ("pd=129.12u", "XM5 gives pd but not as, ad, ps"),
    ("as=24.3p ad=22.8p ps=139.72u pd=129.1.2u", "XM5 gives pd garbled"),
])
def test_finger_by_finger_refuses_areas(areas, message):
    with pytest.raises(StartupError, match=message) as failure:
        startup.finger_by_finger(startup.card(f"XM5 vtune t1p vtune vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1 "
                                              f"{areas}"))
    print(f"{areas}: {failure.value}")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^XM[56] .*\n", "", "no varactor on t1p"),
    (r"^XM5 .*\n", "", "no varactor on t1p"),
    (r"^XM6 .*\n", "", "no varactor on t1n"),
    (r"^(XM5 .*) ng=24", r"\1 ng=23", "on t1p hold 23 fingers and 120 um, not the design's 24 fingers and 120 um"),
    (r"^(XM6 .*) ng=24", r"\1 ng=23", "on t1n hold 23 fingers and 120 um"),
    (r"^(XM5 .*) ng=24", r"\1 ng=25", "on t1p hold 25 fingers and 120 um"),
    (r"^(XM6 .*) ng=24", r"\1 ng=25", "on t1n hold 25 fingers and 120 um"),
    (r"^(XM5 .*) w=120u", r"\1 w=115u", "on t1p hold 24 fingers and 115 um"),
    (r"^(XM6 .*) w=120u", r"\1 w=115u", "on t1n hold 24 fingers and 115 um"),
    (r"^(XM5 .*) w=120u", r"\1 w=125u", "on t1p hold 24 fingers and 125 um"),
    (r"^(XM6 .*) w=120u", r"\1 w=125u", "on t1n hold 24 fingers and 125 um"),
    (r"^(XM5 .*) w=120u", r"\1 w=120.0002u", "on t1p hold 24 fingers and 120.0002 um"),
    (r"^(XM6 .*) w=120u", r"\1 w=119.9998u", "on t1n hold 24 fingers and 119.9998 um"),
    (r"^(XM6 .*) m=1", r"\1 m=2", "on t1n hold 48 fingers and 240 um"),
    (r"^(XM5 .*\n)", r"\1XM5b vtune t1p vtune vss sg13_lv_nmos w=5u l=0.25u ng=1 m=1\n",
     "on t1p hold 25 fingers and 125 um"),
    (r"^(XM5 .*) ng=24", r"\1", "on t1p hold 1 fingers and 120 um"),
    (r"^(XM6 .*) l=0.25u", r"\1 l=0.3u", "varactor XM6 on t1n has a gate length of 0.3 um, not the design's 0.25 um"),
    (r"^(XM5 .*) l=0.25u", r"\1 l=0.2u", "varactor XM5 on t1p has a gate length of 0.2 um"),
    (r"^(XM5 .*) l=0.25u", r"\1", "XM5 gives no l"),
    (r"^(XM5 .*) w=120u", r"\1", "XM5 gives no w"),
    (r"^(XM6 .*) w=120u", r"\1 w=12ou", "XM6 gives w garbled: '12ou'"),
    (r"^(XM5 .*) ng=24", r"\1 ng=2x4", "XM5 gives ng garbled: '2x4'"),
    (r"^(XM5 .*) ng=24", r"\1 ng=0", "XM5 gives ng=0, not a whole count"),
    (r"^(XM5 .*) ng=24", r"\1 ng=24.5", "XM5 gives ng=24.5, not a whole count"),
    (r"^(XM6 .*) m=1", r"\1 m=one", "XM6 gives m garbled: 'one'"),
    (r"^(XM6 .*) m=1", r"\1 m=-1", "XM6 gives m=-1, not a whole count"),
    (r"^(XM5 .*)$", r"\1 ng=", "XM5 has a word that is not key=value after its model: 'ng='"),
    (r"^XM6 (.*)$", r"MXM6 \1 fast", "MXM6 has a word that is not key=value after its model: 'fast'"),
    (r"^(XM5 .*pre_layout=0)$", r"\1 =3", "XM5 has a word that is not key=value after its model: 'pre_layout=0=3'"),
    (r"^(XM6 .*)$", r"\1 fast", "XM6 has a parameter among its nodes"),
])
def test_rf_varactors_refused(tmp_path, pattern, replacement, message):
    with pytest.raises(StartupError, match=message) as failure:
        startup.rf_varactors(startup.read_flat(extracted(tmp_path, pattern, replacement)), DESIGN_VARACTORS)
    print(f"refused: {failure.value}")


@pytest.mark.parametrize("width, finger", [("120.0001u", "5.00000416667e-06"), ("119.9999u", "4.99999583333e-06")])
def test_rf_varactors_width_just_inside(tmp_path, width, finger):
    flat = startup.read_flat(extracted(tmp_path, r"^(XM5 .*) w=120u", rf"\1 w={width}"))
    after = startup.rf_varactors(flat, DESIGN_VARACTORS)
    rewritten = next(leaf for leaf in after.cards if leaf.name == "XM5")
    print(f"w={width}, within a millionth of 120 um: {rewritten.text()}")
    assert startup.parameters(rewritten)["w"] == finger


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^(XM1 .*) w=32u", r"\1", "XM1 gives no w"),
    (r"^(XM3 .*) ng=16", r"\1 ng=1x6", "XM3 gives ng garbled"),
    (r"^(XM2 .*)$", r"\1 as=1p ad=1p", "XM2 gives as, ad but not ps, pd"),
    (r"^(XM4 .*)$", r"\1 l=", "XM4 has a word that is not key=value after its model: 'l='"),
])
def test_rf_pair_refused(tmp_path, pattern, replacement, message):
    with pytest.raises(StartupError, match=message) as failure:
        startup.rf_pair(startup.read_flat(extracted(tmp_path, pattern, replacement)))
    print(f"refused: {failure.value}")


def test_rf_varactors_sum_single_fingers(tmp_path):
    # Write t1p's varactor as 24 single fingers without ng or m, which the kit reads as 1 each
    fingers = "".join(f"XM5f{index} vtune t1p__3 vtune vss sg13_lv_nmos w=5u l=0.25u as=1.9p ad=1.9p ps=11u pd=11u\n"
                      for index in range(24))
    flat = startup.read_flat(extracted(tmp_path, r"^XM5 .*\n", fingers))
    after = startup.rf_varactors(flat, DESIGN_VARACTORS)
    found = startup.find_varactors(after)
    print(f"t1p: {len(found['t1p'])} devices, e.g. {after.cards[found['t1p'][0]].text()}")
    assert len(found["t1p"]) == 24 and names(after, found["t1n"]) == ["XM6"]
    for index in found["t1p"]:
        assert after.cards[index].rest == ("l=0.25u", "w=5e-06", "ng=1", "m=1", "rfmode=1", "as=1.9e-12",
                                           "ad=1.9e-12", "ps=1.1e-05", "pd=1.1e-05")


REWRITES = {"rf_pair": startup.rf_pair,
            "rf_varactors": lambda flat: startup.rf_varactors(flat, DESIGN_VARACTORS),
            "both": lambda flat: startup.rf_pair(startup.rf_varactors(flat, DESIGN_VARACTORS))}


@pytest.mark.parametrize("source, rewrite, expected", [
    ("schematic", "rf_pair", ["Xcore.XMA", "Xcore.XMB"]),
    ("schematic", "rf_varactors", ["Xvaractor_p.XV", "Xvaractor_n.XV"]),
    ("schematic", "both", ["Xcore.XMA", "Xcore.XMB", "Xvaractor_p.XV", "Xvaractor_n.XV"]),
    ("extracted", "rf_pair", ["XM1", "XM2", "XM3", "XM4"]),
    ("extracted", "rf_varactors", ["XM5", "XM6"]),
    ("extracted", "both", ["XM1", "XM2", "XM3", "XM4", "XM5", "XM6"]),
])
def test_rewrite_touches_its_devices_only(schematic, source, rewrite, expected):
    flat = startup.read_flat(schematic if source == "schematic" else EXTRACTED)
    after = REWRITES[rewrite](flat)
    changed = [index for index, (old, new) in enumerate(zip(flat.cards, after.cards)) if old != new]
    print(f"{source}, {rewrite}: {names(after, changed)} rewritten of {len(flat.cards)} leaves")
    assert names(after, changed) == expected

    # Check the leaves in the same order on the same nets, the rewritten ones in the RF model
    assert [(leaf.name, leaf.nodes, leaf.model) for leaf in after.cards] == \
        [(leaf.name, leaf.nodes, leaf.model) for leaf in flat.cards]
    assert all(startup.parameters(after.cards[index])["rfmode"] == "1" for index in changed)


@pytest.mark.parametrize("source", ["schematic", "extracted"])
def test_rewrite_finds_design_fingers(schematic, source):
    flat = startup.rf_varactors(startup.read_flat(schematic if source == "schematic" else EXTRACTED),
                                DESIGN_VARACTORS)
    found = startup.find_varactors(flat)
    assert sorted(found) == ["t1n", "t1p"]
    for node, indices in found.items():
        values = [startup.parameters(flat.cards[index]) for index in indices]
        fingers = sum(int(value["m"]) for value in values)
        width = sum(parse_si(value["w"]) * int(value["m"]) for value in values)
        print(f"{source} {node}: {names(flat, indices)}, {fingers} fingers, {width * 1e6:.6g} um")
        assert fingers == 24
        assert width == pytest.approx(120e-6, rel=1e-9)
        assert all(value["ng"] == "1" and value["w"] == "5e-06" and value["rfmode"] == "1" for value in values)


def test_rewrite_keeps_mismatch_draws(tmp_path, schematic):
    header = corner_header("tt", tmp_path, seed=5)
    flat = startup.read_flat(schematic)
    rf = REWRITES["both"](flat)
    before = draws(flat.text(), header, tmp_path / "quasi_static", "quasi_static")
    after = draws(rf.text(), header, tmp_path / "rf", "rf")
    after_off = draws(startup.pair_off(rf).text(), header, tmp_path / "rf_off", "rf_off")

    # Check equal draws in both runs of the RF model
    assert after_off == after

    # Compare with the quasi-static leaves. Note that the kit draws apart in each of its six model
    # branches, so a rewritten device takes other draws of the same spread, and only the others match.
    rewritten = [old.name for old, new in zip(flat.cards, rf.cards) if old != new]
    assert rewritten == ["Xcore.XMA", "Xcore.XMB", "Xvaractor_p.XV", "Xvaractor_n.XV"]
    assert sorted(after) == sorted(before)
    same = [vector for vector in before if after[vector] == before[vector]]
    for name in rewritten:
        vector = f"@n.xdut.{name.lower()}.nsg13_lv_nmos[delvto]"
        print(f"{name}: delvto {before[vector] * 1e3:.4f} mV quasi-static, {after[vector] * 1e3:.4f} mV in the "
              f"RF model")
    print(f"{len(same)} of {len(before)} draws equal")
    assert sorted(same) == sorted(vector for vector in before
                                  if not any(f".{name.lower()}." in vector for name in rewritten))


# Varactor Q in the kit's RF model

# Gate at the tank's DC level at tt, drain and source at vtune 0 V
GATE_DC = 0.57
Q_FREQUENCY = 8e9
Q_TOLERANCE = 0.05


def varactor_admittance(leaf: startup.Card, folder: Path) -> complex:
    """Admittance into the gate of one varactor card alone at 8 GHz, at tt."""
    alone = replace(leaf, nodes=("vt", "vg", "vt", "0"))
    deck = "\n".join([f"* varactor {leaf.name} alone", read_corners()["tt"].header().rstrip("\n"),
                      f"Vg vg 0 dc {GATE_DC!r} ac 1", "Vt vt 0 dc 0", alone.text(),
                      ".control", "set num_threads=1", f"ac lin 1 {Q_FREQUENCY:g} {Q_FREQUENCY:g}",
                      "let y = -i(vg)", "print real(y) imag(y)", ".endc", ".end", ""])
    output = run(deck, folder)
    found = dict(re.findall(r"^(real|imag)\(y\)\s*=\s*(\S+)\s*$", output, re.M))
    assert sorted(found) == ["imag", "real"], output[-400:]
    return complex(float(found["real"]), float(found["imag"]))


def describe(admittance: complex) -> str:
    return f"{admittance.imag / (2 * math.pi * Q_FREQUENCY) * 1e15:.1f} fF, Q {admittance.imag / admittance.real:.2f}"


def test_varactor_q_from_rewrite(tmp_path, schematic):
    flat = startup.rf_varactors(startup.read_flat(schematic), DESIGN_VARACTORS)
    rewritten = next(leaf for leaf in flat.cards if leaf.name == "Xvaractor_p.XV")
    direct = startup.card("XV vt vg vt 0 sg13_lv_nmos w=5u l=0.25u ng=1 m=24 rfmode=1")
    found = varactor_admittance(rewritten, tmp_path / "rewritten")
    expected = varactor_admittance(direct, tmp_path / "direct")
    quality = found.imag / found.real
    print(f"rewritten {rewritten.text()}: {describe(found)}")
    print(f"written directly {direct.text()}: {describe(expected)}")
    assert quality == pytest.approx(expected.imag / expected.real, rel=Q_TOLERANCE)
    assert found.imag == pytest.approx(expected.imag, rel=Q_TOLERANCE)

    # Show that the check catches the rewrite leaving rfmode out, or keeping the fingers as one device
    misses = {"rfmode left out": replace(rewritten, rest=tuple(word for word in rewritten.rest
                                                               if not word.startswith("rfmode="))),
              "fingers kept as one": startup.card("XV vt vg vt 0 sg13_lv_nmos w=120u l=0.25u ng=24 m=1 rfmode=1")}
    for name, leaf in misses.items():
        missed = varactor_admittance(leaf, tmp_path / name.replace(" ", "_"))
        ratio = (missed.imag / missed.real) / quality
        print(f"{name}, {leaf.text()}: {describe(missed)}, {ratio:.2f} times the rewrite's Q")
        assert abs(ratio - 1) > 5 * Q_TOLERANCE


# Command form

def command(environment: dict[str, str]) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "desta.measure.startup"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env={**os.environ, **environment})


def printed(done: subprocess.CompletedProcess) -> dict[str, float]:
    return {match[1]: float(match[2]) for match in map(FIGURE_LINE.match, done.stdout.splitlines()) if match}


def in_rf_model(path: Path) -> list[str]:
    """The leaves of a flattened netlist that the run put in the kit's RF model."""
    return [leaf.name for leaf in startup.read_flat(path).cards if "rfmode=1" in leaf.rest]


def test_command_prints_figures(tmp_path):
    header = standin_header(tmp_path, gm_for(3.0))
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                    "SIGNOFF_NETLIST": str(CASES / "rlc_tank.spice")})
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    expected = ["margin", "margin_qs", "tap_v"] + [f"{figure}_{name}{unit}" for name, _, _ in startup.SETTINGS
                                                   for figure, unit in (("margin", ""), ("f_res", "_ghz"),
                                                                        ("re_yon", "_ms"), ("goff", "_ms"),
                                                                        ("tap_v", ""), ("margin_qs", ""))]
    assert sorted(figures) == sorted(expected)
    assert any(line.startswith("startup:") for line in done.stdout.splitlines())

    # Check both margins by hand: gm / 2 against each model's loss
    rf = gm_for(3.0) / 2 / LOSS_RF
    print(f"by hand: margin_qs 3, margin {rf:.4f} ({gm_for(3.0) / 2 * 1e3:g} mS against {LOSS_RF * 1e3:g} mS)")
    assert figures["margin_qs"] == pytest.approx(3.0, rel=2e-3)
    assert figures["margin"] == pytest.approx(rf, rel=2e-3)
    for name, _, _ in startup.SETTINGS:
        assert figures[f"margin_qs_{name}"] == pytest.approx(3.0, rel=2e-3)
        assert figures[f"margin_{name}"] == pytest.approx(rf, rel=2e-3)
        assert figures[f"goff_{name}_ms"] == pytest.approx(LOSS_RF * 1e3, rel=1e-3)
        assert figures[f"re_yon_{name}_ms"] == pytest.approx((LOSS_RF - gm_for(3.0) / 2) * 1e3, rel=1e-3)
        assert figures[f"f_res_{name}_ghz"] == pytest.approx(RESONANCE / 1e9, rel=1e-3)

    # Check which leaves each run put in the RF model, the same in its on and off netlists
    for run in ("on", "off"):
        assert in_rf_model(tmp_path / "rf" / f"{run}_cells.spice") == ["Xcore.XMA", "Xcore.XMB", "Xvaractor_p.XV",
                                                                       "Xvaractor_n.XV"]
        assert in_rf_model(tmp_path / "quasi_static" / f"{run}_cells.spice") == []


def test_command_figures_of_each_setting(tmp_path):
    loss_sw, loss_tune = ORDERS["v0_on"]
    header = standin_header(tmp_path, gm_for(3.0), loss_sw=loss_sw, loss_tune=loss_tune)
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                    "SIGNOFF_NETLIST": str(CASES / "rlc_tank.spice")})
    assert done.returncode == 0, done.stderr
    figures = printed(done)

    # Compare each setting with its loss by hand
    rf, quasi_static = {}, {}
    for name, vtune, switch in startup.SETTINGS:
        loss = loss_sw * (1.2 if switch else 0.0) + loss_tune * vtune
        rf[name] = gm_for(3.0) / 2 / (LOSS_RF + loss)
        quasi_static[name] = gm_for(3.0) / 2 / (LOSS_QS + loss)
        print(f"{name}: margin {figures[f'margin_{name}']:.4f} (by hand {rf[name]:.4f}), margin_qs "
              f"{figures[f'margin_qs_{name}']:.4f} (by hand {quasi_static[name]:.4f})")
        assert figures[f"margin_{name}"] == pytest.approx(rf[name], rel=2e-3)
        assert figures[f"margin_qs_{name}"] == pytest.approx(quasi_static[name], rel=2e-3)
        assert figures[f"goff_{name}_ms"] == pytest.approx((LOSS_RF + loss) * 1e3, rel=1e-3)
    assert figures["margin"] == pytest.approx(min(rf.values()), rel=2e-3)
    assert figures["margin_qs"] == pytest.approx(min(quasi_static.values()), rel=2e-3)
    assert figures["margin_qs_v0_off"] == pytest.approx(3.0, rel=2e-3)


def test_command_fails_without_varactor(tmp_path):
    netlist = tmp_path / "no_varactor.spice"
    netlist.write_text(re.sub(r"^Xvaractor_n .*\n", "", (CASES / "rlc_tank.spice").read_text(), flags=re.M))
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(standin_header(tmp_path, gm_for(3.0))),
                    "SIGNOFF_NETLIST": str(netlist)})
    print(done.stderr)
    assert done.returncode == 1
    assert "startup failed: no varactor on t1n" in done.stderr
    assert not any(FIGURE_LINE.match(line) for line in done.stdout.splitlines())


def test_command_fails_with_design_missing(tmp_path):
    done = subprocess.run([sys.executable, "-m", "desta.measure.startup", "--design", str(tmp_path / "none.toml")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_HEADER": str(standin_header(tmp_path, gm_for(3.0))),
                               "SIGNOFF_NETLIST": str(CASES / "rlc_tank.spice")})
    print(done.stderr)
    assert done.returncode == 1
    assert "startup failed" in done.stderr and "design file not found" in done.stderr


def test_command_fails_without_crossing(tmp_path):
    header = standin_header(tmp_path, gm_for(3.0), c_tank=10e-12)
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                    "SIGNOFF_NETLIST": str(CASES / "rlc_tank.spice")})
    print(done.stderr)
    assert done.returncode != 0
    assert "no upward zero crossing" in done.stderr
    assert not any(FIGURE_LINE.match(line) for line in done.stdout.splitlines())


def test_command_needs_its_files(tmp_path):
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    print(done.stderr)
    assert done.returncode != 0 and "startup failed" in done.stderr


def test_command_on_extracted_netlist(tmp_path):
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(corner_header("tt", tmp_path)),
                    "SIGNOFF_NETLIST": str(EXTRACTED)})
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert len(re.findall(r"^startup: \d+ leaves, 0 removed and 4 rewritten for the off run$", done.stdout,
                          re.M)) == 2
    assert re.search(r"^startup: 6 device\(s\) in the kit's RF model$", done.stdout, re.M)
    figures = printed(done)
    print(f"margin {figures['margin']:.3f} in the RF model, margin_qs {figures['margin_qs']:.3f}")
    assert 0 < figures["margin"] < figures["margin_qs"]
    for model in ("rf", "quasi_static"):
        flattened = (tmp_path / model / "off_cells.spice").read_text()
        assert re.search(r"^Xtank1\.XL1 t1p tap t1n vss inductor3 ", flattened, re.M)
    assert in_rf_model(tmp_path / "rf" / "on_cells.spice") == ["XM1", "XM2", "XM3", "XM4", "XM5", "XM6"]
    assert in_rf_model(tmp_path / "quasi_static" / "on_cells.spice") == []
