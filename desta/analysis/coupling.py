# Mutual inductance of placed coils

import argparse
import math
import re
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as db
import numpy as np

from desta import kit
from desta.analysis import is_number
from desta.analysis.inductor import F_LOW, MU0, Geometry, corners, fit, inductance_at, lib_text
from desta.block import DesignError, FtVco, read_design
from desta.block.place import Place
from desta.prim.inductor import Inductor, spiral_centre
from desta.spice import ROOT

DESIGN = ROOT / "spec" / "ftvco.toml"

CORNER = "tt"

# Deck markers and the block instance that holds the coils in the benches
BEGIN = "* coil coupling: begin"
END = "* coil coupling: end"
BLOCK = "xdut"
COIL_NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# Metals of the current path, and the slack on lengths read from the drawing in nm
METALS = ("TopMetal2", "TopMetal1")
SLACK = 10

# Gauss-Legendre points on each piece of a segment, and the most pieces one segment is cut into
POINTS = 8
MOST_PIECES = 1024


class CouplingError(ValueError):
    pass


# Current path from the drawing

@dataclass
class Piece:
    metal: str
    region: db.Region
    line: list[tuple[float, float]]


def centre_line(polygon: db.Polygon, width: int) -> list[tuple[float, float]]:
    """Centre line in nm of a track of constant width drawn as one polygon with square-cut ends.

    The hull runs along one side from end to end and back along the other, so the vertex after
    one end edge pairs with the vertex before it, and so on to the other end. Each pair is the
    inner and outer corner of a mitred bend, whose midpoint lies on the centre line.
    """
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    count = len(points)
    if count < 4 or count % 2:
        raise kit.KitError(f"{polygon}: {count} corners, not a track with two ends")
    half = count // 2

    def edge(index: int) -> float:
        first, second = points[index % count], points[(index + 1) % count]
        return math.dist(first, second)

    found = []
    for start in range(half):
        if abs(edge(start) - width) > SLACK or abs(edge(start + half) - width) > SLACK:
            continue
        pairs = [(points[(start + 1 + index) % count], points[(start - index) % count]) for index in range(half)]
        if all(width - SLACK <= math.dist(first, second) <= width * math.sqrt(2) + SLACK for first, second in pairs):
            found.append([((first[0] + second[0]) / 2, (first[1] + second[1]) / 2) for first, second in pairs])
    if len(found) != 1:
        raise kit.KitError(f"{polygon}: {len(found)} readings as a track {width} nm wide, expected one")
    return found[0]


def _pieces(inductor: Inductor) -> tuple[list[Piece], db.Region]:
    canvas = inductor.drawing
    layout = canvas.layout
    width = round(inductor.w * 1e9)
    pieces = []
    for metal in METALS:
        for found in canvas.cell.begin_shapes_rec(kit.layer(layout, metal)):
            shape, trans = found.shape(), found.trans()
            if shape.is_path():
                path = shape.path.transformed(trans)
                if path.width != width:
                    raise kit.KitError(f"{inductor.name}: {metal} path {path} is not {width} nm wide")
                line = [(float(point.x), float(point.y)) for point in path.each_point()]
                polygon = path.polygon()
            elif shape.is_box() or shape.is_polygon():
                polygon = shape.polygon.transformed(trans)
                line = centre_line(polygon, width)
            else:
                raise kit.KitError(f"{inductor.name}: {metal} shape {shape} is neither a path nor a polygon")
            pieces.append(Piece(metal, db.Region(polygon), line))
    vias = db.Region(canvas.cell.begin_shapes_rec(kit.layer(layout, "TopVia2")))
    return pieces, vias


def _touching(first: Piece, second: Piece, vias: db.Region) -> bool:
    if first.metal == second.metal:
        return not first.region.interacting(second.region).is_empty()
    return not (first.region & second.region & vias).is_empty()


