# Spiral model calibration against the field solver

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np

from desta.analysis import inductor
from desta.analysis.inductor import CALIBRATION, Geometry
from desta.spice import ROOT

TABLE = ROOT / "tests" / "cases" / "em" / "points.csv"
CONDUCTORS = ("surface", "volume")

# Columns the fit reads from the study's table
NEEDED = ("run", "coil", "model", "w_um", "s_um", "d_um", "turns", "conductor", "mesh_um", "f_ghz",
          "re_z_ohm", "im_z_ohm")

# Points the tests judge: the VCO's f0 and 3f0
JUDGED = (8e9, 24e9)

# The fit leaves out a point whose apparent L is more than this over the coil's L at the
# lowest point, because near self-resonance the lumped network's error in L grows without bound
NEAR_RESONANCE = 1.5


@dataclass(frozen=True)
class Point:
    coil: str
    geometry: Geometry
    f: float
    surface: complex
    volume: complex

    @property
    def label(self) -> str:
        return f"{self.coil}-{self.f / 1e9:g}GHz"

    def inductance(self) -> float:
        """The field solver's L in H, from the surface model at the study mesh."""
        return self.surface.imag / (2 * math.pi * self.f)

    def bracket(self) -> tuple[float, float]:
        """Q of the two metal-loss models, lower first."""
        found = sorted(z.imag / z.real for z in (self.surface, self.volume))
        return found[0], found[1]


def read_table(path: Path, needed: tuple[str, ...], what: str = "EM table") -> list[tuple[int, dict]]:
    """(row number, row) of a table the study wrote, its comment lines left out."""
    if not path.is_file():
        raise ValueError(f"{what} missing: {path}; run `make em`")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header and no rows")
    reader = csv.DictReader(lines)
    missing = [name for name in needed if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return list(enumerate(reader, 2))


def read_points(path: Path = TABLE) -> list[Point]:
    """Every coil and frequency of the study's point runs, with both conductor models."""
    found: dict[tuple[str, float], dict] = {}
    for number, row in read_table(path, NEEDED):
        # Keep the point runs, which carry no suffix after the mesh
        if row["run"] != f"{row['coil']}_{row['conductor']}_{row['mesh_um']}um":
            continue
        try:
            geometry = Geometry(row["model"], float(row["w_um"]) * 1e-6, float(row["s_um"]) * 1e-6,
                                float(row["d_um"]) * 1e-6, int(row["turns"]))
            f = float(row["f_ghz"]) * 1e9
            z = complex(float(row["re_z_ohm"]), float(row["im_z_ohm"]))
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path} row {number}: {error}")
        if row["conductor"] not in CONDUCTORS:
            raise ValueError(f"{path} row {number}: conductor {row['conductor']!r}")
        if not (math.isfinite(z.real) and math.isfinite(z.imag)) or z.real <= 0:
            raise ValueError(f"{path} row {number}: impedance {z} is not a passive coil's")
        entry = found.setdefault((row["coil"], f), {"geometry": geometry})
        if entry["geometry"] != geometry:
            raise ValueError(f"{path} row {number}: coil {row['coil']} has two geometries")
        if row["conductor"] in entry:
            raise ValueError(f"{path} row {number}: {row['coil']} at {f / 1e9:g} GHz twice with "
                             f"{row['conductor']}")
        entry[row["conductor"]] = z
    points = []
    for (coil, f), entry in found.items():
        for conductor in CONDUCTORS:
            if conductor not in entry:
                raise ValueError(f"{path}: {coil} at {f / 1e9:g} GHz has no {conductor} run")
        points.append(Point(coil, entry["geometry"], f, entry["surface"], entry["volume"]))
    if not points:
        raise ValueError(f"{path}: no point runs")
    return sorted(points, key=lambda point: (point.coil, point.f))


PAIRS = TABLE.with_name("pairs.csv")
PAIR_NEEDED = ("run", "spacing_um", "f_ghz", "z11_im", "z22_im", "z12_im", "z21_im")


@dataclass(frozen=True)
class Coupling:
    run: str
    spacing: float
    f: float
    l1: float
    l2: float
    m: float

    @property
    def k(self) -> float:
        return self.m / math.sqrt(self.l1 * self.l2)


def read_pairs(path: Path = PAIRS) -> list[Coupling]:
    """Self and mutual inductances of the two-coil runs, M from the mean of Z12 and Z21."""
    found = []
    for number, row in read_table(path, PAIR_NEEDED, "EM pair table"):
        try:
            f = float(row["f_ghz"]) * 1e9
            omega = 2 * math.pi * f
            values = [float(row[name]) / omega for name in ("z11_im", "z22_im", "z12_im", "z21_im")]
            spacing = float(row["spacing_um"]) * 1e-6
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path} row {number}: {error}")
        if min(values[:2]) <= 0:
            raise ValueError(f"{path} row {number}: a coil's own L is not positive")
        found.append(Coupling(row["run"], spacing, f, values[0], values[1], (values[2] + values[3]) / 2))
    if not found:
        raise ValueError(f"{path}: no rows")
    return found


def lowest(points: list[Point]) -> dict[str, Point]:
    found = {}
    for point in points:
        if point.coil not in found or point.f < found[point.coil].f:
            found[point.coil] = point
    return found


def usable(points: list[Point]) -> list[Point]:
    """Points below self-resonance by the margin of NEAR_RESONANCE."""
    base = lowest(points)
    kept = []
    for point in points:
        ratio = point.inductance() / base[point.coil].inductance()
        if 0 < ratio <= NEAR_RESONANCE:
            kept.append(point)
    return kept


