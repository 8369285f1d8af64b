# EM study runner tests

import dataclasses
import json
import math
import shutil
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from desta import kit
from desta.analysis import coil_fit, em
from desta.analysis.em import StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "em_parse"

COILS, RUNS = em.read_study()
PAIR_RUN = next(run for run in RUNS if len(run.coils) == 2)

# Known impedances: one coil at two points, and a pair whose Z12 and Z21 differ
ONE_PORT = {8e9: 5.3 + 78.44j, 16e9: 9.1 + 151.7j}
TWO_PORT = {8e9: np.array([[5.3 + 78.44j, 0.41 + 9.7j],
                           [0.16 + 3.1j, 7.9 + 140.2j]])}

# Small study, every run kind
STUDY = """\
[coil.tank]
model = "inductor3"
w = "8u"
s = "2.1u"
d = "170u"
turns = 2

[coil.load]
model = "inductor3"
w = "4u"
s = "2.1u"
d = "70u"
turns = 2

[points]
conductors = ["surface", "volume"]
mesh_um = { surface = 5, volume = 3 }
frequencies_ghz = [8, 24]

[[convergence]]
coil = "tank"
conductor = "surface"
mesh_um = [10, 3]
frequencies_ghz = [8]

[[sweep]]
coil = "tank"
conductor = "volume"
mesh_um = 4
range_ghz = [1, 30, 0.5]

[[pair]]
first = "tank"
second = "load"
spacing_um = 300
conductor = "surface"
mesh_um = 6
frequencies_ghz = [16]
"""


def palace_csv(folder: Path, points: dict) -> Path:
    """A port-S.csv as Palace writes it, 50 ohm ports, from Z matrices in ohm by frequency in Hz."""
    count = len(np.atleast_2d(next(iter(points.values()))))
    names = [(row, column) for column in range(1, count + 1) for row in range(1, count + 1)]
    header = [f"{'f (GHz)':>15}"]
    for row, column in names:
        header += [f"{f'|S[{row}][{column}]| (dB)':>27}", f"{f'arg(S[{row}][{column}]) (deg.)':>27}"]
    lines = [",".join(header)]
    for frequency, impedance in points.items():
        # Convert Z to S
        z = np.atleast_2d(impedance)
        identity = np.eye(count)
        s = (z - 50 * identity) @ np.linalg.inv(z + 50 * identity)
        cells = [f"{frequency / 1e9:>+15.6e}"]
        for row, column in names:
            value = s[row - 1, column - 1]
            cells += [f"{20 * math.log10(abs(value)):>+27.15e}", f"{math.degrees(np.angle(value)):>+27.15e}"]
        lines.append(",".join(cells))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "port-S.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def frequency_order(*frequencies: float) -> dict:
    return {"frequencies_hz": list(frequencies)}


# Port results

def test_read_one_port(tmp_path):
    path = palace_csv(tmp_path, ONE_PORT)
    print(path.read_text())
    points = em.read_ports(tmp_path, 1, frequency_order(*ONE_PORT))
    assert [frequency for frequency, _ in points] == pytest.approx(list(ONE_PORT), rel=1e-12)
    for frequency, z in points:
        expected = ONE_PORT[round(frequency, -6)]
        print(f"{frequency / 1e9:g} GHz: Z {complex(z[0, 0]):.6f}, written {expected}")
        assert z.shape == (1, 1)
        assert complex(z[0, 0]) == pytest.approx(expected, rel=1e-6)


def test_read_two_ports(tmp_path):
    palace_csv(tmp_path, TWO_PORT)
    points = em.read_ports(tmp_path, 2, frequency_order(*TWO_PORT))
    assert len(points) == 1
    frequency, z = points[0]
    expected = TWO_PORT[8e9]
    assert frequency == pytest.approx(8e9, rel=1e-12)
    assert z.shape == (2, 2)

    # Compare each entry, so that swapped Z12 and Z21 fail
    for row in range(2):
        for column in range(2):
            print(f"Z{row + 1}{column + 1} {complex(z[row, column]):.6f}, written {expected[row, column]}")
            assert complex(z[row, column]) == pytest.approx(expected[row, column], rel=1e-6)