def _join(before: list, after: list, width: int) -> None:
    """Move the meeting ends of two pieces to where their centre lines cross, in place.

    Where the metal changes, the pieces overlap by a via array and meet at its middle; two
    TopMetal2 pieces that abut already share the point.
    """
    end, start = np.array(before[-1]), np.array(after[0])
    incoming = end - np.array(before[-2])
    outgoing = np.array(after[1]) - start
    cross = incoming[0] * outgoing[1] - incoming[1] * outgoing[0]
    if abs(cross) <= 1e-9 * np.linalg.norm(incoming) * np.linalg.norm(outgoing):
        meet = (end + start) / 2
    else:
        offset = start - end
        meet = end + incoming * (offset[0] * outgoing[1] - offset[1] * outgoing[0]) / cross
    if max(np.linalg.norm(meet - end), np.linalg.norm(meet - start)) > width + SLACK:
        raise kit.KitError(f"pieces ending at {tuple(end)} and {tuple(start)} nm meet {tuple(meet)}, "
                           "farther than a track width from their ends")
    before[-1] = after[0] = (float(meet[0]), float(meet[1]))
    if np.dot(np.subtract(before[-1], before[-2]), incoming) <= 0 or np.dot(np.subtract(after[1], after[0]),
                                                                           outgoing) <= 0:
        raise kit.KitError(f"the joint at {tuple(meet)} nm turns a piece back on itself")


@cache
def segments(inductor: Inductor) -> np.ndarray:
    """Filaments (n, 2, 3) in m on the track centre lines from LA to LB, in the coil's frame with the
    octagon's centre at the origin. The TopMetal1 leads and underpasses, whose centre lies 5.3 um
    below that of TopMetal2, are taken in the plane of the spiral."""
    if inductor.model != "inductor3":
        raise CouplingError(f"{inductor.name}: only inductor3 coils are read, got {inductor.model}")
    canvas = inductor.drawing
    pins = {pin.port: db.Region(pin.box) for pin in canvas.pins}
    width = round(inductor.w * 1e9)
    pieces, vias = _pieces(inductor)

    def on_pin(port: str) -> list[Piece]:
        return [piece for piece in pieces if not (piece.region & pins[port]).is_empty()]

    # Leave out the centre tap lead, which carries no differential current
    taps = on_pin("lc")
    if len(taps) != 1:
        raise kit.KitError(f"{inductor.name}: {len(taps)} shapes on the LC pin, expected its lead")
    pieces.remove(taps[0])

    # Walk from the LA lead to the LB lead through touching metal and via arrays
    ends = {}
    for port in ("la", "lb"):
        found = on_pin(port)
        if len(found) != 1:
            raise kit.KitError(f"{inductor.name}: {len(found)} shapes on the {port.upper()} pin, expected one lead")
        ends[port] = found[0]
    order = [ends["la"]]
    while order[-1] is not ends["lb"]:
        following = [piece for piece in pieces
                     if not any(piece is seen for seen in order) and _touching(order[-1], piece, vias)]
        if len(following) != 1:
            raise kit.KitError(f"{inductor.name}: the path forks or stops after {len(order)} shapes "
                               f"({len(following)} ways on)")
        order.append(following[0])
    if len(order) != len(pieces):
        raise kit.KitError(f"{inductor.name}: {len(pieces) - len(order)} shapes are off the path LA to LB")

    # Orient each centre line along the walk and join neighbours
    lines = [list(piece.line) for piece in order]
    la_box = next(pin.box for pin in canvas.pins if pin.port == "la")
    if not la_box.contains(db.Point(*map(round, lines[0][0]))):
        lines[0].reverse()
    for before, after in zip(lines, lines[1:]):
        if math.dist(before[-1], after[-1]) < math.dist(before[-1], after[0]):
            after.reverse()
        _join(before, after, width)

    centre = spiral_centre(inductor)
    path = np.array([point for line in lines for point in line[:-1]] + [lines[-1][-1]])
    path = (path - [centre.x, centre.y]) * 1e-9
    pairs = np.stack([path[:-1], path[1:]], axis=1)
    pairs = pairs[np.linalg.norm(pairs[:, 1] - pairs[:, 0], axis=1) > 1e-12]
    found = np.concatenate([pairs, np.zeros(pairs.shape[:2] + (1,))], axis=2)
    found.flags.writeable = False
    return found


