# Start-up margin in the kit's quasi-static and RF models

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from desta.block import FtVco, read_design
from desta.measure import startup
from desta.prim import CrossPair
from desta.spice import ROOT, read_corners
from desta.units import parse_si

DESIGN = ROOT / "spec" / "ftvco.toml"

# Models of each run: which devices go finger by finger into the kit's RF model
MODELS = ("quasi-static", "rf varactors", "rf varactors and pair")


def rewrite(model: str, expected: startup.Varactors):
    """The flattened netlist's rewrite for a model, None for the quasi-static one."""
    if model == "quasi-static":
        return None
    if model == "rf varactors":
        return lambda flat: startup.rf_varactors(flat, expected)
    if model == "rf varactors and pair":
        return lambda flat: startup.rf_devices(flat, expected)
    raise ValueError(f"no model {model!r}; the models are {', '.join(MODELS)}")


def sample(netlist: str, corner, folder: Path, model: str = "quasi-static",
           expected: startup.Varactors | None = None) -> list[startup.Setting]:
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells, header = folder / "cells.spice", folder / "header.spice"
    cells.write_text(netlist)
    header.write_text(corner.header())
    return startup.measure(cells, header, folder, rewrite=rewrite(model, expected))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="The startup bench at every corner with every device in the "
                                                 "kit's quasi-static model, with the varactors in its RF model, "
                                                 "and with the pair in it too.")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--netlist", type=Path, default=None,
                        help="cells with .subckt ftvco to run instead of the design's schematic, such as the "
                             "extracted netlist")
    parser.add_argument("--core", metavar="W,NF", default=None,
                        help="replace the cross pair, for example 16u,8 for a quarter of its width")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build" / "study" / "margin")
    args = parser.parse_args(argv)
    vco = read_design(FtVco, args.design)
    if args.core:
        width, fingers = args.core.split(",")
        vco = dataclasses.replace(vco, core=CrossPair(w=parse_si(width), nf=int(fingers)))
        print(f"cross pair replaced by {vco.core.name}")
    netlist = args.netlist.read_text() if args.netlist else vco.spice()
    expected = startup.Varactors.of(vco)

    # Run each corner and model in its own folder
    with ThreadPoolExecutor(6) as pool:
        jobs = {(name, model): pool.submit(sample, netlist, corner, args.out / f"{name}_{model.replace(' ', '_')}",
                                           model, expected)
                for name, corner in read_corners().items() for model in MODELS}
        results = {key: job.result() for key, job in jobs.items()}

    print("corner  model                  worst setting  f (GHz)  Goff (mS)  Re Yon (mS)  margin")
    for (name, model), settings in results.items():
        low = startup.worst(settings)
        print(f"{name:6}  {model:21}  {low.name:13}  {low.f_res / 1e9:7.3f}  {low.goff * 1e3:9.3f}  "
              f"{low.re_yon * 1e3:11.3f}  {low.margin:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