def test_read_two_ports_any_column_order(tmp_path):
    path = palace_csv(tmp_path, TWO_PORT)

    # Reverse the column pairs
    rows = [line.split(",") for line in path.read_text().splitlines()]
    reordered = []
    for cells in rows:
        pairs = [cells[index:index + 2] for index in range(1, len(cells), 2)]
        reordered.append(",".join([cells[0]] + [cell for pair in reversed(pairs) for cell in pair]))
    path.write_text("\n".join(reordered) + "\n")
    print(reordered[0])
    (_, z), = em.read_ports(tmp_path, 2, frequency_order(8e9))
    np.testing.assert_allclose(z, TWO_PORT[8e9], rtol=1e-6)


@pytest.mark.parametrize("name, count, message", [
    pytest.param("empty.csv", 1, "is empty", id="empty"),
    pytest.param("header_only.csv", 1, "no frequency rows", id="header-only"),
    pytest.param("no_column.csv", 2, r"no column '\|S\[1\]\[2\]\| \(dB\)'", id="no-column"),
    pytest.param("garbled.csv", 1, "line 3: not a row of numbers", id="garbled"),
    pytest.param("short_row.csv", 1, "line 3: not a row of numbers", id="short-row"),
])
def test_read_ports_refuses_bad_file(tmp_path, name, count, message):
    shutil.copy(CASES / name, tmp_path / "port-S.csv")
    print(f"reading {name} as {count} port(s)")
    with pytest.raises(StudyError, match=message):
        em.read_ports(tmp_path, count, frequency_order(8e9, 16e9))


def test_read_ports_missing_file(tmp_path):
    print(f"reading port-S.csv from the empty {tmp_path}")
    with pytest.raises(StudyError, match="no port-S.csv"):
        em.read_ports(tmp_path, 1, frequency_order(8e9))


@pytest.mark.parametrize("asked", [
    pytest.param((8e9, 24e9), id="other"),
    pytest.param((8e9,), id="extra"),
    pytest.param((8e9, 16e9, 24e9), id="short"),
])
def test_read_ports_refuses_other_frequencies(tmp_path, asked):
    palace_csv(tmp_path, ONE_PORT)
    print(f"file at 8 and 16 GHz, order at {[value / 1e9 for value in asked]} GHz")
    with pytest.raises(StudyError, match="frequencies"):
        em.read_ports(tmp_path, 1, frequency_order(*asked))


def test_one_port_by_hand():
    inductance, quality = em.one_port(8e9, 5.3 + 78.44j)
    print(f"L {inductance:.6f} nH, Q {quality:.4f}")
    assert inductance == pytest.approx(78.44 / (2 * math.pi * 8e9) * 1e9, rel=1e-12)
    assert inductance == pytest.approx(1.560514, rel=1e-6)
    assert quality == pytest.approx(78.44 / 5.3, rel=1e-12)


# Study file

def test_committed_study_reads():
    print(f"{len(COILS)} coils, {len(RUNS)} runs in {em.STUDY.name}")
    assert COILS and RUNS
    names = [run.name for run in RUNS]
    assert len(names) == len(set(names)), f"run names repeat: {names}"
    for run in RUNS:
        assert run.conductor in em.CONDUCTORS
        assert 0.5 <= run.mesh_um <= 20
        assert bool(run.frequencies) != bool(run.sweep), run.name
        for label, inductor in run.coils:
            assert COILS[label] is inductor, run.name
    assert PAIR_RUN.spacing > 0


def write_study(folder: Path, old: str = "", new: str = "") -> Path:
    """The small study with one piece of its text replaced."""
    assert old in STUDY, old
    path = folder / "study.toml"
    path.write_text(STUDY.replace(old, new, 1))
    return path


def test_small_study_reads(tmp_path):
    coils, runs = em.read_study(write_study(tmp_path))
    names = [run.name for run in runs]
    print(names)
    assert list(coils) == ["tank", "load"]
    assert len(runs) == 4 + 2 + 1 + 1
    assert len(names) == len(set(names))


