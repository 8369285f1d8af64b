# Field-solver study of the spiral inductors

import argparse
import cmath
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass
from datetime import date
from importlib.metadata import PackageNotFoundError, version
from pathlib import Path

import klayout.db as db
import numpy as np

from desta import kit
from desta.analysis.em_model import SETTINGS
from desta.checks.guard import bridged
from desta.prim.guard import INDUCTOR_CUT
from desta.prim.inductor import Inductor, spiral_centre
from desta.units import parse_si, um
from desta.spice import ROOT

STUDY = ROOT / "spec" / "em.toml"
TABLES = ROOT / "tests" / "cases" / "em"
CONDUCTORS = ("surface", "volume")

SOLVER_PACKAGES = ("palace-solver", "gds2palace")

# The kit's EM stackup of a 200 um chip, shipped with gds2palace
STACKUP = "SG13G2_FEM_200um.xml"

# Lumped ports: 50 ohm, drawn on GDS layers 201 and 202 (datatype 0), outside the kit's map
Z0 = 50.0
PORT_LAYERS = (201, 202)

# Layers of the substrate-tie ring, and what a diagnostic run does with it
RING_LAYERS = ("Activ", "pSD", "Cont", "Metal1")
RINGS = ("closed", "no")

# Model extent around the drawing, and the via-array merge distance, in um
MARGIN_UM = 50.0
AIR_UM = 50.0
MERGE_UM = 1.0

POINT_COLUMNS = ("run", "coil", "model", "w_um", "s_um", "d_um", "turns", "conductor", "mesh_um",
                 "f_ghz", "re_z_ohm", "im_z_ohm", "l_nh", "q", "unknowns", "ranks", "build_s", "solve_s")
PAIR_COLUMNS = ("run", "spacing_um", "conductor", "mesh_um", "f_ghz", "z11_re", "z11_im", "z22_re", "z22_im",
                "z12_re", "z12_im", "z21_re", "z21_im", "l1_nh", "l2_nh", "m_ph", "k",
                "unknowns", "ranks", "build_s", "solve_s")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    coils: tuple[tuple[str, Inductor], ...]
    conductor: str
    mesh_um: float
    frequencies: tuple[float, ...] = ()
    sweep: tuple[float, float, float] | None = None
    spacing: float = 0.0
    ring: str = "drawn"
    margin_um: float = MARGIN_UM
    air_um: float = AIR_UM
    via_correction: bool = False

    def order(self) -> dict:
        """Everything the run depends on, so that a finished run is reused only for the same order."""
        order = {
            "coils": [[label, coil.name, layout_digest(coil)] for label, coil in self.coils],
            "conductor": self.conductor,
            "mesh_um": self.mesh_um,
            "spacing_um": self.spacing * 1e6,
            "ring": self.ring,
            "stackup": STACKUP,
            "z0": Z0,
            "margin_um": self.margin_um,
            "air_um": self.air_um,
            "merge_um": MERGE_UM,
            "settings": SETTINGS,
            "versions": versions(strict=False),
        }
        if self.via_correction:
            order["via_correction"] = True
        if self.sweep:
            order["sweep_hz"] = list(self.sweep)
        else:
            order["frequencies_hz"] = list(self.frequencies)
        return order


# Study file

def _coil(label: str, table: dict) -> Inductor:
    known = {"model", "w", "s", "d", "turns", "role"}
    unknown = set(table) - known
    if unknown:
        raise StudyError(f"coil {label}: unknown keys {', '.join(sorted(unknown))}")
    try:
        return Inductor(w=parse_si(str(table["w"])), s=parse_si(str(table["s"])), d=parse_si(str(table["d"])),
                        turns=table["turns"], model=table.get("model", "inductor3"))
    except KeyError as error:
        raise StudyError(f"coil {label}: no {error.args[0]}")
    except ValueError as error:
        raise StudyError(f"coil {label}: {error}")


def _frequencies(where: str, values) -> tuple[float, ...]:
    if not isinstance(values, list) or not values:
        raise StudyError(f"{where}: frequencies_ghz must be a non-empty list of numbers, got {values!r}")
    found = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= 100:
            raise StudyError(f"{where}: frequency {value!r} GHz is not in (0, 100]")
        found.append(float(value) * 1e9)
    return tuple(found)


