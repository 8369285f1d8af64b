# VCO band study: how much tank wiring the band can take

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from desta.block import FtVco, read_design
from desta.measure import tune
from desta.spice import ROOT, Corner, read_corners, run

DESIGN = ROOT / "spec" / "ftvco.toml"
TUNE = ROOT / "benches" / "tune.sp"

# Wiring capacitance added from each tank-1 node to vss, in F
WIRING = (0.0, 25e-15, 50e-15, 75e-15)


def deck(netlist: str, corner: Corner, wiring: float = 0.0, ibias: float | None = None, bench: Path = TUNE) -> str:
    """The tune bench at one corner with a capacitor of wiring F from each tank-1 node to ground, and
    with ibias in A where given."""
    title, _, body = bench.read_text().partition("\n")
    extra = f"\nCwire_p t1p 0 {wiring:g}\nCwire_n t1n 0 {wiring:g}" if wiring else ""

    def source(match: re.Match) -> str:
        line = match.group(1) if ibias is None else f"Ibias ibias 0 {ibias:g}"
        return line + extra

    body, count = re.subn(r"^(Ibias ibias 0 \S+)$", source, body, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"{bench}: expected one 'Ibias ibias 0 ...' line")
    return f"{title}\n{corner.header()}{netlist}\n{body.replace('{vdd}', f'{corner.vdd:g}')}"


def band(netlist: str, corner: Corner, wiring: float, folder: Path) -> dict[str, float]:
    """The tune bench's figures with an extra capacitor on each tank-1 node."""
    run(deck(netlist, corner, wiring), folder, "tune")
    return dict(tune.measure(folder))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="The tune bench at every corner with 0 to 75 fF of wiring "
                                                 "added on each tank-1 node.")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build" / "study" / "band")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    netlist = read_design(FtVco, args.design).spice()
    corners = read_corners()

    # Run every corner and wiring value in its own folder
    jobs = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, corner in corners.items():
            for wiring in WIRING:
                folder = args.out / f"{name}_{wiring * 1e15:g}f"
                jobs[(name, wiring)] = pool.submit(band, netlist, corner, wiring, folder)
        results = {key: job.result() for key, job in jobs.items()}

    print("corner  wiring (fF a side)  f0_min (GHz)  f0_max (GHz)  range (%)")
    for (name, wiring), figures in results.items():
        print(f"{name:6}  {wiring * 1e15:18g}  {figures['f0_min_ghz']:12.3f}  {figures['f0_max_ghz']:12.3f}  "
              f"{figures['tuning_range_pct']:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