@pytest.mark.parametrize("mesh", [0.5, 20])
def test_mesh_limits_read(tmp_path, mesh):
    path = write_study(tmp_path, "mesh_um = 4", f"mesh_um = {mesh}")
    print(f"sweep at mesh_um = {mesh}")
    _, runs = em.read_study(path)
    assert runs[-2].mesh_um == mesh


# Wrong coil names by section
MISSING_COIL = [
    pytest.param('coil = "tank"\nconductor = "surface"', 'coil = "tnk"\nconductor = "surface"',
                 r"convergence 1: no coil named 'tnk'", id="convergence"),
    pytest.param('coil = "tank"\nconductor = "volume"', 'coil = "tnk"\nconductor = "volume"',
                 r"sweep 1: no coil named 'tnk'", id="sweep"),
    pytest.param('first = "tank"', 'first = "tnk"', r"pair 1: no coil named 'tnk'", id="pair-first"),
    pytest.param('second = "load"', 'second = "lod"', r"pair 1: no coil named 'lod'", id="pair-second"),
]

# Mesh field of each section
MESH = {
    "points": ("mesh_um = { surface = 5, volume = 3 }", "mesh_um = {{ surface = {}, volume = 3 }}"),
    "convergence 1": ("mesh_um = [10, 3]", "mesh_um = [10, {}]"),
    "sweep 1": ("mesh_um = 4", "mesh_um = {}"),
    "pair 1": ("mesh_um = 6", "mesh_um = {}"),
}

# Conductor field of each section
CONDUCTOR = {
    "points": ('conductors = ["surface", "volume"]', 'conductors = ["surface", "copper"]'),
    "convergence 1": ('conductor = "surface"\nmesh_um = [10', 'conductor = "copper"\nmesh_um = [10'),
    "sweep 1": ('conductor = "volume"', 'conductor = "copper"'),
    "pair 1": ('conductor = "surface"\nmesh_um = 6', 'conductor = "copper"\nmesh_um = 6'),
}

# Frequency field of each section
FREQUENCIES = {
    "points": ("frequencies_ghz = [8, 24]", "frequencies_ghz = [{}]", "frequencies_ghz"),
    "convergence 1": ("frequencies_ghz = [8]", "frequencies_ghz = [{}]", "frequencies_ghz"),
    "sweep 1": ("range_ghz = [1, 30, 0.5]", "range_ghz = [{}]", "range_ghz"),
    "pair 1": ("frequencies_ghz = [16]", "frequencies_ghz = [{}]", "frequencies_ghz"),
}


def bad_studies():
    yield pytest.param('d = "170u"', 'd = "170u"\nradius = "85u"', r"coil tank: unknown keys radius",
                       id="coil-key")
    yield from MISSING_COIL
    for where, (old, template) in MESH.items():
        for mesh in (0.49, 20.1):
            yield pytest.param(old, template.format(mesh), rf"{where}: mesh_um .*{mesh}",
                               id=f"mesh-{mesh}-{where.split()[0]}")
    yield pytest.param(MESH["points"][0], "mesh_um = 5", r"points: mesh_um", id="mesh-not-table-points")
    for where, (old, new) in CONDUCTOR.items():
        yield pytest.param(old, new, rf"{where}: conductor.*'copper'", id=f"conductor-{where.split()[0]}")
    for where, (old, template, field) in FREQUENCIES.items():
        yield pytest.param(old, template.format(""), rf"{where}: {field}", id=f"empty-{where.split()[0]}")
        values = "0, 30, 0.5" if field == "range_ghz" else "0"
        yield pytest.param(old, template.format(values), rf"{where}: ({field}: )?frequency 0 GHz",
                           id=f"zero-{where.split()[0]}")


@pytest.mark.parametrize("old, new, message", list(bad_studies()))
def test_study_refuses(tmp_path, old, new, message):
    path = write_study(tmp_path, old, new)
    print(f"study with {new!r} for {old!r}")
    with pytest.raises(StudyError, match=message):
        em.read_study(path)


def test_study_missing(tmp_path):
    path = tmp_path / "em.toml"
    print(f"reading {path.name}, which is not there")
    with pytest.raises(StudyError, match="study file missing"):
        em.read_study(path)


