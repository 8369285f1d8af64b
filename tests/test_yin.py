# Re{Yin} of the cross-pair half-circuit

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from desta.analysis import yin
from desta.analysis.yin import Device

CASES = Path(__file__).resolve().parent / "cases" / "yin"

# Letter's example with this study's gm of 20 mS
LETTER = Device(gm=yin.LETTER_GM, gds=0.0, cgs=yin.LETTER_CGS)
LETTER_TANK = dict(ls=yin.LETTER_LS, cs=yin.LETTER_CS)

# Hand values, worked in the study document
ZERO_LOW = 67.26e9
ZERO_HIGH = 85.07e9
RE_AT_27 = -19.850e-3
RE_AT_76 = 2.136e-3


def letter_sweep():
    frequency = np.arange(1e9, 120e9 + 1, 0.01e9)
    return frequency, yin.admittance(frequency, LETTER, **LETTER_TANK).real


def re_at(frequency: float) -> float:
    return float(yin.admittance(frequency, LETTER, **LETTER_TANK).real[0])


# Letter's example

def test_letter_zero_crossings():
    frequency, values = letter_sweep()
    found = yin.zero_crossings(frequency, values)
    print("letter example crosses zero at " + ", ".join(f"{value / 1e9:.3f}" for value in found) + " GHz")
    assert yin.crossing_problems(found, [ZERO_LOW, ZERO_HIGH]) == []
    assert found == pytest.approx([ZERO_LOW, ZERO_HIGH], rel=2e-4)


@pytest.mark.parametrize("index, factor", [(0, 1.04), (0, 0.96), (1, 1.04), (1, 0.96)])
def test_letter_zero_four_percent_away_fails(index, factor):
    expected = [ZERO_LOW, ZERO_HIGH]
    expected[index] *= factor
    found = yin.zero_crossings(*letter_sweep())
    problems = yin.crossing_problems(found, expected)
    print(f"zero {index} placed at {expected[index] / 1e9:.2f} GHz: {problems}")
    assert len(problems) == 1


def test_letter_positive_between_zeros():
    frequency, values = letter_sweep()
    inside = (frequency > ZERO_LOW * 1.001) & (frequency < ZERO_HIGH * 0.999)
    outside = (frequency < ZERO_LOW * 0.999) | (frequency > ZERO_HIGH * 1.001)
    print(f"Re{{Yin}} at 76 GHz {re_at(76e9) * 1e3:.4f} mS, hand {RE_AT_76 * 1e3:.4f} mS")
    assert np.all(values[inside] > 0)
    assert np.all(values[outside] < 0)
    assert re_at(76e9) == pytest.approx(RE_AT_76, rel=1e-3)


def test_letter_sign_flipped_between_zeros_fails():
    assert re_at(76e9) != pytest.approx(-RE_AT_76, rel=1e-3)
    assert not re_at(76e9) < 0


def test_letter_fundamental():
    value = re_at(27e9)
    without = float(yin.without_tank2(27e9, LETTER).real[0])
    print(f"Re{{Yin}} at 27 GHz {value * 1e3:.3f} mS with tank 2, {without * 1e3:.3f} mS without, "
          f"hand {RE_AT_27 * 1e3:.3f} mS")
    assert value == pytest.approx(RE_AT_27, rel=1e-3)
    assert without == -yin.LETTER_GM
    assert without < value < 0


def test_letter_fundamental_one_step_off_fails():
    value = re_at(27e9)
    without = float(yin.without_tank2(27e9, LETTER).real[0])
    assert value != pytest.approx(-RE_AT_27, rel=1e-3)
    assert not abs(value) > abs(without)


