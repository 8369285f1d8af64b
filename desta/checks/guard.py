# Guard-ring layout check

import argparse
import json
import sys
from collections.abc import Iterator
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
    tied: bool = False

    @property
    def ok(self) -> bool:
        return not self.problems

    def line(self) -> str:
        if self.problems:
            return f"check-guard: FAIL {self.cell}: {'; '.join(self.problems)}"
        if not self.asked:
            return f"check-guard: {self.cell} no ring asked"
        plural = "" if self.rings == 1 else "s"
        closed = "tied by the block's ring" if self.tied else "ring closed"
        return f"check-guard: {self.cell} {closed}, {self.rings} ring{plural}, {self.sides} sides contacted"


def read_json(path: Path) -> dict:
    try:
        description = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: unreadable description: {error}") from error
    if not isinstance(description, dict):
        raise InputError(f"{path}: description is not a JSON object")
    return description


def validate(description: dict, where: str) -> dict:
    """Require a primitive description that the ring rules can read."""
    missing = [key for key in KEYS if key not in description]
    if missing:
        raise InputError(f"{where}: description lacks {', '.join(missing)}")
    if not isinstance(description["cell"], str) or not isinstance(description["params"], dict):
        raise InputError(f"{where}: cell must be a name and params an object")
    guard = description["params"].get("guard", "none")
    if guard not in GUARDS:
        raise InputError(f"{where}: unknown guard {guard!r}; expected one of {', '.join(GUARDS)}")
    params = description["params"]
    if "tie" in params and params["tie"] not in TIES:
        raise InputError(f"{where}: unknown tie {params['tie']!r}; expected one of {', '.join(TIES)}")
    if "polarity" in params and params["polarity"] not in POLARITY_TIES:
        raise InputError(f"{where}: unknown polarity {params['polarity']!r}; expected one of {', '.join(POLARITY_TIES)}")
    return description


def read_description(path: Path) -> dict:
    return validate(read_json(path), str(path))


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


def flatten(layout: db.Layout, cell: db.Cell, place: db.ICplxTrans | None = None) -> dict[str, db.Region]:
    """The cell's shapes on every checked layer, through its hierarchy, moved by place."""
    shapes = {key: db.Region(cell.begin_shapes_rec(kit.layer(layout, key))) for key in LAYERS}
    if place is None:
        return shapes
    return {key: region.transformed(place) for key, region in shapes.items()}