def _conductor(where: str, value) -> str:
    if value not in CONDUCTORS:
        raise StudyError(f"{where}: conductor must be one of {', '.join(CONDUCTORS)}, got {value!r}")
    return value


def _mesh(where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.5 <= value <= 20:
        raise StudyError(f"{where}: mesh_um must be a number from 0.5 to 20, got {value!r}")
    return float(value)


def _keys(where: str, table, known: set[str]) -> dict:
    if not isinstance(table, dict):
        raise StudyError(f"{where} must be a table")
    unknown = set(table) - known
    if unknown:
        raise StudyError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    return table


SECTIONS = {"coil", "points", "convergence", "ring", "boundary", "vias", "sweep", "pair"}
RUN_KEYS = {"coil", "conductor", "mesh_um", "frequencies_ghz"}


def read_study(path: Path = STUDY) -> tuple[dict, list[Run]]:
    """The coils and the runs of a study file, in file order."""
    if not path.is_file():
        raise StudyError(f"study file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}")
    _keys(str(path), data, SECTIONS)
    coils = {}
    for label, table in data.get("coil", {}).items():
        coils[label] = _coil(label, table)
    if not coils:
        raise StudyError(f"{path}: no [coil.NAME] tables")

    def coil(where: str, label) -> tuple[str, Inductor]:
        if label not in coils:
            raise StudyError(f"{where}: no coil named {label!r}")
        return label, coils[label]

    def tables(section: str) -> list[tuple[str, dict]]:
        found = data.get(section, [])
        if not isinstance(found, list):
            raise StudyError(f"{path}: {section} must be written as [[{section}]] tables")
        return [(f"{section} {index + 1}", table) for index, table in enumerate(found)]

    def one_coil(where: str, table: dict, extra: set[str] = frozenset()) -> tuple:
        """Coil, conductor model, mesh and frequencies of a run table of one coil."""
        _keys(where, table, RUN_KEYS | extra)
        label, inductor = coil(where, table.get("coil"))
        return (label, inductor, _conductor(where, table.get("conductor")), _mesh(where, table.get("mesh_um")),
                _frequencies(where, table.get("frequencies_ghz")))

    # Every coil at the points, with each conductor model
    runs = []
    points = _keys("points", data.get("points", {}), {"conductors", "mesh_um", "frequencies_ghz"})
    meshes = points.get("mesh_um", {})
    if not isinstance(meshes, dict):
        raise StudyError("points: mesh_um must be a table of one mesh per conductor, "
                         "as mesh_um = { surface = 5, volume = 3 }")
    for conductor in _list(points.get("conductors"), "points: conductors"):
        conductor = _conductor("points", conductor)
        mesh = _mesh(f"points: mesh_um of {conductor}", meshes.get(conductor))
        for label in coils:
            runs.append(Run(f"{label}_{conductor}_{mesh:g}um", (coil("points", label),), conductor, mesh,
                            frequencies=_frequencies("points", points.get("frequencies_ghz"))))

    # Mesh series of one coil
    for where, table in tables("convergence"):
        _keys(where, table, RUN_KEYS)
        label, inductor = coil(where, table.get("coil"))
        conductor = _conductor(where, table.get("conductor"))
        for mesh in _list(table.get("mesh_um"), f"{where}: mesh_um"):
            mesh = _mesh(where, mesh)
            runs.append(Run(f"{label}_{conductor}_{mesh:g}um_conv", ((label, inductor),), conductor, mesh,
                            frequencies=_frequencies(where, table.get("frequencies_ghz"))))

    # Coils with their tie ring closed or stripped
    for where, table in tables("ring"):
        label, inductor, conductor, mesh, frequencies = one_coil(where, table, {"ring"})
        ring = table.get("ring")
        if ring not in RINGS:
            raise StudyError(f"{where}: ring must be one of {', '.join(RINGS)}, got {ring!r}")
        runs.append(Run(f"{label}_{conductor}_{mesh:g}um_{ring}ring", ((label, inductor),), conductor, mesh,
                        frequencies=frequencies, ring=ring))

    # Coils in a larger model box
    for where, table in tables("boundary"):
        label, inductor, conductor, mesh, frequencies = one_coil(where, table, {"margin_um", "air_um"})
        extent = []
        for key in ("margin_um", "air_um"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 10 <= value <= 2000:
                raise StudyError(f"{where}: {key} must be a number from 10 to 2000, got {value!r}")
            extent.append(float(value))
        runs.append(Run(f"{label}_{conductor}_{mesh:g}um_box{extent[0]:g}_{extent[1]:g}", ((label, inductor),),
                        conductor, mesh, frequencies=frequencies, margin_um=extent[0], air_um=extent[1]))

    # Coils with the resistance of merged via arrays restored to that of their vias
    for where, table in tables("vias"):
        label, inductor, conductor, mesh, frequencies = one_coil(where, table)
        runs.append(Run(f"{label}_{conductor}_{mesh:g}um_vias", ((label, inductor),), conductor, mesh,
                        frequencies=frequencies, via_correction=True))

    # Frequency sweeps
    for where, table in tables("sweep"):
        _keys(where, table, {"coil", "conductor", "mesh_um", "range_ghz"})
        label, inductor = coil(where, table.get("coil"))
        span = table.get("range_ghz")
        if not isinstance(span, list) or len(span) != 3:
            raise StudyError(f"{where}: range_ghz must be [start, stop, step] in GHz, got {span!r}")
        start, stop, step = _frequencies(f"{where}: range_ghz", span)
        if not start < stop or step > stop - start:
            raise StudyError(f"{where}: range_ghz must be [start, stop, step] with start < stop "
                             f"and a step within the range, got {span!r}")
        conductor = _conductor(where, table.get("conductor"))
        mesh = _mesh(where, table.get("mesh_um"))
        runs.append(Run(f"{label}_{conductor}_{mesh:g}um_sweep", ((label, inductor),), conductor, mesh,
                        sweep=(start, stop, step)))

    # Two coils side by side
    for where, table in tables("pair"):
        _keys(where, table, {"first", "second", "spacing_um", "conductor", "mesh_um", "frequencies_ghz"})
        first = coil(where, table.get("first"))
        second = coil(where, table.get("second"))
        spacing = table.get("spacing_um")
        if isinstance(spacing, bool) or not isinstance(spacing, (int, float)) or spacing <= 0:
            raise StudyError(f"{where}: spacing_um must be a positive number, got {spacing!r}")
        conductor = _conductor(where, table.get("conductor"))
        mesh = _mesh(where, table.get("mesh_um"))
        runs.append(Run(f"{first[0]}_{second[0]}_{spacing:g}um_{conductor}_{mesh:g}um_pair", (first, second),
                        conductor, mesh, frequencies=_frequencies(where, table.get("frequencies_ghz")),
                        spacing=spacing * 1e-6))

    # Refuse two runs in one folder
    seen = set()
    for run in runs:
        if run.name in seen:
            raise StudyError(f"{path}: two runs named {run.name}; they would share one run folder")
        seen.add(run.name)
    return coils, runs


def _list(value, where: str) -> list:
    if not isinstance(value, list) or not value:
        raise StudyError(f"{where} must be a non-empty list")
    return value


# Layout with ports

def layout_digest(inductor: Inductor) -> str:
    """SHA-256 of the coil's GDS, so that a run of an older drawing is never reused."""
    with tempfile.TemporaryDirectory() as folder:
        return hashlib.sha256(inductor.write_gds(folder).read_bytes()).hexdigest()


def port_box(inductor: Inductor) -> tuple[str, db.Box]:
    """Metal and box of the port across the gap between the LA and LB pins."""
    pins = {pin.port: pin for pin in inductor.drawing.pins}
    la, lb = pins["la"], pins["lb"]
    if la.metal != lb.metal:
        raise StudyError(f"{inductor.name}: la on {la.metal} and lb on {lb.metal}, no in-plane port fits")
    left, right = sorted((la.box, lb.box), key=lambda box: box.left)
    bottom, top = max(la.box.bottom, lb.box.bottom), min(la.box.top, lb.box.top)
    if right.left <= left.right or top <= bottom:
        raise StudyError(f"{inductor.name}: la and lb pins do not face each other across a gap")
    return la.metal, db.Box(left.right, bottom, right.left, top)


def write_layout(run: Run, folder: Path) -> tuple[Path, str, list[dict]]:
    """Flat GDS of the run's coils and their port boxes; the second coil sits spacing to the right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"em_{run.name}")
    ports = []
    origin = None
    for number, (label, inductor) in enumerate(run.coils, 1):
        canvas = inductor.drawing
        cell = layout.create_cell(inductor.name)
        cell.copy_tree(canvas.cell)
        centre = spiral_centre(inductor)
        if origin is None:
            origin = centre
            shift = db.Trans(0, 0)
        else:
            shift = db.Trans(origin.x + round(run.spacing * 1e9) - centre.x, origin.y - centre.y)
        top.insert(db.CellInstArray(cell.cell_index(), shift))
        metal, box = port_box(inductor)
        layer = PORT_LAYERS[number - 1]
        top.shapes(layout.layer(layer, 0)).insert(box.transformed(shift))
        ports.append({"number": number, "layer": layer, "metal": metal, "direction": "x", "coil": label})
    top.flatten(-1, True)

    # Close the ring's cut or strip the ring for a diagnostic run; the kit spiral draws none of these layers
    if run.ring == "no":
        for name in RING_LAYERS:
            top.shapes(kit.layer(layout, name)).clear()
    elif run.ring == "closed":
        for name in ("Activ", "pSD", "Metal1"):
            shapes = top.shapes(kit.layer(layout, name))
            closed = bridged(db.Region(shapes), INDUCTOR_CUT)
            shapes.clear()
            shapes.insert(closed)
    path = folder / f"{top.name}.gds"
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path, top.name, ports


# Running

UNKNOWNS = re.compile(r"Level \d+ \(p = \d+\): (\d+) unknowns")


def palace_command() -> str:
    found = shutil.which("palace", path=os.pathsep.join([str(Path(sys.executable).parent),
                                                         os.environ.get("PATH", "")]))
    if not found:
        raise StudyError("palace not found: install the em group, pip install -e '.[em]'")
    return found


def execute(run: Run, folder: Path, ranks: int, reuse: bool = False) -> dict:
    """Build and solve one run in its own folder; returns the ports' Z matrices and the run's cost."""
    order = run.order()
    done = folder / "done.json"
    if reuse and done.is_file():
        record = json.loads(done.read_text())
        if record.get("order") == order:
            print(f"  {run.name}: reusing the finished run in {folder}", flush=True)
            return {**record, "points": read_ports(folder / "output" / "model", len(run.coils), order)}
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    gds, cell, ports = write_layout(run, folder)
    order_file = folder / "order.json"
    order_file.write_text(json.dumps({**order, "gds": str(gds), "cell": cell, "ports": ports}, indent=2) + "\n")

    # Build the model in a child, because gmsh keeps global state and gds2palace may exit
    start = time.monotonic()
    with (folder / "build.log").open("w") as log:
        result = subprocess.run([sys.executable, "-m", "desta.analysis.em_model", str(order_file)],
                                stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    build_s = time.monotonic() - start
    if result.returncode != 0 or not (folder / "config.json").is_file():
        raise StudyError(f"{run.name}: gds2palace failed, see {folder / 'build.log'}")
    print(f"  {run.name}: model built in {build_s:.0f} s, solving on {ranks} ranks", flush=True)

    start = time.monotonic()
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    with (folder / "palace.log").open("w") as log:
        result = subprocess.run([palace_command(), "-np", str(ranks), "config.json"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    solve_s = time.monotonic() - start
    if result.returncode != 0:
        raise StudyError(f"{run.name}: palace exited with {result.returncode}, see {folder / 'palace.log'}")
    text = (folder / "palace.log").read_text()

    # The PCG warnings of the skipped error estimate are expected; an unconverged field solve is not
    if "GMRES solver did NOT converge" in text:
        raise StudyError(f"{run.name}: a GMRES solve did not converge, see {folder / 'palace.log'}")
    counts = [int(value) for value in UNKNOWNS.findall(text)]
    if not counts:
        raise StudyError(f"{run.name}: no unknown count in {folder / 'palace.log'}")
    record = {"order": order, "unknowns": max(counts), "ranks": ranks,
              "build_s": round(build_s, 1), "solve_s": round(solve_s, 1)}
    points = read_ports(folder / "output" / "model", len(run.coils), order)
    done.write_text(json.dumps(record, indent=2) + "\n")
    print(f"  {run.name}: solved in {solve_s:.0f} s, {max(counts)} unknowns", flush=True)
    return {**record, "points": points}


# Results

def read_ports(output: Path, count: int, order: dict | None = None) -> list[tuple[float, np.ndarray]]:
    """(f in Hz, Z matrix in ohm) of every frequency in Palace's port-S.csv."""
    path = output / "port-S.csv"
    if not path.is_file():
        raise StudyError(f"no port-S.csv in {output}")
    with path.open() as handle:
        rows = [[cell.strip() for cell in row] for row in csv.reader(handle) if row]
    if not rows:
        raise StudyError(f"{path} is empty")
    header = rows[0]
    wanted = ["f (GHz)"]
    for column in range(1, count + 1):
        for row in range(1, count + 1):
            wanted += [f"|S[{row}][{column}]| (dB)", f"arg(S[{row}][{column}]) (deg.)"]
    where = {}
    for name in wanted:
        if name not in header:
            raise StudyError(f"{path}: no column {name!r}")
        where[name] = header.index(name)
    points = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values = {name: float(row[index]) for name, index in where.items()}
        except (ValueError, IndexError):
            raise StudyError(f"{path} line {number}: not a row of numbers: {row!r}")
        s = np.zeros((count, count), dtype=complex)
        for column in range(1, count + 1):
            for row_index in range(1, count + 1):
                magnitude = 10 ** (values[f"|S[{row_index}][{column}]| (dB)"] / 20)
                phase = math.radians(values[f"arg(S[{row_index}][{column}]) (deg.)"])
                s[row_index - 1, column - 1] = cmath.rect(magnitude, phase)
        identity = np.eye(count)
        try:
            z = Z0 * np.linalg.solve(identity - s, identity + s)
        except np.linalg.LinAlgError:
            raise StudyError(f"{path} line {number}: S has an eigenvalue of 1, so Z is unbounded (an open port)")
        points.append((values["f (GHz)"] * 1e9, z))
    if not points:
        raise StudyError(f"{path} has no frequency rows")
    if order and "frequencies_hz" in order:
        got = sorted(round(f / 1e6) for f, _ in points)
        asked = sorted(round(f / 1e6) for f in order["frequencies_hz"])
        if got != asked:
            raise StudyError(f"{path}: frequencies {got} MHz, asked for {asked} MHz")
    return points


def one_port(f: float, z: complex) -> tuple[float, float]:
    """L in nH and Q of a one-port impedance."""
    return z.imag / (2 * math.pi * f) * 1e9, z.imag / z.real


def point_rows(run: Run, result: dict) -> list[dict]:
    label, inductor = run.coils[0]
    rows = []
    for f, z in sorted(result["points"], key=lambda item: item[0]):
        value = complex(z[0, 0])
        l_nh, q = one_port(f, value)
        rows.append({
            "run": run.name, "coil": label, "model": inductor.model, "w_um": um(inductor.w),
            "s_um": um(inductor.s), "d_um": um(inductor.d), "turns": inductor.turns,
            "conductor": run.conductor, "mesh_um": f"{run.mesh_um:g}", "f_ghz": f"{f / 1e9:g}",
            "re_z_ohm": f"{value.real:.6g}", "im_z_ohm": f"{value.imag:.6g}", "l_nh": f"{l_nh:.5g}",
            "q": f"{q:.4g}", "unknowns": result["unknowns"], "ranks": result["ranks"],
            "build_s": result["build_s"], "solve_s": result["solve_s"],
        })
    return rows


def _z_columns(z: np.ndarray) -> dict[str, str]:
    columns = {}
    for i, j in ((1, 1), (2, 2), (1, 2), (2, 1)):
        value = complex(z[i - 1, j - 1])
        columns[f"z{i}{j}_re"] = f"{value.real:.6g}"
        columns[f"z{i}{j}_im"] = f"{value.imag:.6g}"
    return columns


def pair_rows(run: Run, result: dict) -> list[dict]:
    rows = []
    for f, z in sorted(result["points"], key=lambda item: item[0]):
        omega = 2 * math.pi * f
        l1, l2 = z[0, 0].imag / omega, z[1, 1].imag / omega
        m = (z[0, 1].imag + z[1, 0].imag) / 2 / omega
        rows.append({
            "run": run.name, "spacing_um": f"{run.spacing * 1e6:g}", "conductor": run.conductor,
            "mesh_um": f"{run.mesh_um:g}", "f_ghz": f"{f / 1e9:g}",
            **_z_columns(z),
            "l1_nh": f"{l1 * 1e9:.5g}", "l2_nh": f"{l2 * 1e9:.5g}", "m_ph": f"{m * 1e12:.5g}",
            "k": f"{m / math.sqrt(l1 * l2):.5g}", "unknowns": result["unknowns"], "ranks": result["ranks"],
            "build_s": result["build_s"], "solve_s": result["solve_s"],
        })
    return rows


def versions(strict: bool = True) -> str:
    """The field solver's packages and their versions; a missing one raises unless strict is off."""
    found = []
    for package in SOLVER_PACKAGES:
        try:
            found.append(f"{package} {version(package)}")
        except PackageNotFoundError:
            if strict:
                raise StudyError(f"{package} is not installed: pip install -e '.[em]'")
            found.append(f"{package} not installed")
    return ", ".join(found)


def write_table(path: Path, columns: tuple[str, ...], rows: list[dict], ranks: int) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by `make em` (python -m desta.analysis.em) on {date.today().isoformat()}; "
                     "do not edit.\n")
        handle.write(f"# {versions()}, stackup {STACKUP}, {ranks} ranks, second-order elements, "
                     f"one {Z0:g} ohm lumped port across each coil's la and lb pins, centre tap open.\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.analysis.em",
                                     description="Palace runs of the kit spirals and the tables they give")
    parser.add_argument("--study", type=Path, default=STUDY, help="study file")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build" / "em", help="folder of the run folders")
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of the written tables")
    parser.add_argument("--ranks", type=int, default=6, help="MPI ranks of each Palace run")
    parser.add_argument("--only", action="append", default=[], help="run only runs whose name holds this")
    parser.add_argument("--reuse", action="store_true", help="keep a finished run of the same order")
    parser.add_argument("--list", action="store_true", help="list the runs and stop")
    args = parser.parse_args(argv)
    if args.ranks < 1:
        parser.error("--ranks must be at least 1")
    try:
        coils, runs = read_study(args.study)
        if args.list:
            for run in runs:
                print(run.name)
            return 0
        selected = [run for run in runs if not args.only or any(text in run.name for text in args.only)]
        if not selected:
            parser.error("--only matched no run")
        versions()
        palace_command()

        points, pairs = [], []
        begin = time.monotonic()
        for number, run in enumerate(selected, 1):
            print(f"[{number}/{len(selected)}] {run.name}", flush=True)
            result = execute(run, args.out / run.name, args.ranks, args.reuse)
            if len(run.coils) == 1:
                points += point_rows(run, result)
            else:
                pairs += pair_rows(run, result)
        print(f"{len(selected)} runs in {(time.monotonic() - begin) / 60:.1f} min", flush=True)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if args.only:
        print("not writing the tables: --only ran part of the study")
        return 0
    write_table(args.tables / "points.csv", POINT_COLUMNS, points, args.ranks)
    write_table(args.tables / "pairs.csv", PAIR_COLUMNS, pairs, args.ranks)
    print(f"wrote {args.tables / 'points.csv'} and {args.tables / 'pairs.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
