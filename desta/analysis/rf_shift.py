# Bench figures with RF-model devices

import argparse
import csv
import math
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from desta import kit
from desta.analysis import band
from desta.block import DesignError
from desta.measure import edges, startup, tune
from desta.measure.wrdata import MeasureError
from desta.spice import CONFIG, ROOT, Corner, read_corners, run

NETLIST = ROOT / "build" / "ftvco" / "pex" / "ftvco.spice"
OUT = ROOT / "build" / "study" / "rf_shift"
TABLE = "rf_shift.csv"

# Bench deck and post of each bench, in the order the table lists them
BENCHES = {"tune": (ROOT / "benches" / "tune.sp", tune.measure),
           "edges": (ROOT / "benches" / "edges.sp", edges.measure)}

MODELS = {"quasi_static": "quasi-static", "rf": "RF model"}

COLUMNS = ("bench", "corner", "figure", "quasi_static", "rf_model", "shift", "shift_pct", "limit", "rf_verdict",
           "note")


class ShiftError(Exception):
    pass


# Limits

@dataclass(frozen=True)
class Limit:
    """One [[spec]] row of the signoff configuration, as far as it bears on one figure."""
    row: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    corners: tuple[str, ...] = ()
    samples: int = 0
    at: dict = field(default_factory=dict)
    stretch: bool = False

    def applies(self, corner: str) -> bool:
        """Whether signoff judges the row at the corner; a row with samples runs at tt unless it names corners."""
        if self.corners:
            return corner in self.corners
        return corner == "tt" if self.samples else True

    def passes(self, value: float) -> bool:
        # Count a figure that meets a lone positive max only by being negative (a current the wrong way) as a failure
        if self.minimum is None and self.maximum is not None and self.maximum > 0 and value < 0:
            return False
        return ((self.minimum is None or value >= self.minimum) and
                (self.maximum is None or value <= self.maximum))

    def text(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        bounds = [f"min {self.minimum:g}{unit}"] if self.minimum is not None else []
        bounds += [f"max {self.maximum:g}{unit}"] if self.maximum is not None else []
        return f"{', '.join(bounds)} ({self.row})"

    def notes(self, corner: Corner) -> list[str]:
        """What the run here leaves out of the row's own conditions."""
        found = []
        ran = {"vdd": corner.vdd, "temp": corner.temp, **corner.params}
        differs = {key: value for key, value in self.at.items() if not _same(value, ran.get(key))}
        if differs:
            wanted = ", ".join(f"{key}={value}" for key, value in differs.items())
            here = ", ".join(f"{key}={ran[key]:g}" if key in ran else f"no {key}" for key in differs)
            found.append(f"{self.row} is judged at {wanted}, this run has {here}")
        if self.samples:
            found.append(f"{self.row} judges {self.samples} mismatch samples, this run has none")
        if self.stretch:
            found.append(f"{self.row} is a stretch row")
        return found


def _same(wanted, ran) -> bool:
    if isinstance(wanted, list):
        return len(wanted) == 1 and _same(wanted[0], ran)
    return isinstance(wanted, (int, float)) and ran is not None and math.isclose(wanted, ran, rel_tol=1e-9)


def _bound(path: Path, name: str, row: dict, key: str) -> float | None:
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ShiftError(f"{path}: [[spec]] row {name} has {key} = {value!r}, not a number")
    return float(value)


def read_limits(path: Path = CONFIG) -> list[Limit]:
    """Every [[spec]] row of a signoff configuration and of the files it includes."""
    if not path.is_file():
        raise ShiftError(f"signoff configuration missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ShiftError(f"{path} can't be read: {error}")

    # Read the included files first, with paths from the project's root as signoff takes them
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(item, str) for item in includes):
        raise ShiftError(f"{path}: include must be a path or a list of paths, got {includes!r}")
    limits = [limit for item in includes for limit in read_limits(ROOT / item)]

    for row in data.get("spec", []):
        name = row.get("name", "?")
        figure = row.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise ShiftError(f"{path}: [[spec]] row {name} has no figure BENCH.NAME")
        minimum, maximum = _bound(path, name, row, "min"), _bound(path, name, row, "max")
        if minimum is None and maximum is None:
            raise ShiftError(f"{path}: [[spec]] row {name} has neither min nor max")
        corners, samples, at = row.get("corners", []), row.get("samples", 0), row.get("at", {})
        if not isinstance(corners, list) or not all(isinstance(item, str) for item in corners):
            raise ShiftError(f"{path}: [[spec]] row {name} has corners = {corners!r}, not a list of names")
        if isinstance(samples, bool) or not isinstance(samples, int) or not isinstance(at, dict):
            raise ShiftError(f"{path}: [[spec]] row {name} has samples or at garbled")
        limits.append(Limit(name, figure, minimum, maximum, str(row.get("unit", "")), tuple(corners), samples,
                            dict(at), bool(row.get("stretch", False))))
    return limits


# Table

@dataclass(frozen=True)
class Row:
    bench: str
    corner: str
    figure: str
    quasi_static: float
    rf: float
    limits: tuple[Limit, ...] = ()
    notes: tuple[str, ...] = ()

    @property
    def shift(self) -> float:
        return self.rf - self.quasi_static

    @property
    def shift_pct(self) -> float:
        return 100 * self.shift / abs(self.quasi_static) if self.quasi_static else math.nan

    @property
    def verdict(self) -> str:
        if not self.limits:
            return ""
        return "pass" if all(limit.passes(self.rf) for limit in self.limits) else "FAIL"

    def cells(self) -> dict[str, str]:
        return {"bench": self.bench, "corner": self.corner, "figure": self.figure,
                "quasi_static": f"{self.quasi_static:.9g}", "rf_model": f"{self.rf:.9g}",
                "shift": f"{self.shift:.6g}", "shift_pct": "" if math.isnan(self.shift_pct) else f"{self.shift_pct:.4f}",
                "limit": "; ".join(limit.text() for limit in self.limits), "rf_verdict": self.verdict,
                "note": "; ".join(self.notes)}


def compare(bench: str, corner: Corner, quasi_static: dict[str, float], rf: dict[str, float],
            limits: list[Limit]) -> list[Row]:
    """One row for each figure of the bench, in the order its post prints them; both runs must give each."""
    missing = [f"{name} from the {MODELS[model]} run" for model, have, other in
               (("rf", rf, quasi_static), ("quasi_static", quasi_static, rf)) for name in other if name not in have]
    if missing:
        raise ShiftError(f"{bench} at {corner.name}: no {', '.join(missing)}")
    if not quasi_static:
        raise ShiftError(f"{bench} at {corner.name}: neither run gives a figure")

    rows = []
    for name, value in quasi_static.items():
        for model, number in (("quasi_static", value), ("rf", rf[name])):
            if not math.isfinite(number):
                raise ShiftError(f"{bench} at {corner.name}: {name} is {number} in the {MODELS[model]} run")
        applied = tuple(limit for limit in limits if limit.figure == f"{bench}.{name}" and limit.applies(corner.name))
        notes = tuple(note for limit in applied for note in limit.notes(corner))
        rows.append(Row(bench, corner.name, name, value, rf[name], applied, notes))
    return rows


def print_table(rows: list[Row]) -> None:
    headings = ("bench", "corner", "figure", "quasi-static", "RF model", "shift", "shift %", "limit", "RF")
    cells = [[row.bench, row.corner, row.figure, f"{row.quasi_static:.6g}", f"{row.rf:.6g}", f"{row.shift:+.4g}",
              "n/a" if math.isnan(row.shift_pct) else f"{row.shift_pct:+.3f}",
              "; ".join(limit.text() for limit in row.limits), row.verdict] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(headings, *cells)]
    print("  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip())
    for row, line in zip(rows, cells):
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
        for note in row.notes:
            print(f"    note: {note}")


def write_table(rows: list[Row], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(row.cells() for row in rows)


# Runs

# Compare runs by identity, because a corner's params dict can't be hashed
@dataclass(frozen=True, eq=False)
class Run:
    bench: str
    corner: Corner
    model: str
    netlist: str

    @property
    def label(self) -> str:
        return f"{self.bench} at {self.corner.name}, {MODELS[self.model]}"

    def folder(self, out: Path) -> Path:
        return out / f"{self.bench}_{self.corner.name}_{self.model}"


def rf_netlist(netlist: Path, design: Path) -> tuple[str, int]:
    """The netlist flattened, with the varactors and the pair finger by finger in the kit's RF model, and the
    number of devices rewritten."""
    flat = startup.read_flat(netlist)
    rewritten = startup.rf_devices(flat, startup.Varactors.of_design(design))
    changed = sum(before != after for before, after in zip(flat.cards, rewritten.cards))
    return rewritten.text("flattened by desta.analysis.rf_shift, varactors and pair in the kit's RF model"), changed


def run_bench(job: Run, folder: Path) -> None:
    """The whole bench in ngspice as signoff runs it, with the netlist beside it for the edges post."""
    folder.mkdir(parents=True, exist_ok=True)

    # Clear the tables of an earlier study, which the post would read if this run stopped short of them
    for stale in folder.glob(f"{job.bench}_*.txt"):
        stale.unlink()
    (folder / edges.CELLS).write_text(job.netlist)
    bench, _ = BENCHES[job.bench]
    run(band.deck(job.netlist, job.corner, bench=bench), folder, job.bench)


def read_bench(job: Run, folder: Path) -> dict[str, float]:
    _, post = BENCHES[job.bench]
    return dict(post(folder))


def execute(jobs: list[Run], out: Path, workers: int, simulate: Callable[[Run, Path], None],
            measure: Callable[[Run, Path], dict[str, float]]) -> tuple[dict[Run, dict[str, float]], list[str]]:
    """Every run in its own folder, several at a time, with the posts reading each finished run in this
    thread; the figures of each run that gave them, and the reason of each that failed."""
    numbers = {job: count for count, job in enumerate(jobs, 1)}
    started = {}

    # Hold one lock over every progress line and every post, whose own lines would otherwise interleave
    lock = threading.Lock()

    def start(job: Run) -> None:
        with lock:
            started[job] = time.monotonic()
            print(f"start {numbers[job]} of {len(jobs)}: {job.label} in {job.folder(out)}", flush=True)
        simulate(job, job.folder(out))

    results, failures = {}, []
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(start, job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            with lock:
                try:
                    future.result()
                    print(f"post of {job.label}:", flush=True)
                    results[job] = measure(job, job.folder(out))
                except (RuntimeError, MeasureError, ValueError, OSError) as error:
                    failures.append(f"{job.label}: {error}")
                    print(f"failed {numbers[job]} of {len(jobs)}: {job.label}: {error}", flush=True)
                    continue
                print(f"end {numbers[job]} of {len(jobs)}: {job.label}, {len(results[job])} figures, "
                      f"{time.monotonic() - started[job]:.0f} s", flush=True)
    return results, failures


def study(netlist: Path, corners: dict[str, list[Corner]], out: Path, workers: int, design: Path = startup.DESIGN,
          config: Path = CONFIG, simulate: Callable[[Run, Path], None] | None = None,
          measure: Callable[[Run, Path], dict[str, float]] | None = None) -> tuple[list[Row], list[str]]:
    """Each bench at each of its corners on the netlist as signoff runs it and with RF-model devices; the rows
    of every bench and corner whose two runs gave figures, and the reason of each failure."""
    limits = read_limits(config)

    # Rewrite before any run starts, so that a netlist the rewrite refuses costs no simulation
    if not netlist.is_file():
        raise ShiftError(f"netlist missing: {netlist}")
    quasi_static = netlist.read_text()
    rf, changed = rf_netlist(netlist, design)
    print(f"rf_shift: {changed} device(s) of {netlist} in the kit's RF model (varactors and pair)")

    # Drop the table of an earlier study, which a failed one would otherwise leave standing
    (out / TABLE).unlink(missing_ok=True)

    jobs = [Run(bench, corner, model, rf if model == "rf" else quasi_static)
            for bench in BENCHES for corner in corners.get(bench, []) for model in MODELS]
    results, failures = execute(jobs, out, workers, simulate or run_bench, measure or read_bench)

    rows = []
    for bench in BENCHES:
        for corner in corners.get(bench, []):
            found = {job.model: results[job] for job in jobs
                     if job.bench == bench and job.corner is corner and job in results}
            if len(found) != len(MODELS):
                continue
            try:
                rows += compare(bench, corner, found["quasi_static"], found["rf"], limits)
            except ShiftError as error:
                failures.append(str(error))
    return rows, failures


# Command line

def corner_list(values: list[str] | None, known: dict[str, Corner], option: str,
                parser: argparse.ArgumentParser) -> list[Corner]:
    names = [name.strip() for value in values or [] for name in value.split(",")]
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"{option}: unknown corner {unknown[0]!r}; the corners are {', '.join(known)}")
    return [known[name] for name in dict.fromkeys(names)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.analysis.rf_shift",
                                     description="The tune and edges benches on the netlist as signoff runs them "
                                                 "and with the varactors and the pair in the kit's RF model, with "
                                                 "the shift of each figure and the RF value against its limit.")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="cells with .subckt ftvco (default build/ftvco/pex/ftvco.spice)")
    parser.add_argument("--tune-corner", action="append", metavar="NAMES",
                        help="corner of the tune bench, repeated or a comma list")
    parser.add_argument("--edges-corner", action="append", metavar="NAMES",
                        help="corner of the edges bench, repeated or a comma list")
    parser.add_argument("-o", "--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=4, help="runs at a time, one thread each (default 4)")
    parser.add_argument("--design", type=Path, default=startup.DESIGN,
                        help="design file whose varactor each tank-1 node must carry (default spec/ftvco.toml)")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="signoff configuration whose [[spec]] rows, its includes' too, give the limits "
                             "(default signoff/ftvco.toml)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: give at least 1")
    try:
        known = read_corners()
    except ValueError as error:
        print(f"rf_shift failed: {error}", file=sys.stderr)
        return 1
    corners = {"tune": corner_list(args.tune_corner, known, "--tune-corner", parser),
               "edges": corner_list(args.edges_corner, known, "--edges-corner", parser)}
    if not any(corners.values()):
        parser.error("give --tune-corner, --edges-corner or both")

    try:
        rows, failures = study(args.netlist.resolve(), corners, args.out.resolve(), args.jobs, args.design,
                               args.config)
    except (ShiftError, MeasureError, DesignError, kit.KitError) as error:
        print(f"rf_shift failed: {error}", file=sys.stderr)
        return 1

    if rows:
        print_table(rows)

    # Write no table after a failure, so that a part of one can't pass for the whole
    if failures:
        print(f"rf_shift failed: {len(failures)} failure(s), so no table is written: {'; '.join(failures)}",
              file=sys.stderr)
        return 1
    table = args.out / TABLE
    write_table(rows, table)
    judged = [row for row in rows if row.verdict]
    failed = [f"{row.bench}.{row.figure} at {row.corner}" for row in judged if row.verdict == "FAIL"]
    print(f"rf_shift: {len(judged)} figure(s) with a limit, {len(failed)} failing with the RF model"
          f"{': ' + ', '.join(failed) if failed else ''}")
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
