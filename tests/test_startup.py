# Start-up bench in command form

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from desta.analysis.corner import read_corners
from desta.block import FtVco, read_design
from desta.measure import startup
from desta.measure.startup import Setting, StartupError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "startup"
EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted_vco" / "ftvco.spice"
LIMITS = ROOT / "signoff" / "ftvco.limits.toml"

# Stand-in tank across t1p/t1n: 1 kOhm, 2 nH and 198 fF, resonant at 8.0 GHz
R_TANK = 1e3
L_HALF = 1e-9
C_TANK = 198e-15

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
        ""])
    path = folder / "header_standin.spice"
    path.write_text(text)
    return path


def gm_for(margin: float) -> float:
    """The ideal pair's -gm/2 is (margin - 1) / R beyond the tank's 1 / R, so margin = gm R / 2."""
    return 2 * margin / R_TANK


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
    resonance = 1 / (2 * math.pi * math.sqrt(2 * L_HALF * C_TANK))
    for setting in settings:
        assert setting.margin == pytest.approx(margin, rel=0.01)
        assert setting.goff == pytest.approx(1 / R_TANK, rel=1e-3)
        assert setting.re_yon == pytest.approx((1 - margin) / R_TANK, rel=1e-3)
        assert setting.f_res == pytest.approx(resonance, rel=1e-3)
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
        loss = 1 / R_TANK + loss_sw * (1.2 if switch else 0.0) + loss_tune * vtune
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


# Command form

def command(environment: dict[str, str]) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "desta.measure.startup"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env={**os.environ, **environment})


def test_command_prints_figures(tmp_path):
    header = standin_header(tmp_path, gm_for(3.0))
    done = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                    "SIGNOFF_NETLIST": str(CASES / "rlc_tank.spice")})
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    expected = ["margin", "tap_v"] + [f"{figure}_{name}{unit}" for name, _, _ in startup.SETTINGS
                                      for figure, unit in (("margin", ""), ("f_res", "_ghz"), ("re_yon", "_ms"),
                                                           ("goff", "_ms"), ("tap_v", ""))]
    assert sorted(figures) == sorted(expected)
    assert figures["margin"] == pytest.approx(3.0, rel=0.01)
    assert any(line.startswith("startup:") for line in done.stdout.splitlines())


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
    assert re.search(r"^startup: \d+ leaves, 0 removed and 4 rewritten for the off run$", done.stdout, re.M)
    figures = {match[1]: float(match[2]) for match in map(FIGURE_LINE.match, done.stdout.splitlines()) if match}
    assert figures["margin"] > 0
    flattened = (tmp_path / "off_cells.spice").read_text()
    assert re.search(r"^Xtank1\.XL1 t1p tap t1n vss inductor3 ", flattened, re.M)
