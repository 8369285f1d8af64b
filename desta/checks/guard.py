# Guard-ring layout check

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from desta import kit
from desta.prim.base import GUARDS

KEYS = ("class", "kind", "cell", "ports", "params")
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "IND", "PolyRes")
SIDES = ("left", "bottom", "right", "top")
OPEN = "no closed substrate-tie ring around the devices"
OPEN_WELL = "no closed ntap ring in NWell around the devices"
TIES = ("ptap", "ntap")
POLARITY_TIES = {"nmos": "ptap", "pmos": "ntap"}
NO_DEVICE = "no MOS device, resistor body or spiral inductor found"

# Widest cut in the ring of a spiral, in nm, which keeps the spiral's field from driving a loop
# current; the check keeps its own figure so that a wider cut drawn by the generator fails
SPIRAL_CUT = 2000


class InputError(RuntimeError):
    """A description or layout that the check cannot read."""


@dataclass
class Result:
    cell: str
    asked: bool
    problems: list[str] = field(default_factory=list)
    rings: int = 0
    sides: int = 0

    @property
    def ok(self) -> bool:
        return not self.problems

    def line(self) -> str:
        if not self.asked:
            return f"check-guard: {self.cell} no ring asked"
        if self.problems:
            return f"check-guard: FAIL {self.cell}: {'; '.join(self.problems)}"
        plural = "" if self.rings == 1 else "s"
        return f"check-guard: {self.cell} ring closed, {self.rings} ring{plural}, {self.sides} sides contacted"


def read_description(path: Path) -> dict:
    try:
        description = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: unreadable description: {error}") from error
    if not isinstance(description, dict):
        raise InputError(f"{path}: description is not a JSON object")
    missing = [key for key in KEYS if key not in description]
    if missing:
        raise InputError(f"{path}: description lacks {', '.join(missing)}")
    if not isinstance(description["cell"], str) or not isinstance(description["params"], dict):
        raise InputError(f"{path}: cell must be a name and params an object")
    guard = description["params"].get("guard", "none")
    if guard not in GUARDS:
        raise InputError(f"{path}: unknown guard {guard!r}; expected one of {', '.join(GUARDS)}")
    params = description["params"]
    if "tie" in params and params["tie"] not in TIES:
        raise InputError(f"{path}: unknown tie {params['tie']!r}; expected one of {', '.join(TIES)}")
    if "polarity" in params and params["polarity"] not in POLARITY_TIES:
        raise InputError(f"{path}: unknown polarity {params['polarity']!r}; expected one of {', '.join(POLARITY_TIES)}")
    return description


def tie_kind(params: dict, shapes: dict[str, db.Region]) -> str:
    """The ring's tie: from the tie or polarity field, else ntap for a cell of PMOS gates only."""
    if "tie" in params:
        return params["tie"]
    if "polarity" in params:
        return POLARITY_TIES[params["polarity"]]
    gates = shapes["GatPoly"] & shapes["Activ"]
    pmos = gates & shapes["pSD"]
    if not pmos.is_empty() and (gates - shapes["pSD"]).is_empty():
        return "ntap"
    return "ptap"


def load_cell(path: Path, name: str) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise InputError(f"{path}: GDS missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS: {error}") from error
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        raise InputError(f"{path}: no top cell {name}")
    return layout, cell


def holes(region: db.Region) -> list[tuple[db.Polygon, db.Region]]:
    """Every hole of a region's merged polygons, filled, with its polygon."""
    found = []
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            found.append((polygon, db.Region(db.Polygon(list(polygon.each_point_hole(index))))))
    return found


def bridged(region: db.Region, cut: int) -> db.Region:
    """The region with every gap of at most cut nm filled."""
    if not cut:
        return region.merged()
    half = cut // 2
    return region.sized(half).sized(-half).merged()


def outside(devices: db.Region, region: db.Region) -> int:
    """Count the device shapes that no hole of region holds."""
    return devices.not_inside(sum((hole for _, hole in holes(region)), db.Region())).count()