def test_derivation_is_the_letter_with_slips_repaired():
    # Equation (1) with ω1, ω2 in rad/s and the imaginary term squared in magnitude
    frequency = np.linspace(1e9, 120e9, 500)
    omega = 2 * math.pi * frequency
    omega1 = 1 / math.sqrt(yin.LETTER_LS * yin.LETTER_CS)
    omega2 = 1 / math.sqrt(yin.LETTER_LS * yin.LETTER_CGS)
    a = 1 - (omega / omega1) ** 2 - (omega / omega2) ** 2
    gm = yin.LETTER_GM
    repaired = -2 * gm * (1 - (omega / omega1) ** 2) * a / (a**2 + (omega * yin.LETTER_LS * gm) ** 2)
    derived = yin.admittance(frequency, LETTER, **LETTER_TANK).real
    print("derived form against the repaired equation (1), whose prefactor is -2 gm")
    assert derived == pytest.approx(repaired / 2, rel=1e-9, abs=1e-15)


def test_printed_form_keeps_its_slips():
    frequency = np.linspace(1e9, 120e9, 11901)
    printed = yin.printed_re_yin(2 * math.pi * frequency, yin.LETTER_GM, yin.LETTER_CGS,
                                 yin.LETTER_LS, yin.LETTER_CS)
    found = yin.zero_crossings(frequency, printed)
    print("printed form changes sign at " + ", ".join(f"{value / 1e9:.2f}" for value in found) + " GHz")

    # The 2π puts the zeros 2π low, and the squared imaginary term adds two poles around the first
    assert len(found) == 4
    assert [found[1], found[3]] == pytest.approx([ZERO_LOW / (2 * math.pi), ZERO_HIGH / (2 * math.pi)], rel=1e-3)
    for pole in (found[0], found[2]):
        near = np.argmin(np.abs(frequency - pole))
        assert abs(printed[near]) > 10 * yin.LETTER_GM
    assert printed[0] == pytest.approx(-2 * yin.LETTER_GM, rel=1e-2)


# Derivation

def nodal(frequency: float, device: Device, ls: float, cs: float) -> complex:
    """Drain current for v(d) = 1, v(g) = -1 from the source-node equation."""
    omega = 2 * math.pi * frequency
    ys = 1 / (1j * omega * ls) + 1j * omega * (cs + device.csb)
    vg, vd = -1.0, 1.0
    vs = ((device.gm + 1j * omega * device.cgs) * vg + device.gds * vd) / (
        ys + device.gm + device.gmb + device.gds + 1j * omega * device.cgs)
    channel = device.gm * (vg - vs) - device.gmb * vs + device.gds * (vd - vs)
    return channel + 1j * omega * (device.cgd * (vd - vg) + device.cdb * vd)


def test_closed_form_matches_nodal_solution():
    rng = np.random.default_rng(7)
    for _ in range(20):
        device = Device(gm=rng.uniform(5e-3, 30e-3), gds=rng.uniform(0, 2e-3), cgs=rng.uniform(10e-15, 80e-15),
                        gmb=rng.uniform(0, 4e-3), csb=rng.uniform(0, 20e-15), cgd=rng.uniform(0, 25e-15),
                        cdb=rng.uniform(0, 15e-15))
        ls, cs = rng.uniform(50e-12, 400e-12), rng.uniform(20e-15, 200e-15)
        frequency = rng.uniform(1e9, 60e9)
        expected = nodal(frequency, device, ls, cs)
        found = complex(yin.admittance(frequency, device, ls, cs)[0])
        assert found == pytest.approx(expected, rel=1e-9)
    print("closed form equals the nodal solution at 20 seeded points")


def test_low_frequency_limit():
    device = Device(gm=18e-3, gds=0.9e-3, cgs=40e-15, gmb=2.3e-3, csb=13e-15)
    value = complex(yin.admittance(1e6, device, 248.5e-12, 124e-15)[0])
    assert value.real == pytest.approx(device.gds - device.gm, rel=1e-4)
    assert abs(value.imag) < 1e-3 * device.gm


@pytest.mark.parametrize("changes", [dict(gm=0.0), dict(gm=-1e-3), dict(cgs=math.nan), dict(gds=-1e-6),
                                     dict(gmb=math.inf), dict(csb="13f"), dict(cgd=-1e-15), dict(cdb=None)])