def judged(points: list[Point]) -> list[Point]:
    """Points at f0 and 3f0 below self-resonance, where the coil still has an inductance."""
    return [point for point in points
            if point.inductance() > 0 and any(abs(point.f - f) < 1e6 for f in JUDGED)]


@cache
def typical() -> dict:
    """The tt corner, whose sheet resistances are those of the field solver's stackup."""
    return next(corner for corner in inductor.corners() if corner["name"] == "tt")


def model_point(point: Point, cal: dict | None = None) -> tuple[float, float]:
    """The model's L in H and Q at the point, at tt, with its whole shunt network."""
    z = inductor.differential(point.geometry, typical(), point.f, cal=cal)
    return z.imag / (2 * math.pi * point.f), z.imag / z.real


# Fit

FREE_L = ("l_scale", "lead_l", "end_share", "cross_cap", "side_cap")
FREE_R = ("via_r", "sub_eddy", "sub_tau")
FREE = FREE_L + FREE_R
START = {"l_scale": 0.9, "lead_l": 3e-7, "via_r": 3e-12, "end_share": 0.3,
         "cross_cap": 1e-4, "side_cap": 3e-17, "sub_eddy": 5e-11, "sub_tau": 1e-9}


# Constants held to an interval by a logistic variable; the rest are positive by an exponential
BOUNDED = {"end_share": 0.5}


def constants(vector: np.ndarray, names: tuple[str, ...] = FREE) -> dict:
    """Fit variables to constants."""
    found = {}
    for name, value in zip(names, vector):
        if name in BOUNDED:
            found[name] = BOUNDED[name] / (1 + math.exp(-value))
        else:
            found[name] = START[name] * math.exp(value)
    return found


def variables(values: dict, names: tuple[str, ...] = FREE) -> np.ndarray:
    found = []
    for name in names:
        if name in BOUNDED:
            found.append(-math.log(BOUNDED[name] / values[name] - 1))
        else:
            found.append(math.log(values[name] / START[name]))
    return np.array(found)


def q_error(q: float, low: float, high: float) -> float:
    """Log distance of Q from the bracket's middle, and three times more outside the bracket."""
    if q <= 0:
        return 10.0
    outside = math.log(q / high) if q > high else math.log(q / low) if q < low else 0.0
    return math.log(q / math.sqrt(low * high)) + 3 * outside


def residuals(vector: np.ndarray, points: list[Point], names: tuple[str, ...], fixed: dict,
              parts: str = "lq") -> np.ndarray:
    """Log errors of L against the field solver and of Q against its bracket."""
    cal = {**CALIBRATION, **fixed, **constants(vector, names)}
    found = []
    for point in points:
        l_model, q_model = model_point(point, cal)
        low, high = point.bracket()
        if "l" in parts:
            found.append(math.log(l_model / point.inductance()) if l_model > 0 else 10.0)
        if "q" in parts:
            found.append(q_error(q_model, low, high))
    return np.array(found)


def levenberg(function, start: np.ndarray, steps: int = 500) -> np.ndarray:
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    x = start.copy()
    r = function(x)
    damping = 1e-2
    for _ in range(steps):
        jacobian = np.empty((len(r), len(x)))
        for column in range(len(x)):
            moved = x.copy()
            moved[column] += 1e-6
            jacobian[:, column] = (function(moved) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            delta = np.linalg.solve(normal + damping * (np.diag(np.diag(normal)) + 1e-9 * np.eye(len(x))), -gradient)
            trial = x + delta
            trial_r = function(trial)
            if trial_r @ trial_r < r @ r:
                x, r = trial, trial_r
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return x
        if np.max(np.abs(delta)) < 1e-8:
            break
    return x


def calibrate(points: list[Point]) -> dict:
    """Fit L's constants to L alone, then the loss constants to Q with L's held."""
    chosen = usable(points)
    values = dict(START)
    for names, parts in ((FREE_L, "l"), (FREE_R, "q")):
        fixed = {name: values[name] for name in FREE if name not in names}
        vector = levenberg(lambda x: residuals(x, chosen, names, fixed, parts), variables(values, names))
        values.update(constants(vector, names))
    return {**CALIBRATION, **{name: float(f"{values[name]:.4g}") for name in FREE}}


def report(points: list[Point], cal: dict | None = None) -> str:
    lines = ["| Coil | f (GHz) | L EM (nH) | L model (nH) | Error | Q surface | Q volume | Q model |",
             "|---|---|---|---|---|---|---|---|"]
    for point in points:
        l_model, q_model = model_point(point, cal)
        low, high = point.bracket()
        error = l_model / point.inductance() - 1
        lines.append(f"| {point.coil} | {point.f / 1e9:g} | {point.inductance() * 1e9:.4f} | "
                     f"{l_model * 1e9:.4f} | {error * 100:+.1f} % | {point.surface.imag / point.surface.real:.2f} | "
                     f"{point.volume.imag / point.volume.real:.2f} | {q_model:.2f} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.analysis.coil_fit",
                                     description="Fit the spiral model's calibration to the EM table")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--check", action="store_true", help="only compare the committed calibration")
    args = parser.parse_args(argv)
    try:
        points = read_points(args.table)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.check:
        print(report(usable(points)))
        return 0
    print(f"fitting {len(FREE)} constants to {len(usable(points))} points below self-resonance", flush=True)
    cal = calibrate(points)
    print(report(usable(points), cal))
    print("CALIBRATION = {")
    for name, value in cal.items():
        print(f"    {name!r}: {value!r},")
    print("}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
