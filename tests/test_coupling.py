# Mutual inductance of placed coils

import math
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from desta import kit, spice
from desta.analysis import coupling
from desta.analysis.coil_fit import read_pairs
from desta.analysis.coupling import CouplingError
from desta.block import FtVco, read_design
from desta.block.place import Place
from desta.analysis.em import read_study
from desta.analysis.inductor import MU0, fit, lengths
from desta.prim.inductor import Inductor

TANK1 = Inductor(w=8e-6, s=2.1e-6, d=170e-6, turns=2)
TANK2 = Inductor(w=6e-6, s=2.1e-6, d=60e-6, turns=2)
LOAD = Inductor(w=4e-6, s=2.1e-6, d=70e-6, turns=2)
ORIGIN = Place(0, 0)
ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "spec" / "ftvco.toml"
EDGES = ROOT / "benches" / "edges.sp"


def circle(radius: float, height: float, count: int = 720) -> np.ndarray:
    angles = np.linspace(0, 2 * math.pi, count + 1)
    points = np.stack([radius * np.cos(angles), radius * np.sin(angles), np.full_like(angles, height)], axis=1)
    return np.stack([points[:-1], points[1:]], axis=1)


def elliptic(k: float) -> tuple[float, float]:
    """Complete elliptic integrals K(k) and E(k) by the arithmetic-geometric mean."""
    a, b, c = 1.0, math.sqrt(1 - k * k), k
    weight, total = 0.5, k * k / 2
    while abs(c) > 1e-15:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        weight *= 2
        total += weight * c * c
    first = math.pi / (2 * a)
    return first, first * (1 - total)


def maxwell(radius_a: float, radius_b: float, gap: float) -> float:
    k = math.sqrt(4 * radius_a * radius_b / ((radius_a + radius_b) ** 2 + gap ** 2))
    first, second = elliptic(k)
    return MU0 * math.sqrt(radius_a * radius_b) * ((2 / k - k) * first - 2 / k * second)


def wires(length: float, gap: float) -> float:
    ratio = length / gap
    return MU0 * length / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2)
                                           + 1 / ratio)


def via_arrays(inductor: Inductor) -> int:
    """TopVia2 arrays of the drawing, each a cluster of cuts."""
    canvas = inductor.drawing
    cuts = db.Region(canvas.cell.begin_shapes_rec(kit.layer(canvas.layout, "TopVia2")))
    return cuts.sized(1000).merged().count()


# Closed forms

def test_elliptic_integrals_by_agm():
    for k, first, second in ((0.0, math.pi / 2, math.pi / 2), (math.sqrt(0.5), 1.8540746773, 1.3506438810)):
        found = elliptic(k)
        print(f"k {k:.4f}: K {found[0]:.10f} / {first:.10f}, E {found[1]:.10f} / {second:.10f}")
        assert found == pytest.approx((first, second), rel=1e-9)


@pytest.mark.parametrize("radius_a, radius_b, gap", [(100e-6, 60e-6, 20e-6), (100e-6, 100e-6, 5e-6),
                                                      (40e-6, 90e-6, 150e-6)])
def test_coaxial_loops_against_maxwell(radius_a, radius_b, gap):
    found = coupling.neumann(circle(radius_a, 0), circle(radius_b, gap))
    expected = maxwell(radius_a, radius_b, gap)
    error = found / expected - 1
    print(f"loops {radius_a * 1e6:g} and {radius_b * 1e6:g} um, {gap * 1e6:g} um apart: "
          f"Neumann {found * 1e12:.4f} pH, Maxwell {expected * 1e12:.4f} pH, {error * 100:+.4f} %")
    assert abs(error) <= 0.02