def test_garbled_device_fails(changes):
    values = dict(gm=18e-3, gds=0.9e-3, cgs=40e-15, gmb=2.3e-3, csb=13e-15) | changes
    with pytest.raises(ValueError):
        Device(**values)


@pytest.mark.parametrize("ls, cs, frequency", [(0.0, 124e-15, 1e9), (248.5e-12, -1e-15, 1e9),
                                               (248.5e-12, 124e-15, 0.0), (248.5e-12, 124e-15, math.nan)])
def test_garbled_tank_or_frequency_fails(ls, cs, frequency):
    with pytest.raises(ValueError):
        yin.admittance(frequency, LETTER, ls, cs)


# Start-up rule

@pytest.mark.parametrize("re_yin, g_loss, expected", [
    (-6e-3, 2e-3, True), (-2.02e-3, 2e-3, True), (-1.98e-3, 2e-3, False), (6e-3, 2e-3, False)])
def test_startup_rule(re_yin, g_loss, expected):
    margin = yin.startup_margin(re_yin, g_loss)
    print(f"Re{{Yin}} {re_yin * 1e3:+.2f} mS against {g_loss * 1e3:.2f} mS of loss: margin {margin:.2f}")
    assert yin.starts(re_yin, g_loss) is expected


def test_startup_margin_value():
    assert yin.startup_margin(-6e-3, 2e-3) == pytest.approx(3.0)


@pytest.mark.parametrize("re_yin, g_loss", [(-6e-3, 0.0), (-6e-3, -1e-3), (math.nan, 2e-3), (-6e-3, math.nan),
                                            (None, 2e-3)])
def test_startup_garbled_fails(re_yin, g_loss):
    with pytest.raises(ValueError):
        yin.startup_margin(re_yin, g_loss)


# Comparison

GM = 10e-3
FREQUENCY = np.linspace(1e9, 40e9, 391)


def curve(zero: float = 20e9) -> np.ndarray:
    """A Re{Yin} stand-in that rises through zero once."""
    return GM * (FREQUENCY - zero) / 40e9


@pytest.mark.parametrize("offset, passed", [(0.09, True), (0.11, False)])
@pytest.mark.parametrize("index", [0, 390])
def test_compare_bound(offset, passed, index):
    hand = curve()
    hand[index] += offset * GM
    result = yin.compare(FREQUENCY, hand, curve(), GM)
    print(f"hand off by {offset} gm at point {index}: " + result.report().replace("\n", "; "))
    assert result.passed is passed
    assert result.worst == pytest.approx(offset, rel=1e-6)
    assert result.worst_at == FREQUENCY[index]


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_compare_takes_worst_in_both_orders(first, second):
    hand = curve()
    hand[30] += first * GM
    hand[300] -= second * GM
    result = yin.compare(FREQUENCY, hand, curve(), GM)
    assert result.worst == pytest.approx(max(first, second), rel=1e-6)
    assert result.worst_at == FREQUENCY[30 if first > second else 300]


@pytest.mark.parametrize("factor, passed", [(1.02, True), (1.04, False), (0.98, True), (0.96, False)])
def test_compare_crossing(factor, passed):
    # Keep the curves within the gm bound, so only the crossing can fail
    hand = curve(20e9 * factor) / 10
    bench = curve() / 10
    result = yin.compare(FREQUENCY, hand, bench, GM)
    print(f"hand crossing {factor:.2f} times the bench's: " + result.report().replace("\n", "; "))
    assert result.worst < yin.GM_BOUND
    assert result.passed is passed


def test_compare_crossing_count():
    hand = curve()
    bench = np.abs(curve()) + 1e-6
    result = yin.compare(FREQUENCY, hand, bench, 1.0)
    assert not result.passed
    assert "1 zero crossings where 0 are expected" in result.problems


@pytest.mark.parametrize("case", ["nan", "short", "order", "gm"])
def test_compare_garbled_fails(case):
    frequency, hand, bench, gm = FREQUENCY, curve(), curve(), GM
    if case == "nan":
        hand = hand.copy()
        hand[5] = math.nan
    elif case == "short":
        bench = bench[:-1]
    elif case == "order":
        frequency = frequency[::-1]
    elif case == "gm":
        gm = 0.0
    with pytest.raises(ValueError):
        yin.compare(frequency, hand, bench, gm)