def contacted_sides(cuts: db.Region, box: db.Box) -> set[str]:
    """Sides of box with a contact beside them; corner contacts count for none."""
    sides = set()
    for cut in (polygon.bbox() for polygon in cuts.each()):
        along = cut.bottom < box.top and cut.top > box.bottom
        across = cut.left < box.right and cut.right > box.left
        beyond = (cut.right <= box.left, cut.top <= box.bottom, cut.left >= box.right, cut.bottom >= box.top)
        facing = (along, across, along, across)
        sides.update(side for side, out, level in zip(SIDES, beyond, facing) if out and level)
    return sides


def check_cell(path) -> Result:
    path = Path(path)
    description = read_description(path)
    name = description["cell"]
    layout, cell = load_cell(path.with_suffix(".gds"), name)
    if description["params"].get("guard", "none") != "ring":
        return Result(name, asked=False)
    result = Result(name, asked=True)

    # Flatten the layers
    shapes = {key: db.Region(cell.begin_shapes_rec(kit.layer(layout, key))) for key in LAYERS}
    gates = shapes["GatPoly"] & shapes["Activ"]
    if tie_kind(description["params"], shapes) == "ntap":
        tie = ((shapes["Activ"] - shapes["pSD"]) & shapes["NWell"]).merged()
        diffusion = shapes["Activ"] & shapes["pSD"]
        problem = OPEN_WELL
    else:
        tie = (shapes["Activ"] & shapes["pSD"]).merged()
        diffusion = shapes["Activ"] - shapes["pSD"]
        problem = OPEN
    devices = (gates + diffusion + shapes["IND"] + shapes["PolyRes"]).merged()
    if devices.is_empty():
        result.problems.append(NO_DEVICE)
        return result

    # Require the tie and its Metal1 to close around the devices; a spiral's ring may be cut once
    cut = SPIRAL_CUT if description["kind"] == "inductor" else 0
    closed = bridged(tie, cut)
    loose = outside(devices, closed)
    if loose:
        result.problems.append(f"{problem} ({loose} of {devices.count()} device shapes outside)")
        return result
    metal = shapes["Metal1"] & tie
    loose = outside(devices, bridged(metal, cut))
    if loose:
        result.problems.append(f"ring Metal1 is not closed around the devices ({loose} device shapes outside)")

    # Look for contacts on every side of each hole
    rings = set()
    for polygon, hole in holes(closed):
        if devices.inside(hole).is_empty():
            continue
        rings.add(polygon)
        if cut:
            for opening, region in ((problem, tie), ("ring Metal1 is not closed", metal)):
                pieces = region.interacting(db.Region(polygon)).merged().count()
                if pieces > 1:
                    result.problems.append(f"{opening}: cut in {pieces} places, and a spiral's ring "
                                           f"may be cut once, by at most {cut} nm")
        sides = contacted_sides(shapes["Cont"].inside(metal & db.Region(polygon)), hole.bbox())
        result.sides += len(sides)
        result.problems += [f"no contact on the ring's {side} side" for side in SIDES if side not in sides]
    result.rings = len(rings)
    return result


def descriptions(target: Path) -> list[Path]:
    if target.is_dir():
        return sorted(target.glob("*.json"))
    if target.is_file():
        return [target]
    raise InputError(f"{target}: no such folder or description")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="check-guard", description="Check the guard ring of every described cell.")
    parser.add_argument("targets", nargs="+", type=Path, help="folder of CELL.json and CELL.gds, or one CELL.json")
    arguments = parser.parse_args(argv)

    # Gather the descriptions
    paths, errors = [], 0
    for target in arguments.targets:
        try:
            paths += descriptions(target)
        except InputError as error:
            print(f"check-guard: ERROR {error}")
            errors += 1
    if not paths and not errors:
        print("check-guard: ERROR no description found")
        errors += 1

    # Check each cell
    results = []
    for path in paths:
        try:
            results.append(check_cell(path))
            print(results[-1].line(), flush=True)
        except InputError as error:
            print(f"check-guard: ERROR {error}", flush=True)
            errors += 1
    failed = sum(not result.ok for result in results)

    print(f"check-guard: {len(paths)} descriptions, {len(results) - failed} passed, {failed} failed, {errors} errors")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