@pytest.mark.parametrize("gap", [0.5e-6, 3e-6, 30e-6, 300e-6])
def test_parallel_wires_against_closed_form(gap):
    length = 100e-6
    first = np.array([[[0, 0, 0], [length, 0, 0]]])
    second = np.array([[[0, gap, 0], [length, gap, 0]]])
    found = coupling.neumann(first, second)
    expected = wires(length, gap)
    error = found / expected - 1
    print(f"wires {length * 1e6:g} um long, {gap * 1e6:g} um apart: Neumann {found * 1e12:.6f} pH, "
          f"closed form {expected * 1e12:.6f} pH, {error:+.2e}")
    assert abs(error) <= 0.02


def test_segments_in_reverse_flip_the_sign():
    first = np.array([[[0, 0, 0], [50e-6, 0, 0]]])
    second = np.array([[[10e-6, 2e-6, 0], [30e-6, 2e-6, 0]]])
    forward = coupling.neumann(first, second)
    backward = coupling.neumann(first, second[:, ::-1])
    print(f"wires side by side: {forward * 1e12:.5f} pH, one reversed {backward * 1e12:.5f} pH")
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-12)


def test_gap_limit_of_the_pieces():
    length = 100e-6
    wire = np.array([[[0, 0, 0], [length, 0, 0]]])
    kept = length / coupling.MOST_PIECES
    found = coupling.neumann(wire, wire + [0, kept, 0])
    print(f"{length * 1e6:g} um wires {kept * 1e9:.1f} nm apart: {found * 1e12:.4f} pH, "
          f"closed form {wires(length, kept) * 1e12:.4f} pH")
    assert found == pytest.approx(wires(length, kept), rel=1e-6)
    with pytest.raises(ValueError, match="times as long as its gap") as error:
        coupling.neumann(wire, wire + [0, kept * 0.999, 0])
    print(f"refused: {error.value}")


def test_touching_or_garbled_segments_are_refused():
    wire = np.array([[[0, 0, 0], [10e-6, 0, 0]]])
    for other, words in ((np.array([[[5e-6, 0, 0], [5e-6, 5e-6, 0]]]), "touch"),
                         (np.array([[[0, 1e-6, 0], [0, 1e-6, 0]]]), "no length"),
                         (np.array([[0, 1e-6, 0], [1e-6, 1e-6, 0]]), "shape"),
                         (np.array([[[0, math.nan, 0], [1e-6, 1e-6, 0]]]), "not finite")):
        with pytest.raises(ValueError, match=words) as error:
            coupling.neumann(wire, other)
        print(f"refused: {error.value}")


# Drawn coils

@pytest.mark.parametrize("inductor", [TANK1, TANK2, LOAD], ids=["tank1", "tank2", "load"])
def test_path_against_model_length(inductor):
    path = coupling.segments(inductor)
    joints = np.linalg.norm(path[1:, 0] - path[:-1, 1], axis=1)
    model = sum(lengths(coupling.geometry(inductor)).values())
    arrays = via_arrays(inductor)

    # The model counts both metals over each via array, the path crosses it once at its middle
    drawn = coupling.length(path)
    print(f"{inductor.name}: {len(path)} segments, {drawn * 1e6:.3f} um, plus {arrays} via arrays of "
          f"{inductor.w * 1e6:g} um, model {model * 1e6:.3f} um; largest gap between segments {joints.max():.1e} m")
    assert joints.max() < 1e-12
    assert drawn + arrays * inductor.w == pytest.approx(model, abs=0.1e-6)


def test_path_runs_from_la_to_lb_without_the_tap():
    path = coupling.segments(TANK1)
    canvas = TANK1.drawing
    centre = coupling.spiral_centre(TANK1)
    pins = {pin.port: pin.box for pin in canvas.pins}

    def inside(port: str, point) -> bool:
        x, y = round(point[0] * 1e9) + centre.x, round(point[1] * 1e9) + centre.y
        return pins[port].contains(db.Point(x, y))

    print(f"path from {path[0, 0, :2] * 1e6} um to {path[-1, 1, :2] * 1e6} um")
    assert inside("la", path[0, 0]) and inside("lb", path[-1, 1])
    assert not any(inside("lc", point) for point in path.reshape(-1, 3))