def test_pairs_of_two_conductors_have_two_names(tmp_path):
    pair = STUDY[STUDY.index("[[pair]]"):]
    path = tmp_path / "study.toml"
    path.write_text(STUDY + "\n" + pair.replace('conductor = "surface"', 'conductor = "volume"'))
    _, runs = em.read_study(path)
    names = [run.name for run in runs if len(run.coils) == 2]
    print(f"pair runs: {names}")

    # Check the names differ, since each run has its own folder
    assert len(names) == 2
    assert len(set(names)) == 2, f"two pair runs named {names[0]}"


# Ports and layout

@pytest.mark.parametrize("label", list(COILS))
def test_port_box_between_pins(label):
    inductor = COILS[label]
    pins = {pin.port: pin for pin in inductor.drawing.pins}
    la, lb = pins["la"], pins["lb"]
    metal, box = em.port_box(inductor)
    print(f"{label}: port {box} on {metal}, la {la.box} on {la.metal}, lb {lb.box} on {lb.metal}")
    assert metal == la.metal == lb.metal
    assert box.width() > 0 and box.height() > 0

    # Check it spans the gap
    left, right = sorted((la.box, lb.box), key=lambda pin_box: pin_box.left)
    assert box.left == left.right and box.right == right.left
    for pin_box in (left, right):
        assert pin_box.bottom <= box.bottom and box.top <= pin_box.top

    # Check the gap is empty
    canvas = inductor.drawing
    drawn = db.Region(canvas.cell.begin_shapes_rec(kit.layer(canvas.layout, metal))).merged()
    assert (drawn & db.Region(box)).is_empty()


@pytest.mark.parametrize("label", list(COILS))
def test_spiral_centre_in_outer_turn(label):
    inductor = COILS[label]
    canvas = inductor.drawing
    spiral = db.Region(canvas.cell.begin_shapes_rec(kit.layer(canvas.layout, "TopMetal2"))).bbox()
    centre = em.spiral_centre(inductor)
    half = spiral.width() / 2
    print(f"{label}: centre {centre}, TopMetal2 {spiral}, half width {half / 1000:g} um")

    # Check the left, right and top edges lie half the width away, to 0.1 um
    assert centre.x - spiral.left == pytest.approx(half, abs=1)
    assert spiral.top - centre.y == pytest.approx(half, abs=100)


def region(cell: db.Cell, layer: int) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def test_pair_layout(tmp_path):
    run = PAIR_RUN
    path, name, ports = em.write_layout(run, tmp_path)
    print(f"{run.name}: {path.name}, cell {name}, ports {ports}")
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [name]
    top = layout.cell(name)
    assert [port["layer"] for port in ports] == [201, 202]
    assert [port["coil"] for port in ports] == [label for label, _ in run.coils]

    # Find each coil's shift from its port shape
    shifts = []
    for port, (label, inductor) in zip(ports, run.coils):
        shapes = list(top.shapes(layout.layer(port["layer"], 0)).each())
        assert len(shapes) == 1 and shapes[0].is_box(), f"layer {port['layer']}: {len(shapes)} shapes"
        written = shapes[0].box
        metal, box = em.port_box(inductor)
        assert port["metal"] == metal
        assert (written.width(), written.height()) == (box.width(), box.height())
        shifts.append(db.Trans(written.p1 - box.p1))
        print(f"  {label}: port {written} on layer {port['layer']}, shift {shifts[-1]}")

    # Check the metal moved too
    for metal in ("TopMetal1", "TopMetal2"):
        expected = db.Region()
        for shift, (_, inductor) in zip(shifts, run.coils):
            canvas = inductor.drawing
            expected += region(canvas.cell, kit.layer(canvas.layout, metal)).transformed(shift)
        assert (region(top, layout.layer(*kit.LAYERS[metal])) ^ expected.merged()).is_empty(), metal

    # Check the centres' spacing
    first, second = (shift * em.spiral_centre(inductor) for shift, (_, inductor) in zip(shifts, run.coils))
    print(f"  centres {first} and {second}, spacing {run.spacing * 1e6:g} um")
    assert second.x - first.x == round(run.spacing * 1e9)
    assert second.y == first.y


