# Spiral inductor model

import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from desta import kit
from desta.analysis import inductor
from desta.analysis.inductor import F_HIGH, F_LOW, Geometry
from test_benches import run_deck

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "inductors.lib"

TANK = Geometry("inductor3", 8e-6, 2.1e-6, 170e-6, 2)
SMALL = Geometry("inductor3", 6e-6, 2.1e-6, 60e-6, 2)
THREE = Geometry("inductor3", 5e-6, 2.1e-6, 84.76e-6, 3)
PAIR = Geometry("inductor2", 6e-6, 2.1e-6, 61e-6, 2)


def corner(name: str) -> dict:
    found = {item["name"]: item for item in inductor.corners()}
    return found[name]


def ac_deck(g: Geometry, where: dict, shunt: int = 1, extra: str = "", probe: str = "") -> str:
    """A balanced current from LA to LB, centre tap open, B grounded."""
    pins = "la lc lb 0" if g.model == "inductor3" else "la lb 0"
    return f"""* Inductor model at {where['name']}
.include {LIBRARY}
.param rsh_tm1 = {where['rsh_tm1']}
.param rsh_tm2 = {where['rsh_tm2']}
.temp {where['temp']}
I1 lb la dc 0 ac 1
Ra la 0 1e9
Rb lb 0 1e9
X1 {pins} {g.model} w={g.w} s={g.s} d={g.d} nr_r={g.turns} shunt={shunt}
{extra}
.control
ac lin 3 {F_LOW} {F_HIGH}
let z = v(la) - v(lb)
let lz = imag(z)/(2*pi*real(frequency))
let qz = imag(z)/real(z)
let l_low = lz[0]
let q_low = qz[0]
let l_high = lz[2]
let q_high = qz[2]
print l_low q_low l_high q_high
{probe}
.endc
.end
"""


def test_mohan_against_pcell_estimate():
    g = Geometry("inductor3", 2e-6, 2.1e-6, 25.84e-6, 2)
    value = inductor.mohan(g)
    print(f"Mohan {value * 1e12:.1f} pH, PCell lEstim 221.5 pH")

    # The PCell's estimate comes from another method and leaves out the
    # leads, so 5 % is allowed; a factor of 2 would still fail
    assert value == pytest.approx(221.5e-12, rel=0.05)
    assert value == pytest.approx(213.9e-12, rel=1e-3)


@pytest.mark.parametrize("g, name, shunt", [(TANK, "tt", 1), (TANK, "slow", 0), (SMALL, "tt", 1),
                                            (SMALL, "slow", 1), (THREE, "fast", 0), (PAIR, "tt", 1)])
def test_ngspice_matches_python(tmp_path, g, name, shunt):
    where = corner(name)
    print(f"ngspice AC of {g.label()} at {name}, shunt={shunt}")
    figures = run_deck(ac_deck(g, where, shunt), tmp_path, warnings=False)
    for tag, f in (("low", F_LOW), ("high", F_HIGH)):
        z = inductor.differential(g, where, f, shunt=bool(shunt))
        l_python, q_python = z.imag / (2 * math.pi * f), z.imag / z.real
        print(f"  {f / 1e9:g} GHz: L {figures[f'l_{tag}'] * 1e12:.1f} / {l_python * 1e12:.1f} pH, "
              f"Q {figures[f'q_{tag}']:.3f} / {q_python:.3f} (ngspice / Python)")
        assert figures[f"l_{tag}"] == pytest.approx(l_python, rel=0.02)
        assert figures[f"q_{tag}"] == pytest.approx(q_python, rel=0.02)