def test_two_turns_enclose_twice_the_octagon():
    # Each turn of the centre line is an octagon across flats of d + w, then d + 3w + 2s
    inner = TANK1.d + TANK1.w
    outer = TANK1.d + 3 * TANK1.w + 2 * (TANK1.s + 10e-9)
    octagons = 2 * (math.sqrt(2) - 1) * (inner ** 2 + outer ** 2)
    found = coupling.area(coupling.segments(TANK1))
    print(f"signed area {found * 1e12:.0f} um2, two octagons {octagons * 1e12:.0f} um2")
    assert found < 0
    assert abs(found) == pytest.approx(octagons, rel=0.02)


def test_far_coils_follow_the_dipole():
    found = {}
    for spacing in (2e-3, 4e-3):
        far = Place(spacing, 0)
        found[spacing] = coupling.mutual(TANK1, ORIGIN, LOAD, far)
        dipole = coupling.dipole(TANK1, ORIGIN, LOAD, far)
        print(f"tank1 and load {spacing * 1e3:g} mm apart: Neumann {found[spacing] * 1e15:.5f} fH, "
              f"dipole {dipole * 1e15:.5f} fH, {(found[spacing] / dipole - 1) * 100:+.3f} %")
        if spacing == 4e-3:
            assert found[spacing] == pytest.approx(dipole, rel=0.02)
    ratio = found[2e-3] / found[4e-3]
    print(f"M at 2 mm over M at 4 mm: {ratio:.4f}, 1/r^3 gives 8")
    assert ratio == pytest.approx(8, rel=0.03)


def test_close_coils_do_not_depend_on_how_segments_are_cut():
    # Tank 2 at 150 um from tank 1 leaves 3 um between the metal of their facing sides
    first = coupling.loop(TANK1, ORIGIN)
    second = coupling.loop(TANK2, Place(150e-6, 0))
    steps = np.linspace(0, 1, 8)[:, None]
    cut = np.concatenate([np.stack([start + steps[:-1] * (end - start), start + steps[1:] * (end - start)], axis=1)
                          for start, end in second])
    whole = coupling.neumann(first, second)
    pieces = coupling.neumann(first, cut)
    print(f"tank1 and tank2 150 um apart: {whole * 1e12:.9f} pH, second path cut in 7 {pieces * 1e12:.9f} pH")
    assert pieces == pytest.approx(whole, rel=1e-7)


def test_field_solver_pair():
    # Judge the lowest frequency of each run, because the K lines carry the static M. The solver's M
    # rises towards the coils' self-resonance with their own capacitance.
    _, runs = read_study()
    pairs = {}
    for pair in sorted(read_pairs(), key=lambda pair: -pair.f):
        pairs[pair.run] = pair
    judged = [run for run in runs if len(run.coils) == 2 and run.name in pairs]
    assert judged, "no two-coil run of the study is in the pair table"
    for run in judged:
        (_, first), (_, second) = run.coils
        solved = pairs[run.name]
        found = coupling.mutual(first, ORIGIN, second, Place(run.spacing, 0))
        error = found / solved.m - 1
        print(f"{run.name}: Neumann {found * 1e12:.4f} pH, field solver {solved.m * 1e12:.4f} pH "
              f"at {solved.f / 1e9:g} GHz, {error * 100:+.1f} %")
        assert abs(error) <= 0.10


# Placement

def test_turning_keeps_and_mirroring_flips_the_sign():
    far = Place(2e-3, 0)
    plain = coupling.mutual(TANK1, ORIGIN, LOAD, far)
    turned = coupling.mutual(TANK1, Place(0, 0, 180), LOAD, far)
    mirrored = coupling.mutual(TANK1, Place(0, 0, 0, True), LOAD, far)
    print(f"2 mm apart: {plain * 1e15:.5f} fH, tank1 turned 180 {turned * 1e15:.5f} fH, "
          f"mirrored {mirrored * 1e15:.5f} fH")
    assert plain < 0 and turned < 0 and mirrored > 0
    assert turned == pytest.approx(plain, rel=0.02)
    assert mirrored == pytest.approx(-plain, rel=0.02)