# Run orders

def changed_runs():
    single = next(run for run in RUNS if len(run.coils) == 1 and run.frequencies)
    other = next(conductor for conductor in em.CONDUCTORS if conductor != single.conductor)
    yield pytest.param(single, {"mesh_um": single.mesh_um + 1}, id="mesh")
    yield pytest.param(single, {"conductor": other}, id="conductor")
    yield pytest.param(single, {"frequencies": single.frequencies + (30e9,)}, id="frequencies")
    yield pytest.param(single, {"coils": (("kit", COILS["kit"]),)}, id="coil")
    yield pytest.param(PAIR_RUN, {"spacing": PAIR_RUN.spacing * 2}, id="spacing")


@pytest.mark.parametrize("run, change", list(changed_runs()))
def test_order_follows_run(run, change):
    other = dataclasses.replace(run, **change)
    print(f"{run.name} with {change}")
    assert run.order() == dataclasses.replace(run).order()
    assert other.order() != run.order()


@pytest.mark.parametrize("run", RUNS, ids=[run.name for run in RUNS])
def test_order_survives_json(run):
    # Compare after a JSON round trip, as the reuse check does
    order = run.order()
    assert json.loads(json.dumps(order)) == order


# Coupling of a pair

def pair_run():
    _, runs = em.read_study()
    return next(run for run in runs if len(run.coils) == 2)


def test_pair_rows_by_hand():
    run = pair_run()
    f = 8e9
    omega = 2 * math.pi * f

    # Build Z from L1 1.6 nH, L2 0.55 nH and M -6 pH, with Z12 and Z21 unequal in their real parts
    z = np.array([[3.9 + 1j * omega * 1.6e-9, 0.02 - 1j * omega * 6e-12],
                  [0.03 - 1j * omega * 6e-12, 2.9 + 1j * omega * 0.55e-9]])
    row = em.pair_rows(run, {"points": [(f, z)], "unknowns": 1, "ranks": 1, "build_s": 0, "solve_s": 0})[0]
    k = -6e-12 / math.sqrt(1.6e-9 * 0.55e-9)
    print(f"M {row['m_ph']} pH, k {row['k']}; built with -6 pH, so k = M / sqrt(L1 L2) = {k:.5g}")
    assert float(row["l1_nh"]) == pytest.approx(1.6, rel=1e-4)
    assert float(row["l2_nh"]) == pytest.approx(0.55, rel=1e-4)
    assert float(row["m_ph"]) == pytest.approx(-6.0, rel=1e-4)
    assert float(row["k"]) == pytest.approx(k, rel=1e-4)


def test_committed_pair_table_reads():
    pairs = coil_fit.read_pairs()
    print("; ".join(f"{pair.run}: k {pair.k:.4f}, M {pair.m * 1e12:.2f} pH" for pair in pairs))
    assert pairs and all(0 < abs(pair.k) < 0.2 for pair in pairs)


@pytest.mark.parametrize("text, problem", [
    ("", "no header"),
    ("run,spacing_um,f_ghz,z11_im,z22_im,z12_im\n", "no column z21_im"),
    ("run,spacing_um,f_ghz,z11_im,z22_im,z12_im,z21_im\n", "no rows"),
    ("run,spacing_um,f_ghz,z11_im,z22_im,z12_im,z21_im\nr,300,8,79.7,x,-0.28,-0.28\n", "row 2"),
    ("run,spacing_um,f_ghz,z11_im,z22_im,z12_im,z21_im\nr,300,8,79.7,-28.4,-0.28,-0.28\n", "not positive"),
])
def test_pair_table_refused(tmp_path, text, problem):
    path = tmp_path / "pairs.csv"
    path.write_text(text)
    print(f"pair table {text!r}")
    with pytest.raises(ValueError, match=problem):
        coil_fit.read_pairs(path)


def test_pair_table_missing(tmp_path):
    print("pair table that is not there")
    with pytest.raises(ValueError, match="missing"):
        coil_fit.read_pairs(tmp_path / "pairs.csv")