def loop(inductor: Inductor, place: Place) -> np.ndarray:
    """The placed path closed from LB back to LA straight across the pins, where the field
    solver's port is and the circuit closes the loop."""
    path = place.apply(segments(inductor))
    return np.concatenate([path, [[path[-1, 1], path[0, 0]]]])


def length(path: np.ndarray) -> float:
    return float(np.linalg.norm(path[:, 1] - path[:, 0], axis=1).sum())


def area(path: np.ndarray) -> float:
    """Signed area in m2 of the path closed from its end to its start, summed over its turns,
    positive for a counter-clockwise path."""
    start, end = path[:, 0], path[:, 1]
    twice = np.sum(start[:, 0] * end[:, 1] - end[:, 0] * start[:, 1])
    twice += path[-1, 1, 0] * path[0, 0, 1] - path[0, 0, 0] * path[-1, 1, 1]
    return float(twice / 2)


# Neumann's formula

def _check_segments(name: str, path) -> np.ndarray:
    path = np.asarray(path, dtype=float)
    if path.ndim != 3 or path.shape[1:] != (2, 3) or not len(path):
        raise ValueError(f"{name}: expected segments as an array (n, 2, 3), got shape {path.shape}")
    if not np.all(np.isfinite(path)):
        raise ValueError(f"{name}: a coordinate is not finite")
    if np.any(np.linalg.norm(path[:, 1] - path[:, 0], axis=1) <= 0):
        raise ValueError(f"{name}: a segment has no length")
    return path


