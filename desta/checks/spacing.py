# Wide-line spacing check

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from desta import kit


class InputError(RuntimeError):
    """A layout that the check cannot read."""


@dataclass(frozen=True)
class Rule:
    """Least space beside a line wider than width, where the two run side by side for more than run.
    Widths, spaces and runs are in nm."""
    name: str
    metal: str
    space: int
    width: int
    run: int
    excluded: str | None = None

    @property
    def text(self) -> str:
        return (f"Min. space beside a {self.metal} line wider than {self.width / 1000:g} um, over a run of more "
                f"than {self.run / 1000:g} um, is {self.space / 1000:g} um")


def nm(key: str) -> int:
    return round(kit.deck_rule(key) * 1000)


def rules() -> list[Rule]:
    """The kit's width-dependent space rules of every metal, with the values of its DRC deck."""
    found = [Rule("M1.e", "Metal1", nm("M1_e"), nm("M1_e_w"), nm("M1_e_cr")),
             Rule("M1.f", "Metal1", nm("M1_f"), nm("M1_f_w"), nm("M1_f_cr"))]
    for number in range(2, 6):
        found += [Rule(f"M{number}.e", f"Metal{number}", nm("Mn_e"), nm("Mn_e_w"), nm("Mn_e_cr")),
                  Rule(f"M{number}.f", f"Metal{number}", nm("Mn_f"), nm("Mn_f_w"), nm("Mn_f_cr"))]

    # A spiral's own turns, under IND, do not count as wide lines
    found.append(Rule("TM2.bR", "TopMetal2", nm("TM2_bR"), nm("TM2_bR_w"), nm("TM2_bR_cr"), excluded="IND"))
    return found


@dataclass
class Finding:
    rule: Rule
    places: list[db.DPoint]
    least: float

    def line(self, cell: str) -> str:
        shown = ", ".join(f"({place.x:g}, {place.y:g})" for place in self.places[:3])
        more = f" and {len(self.places) - 3} more" if len(self.places) > 3 else ""
        return (f"check-spacing: FAIL {cell}/{self.rule.name}: {len(self.places)} of '{self.rule.text}' at "
                f"{shown}{more}; least space {self.least:.3f} um")


@dataclass
class Result:
    cell: str
    findings: list[Finding] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.findings

    def lines(self) -> list[str]:
        if self.ok:
            return [f"check-spacing: {self.cell} clean"]
        return [finding.line(self.cell) for finding in self.findings]


def merged(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    region = db.Region()
    index = layout.find_layer(*kit.LAYERS[name])
    if index is not None:
        region.insert(top.begin_shapes_rec(index))
    region.merge()
    return region


def check_rule(layout: db.Layout, top: db.Cell, rule: Rule) -> Finding | None:
    metal = merged(layout, top, rule.metal)
    if metal.is_empty():
        return None

    # Keep the parts wider than the rule's width: a line exactly that wide vanishes when shrunk by half
    candidates = metal - merged(layout, top, rule.excluded) if rule.excluded else metal
    wide = candidates.sized(-rule.width // 2).sized(rule.width // 2)
    if wide.is_empty():
        return None

    # The wide parts lie inside the metal, so shielding must be off, or their own edges hide every neighbour
    pairs = metal.separation_check(wide, rule.space, False, db.Metrics.Euclidian, None, rule.run + 1, None, False)
    if pairs.is_empty():
        return None

    # Both lines of a pair may be wide, so the same gap can come back once from each side
    places, least = {}, None
    for pair in pairs.each():
        centre = pair.bbox().center()
        places.setdefault((centre.x, centre.y), centre.to_dtype(layout.dbu))
        distance = pair.distance() * layout.dbu
        least = distance if least is None else min(least, distance)
    return Finding(rule, sorted(places.values(), key=lambda point: (point.x, point.y)), least)


def check_layout(layout: db.Layout, top: db.Cell) -> Result:
    findings = [found for rule in rules() if (found := check_rule(layout, top, rule))]
    return Result(top.name, findings)


def read(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise InputError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def check_file(path: Path) -> Result:
    layout, top = read(path)
    return check_layout(layout, top)


def layouts(target: Path) -> list[Path]:
    if target.is_dir():
        return sorted(target.glob("*.gds"))
    if target.suffix == ".gds" or not target.exists():
        return [target]
    raise InputError(f"{target}: not a folder or a .gds file")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="check-spacing", description="Check the kit's width-dependent metal space "
                                     "rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) on every layout.")
    parser.add_argument("targets", nargs="+", type=Path, help="folder of CELL.gds files, or one CELL.gds")
    arguments = parser.parse_args(argv)

    # Gather the layouts
    paths, errors = [], 0
    for target in arguments.targets:
        try:
            found = layouts(target)
        except InputError as error:
            print(f"check-spacing: ERROR {error}", flush=True)
            errors += 1
            continue
        if not found:
            print(f"check-spacing: ERROR {target}: no layout found", flush=True)
            errors += 1
        paths += found

    # Check each layout
    results = []
    for path in paths:
        try:
            results.append(check_file(path))
        except InputError as error:
            print(f"check-spacing: ERROR {error}", flush=True)
            errors += 1
            continue
        for line in results[-1].lines():
            print(line, flush=True)

    failed = sum(not result.ok for result in results)
    print(f"check-spacing: {len(paths)} layouts, {len(results) - failed} clean, {failed} failed, {errors} errors")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