@pytest.mark.parametrize("place_a, place_b", [
    (Place(0, 0), Place(300e-6, 0)),
    (Place(0, 0, 90), Place(-40e-6, 260e-6, 270, True)),
])
def test_swapping_coils_keeps_m(place_a, place_b):
    one = coupling.mutual(TANK1, place_a, LOAD, place_b)
    other = coupling.mutual(LOAD, place_b, TANK1, place_a)
    print(f"tank1 at {place_a}, load at {place_b}: {one * 1e12:.9f} pH, swapped {other * 1e12:.9f} pH")
    assert one == pytest.approx(other, rel=1e-9)


def test_place_turns_and_mirrors_about_the_centre():
    point = np.array([[10e-6, 5e-6, 0]])
    for place, expected in ((Place(1e-3, 0), (1e-3 + 10e-6, 5e-6)), (Place(0, 0, 90), (-5e-6, 10e-6)),
                            (Place(0, 0, 180), (-10e-6, -5e-6)), (Place(0, 0, 270), (5e-6, -10e-6)),
                            (Place(0, 0, 90, True), (5e-6, 10e-6))):
        found = place.apply(point)[0, :2]
        print(f"{place}: {found * 1e6} um")
        assert found == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("values, field", [
    ({"x": 0, "y": 0, "angle": 45}, "angle"),
    ({"x": 0, "y": 0, "angle": 360}, "angle"),
    ({"x": 0, "y": 0, "angle": 90.5}, "angle"),
    ({"x": "0", "y": 0}, "x"),
    ({"x": 0, "y": math.inf}, "y"),
    ({"x": 1.0001e-2, "y": 0}, "x"),
    ({"x": 0, "y": 0, "mirror": 1}, "mirror"),
])
def test_place_refusals(values, field):
    with pytest.raises(ValueError, match=f"Place {field}") as error:
        Place(**values)
    print(f"refused {values}: {error.value}")


def test_place_limits_are_kept():
    for values in ({"x": 1e-2, "y": -1e-2}, {"x": 0, "y": 0, "angle": 270.0}):
        place = Place(**values)
        print(f"kept {place}")
        assert (place.x, place.y, place.angle) == (values["x"], values["y"], values.get("angle", 0))


def test_overlapping_coils_are_refused():
    with pytest.raises(CouplingError, match="overlap") as error:
        coupling.mutual(TANK1, ORIGIN, LOAD, Place(60e-6, 0))
    print(f"refused: {error.value}")


def test_coil_without_centre_tap_is_refused():
    with pytest.raises(CouplingError, match="inductor3") as error:
        coupling.segments(Inductor(w=4e-6, s=2.1e-6, d=70e-6, turns=2, model="inductor2"))
    print(f"refused: {error.value}")


# Entries

COILS = {"tank1": (TANK1, ORIGIN), "load": (LOAD, Place(300e-6, 0))}