def own_shapes(layout: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    """The shapes drawn in the cell itself, without its instances."""
    return {key: db.Region(cell.shapes(kit.layer(layout, key))) for key in LAYERS}


def check_shapes(result: Result, shapes: dict[str, db.Region], part: dict) -> Result:
    """Apply the ring rules to flattened shapes, in place on result."""
    gates = shapes["GatPoly"] & shapes["Activ"]
    if tie_kind(part["params"], shapes) == "ntap":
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
    cut = SPIRAL_CUT if part["kind"] == "inductor" else 0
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


def check_cell(path) -> Result:
    path = Path(path)
    description = read_description(path)
    name = description["cell"]
    layout, cell = load_cell(path.with_suffix(".gds"), name)
    if description["params"].get("guard", "none") != "ring":
        return Result(name, asked=False)
    return check_shapes(Result(name, asked=True), flatten(layout, cell), description)


# Blocks

def read_block(path: Path) -> tuple[dict, dict[str, dict]]:
    """A block description and its primitive descriptions by cell name."""
    description = read_json(path)
    for key, kind, called in (("cell", str, "string"), ("parts", dict, "object"), ("instances", list, "array")):
        if key not in description:
            raise InputError(f"{path}: block description lacks {key}")
        if not isinstance(description[key], kind):
            raise InputError(f"{path}: {key} must be a JSON {called}")
    if not description["instances"]:
        raise InputError(f"{path}: no instances")

    # Take every part that names a cell; other fields (a placement table) hold no primitive
    parts = {}
    for field_name, part in description["parts"].items():
        if isinstance(part, dict) and "cell" in part:
            validate(part, f"{path}: part {field_name}")
            if part["cell"] in parts and parts[part["cell"]]["params"] != part["params"]:
                raise InputError(f"{path}: part {field_name}: cell {part['cell']} described twice with other params")
            parts[part["cell"]] = part

    names = set()
    for index, entry in enumerate(description["instances"]):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not isinstance(entry.get("cell"), str):
            raise InputError(f"{path}: instance {index + 1} needs a name and a cell")
        if entry["name"] in names:
            raise InputError(f"{path}: instance {entry['name']} described twice")
        names.add(entry["name"])
        if entry["cell"] not in parts:
            raise InputError(f"{path}: instance {entry['name']}: cell {entry['cell']} is none of the parts")
    return description, parts


def placements(top: db.Cell) -> tuple[dict[str, list[db.Instance]], list[db.Instance]]:
    """The top cell's instances by their name (GDS property 1), and those without one."""
    named, unnamed = {}, []
    for instance in top.each_inst():
        name = instance.property(kit.INSTANCE_KEY)
        if name is None or str(name) == "":
            unnamed.append(instance)
        else:
            named.setdefault(str(name), []).append(instance)
    return named, unnamed


def check_instance(layout: db.Layout, top: db.Cell, entry: dict, part: dict, placed: list[db.Instance]) -> Result:
    name = entry["name"]
    guard = part["params"].get("guard")
    result = Result(name, asked=guard is not None)
    copies = sum(instance.size() for instance in placed)
    if copies == 0:
        result.problems.append(f"not placed in {top.name}")
        return result
    if copies > 1:
        result.problems.append(f"placed {copies} times")
        return result
    instance = placed[0]
    if instance.cell.name != entry["cell"]:
        result.problems.append(f"placed cell {instance.cell.name} is not the described {entry['cell']}")
    if guard is None:
        return result

    # Check a ring of its own on this copy, or for guard none, the block's ring around it
    shapes = flatten(layout, instance.cell, instance.cplx_trans)
    if guard == "ring":
        return check_shapes(result, shapes, part)
    block = own_shapes(layout, top)
    tied = check_shapes(Result(name, asked=True), {key: shapes[key] + block[key] for key in LAYERS}, part)
    result.problems += [f"guard none and the block's ring: {problem}" for problem in tied.problems]
    result.rings, result.sides, result.tied = tied.rings, tied.sides, True
    return result


def check_block(path) -> Iterator[Result]:
    """One result for each described instance, then one for each stray placement."""
    path = Path(path)
    description, parts = read_block(path)
    layout, top = load_cell(path.with_suffix(".gds"), description["cell"])
    named, unnamed = placements(top)
    for entry in description["instances"]:
        yield check_instance(layout, top, entry, parts[entry["cell"]], named.get(entry["name"], []))

    # Fail placements that the description cannot account for
    described = {entry["name"] for entry in description["instances"]}
    for name, placed in named.items():
        if name not in described:
            cells = ", ".join(sorted({instance.cell.name for instance in placed}))
            yield Result(name, asked=True, problems=[f"placed ({cells}) but not an instance of the description"])
    for instance in unnamed:
        where = instance.dcplx_trans.disp
        yield Result(f"{instance.cell.name} at ({where.x:g}, {where.y:g}) um", asked=True,
                     problems=["placed without an instance name (GDS property 1)"])


def descriptions(target: Path) -> list[Path]:
    if target.is_dir():
        return sorted(target.glob("*.json"))
    if target.is_file():
        return [target]
    raise InputError(f"{target}: no such folder or description")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="check-guard", description="Check the guard ring of every described cell "
                                     "or block instance.")
    parser.add_argument("targets", nargs="*", type=Path, help="folder of CELL.json and CELL.gds, or one CELL.json")
    parser.add_argument("--block", action="append", type=Path, default=[], metavar="BLOCK.json",
                        help="block description, beside its BLOCK.gds; may be given more than once")
    arguments = parser.parse_args(argv)
    if not arguments.targets and not arguments.block:
        parser.error("give a folder or description, or --block BLOCK.json")

    # Gather the descriptions
    paths, errors = [], 0
    for target in arguments.targets:
        try:
            paths += descriptions(target)
        except InputError as error:
            print(f"check-guard: ERROR {error}")
            errors += 1
    if arguments.targets and not paths and not errors:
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

    # Check each block's instances
    instances = 0
    for path in arguments.block:
        try:
            for result in check_block(path):
                results.append(result)
                instances += 1
                print(result.line(), flush=True)
        except InputError as error:
            print(f"check-guard: ERROR {error}", flush=True)
            errors += 1
    failed = sum(not result.ok for result in results)

    counts = []
    if arguments.targets:
        counts.append(f"{len(paths)} descriptions")
    if arguments.block:
        plural = "" if len(arguments.block) == 1 else "s"
        counts.append(f"{len(arguments.block)} block{plural}, {instances} instances")
    print(f"check-guard: {', '.join(counts)}, {len(results) - failed} passed, {failed} failed, {errors} errors")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