def test_ngspice_shunt_capacitance(tmp_path):
    where = corner("tt")
    extra = "X2 lb2 0 0 inductor2 w=6u s=2.1u d=61u nr_r=2 shunt=0"
    probe = ("op\nlet c_end = @c.x1.c1[capacitance]\nlet c_mid = @c.x1.c3[capacitance]\n"
             "let c_none = @c.x2.c1[capacitance]\nlet c_kept = @c.x2.c3[capacitance]\n"
             "print c_end c_mid c_none c_kept")
    figures = run_deck(ac_deck(PAIR, where, 1, extra, probe), tmp_path, warnings=False)
    expected = inductor.shunt_values(PAIR)
    print(f"end {figures['c_end'] * 1e15:.2f} / {expected['cend'] * 1e15:.2f} fF, middle "
          f"{figures['c_mid'] * 1e15:.2f} / {expected['cmid'] * 1e15:.2f} fF (ngspice / Python); "
          f"with shunt=0 the end holds {figures['c_none']} and the middle {figures['c_kept'] * 1e15:.2f} fF")
    assert figures["c_end"] == pytest.approx(expected["cend"], rel=1e-6)
    assert figures["c_mid"] == pytest.approx(expected["cmid"], rel=1e-6)
    assert figures["c_none"] == 0
    assert figures["c_kept"] == pytest.approx(expected["cmid"], rel=1e-6)


def test_shunt_shares_sum_to_metal_capacitance():
    for g in (TANK, SMALL, PAIR):
        values = inductor.shunt_values(g)
        total = 2 * values["cend"] + values["cmid"]
        print(f"{g.label()}: 2 x {values['cend'] * 1e15:.2f} + {values['cmid'] * 1e15:.2f} fF "
              f"against C_sub {values['csub'] * 1e15:.2f} fF")
        assert total == pytest.approx(values["csub"], rel=1e-9)
        assert values["cend"] > 0 and values["cmid"] >= 0


def test_resistance_scales_with_corner():
    tt, slow, fast = corner("tt"), corner("slow"), corner("fast")
    for metal, rsh, tc in (("TopMetal2", "rsh_tm2", 3800e-6), ("TopMetal1", "rsh_tm1", 3700e-6)):
        base = inductor.dc_resistance(TANK, tt, metal)
        for other in (slow, fast):
            ratio = inductor.dc_resistance(TANK, other, metal) / base
            expected = other[rsh] / tt[rsh] * (1 + tc * (other["temp"] - 27))
            print(f"{metal} {other['name']}/tt: {ratio:.4f}, expected {expected:.4f}")
            assert ratio == pytest.approx(expected, rel=1e-3)
    slow_ratio = inductor.dc_resistance(TANK, slow, "TopMetal2") / inductor.dc_resistance(TANK, tt, "TopMetal2")
    assert slow_ratio == pytest.approx(1.809, rel=1e-3)


def test_skin_factor_vanishes_at_low_frequency():
    where = corner("tt")
    dc = inductor.dc_resistance(TANK, where) + inductor.via_resistance(TANK)
    low = inductor.physical_resistance(TANK, where, 1.0)
    high = inductor.physical_resistance(TANK, where, F_LOW)
    print(f"R_dc with vias {dc:.4f}, R at 1 Hz {low:.4f}, R at 8 GHz {high:.4f} ohm")
    assert low == pytest.approx(dc, rel=1e-4)
    assert high > 1.2 * dc


def skin_factor(f: float, metal: str = "tm2") -> float:
    where = corner("tt")
    rows = inductor._frequency_rows("at", f, inductor.CALIBRATION)
    return inductor._electrical(TANK, where, rows)[f"k_{metal}_at"]


@pytest.mark.parametrize("u, expected", [(1.0, 1.0857), (10.0, 10.0)])
def test_skin_factor_against_hand_values(u, expected):
    # TopMetal2 at tt: 0.011 ohm/sq over 3 um, so sigma = 30.3 MS/m, and u = t / (2 delta)
    sigma = 1 / (0.011 * 3e-6)
    f = (2 * u / 3e-6) ** 2 / (math.pi * 4e-7 * math.pi * sigma)

    # Closed form u (sinh 2u + sin 2u) / (cosh 2u - cos 2u): 4.536 / 4.178 at u = 1, and u itself when thick
    factor = skin_factor(f)
    print(f"u = {u:g} at {f / 1e9:.3f} GHz: factor {factor:.4f}, closed form {expected}")
    assert factor == pytest.approx(expected, rel=1e-3)


def test_fit_holds_inductance_at_f0():
    for name in ("tt", "slow", "fast"):
        where = corner(name)
        ratio = inductor.inductance_at(TANK, where, F_LOW) / inductor.inductance(TANK)
        print(f"{name}: L(8 GHz)/L = {ratio:.12f}")
        assert ratio == pytest.approx(1, rel=1e-9)