@pytest.mark.parametrize("coils, pairs, words", [
    (COILS, {("tank1", "tank2"): 1}, "no coil named 'tank2'"),
    ({"tank1": (TANK1,), "load": COILS["load"]}, {("tank1", "load"): 1}, "coil tank1"),
    ({"tank1": (TANK1, (0, 0)), "load": COILS["load"]}, {("tank1", "load"): 1}, "coil tank1"),
    ({"Tank1": COILS["tank1"], "load": COILS["load"]}, {("Tank1", "load"): 1}, "instance name"),
    (COILS, {("tank1", "load"): 0}, "sign"),
    (COILS, {("tank1", "load"): True}, "sign"),
    (COILS, {("tank1", "tank1"): 1}, "two different"),
    (COILS, {("tank1", "load"): 1, ("load", "tank1"): -1}, "twice"),
    (COILS, {"tank1": 1}, "two different"),
    ({}, {("tank1", "load"): 1}, "non-empty"),
    (COILS, {}, "non-empty"),
])
def test_missing_or_garbled_entries(coils, pairs, words):
    with pytest.raises(CouplingError, match=re.escape(words)) as error:
        coupling.pair_rows(coils, pairs)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("old, new, words", [
    ('load = { x = "0u", y = "-550u", angle = 180 }\n', "", "placement.load"),
    ('y = "-550u", angle = 180', 'y = "-550u", angle = 45', "placement.load.angle"),
    ('y = "-550u", angle = 180', 'y = "-550q", angle = 180', "placement.load.y"),
    ('y = "-550u", angle = 180', 'y = "-550u", turn = 180', "placement.load.turn"),
    ('y = "-250u", angle = 180', 'y = "-100u", angle = 180', "overlap"),
])
def test_command_line_refusals(tmp_path, capsys, old, new, words):
    text = DESIGN.read_text()
    assert old in text
    design = tmp_path / "design.toml"
    design.write_text(text.replace(old, new))
    assert coupling.main(["--design", str(design)]) == 2
    message = capsys.readouterr().err
    print(message.strip())
    assert words in message


def test_command_line_takes_coils_from_the_design(capsys):
    assert coupling.main(["--design", str(DESIGN)]) == 0
    out = capsys.readouterr().out
    print(out)
    vco = read_design(FtVco, DESIGN)
    places = vco.placement
    expected = coupling.mutual(vco.tank1, places.tank1, vco.load, places.load)
    assert f"| tank1, load | {expected * 1e12:.4g} |" in out


def test_bench_holds_the_design_coupling(capsys):
    assert coupling.main(["--design", str(DESIGN), "--check", str(EDGES)]) == 0
    print(capsys.readouterr().out)


# K lines

def test_kp_by_hand():
    m = -5e-12
    geometry_a, geometry_b = coupling.geometry(TANK1), coupling.geometry(LOAD)
    tt = coupling.corner()
    series_a = fit(geometry_a, tt)[3] / 3
    series_b = fit(geometry_b, tt)[3] / 3
    expected = m / (4 * math.sqrt(series_a * series_b))
    found = coupling.kp(m, TANK1, LOAD)
    print(f"M {m * 1e12:g} pH, Ls {series_a * 1e12:.2f} and {series_b * 1e12:.2f} pH: kp {found:.6e}, "
          f"by hand {expected:.6e}")
    assert found == pytest.approx(expected, rel=1e-12)

    for sign in (1, -1):
        lines = coupling.k_lines([("tank1", "load", m, sign)], COILS)
        print("\n".join(lines))
        assert lines[0].startswith("* tank1 and load:") and "geometric sign -" in lines[0]
        assert f"bench sign {'+' if sign > 0 else '-'}" in lines[0]
        names = []
        for line in lines[1:]:
            name, first, second, value = line.split()
            names.append((name, first, second))
            assert float(value) == pytest.approx(sign * abs(expected), rel=1e-6)
        assert names == [(f"K_tank1_load_{i}{j}", f"l.xdut.xtank1.xl1.l{i}", f"l.xdut.xload.xl1.l{j}")
                         for i in (1, 4) for j in (1, 4)]