def test_zero_crossing_on_a_sample():
    frequency = np.array([1.0, 2.0, 3.0, 4.0]) * 1e9
    assert yin.zero_crossings(frequency, [-1.0, 0.0, 1.0, 2.0]) == [2e9]
    assert yin.zero_crossings(frequency, [-1.0, -0.5, 0.5, 2.0]) == [2.5e9]


# Half-circuit bench

@pytest.fixture(scope="module")
def bench_tt():
    print("half-circuit bench at tt")
    return yin.run_bench(corner="tt")


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_bench_matches_hand_form(corner, bench_tt):
    bench = bench_tt if corner == "tt" else yin.run_bench(corner=corner)
    device = bench.device
    print(f"{corner}: gm {device.gm * 1e3:.3f} mS, gmb {device.gmb * 1e3:.3f} mS, gds {device.gds * 1e3:.3f} mS, "
          f"Cgs {device.cgs * 1e15:.2f} fF, Csb {device.csb * 1e15:.2f} fF")
    real, imaginary = yin.check_bench(bench)
    print("Re{Yin}: " + real.report())
    print("Im{Yin}: " + imaginary.report())
    assert bench.ids == pytest.approx(2.5e-3, rel=1e-3)
    assert len(real.bench_crossings) == 2
    assert real.passed, real.problems
    assert imaginary.passed, imaginary.problems


def test_bench_hand_off_by_011_gm_fails(bench_tt):
    hand = yin.admittance(bench_tt.frequency, bench_tt.device, yin.PLANNED_LS, yin.PLANNED_CS).real
    for index, sign in ((0, 1), (0, -1), (200, 1), (390, -1)):
        moved = hand.copy()
        moved[index] = bench_tt.admittance.real[index] + sign * 0.11 * bench_tt.device.gm
        result = yin.compare(bench_tt.frequency, moved, bench_tt.admittance.real, bench_tt.device.gm)
        print(f"hand value 0.11 gm off at {bench_tt.frequency[index] / 1e9:.1f} GHz: {result.problems}")
        assert not result.passed


def test_bench_crossing_four_percent_away_fails(bench_tt):
    # Scale the hand form's frequency axis, which moves both crossings by 4 %
    hand = yin.admittance(bench_tt.frequency / 1.04, bench_tt.device, yin.PLANNED_LS, yin.PLANNED_CS).real
    result = yin.compare(bench_tt.frequency, hand, bench_tt.admittance.real, bench_tt.device.gm)
    print(result.report())
    assert any("over 3%" in problem for problem in result.problems)


@pytest.mark.parametrize("drop", ["csb", "overlap", "gmb_and_csb"])
def test_bench_needs_source_capacitance(drop, bench_tt):
    changes = {"csb": dict(csb=0.0), "overlap": dict(cgs=bench_tt.point["cgs"]),
               "gmb_and_csb": dict(gmb=0.0, csb=0.0)}[drop]
    device = dataclasses.replace(bench_tt.device, **changes)
    hand = yin.admittance(bench_tt.frequency, device, yin.PLANNED_LS, yin.PLANNED_CS).real
    result = yin.compare(bench_tt.frequency, hand, bench_tt.admittance.real, device.gm)
    print(f"hand form without {drop}: {result.problems}")
    assert not result.passed


def test_planned_cs_tunes_tank2(bench_tt):
    device = bench_tt.device
    frequency = yin.resonance(yin.PLANNED_LS, yin.PLANNED_CS + device.csb + device.cgs)
    print(f"Ls {yin.PLANNED_LS * 1e12:.1f} pH with Cs + Csb + Cgs = "
          f"{(yin.PLANNED_CS + device.csb + device.cgs) * 1e15:.2f} fF: {frequency / 1e9:.3f} GHz")
    assert frequency == pytest.approx(yin.TANK2_TARGET, rel=0.005)


