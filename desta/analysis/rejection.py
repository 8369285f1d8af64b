# Rejection and 3f0 swing against vtune

import argparse
import csv
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from desta.analysis import band, coupling
from desta.block import FtVco, read_design
from desta.measure import edges
from desta.measure.wrdata import read_record
from desta.spice import ROOT, Corner, read_corners, run

DESIGN = ROOT / "spec" / "ftvco.toml"
EDGES = ROOT / "benches" / "edges.sp"

# vtune steps of the sweep, in V
STEPS = tuple(round(0.2 * step, 1) for step in range(7))

COLUMNS = ("corner", "switch", "vtune_v", "f0_ghz", "rejection_db", "swing_3f0_mvpp", "core_current_ma", "stress_v")


def deck(netlist: str, corner: Corner, vtune: float, switch: bool, bench: Path = EDGES) -> str:
    """The edges bench at one corner as a single transient at one setting, written to edges_run.txt."""
    title, _, body = bench.read_text().partition("\n")
    circuit, found, control = body.partition(".control")
    if not found:
        raise RuntimeError(f"{bench}: no .control section")
    level = corner.vdd if switch else 0.0
    circuit, tunes = re.subn(r"(?m)^Vtune vtune 0 \S+$", f"Vtune vtune 0 {vtune:g}", circuit)
    circuit, switches = re.subn(r"(?m)^Vsw sw 0 \S+$", f"Vsw sw 0 {level:g}", circuit)
    if tunes != 1 or switches != 1:
        raise RuntimeError(f"{bench}: expected one Vtune and one Vsw line")

    # Keep the bench's run and columns, once
    runs = re.findall(r"(?m)^tran .*$", control)
    columns = re.findall(r"(?m)^wrdata \S+ (.*)$", control)
    if not runs or not columns:
        raise RuntimeError(f"{bench}: no tran or wrdata line")
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             runs[0], f"wrdata edges_run.txt {columns[0]}", ".endc", ".end", ""]
    return f"{title}\n{corner.header()}{netlist}\n{circuit.replace('{vdd}', f'{corner.vdd:g}')}" + "\n".join(lines)


def point(netlist: str, corner: Corner, vtune: float, switch: bool, folder: Path) -> edges.BandEnd:
    """The edges figures of one setting, measured as the bench's post measures a band end."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / edges.CELLS).write_text(netlist)
    run(deck(netlist, corner, vtune, switch), folder, "edges")
    time, table = read_record(folder / "edges_run.txt", edges.FIXED)
    name = f"{corner.name}, vtune {vtune:g} V, switch {'on' if switch else 'off'}"
    return edges.band_end(name, time, table, edges.read_devices(folder))


def sweep(netlist: str, corners: list[Corner], out: Path, jobs: int) -> list[dict]:
    """Every vtune step with the switch on and off at each corner, one run folder each."""
    settings = [(corner, switch, vtune) for corner in corners for switch in (True, False) for vtune in STEPS]
    rows = []
    with ThreadPoolExecutor(jobs) as pool:
        futures = {}
        for corner, switch, vtune in settings:
            folder = out / f"{corner.name}_{'on' if switch else 'off'}_{vtune:g}"
            futures[(corner.name, switch, vtune)] = pool.submit(point, netlist, corner, vtune, switch, folder)
        for count, ((name, switch, vtune), future) in enumerate(futures.items(), 1):
            end = future.result()
            print(f"{count} of {len(futures)}: {name}, switch {'on' if switch else 'off'}, vtune {vtune:g} V: "
                  f"f0 {end.frequency / 1e9:.3f} GHz, rejection {end.rejection_db:.2f} dB, 3f0 "
                  f"{end.swing_mvpp:.1f} mVpp", flush=True)
            rows.append({"corner": name, "switch": "on" if switch else "off", "vtune_v": vtune,
                         "f0_ghz": end.frequency / 1e9, "rejection_db": end.rejection_db,
                         "swing_3f0_mvpp": end.swing_mvpp, "core_current_ma": end.current * 1e3,
                         "stress_v": end.stress.value})
    return rows


def bench_run(netlist: str, corner: Corner, bench: Path, folder: Path) -> dict[str, float]:
    """The whole edges bench, both band ends, from a bench file of its own; its figures by name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / edges.CELLS).write_text(netlist)
    run(band.deck(netlist, corner, bench=bench), folder, "edges")
    return dict(edges.measure(folder))


def label(combination: tuple[int, ...]) -> str:
    return "".join("+" if sign > 0 else "-" for sign in combination) or "none"


def signs(vco: FtVco, corners: list[Corner], out: Path, jobs: int) -> dict[tuple[int, ...], dict[str, dict]]:
    """The edges bench with each combination of K signs of the placed coils, and with no coupling (the empty
    combination), at each corner."""
    coils = coupling.design_coils(vco)
    pairs = list(coupling.SIGNS)
    netlist = vco.spice()
    text = EDGES.read_text()
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    with ThreadPoolExecutor(jobs) as pool:
        futures = {}
        for combination in [(), *itertools.product((1, -1), repeat=len(pairs))]:
            block = (coupling.k_lines(coupling.pair_rows(coils, dict(zip(pairs, combination))), coils)
                     if combination else [])
            bench = out / f"edges_{label(combination)}.sp"
            bench.write_text(coupling.replace_block(text, block, str(EDGES)))
            for corner in corners:
                futures[(combination, corner.name)] = pool.submit(bench_run, netlist, corner, bench,
                                                                  out / f"{label(combination)}_{corner.name}")
        for count, ((combination, name), future) in enumerate(futures.items(), 1):
            figures = future.result()
            results.setdefault(combination, {})[name] = figures
            print(f"{count} of {len(futures)}: signs {label(combination)} at {name}: rejection "
                  f"{figures['rejection_db']:.2f} dB", flush=True)
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="f0 rejection and 3f0 swing of the edges bench at each vtune step, "
                                                 "switch on and off, at the named corners.")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--corners", default="tt,slow")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--signs", action="store_true",
                        help="run the edges bench with each combination of the coupling's signs instead")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build" / "study" / "rejection")
    args = parser.parse_args(argv)
    known = read_corners()
    unknown = [name for name in args.corners.split(",") if name not in known]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}; the corners are {', '.join(known)}")
    corners = [known[name] for name in args.corners.split(",")]
    vco = read_design(FtVco, args.design)

    if args.signs:
        results = signs(vco, corners, args.out / "signs", args.jobs)
        pairs = ", ".join(f"{first}-{second}" for first, second in coupling.SIGNS)
        print(f"signs of {pairs}; rejection (dB) at each corner, low and high band end")
        for combination, by_corner in results.items():
            cells = [f"{name} {figures['rejection_low_db']:.2f} / {figures['rejection_high_db']:.2f}"
                     for name, figures in by_corner.items()]
            print(f"{label(combination):4}  {'   '.join(cells)}")
        for corner in corners:
            coupled = [combination for combination in results if combination]
            worst = min(coupled, key=lambda combination: results[combination][corner.name]["rejection_db"])
            cost = results[()][corner.name]["rejection_db"] - results[worst][corner.name]["rejection_db"]
            print(f"lowest at {corner.name}: {label(worst)}, {cost:.2f} dB under the bench without coupling")
        return 0

    rows = sweep(vco.spice(), corners, args.out, args.jobs)

    table = args.out / "rejection.csv"
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
