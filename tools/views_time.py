# VCO views against KLayout alone

import argparse
import gc
import json
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from desta import kit
from desta.block import DesignError, FtVco, read_design

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "ftvco.toml"
REPEATS = 5

# Largest ratio of the views' time to KLayout's that the requirement allows. It is printed, not enforced.
LIMIT = 3.0


class BenchmarkError(RuntimeError):
    pass


@dataclass(frozen=True)
class Use:
    """One kit PCell placed in the block: declaration name, parameters and place in the top cell."""
    name: str
    params: dict
    trans: db.ICplxTrans

    @property
    def variant(self) -> tuple:
        return self.name, tuple(sorted((key, repr(value)) for key, value in self.params.items()))


def library_variants() -> set[int]:
    """The kit library's own cells for the PCell variants that live layouts use."""
    return {cell.cell_index() for cell in kit.load_library().layout().each_cell()}


# Views

def write_views(spec: Path, folder: Path) -> tuple[float, int]:
    """Seconds to build the VCO from its design file and write all its views, and the variants the kit built."""
    before = library_variants()
    start = time.perf_counter()
    vco = read_design(FtVco, spec)
    vco.write_all(folder)
    seconds = time.perf_counter() - start
    return seconds, len(library_variants() - before)


def pcell_uses(gds: Path, top: str) -> list[Use]:
    """Every kit PCell under the top cell, once for each place it is used."""
    if not gds.is_file():
        raise BenchmarkError(f"layout missing: {gds}")
    layout = kit.new_layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BenchmarkError(f"{gds} can't be read: {error}")
    cell = layout.cell(top)
    if cell is None:
        raise BenchmarkError(f"{gds} has no cell {top}")

    uses = []

    def visit(parent: db.Cell, trans: db.ICplxTrans):
        for instance in parent.each_inst():
            for place in instance.cell_inst.each_cplx_trans():
                if instance.is_pcell():
                    declaration = instance.pcell_declaration()
                    uses.append(Use(declaration.name(), dict(instance.pcell_parameters_by_name()), trans * place))
                else:
                    visit(instance.cell, trans * place)

    visit(cell, db.ICplxTrans())
    if not uses:
        raise BenchmarkError(f"{gds} holds no kit PCell under {top}, so there is nothing to compare with")
    return uses


# KLayout alone

def place_pcells(uses: list[Use]) -> tuple[float, int, int]:
    """Seconds for KLayout to place every use in a new layout, its variants, and the variants the kit built.

    Uses with the same parameters share one variant in one layout. The kit library also hands an existing
    variant to a new layout while another live layout still holds it, so a layout left over from the views
    would make this trivially fast. Each call starts from a new layout, and the caller fails a run in which
    the library built fewer variants than the layout holds.
    """
    before = library_variants()
    start = time.perf_counter()
    layout = kit.new_layout()
    top = layout.create_cell(FtVco.name)
    for use in uses:
        cell = layout.create_cell(use.name, kit.LIBRARY, use.params)
        if cell is None:
            raise BenchmarkError(f"kit PCell {use.name} not found in {kit.LIBRARY}")
        top.insert(db.CellInstArray(cell.cell_index(), use.trans))
    seconds = time.perf_counter() - start
    return seconds, layout.cells() - 1, len(library_variants() - before)


def require_built(what: str, built: int, variants: int) -> None:
    if built < variants:
        raise BenchmarkError(f"{what}: the kit library built {built} of the {variants} PCell variants and took "
                             f"the rest from a layout still alive, so the time leaves out their building")


# Summary

def summary(views: list[float], klayout: list[float]) -> dict:
    if not views or not klayout:
        raise BenchmarkError("no repeat timed")
    views_s, klayout_s = min(views), min(klayout)
    if not klayout_s > 0:
        raise BenchmarkError(f"KLayout alone took {klayout_s} s, so there is no ratio")
    return {"views_s": views_s, "klayout_s": klayout_s, "ratio": views_s / klayout_s}


def measure(spec: Path, folder: Path, repeats: int) -> dict:
    if repeats < 1:
        raise BenchmarkError(f"{repeats} repeats asked; at least 1 is needed")
    if not hasattr(FtVco, "write_all"):
        raise BenchmarkError("FtVco has no write_all, so the block's views can't be written")
    kit.load_library()
    gc.collect()
    print(f"views_time: {FtVco.name} from {spec}, least of {repeats} repeat(s), kit library loaded beforehand")

    # Collect the PCells of a first written layout
    seconds, count = write_views(spec, folder / "repeat1")
    gc.collect()
    gds = folder / "repeat1" / f"{FtVco.name}.gds"
    uses = pcell_uses(gds, FtVco.name)
    gc.collect()
    variants = len({use.variant for use in uses})
    kinds = Counter(use.name for use in uses)
    print(f"pcells: {len(uses)} uses of {variants} variants in {gds.name} "
          f"({', '.join(f'{name} {count}' for name, count in sorted(kinds.items()))})")

    # Alternate the two, so that a change of the machine's load bears on both alike; each views repeat
    # builds a new VCO whose layouts are freed before the next
    views, klayout = [], []
    for repeat in range(1, repeats + 1):
        if repeat > 1:
            seconds, count = write_views(spec, folder / f"repeat{repeat}")
            gc.collect()
        require_built(f"views repeat {repeat}", count, variants)
        views.append(seconds)
        print(f"views: repeat {repeat}, {seconds:.3f} s to build and write all, {count} kit PCell variants built")

        seconds_alone, held, built = place_pcells(uses)
        gc.collect()
        if held != variants:
            raise BenchmarkError(f"klayout repeat {repeat}: the layout holds {held} variants, not the {variants} "
                                 f"of {gds.name}")
        require_built(f"klayout repeat {repeat}", built, variants)
        klayout.append(seconds_alone)
        print(f"klayout: repeat {repeat}, {seconds_alone:.3f} s, {built} kit PCell variants built")

    result = summary(views, klayout)
    return {"cell": FtVco.name, "spec": str(spec), "writer": f"{FtVco.__name__}.write_all", "repeats": repeats,
            "views_repeats_s": views, "klayout_repeats_s": klayout, **result, "limit": LIMIT,
            "pcell_uses": len(uses), "pcell_variants": variants}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python tools/views_time.py",
                                     description="Time writing the VCO's views against KLayout placing its PCells")
    parser.add_argument("--spec", type=Path, default=SPEC, help="design file (default spec/ftvco.toml)")
    parser.add_argument("--repeat", type=int, default=REPEATS, help=f"repeats of each (default {REPEATS})")
    parser.add_argument("--folder", type=Path, help="scratch folder for the views (default a temporary one)")
    parser.add_argument("--json", type=Path, help="write the times to this file")
    args = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory(prefix="views-time-") as scratch:
            result = measure(args.spec, args.folder or Path(scratch), args.repeat)
    except (BenchmarkError, DesignError, kit.KitError) as error:
        print(f"views_time: error: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"views_time: error: the views could not be written: {error}", file=sys.stderr)
        return 1

    print(f"views_s = {result['views_s']:.4f}")
    print(f"klayout_s = {result['klayout_s']:.4f}")
    print(f"ratio = {result['ratio']:.3f} (the requirement is at most {LIMIT:g})")
    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(result, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