def test_planned_ls_is_half_the_coil():
    from desta.analysis import inductor
    coil = inductor.Geometry("inductor3", 6e-6, 2.1e-6, 60e-6, 2)
    whole = inductor.inductance(coil)
    print(f"tank-2 coil {whole * 1e9:.4f} nH, half {whole / 2 * 1e12:.1f} pH")
    assert yin.PLANNED_LS == pytest.approx(whole / 2, rel=2e-3)


# Operating point and deck

@pytest.mark.parametrize("name", yin.OP_NAMES)
def test_operating_point_missing_value_fails(name):
    text = (CASES / "op_good.txt").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(f"{name} =")]
    print(f"operating point without {name}")
    with pytest.raises(ValueError, match=f"lacks {name}"):
        yin.read_operating_point("\n".join(lines))


def test_operating_point_good():
    point = yin.read_operating_point((CASES / "op_good.txt").read_text())
    device = yin.device_from(point)
    assert device.cgs == pytest.approx(18.76071e-15 + 21.33778e-15)
    assert device.csb == pytest.approx(11.53325e-15 + 1.312464e-15)
    assert device.cgd == pytest.approx(0.3014378e-15 + 19.91473e-15)
    assert device.cdb == pytest.approx(8.666962e-15 + 0.8711596e-15)


@pytest.mark.parametrize("case", ["op_garbled.txt", "op_nan.txt", "op_zero_gm.txt"])
def test_operating_point_garbled_fails(case):
    print(f"operating point from {case}")
    with pytest.raises(ValueError):
        yin.read_operating_point((CASES / case).read_text())


def test_bench_unknown_parameter_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(yin.DECK.read_text().replace("[gds]", "[nosuch]"))
    print("half-circuit bench asking the model for a parameter it lacks")
    with pytest.raises(RuntimeError, match="no such parameter"):
        yin.run_bench(corner="tt", folder=tmp_path / "run", deck=deck)


def test_bench_unprinted_value_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(yin.DECK.read_text().replace(" cjd cdb\n", " cjd\n"))
    with pytest.raises(ValueError, match="lacks cdb"):
        yin.run_bench(corner="tt", folder=tmp_path / "run", deck=deck)


def test_bench_without_sweep_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(yin.DECK.read_text().replace("wrdata yin_sweep.txt", "print"))
    with pytest.raises(ValueError, match="sweep file missing"):
        yin.run_bench(corner="tt", folder=tmp_path / "run", deck=deck)


def test_sweep_short_fails():
    with pytest.raises(ValueError, match="391"):
        yin.read_sweep(CASES / "sweep_short.txt")


def test_deck_without_tank_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(yin.DECK.read_text().replace(".param ls_half", ".param l_half"))
    with pytest.raises(ValueError, match="ls_half"):
        yin.bench_deck(yin.PLANNED_LS, yin.PLANNED_CS, yin.read_corner("tt"), deck)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner named nokit"):
        yin.read_corner("nokit")


def test_corner_without_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\ntemp = 27\n')
    with pytest.raises(ValueError, match="no MOS process"):
        yin.read_corner("tt", path)


def test_deck_carries_corner():
    text = yin.bench_deck(yin.PLANNED_LS, yin.PLANNED_CS, yin.read_corner("slow"))
    lines = text.splitlines()
    assert lines[0].startswith("* Cross-pair half-circuit")
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert ".temp 125.0" in lines
    assert f".param ls_half={yin.PLANNED_LS!r} cs_half={yin.PLANNED_CS!r}" in lines


def test_sweep_wrong_range_fails(tmp_path):
    frequency = np.linspace(2e9, 41e9, yin.SWEEP_POINTS)
    rows = np.column_stack([frequency, -np.ones_like(frequency), frequency, np.zeros_like(frequency)])
    path = tmp_path / "yin_sweep.txt"
    np.savetxt(path, rows)
    print("sweep from 2 to 41 GHz")
    with pytest.raises(ValueError, match="not 1e\\+09 to 4e\\+10"):
        yin.read_sweep(path)
