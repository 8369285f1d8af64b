# Start-up margin with the varactors in the kit's RF model

import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from desta.analysis.corner import ROOT, read_corners
from desta.block import FtVco, read_design
from desta.measure import startup
from desta.prim import CrossPair
from desta.units import parse_si

DESIGN = ROOT / "spec" / "ftvco.toml"


def rf_varactors(netlist: str, vco: FtVco) -> str:
    """The netlist with each varactor finger a device of its own in the kit's RF model (rfmode 1).

    The kit's quasi-static model leaves out the channel's distributed resistance, which is most of a
    varactor's loss at 8 GHz; the RF model is simulated finger by finger.
    """
    part = vco.varactor
    finger = part.w / part.nf * 1e6
    pattern = re.compile(rf"^(XV c g c vss sg13_lv_nmos) w=\S+ (l=\S+) ng={part.nf} m=1$", re.MULTILINE)
    text, count = pattern.subn(lambda match: f"{match[1]} w={finger:g}u {match[2]} ng=1 m={part.nf} rfmode=1",
                               netlist)
    if count != 1:
        raise RuntimeError(f"expected one varactor device line in {part.name}, found {count}")
    return text


def sample(netlist: str, corner, folder: Path) -> list[startup.Setting]:
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells, header = folder / "cells.spice", folder / "header.spice"
    cells.write_text(netlist)
    header.write_text(corner.header())
    return startup.measure(cells, header, folder)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="The startup bench at every corner with the varactors in the "
                                                 "kit's quasi-static model (as signed off) and in its RF model.")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--core", metavar="W,NF", default=None,
                        help="replace the cross pair, for example 16u,8 for a quarter of its width")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build" / "study" / "margin")
    args = parser.parse_args(argv)
    vco = read_design(FtVco, args.design)
    if args.core:
        width, fingers = args.core.split(",")
        vco = dataclasses.replace(vco, core=CrossPair(w=parse_si(width), nf=int(fingers)))
        print(f"cross pair replaced by {vco.core.name}")
    models = {"quasi-static": vco.spice(), "rf": rf_varactors(vco.spice(), vco)}

    # Run each corner and model in its own folder
    with ThreadPoolExecutor(6) as pool:
        jobs = {(name, model): pool.submit(sample, text, corner, args.out / f"{name}_{model}")
                for name, corner in read_corners().items() for model, text in models.items()}
        results = {key: job.result() for key, job in jobs.items()}

    print("corner  varactor model  worst setting  Goff (mS)  Re Yon (mS)  margin")
    for (name, model), settings in results.items():
        low = startup.worst(settings)
        print(f"{name:6}  {model:14}  {low.name:13}  {low.goff * 1e3:9.3f}  {low.re_yon * 1e3:11.3f}  "
              f"{low.margin:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