def test_corner_missing_sheet():
    where = {"name": "tt", "temp": 27, "rsh_tm1": 0.018}
    print("corner without rsh_tm2")
    with pytest.raises(ValueError, match="rsh_tm2"):
        inductor.dc_resistance(TANK, where)


def test_corner_garbled_sheet():
    where = {"name": "tt", "temp": 27, "rsh_tm1": "18m", "rsh_tm2": 0.011}
    print("corner with rsh_tm1 = '18m'")
    with pytest.raises(ValueError, match="rsh_tm1"):
        inductor.fit(TANK, where)


def test_negative_width():
    print("w = -5 um")
    with pytest.raises(ValueError, match=r"\bw must be positive"):
        Geometry("inductor3", -5e-6, 2.1e-6, 84.76e-6, 3)


def test_unknown_model():
    print("model inductor4")
    with pytest.raises(ValueError, match="inductor4.*known: inductor2, inductor3"):
        Geometry("inductor4", 5e-6, 2.1e-6, 84.76e-6, 3)


def test_turns_not_integer():
    print("turns = 2.0")
    with pytest.raises(ValueError, match="turns"):
        Geometry("inductor3", 5e-6, 2.1e-6, 84.76e-6, 2.0)


def test_limits_without_sheet(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\ntemp = 27\nparams = {rsh_tm1 = 0.018}\n')
    print(f"corners of {path.name}, which lacks rsh_tm2")
    with pytest.raises(ValueError, match="corner tt has no rsh_tm2"):
        inductor.corners(path)


def drawn_lengths(g: Geometry) -> dict[str, float]:
    """Drawn metal area over the track width, per metal, in m."""
    layout = kit.new_layout()
    cell = kit.pcell(layout, g.model, w=f"{g.w * 1e6:g}u", s=f"{g.s * 1e6:g}u", d=f"{g.d * 1e6:g}u",
                     nr_r=g.turns)
    found = {}
    for metal in inductor.METAL_NAMES:
        region = db.Region(cell.begin_shapes_rec(kit.layer(layout, metal))).merged()
        found[metal] = region.area() * layout.dbu ** 2 * 1e-12 / g.w
    return found


@pytest.mark.parametrize("g", [
    Geometry("inductor3", 2e-6, 2.1e-6, 25.84e-6, 2),
    SMALL,
    TANK,
    THREE,
    Geometry("inductor3", 5e-6, 2.1e-6, 84.76e-6, 4),
    Geometry("inductor2", 6e-6, 2.1e-6, 61e-6, 1),
    PAIR,
    Geometry("inductor2", 5e-6, 2.1e-6, 84.76e-6, 3),
])
def test_lengths_against_pcell(g):
    drawn = drawn_lengths(g)
    model = inductor.lengths(g)
    model["TopMetal2"] += inductor.tap_length(g)
    for metal, tolerance in (("TopMetal2", 0.05), ("TopMetal1", 0.15)):
        print(f"{g.label()} {metal}: model {model[metal] * 1e6:.1f} um, drawn {drawn[metal] * 1e6:.1f} um")
        if drawn[metal] == 0:
            assert model[metal] == 0
        else:
            assert model[metal] == pytest.approx(drawn[metal], rel=tolerance)


def test_library_is_current():
    print(f"comparing {LIBRARY} with a fresh lib_text()")
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run `make models`"
    assert LIBRARY.read_text() == inductor.lib_text(), f"{LIBRARY} is stale; run `make models`"


def test_library_leaves_corner_to_signoff():
    text = inductor.lib_text()
    print("looking for .param rsh_tm1 or rsh_tm2 in the library")
    assert not re.search(r"^\.param\s+rsh_tm[12]\b", text, re.MULTILINE | re.IGNORECASE)
    assert "rsh_tm1" in text and "rsh_tm2" in text


def test_table_prints_every_corner(capsys):
    inductor.main(["--table", "--model", "inductor3", "--w", "6u", "--s", "2.1u", "--d", "61u", "--turns", "2"])
    text = capsys.readouterr().out
    print(text)
    for name in ("tt", "slow", "fast"):
        assert f"| {name} |" in text