def test_k_lines_give_m_in_ngspice(tmp_path):
    m = coupling.mutual(TANK1, ORIGIN, LOAD, Place(250e-6, 0))
    sign = 1 if m > 0 else -1
    lines = coupling.k_lines([("tank1", "load", m, sign)], COILS)
    f = 100e6
    deck = "\n".join([
        "* K lines of two coils",
        ".param rsh_tm1=0.018 rsh_tm2=0.011",
        f'.include "{spice.MODELS}"',
        ".subckt coil_a la lc lb vss",
        f"XL1 la lc lb vss inductor3 {TANK1.parameters()}",
        ".ends coil_a",
        ".subckt coil_b la lc lb vss",
        f"XL1 la lc lb vss inductor3 {LOAD.parameters()}",
        ".ends coil_b",
        ".subckt pair a1 a2 b1 b2 vss",
        "Xtank1 a1 ta a2 vss coil_a",
        "Xload b1 tb b2 vss coil_b",
        ".ends pair",
        "Xdut la 0 lb 0 0 pair",
        "Idrive 0 la dc 0 ac 1",
        *lines,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {f:g} {f:g}",
        f"let mutual = imag(v(lb)) / {2 * math.pi * f!r}",
        "print mutual",
        ".endc",
        ".end",
        "",
    ])
    output = spice.run(deck, tmp_path, "k_lines")
    found = float(re.search(r"^mutual\s*=\s*(\S+)", output, re.M).group(1))
    print(f"M {m * 1e12:.4f} pH, ngspice between the coils at {f / 1e6:g} MHz {found * 1e12:.4f} pH")
    assert found == pytest.approx(m, rel=0.005)


def test_k_coefficient_limit():
    full = 4 * math.sqrt(coupling.series_inductance(TANK1) * coupling.series_inductance(LOAD))
    kept = coupling.k_lines([("tank1", "load", -0.9999 * full, -1)], COILS)
    print(f"kept: {kept[1]}")
    with pytest.raises(CouplingError, match="below 1") as error:
        coupling.k_lines([("tank1", "load", -1.0001 * full, -1)], COILS)
    print(f"refused: {error.value}")


def block_deck(between: list[str]) -> str:
    return "\n".join(["* Bench", "Xdut a b ftvco", coupling.BEGIN, *between, coupling.END, ".end", ""])


def test_marker_replacement_and_check(tmp_path, capsys):
    pairs = {("tank1", "load"): 1}
    deck = tmp_path / "bench.sp"
    deck.write_text(block_deck(["K_old l.a l.b 0.1"]))
    assert coupling.main(["--check", str(deck)], COILS, pairs) == 1
    print(capsys.readouterr().err)

    assert coupling.main(["--write", str(deck)], COILS, pairs) == 0
    text = deck.read_text()
    print(text)
    expected = coupling.k_lines(coupling.pair_rows(COILS, pairs), COILS)
    assert text == block_deck(expected)
    assert coupling.main(["--check", str(deck)], COILS, pairs) == 0

    # One coefficient off in its last digit
    changed = re.sub(r"(K_tank1_load_44 \S+ \S+ \S+?)(\d)e", lambda match: match.group(1)
                     + str((int(match.group(2)) + 1) % 10) + "e", text)
    assert changed != text
    deck.write_text(changed)
    assert coupling.main(["--check", str(deck)], COILS, pairs) == 1
    message = capsys.readouterr().err
    print(message)
    assert "K_tank1_load_44" in message


@pytest.mark.parametrize("text", ["* Bench\n.end\n", block_deck([]).replace(coupling.END, "* coil coupling"),
                                  block_deck([]) + coupling.BEGIN + "\n" + coupling.END + "\n"])
def test_deck_without_markers_fails(tmp_path, capsys, text):
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    pairs = {("tank1", "load"): 1}
    assert coupling.main(["--check", str(deck)], COILS, pairs) == 1
    assert coupling.main(["--write", str(deck)], COILS, pairs) == 1
    print(capsys.readouterr().err)
    assert deck.read_text() == text


def test_missing_deck_fails(tmp_path, capsys):
    assert coupling.main(["--check", str(tmp_path / "none.sp")], COILS, {("tank1", "load"): 1}) == 1
    message = capsys.readouterr().err
    print(message)
    assert "not found" in message