def distances(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """Least distance between each segment of first and each of second, (n, m)."""
    p1, q1 = first[:, None, 0], first[:, None, 1]
    p2, q2 = second[None, :, 0], second[None, :, 1]
    d1, d2, r = q1 - p1, q2 - p2, p1 - p2
    a = np.sum(d1 * d1, axis=-1)
    e = np.sum(d2 * d2, axis=-1)
    b = np.sum(d1 * d2, axis=-1)
    c = np.sum(d1 * r, axis=-1)
    f = np.sum(d2 * r, axis=-1)
    denominator = a * e - b * b

    # Closest points of the two lines, clamped to the segments
    parallel = denominator <= 1e-12 * a * e
    s = np.where(parallel, 0.0, np.clip((b * f - c * e) / np.where(parallel, 1.0, denominator), 0, 1))
    t = (b * s + f) / e
    s = np.where(t < 0, np.clip(-c / a, 0, 1), np.where(t > 1, np.clip((b - c) / a, 0, 1), s))
    t = np.clip(t, 0, 1)
    gap = p1 + s[..., None] * d1 - (p2 + t[..., None] * d2)
    return np.linalg.norm(gap, axis=-1)


def neumann(first, second) -> float:
    """Mutual inductance in H of two paths of straight filaments, (n, 2, 3) in m.

    The integral along each segment of second is the closed form for a straight filament; the
    one along first is Gauss-Legendre, on pieces no longer than the distance to the other
    segment, so that it holds for segments far longer than their gap.
    """
    first = _check_segments("first", first)
    second = _check_segments("second", second)
    start, span = first[:, 0], first[:, 1] - first[:, 0]
    length_first = np.linalg.norm(span, axis=1)
    length_second = np.linalg.norm(second[:, 1] - second[:, 0], axis=1)
    cosine = (span / length_first[:, None]) @ ((second[:, 1] - second[:, 0]) / length_second[:, None]).T
    gap = distances(first, second)
    if np.any(gap <= 0):
        raise ValueError("the two paths touch; Neumann's formula needs filaments apart")

    # Cut a segment of first into 2^n pieces, each no longer than its gap
    pieces = np.maximum(np.ceil(length_first[:, None] / gap), 1)
    if pieces.max() > MOST_PIECES:
        raise ValueError(f"a segment is {pieces.max():.0f} times as long as its gap to the other path, "
                         f"over the {MOST_PIECES} pieces it can be cut into")
    levels = np.exp2(np.ceil(np.log2(pieces))).astype(int)
    nodes, weights = np.polynomial.legendre.leggauss(POINTS)
    total = 0.0
    for level in np.unique(levels):
        i, j = np.nonzero((levels == level) & (np.abs(cosine) > 1e-12))
        if not len(i):
            continue
        t = ((np.arange(level)[:, None] + (nodes[None, :] + 1) / 2) / level).ravel()
        w = np.tile(weights / (2 * level), level)
        points = start[i][:, None, :] + t[None, :, None] * span[i][:, None, :]
        to_start = np.linalg.norm(points - second[j, 0][:, None, :], axis=-1)
        to_end = np.linalg.norm(points - second[j, 1][:, None, :], axis=-1)
        along = length_second[j][:, None]
        inner = np.log1p(2 * along / (to_start + to_end - along))
        total += np.sum(cosine[i, j] * length_first[i] * (inner @ w))
    return float(MU0 / (4 * math.pi) * total)


def dipole(inductor_a: Inductor, place_a: Place, inductor_b: Inductor, place_b: Place) -> float:
    """Mutual inductance in H of two coplanar coils far apart, as two magnetic dipoles."""
    areas = [area(loop(inductor, place)) for inductor, place in ((inductor_a, place_a), (inductor_b, place_b))]
    r = math.hypot(place_b.x - place_a.x, place_b.y - place_a.y)
    return -MU0 * areas[0] * areas[1] / (4 * math.pi * r ** 3)


def mutual(inductor_a: Inductor, place_a: Place, inductor_b: Inductor, place_b: Place) -> float:
    """Mutual inductance in H of two placed coils, positive when a current LA to LB in one puts flux
    through the other in the sense of its own current LA to LB."""
    first, second = loop(inductor_a, place_a), loop(inductor_b, place_b)
    apart = float(distances(first, second).min())
    if apart < (inductor_a.w + inductor_b.w) / 2:
        raise CouplingError(f"{inductor_a.name} at {place_a} and {inductor_b.name} at {place_b}: "
                            f"their tracks overlap ({apart * 1e6:.2f} um between centre lines)")
    return neumann(first, second)


# Model values

def geometry(inductor: Inductor) -> Geometry:
    return Geometry(inductor.model, inductor.w, inductor.s, inductor.d, inductor.turns)


@cache
def corner() -> dict:
    for found in corners():
        if found["name"] == CORNER:
            return found
    raise CouplingError(f"no {CORNER} corner in the limits file")


def inductance(inductor: Inductor) -> float:
    """The model's series-branch inductance in H at 8 GHz, tt corner, which the K elements couple."""
    return inductance_at(geometry(inductor), corner(), F_LOW)


def coupling(inductor_a: Inductor, place_a: Place, inductor_b: Inductor, place_b: Place) -> float:
    m = mutual(inductor_a, place_a, inductor_b, place_b)
    return m / math.sqrt(inductance(inductor_a) * inductance(inductor_b))


@cache
def series_split(model: str) -> int:
    """The divisor of L0 in the library's lseries card, which holds each of L1 and L4."""
    lines = lib_text().splitlines()
    try:
        block = lines[lines.index(next(line for line in lines if line.startswith(f".subckt {model} "))):]
    except StopIteration:
        raise CouplingError(f"no subckt {model} in the inductor library")
    for line in block:
        if line.startswith(".ends"):
            break
        found = re.match(r"^\.model lseries l\(ind=\{\(.*\)/(\d+)\}\)$", line)
        if found:
            return int(found.group(1))
    raise CouplingError(f"subckt {model}: no lseries card of the form ind={{(L0)/n}}")


def series_inductance(inductor: Inductor) -> float:
    """Value in H of the model card lseries, that of L1 and of L4, at tt."""
    return fit(geometry(inductor), corner())[3] / series_split(inductor.model)


def kp(m: float, inductor_a: Inductor, inductor_b: Inductor) -> float:
    """Coefficient of each of the four K elements between (L1, L4) of two coils for a differential M."""
    return m / (4 * math.sqrt(series_inductance(inductor_a) * series_inductance(inductor_b)))


# Bench lines

def check_coils(coils) -> None:
    if not isinstance(coils, dict) or not coils:
        raise CouplingError(f"coils must be a non-empty mapping of name to (Inductor, Place), got {coils!r}")
    for name, entry in coils.items():
        if not isinstance(name, str) or not COIL_NAME.match(name):
            raise CouplingError(f"coil name {name!r} is not a lower-case instance name")
        if (not isinstance(entry, tuple) or len(entry) != 2 or not isinstance(entry[0], Inductor)
                or not isinstance(entry[1], Place)):
            raise CouplingError(f"coil {name}: expected (Inductor, Place), got {entry!r}")


def check_pairs(pairs, coils) -> None:
    if not isinstance(pairs, dict) or not pairs:
        raise CouplingError(f"pairs must be a non-empty mapping of (coil, coil) to a sign, got {pairs!r}")
    seen = set()
    for pair, sign in pairs.items():
        if not isinstance(pair, tuple) or len(pair) != 2 or pair[0] == pair[1]:
            raise CouplingError(f"pair {pair!r}: expected two different coil names")
        for name in pair:
            if name not in coils:
                raise CouplingError(f"pair {pair[0]}, {pair[1]}: no coil named {name!r}")
        if frozenset(pair) in seen:
            raise CouplingError(f"pair {pair[0]}, {pair[1]} is given twice")
        seen.add(frozenset(pair))
        if isinstance(sign, bool) or sign not in (1, -1):
            raise CouplingError(f"pair {pair[0]}, {pair[1]}: sign must be +1 or -1, got {sign!r}")


def pair_rows(coils: dict, pairs: dict) -> list[tuple[str, str, float, int]]:
    """(name_a, name_b, M in H, bench sign) of every pair, in the order given."""
    check_coils(coils)
    check_pairs(pairs, coils)
    return [(a, b, mutual(*coils[a], *coils[b]), int(sign)) for (a, b), sign in pairs.items()]


def _sign(value: float) -> str:
    return "+" if value >= 0 else "-"


def k_lines(rows: list[tuple[str, str, float, int]], coils: dict) -> list[str]:
    """The K elements of every pair between the markers, each pair under a comment line."""
    check_coils(coils)
    lines = []
    for a, b, m, sign in rows:
        for name in (a, b):
            if name not in coils:
                raise CouplingError(f"row {a}, {b}: no coil named {name!r}")
        if isinstance(sign, bool) or sign not in (1, -1):
            raise CouplingError(f"row {a}, {b}: sign must be +1 or -1, got {sign!r}")
        if not is_number(m):
            raise CouplingError(f"row {a}, {b}: M must be a finite number in H, got {m!r}")
        inductor_a, inductor_b = coils[a][0], coils[b][0]
        value = sign * abs(kp(m, inductor_a, inductor_b))
        if abs(value) >= 1:
            raise CouplingError(f"row {a}, {b}: K coefficient {value:.6g} is not below 1 in magnitude")
        k = m / math.sqrt(inductance(inductor_a) * inductance(inductor_b))
        lines.append(f"* {a} and {b}: M {m * 1e12:.4g} pH, k {k:.4g}, geometric sign {_sign(m)}, "
                     f"bench sign {_sign(sign)}")
        for i in (1, 4):
            for j in (1, 4):
                lines.append(f"K_{a}_{b}_{i}{j} l.{BLOCK}.x{a}.xl1.l{i} l.{BLOCK}.x{b}.xl1.l{j} {value:.6e}")
    return lines


def _markers(lines: list[str], deck: str) -> tuple[int, int]:
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise CouplingError(f"{deck}: expected one '{BEGIN}' line and one '{END}' line after it, "
                            f"found {len(begins)} and {len(ends)}")
    return begins[0], ends[0]


def replace_block(text: str, block: list[str], deck: str = "deck") -> str:
    lines = text.splitlines()
    begin, end = _markers(lines, deck)
    return "\n".join(lines[:begin + 1] + block + lines[end:]) + "\n"


def written_block(text: str, deck: str = "deck") -> list[str]:
    lines = text.splitlines()
    begin, end = _markers(lines, deck)
    return lines[begin + 1:end]


def table(rows: list[tuple[str, str, float, int]], coils: dict) -> str:
    lines = ["| Pair | M (pH) | k | kp | Geometric sign | Bench sign |", "|---|---|---|---|---|---|"]
    for a, b, m, sign in rows:
        inductor_a, inductor_b = coils[a][0], coils[b][0]
        k = m / math.sqrt(inductance(inductor_a) * inductance(inductor_b))
        lines.append(f"| {a}, {b} | {m * 1e12:.4g} | {k:.4g} | {kp(m, inductor_a, inductor_b):.4g} "
                     f"| {_sign(m)} | {_sign(sign)} |")
    return "\n".join(lines)


# Command line

# Sign of each pair's K elements in the edges bench: the sign that lowers rejection. Every one of the eight
# combinations was run at tt, slow and fast (python -m desta.analysis.rejection --signs), and all positive gave
# the lowest rejection at each corner.
SIGNS = {("tank1", "tank2"): 1, ("tank1", "load"): 1, ("tank2", "load"): 1}


def design_coils(vco: FtVco) -> dict[str, tuple[Inductor, Place]]:
    """Each coil of the VCO with its place, by the block's instance name without its X."""
    return {name: (getattr(vco, name), place) for name, place in vco.placement.coils().items()}


def main(argv: list[str] | None = None, coils: dict | None = None, pairs: dict | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.analysis.coupling",
                                     description="Mutual inductance of the VCO's placed coils and the edges "
                                                 "bench's K lines")
    parser.add_argument("--design", type=Path, default=DESIGN, help="design file with the coils' sizes and places")
    parser.add_argument("--write", type=Path, metavar="DECK", help="replace the K lines between the markers")
    parser.add_argument("--check", type=Path, metavar="DECK", help="fail when the K lines differ from fresh ones")
    args = parser.parse_args(argv)

    try:
        if coils is None:
            coils = design_coils(read_design(FtVco, args.design))
        rows = pair_rows(coils, SIGNS if pairs is None else pairs)
        block = k_lines(rows, coils)
    except (CouplingError, DesignError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(rows, coils))

    for deck in (args.write, args.check):
        if deck is not None and not deck.is_file():
            print(f"error: deck not found: {deck}", file=sys.stderr)
            return 1
    try:
        if args.write:
            text = args.write.read_text()
            args.write.write_text(replace_block(text, block, str(args.write)))
            print(f"wrote {len(block)} lines between the coil coupling markers of {args.write}")
        if args.check:
            written = written_block(args.check.read_text(), str(args.check))
            if written != block:
                print(f"{args.check}: the coil coupling lines differ from the placement; "
                      f"run with --write {args.check}", file=sys.stderr)
                for line in sorted(set(written) ^ set(block)):
                    print(f"  {'deck ' if line in written else 'fresh'} {line}", file=sys.stderr)
                return 1
            print(f"{args.check}: the coil coupling lines match")
    except CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
