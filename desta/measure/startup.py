# Start-up margin of the VCO core

import argparse
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from desta import kit
from desta.block import DesignError, FtVco, read_design
from desta.measure.wrdata import MeasureError, read_columns
from desta.spice import ROOT, run
from desta.units import parse_si

TOP = "ftvco"
DESIGN = ROOT / "spec" / "ftvco.toml"
PORTS = ("vdd", "vddb", "vss", "vtune", "sw", "ibias", "out3p", "out3n", "t1p", "t1n")
TAP = "tap"

# Operating-point voltages that each run prints
POINT = (f"v(xdut.{TAP})", "v(t1p)", "v(t1n)")

# Tuning settings: name, vtune in V, bank switch on
SETTINGS = (("v0_on", 0.0, True), ("v0_off", 0.0, False), ("v1_on", 1.2, True), ("v1_off", 1.2, False))

IBIAS = 50e-6

# Fixed AC sweep, 10 MHz steps
SWEEP_START = 3e9
SWEEP_STOP = 15e9
SWEEP_POINTS = 1201

# Largest move of t1p or t1n between the core-on run and the held-tap run. With the core on they sit
# below the tap by the DC drop of half the coil, a few mV.
HELD_BIAS_TOLERANCE = 0.02

# Seconds that one ngspice run may take
TIMEOUT = 300

# Elements that may sit inside a nested cell, and their node counts
NESTED_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}

class StartupError(MeasureError):
    pass


# Netlist reading

@dataclass(frozen=True)
class Card:
    """One element line: its name, nodes, model (X and M lines) and the words after them."""
    name: str
    nodes: tuple[str, ...]
    model: str = ""
    rest: tuple[str, ...] = ()

    @property
    def letter(self) -> str:
        return self.name[0].lower()

    def text(self) -> str:
        return " ".join((self.name, *self.nodes, *((self.model,) if self.model else ()), *self.rest))


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    cards: tuple[Card, ...]
    lines: tuple[str, ...]


@dataclass(frozen=True)
class Cells:
    subckts: dict[str, Subckt]
    lines: tuple[str, ...]


def words(line: str) -> list[str]:
    """Split a card on blanks outside braces and quotes, with 'key = value' joined into one word."""
    line = re.sub(r"\s*=\s*", "=", line)
    found, current, depth, quote = [], "", 0, ""
    for char in line:
        if quote:
            quote = "" if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
            continue
        current += char
    if quote or depth:
        raise StartupError(f"unbalanced braces or quotes in: {line}")
    return found + [current] if current else found


def logical_lines(text: str) -> list[str]:
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StartupError(f"continuation line with nothing to continue: {raw}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def card(line: str) -> Card:
    parts = words(line)
    name, fields = parts[0], parts[1:]
    letter = name[0].lower()
    if letter == "x":
        bare = [word for word in fields if "=" not in word]
        if not bare:
            raise StartupError(f"instance {name} names no cell")
        model = bare[-1]
        split = fields.index(model)
        if any("=" in word for word in fields[:split]):
            raise StartupError(f"instance {name} has a parameter among its nodes")
        return Card(name, tuple(fields[:split]), model, tuple(fields[split + 1:]))
    if letter == "m":
        if len(fields) < 5:
            raise StartupError(f"transistor {name} needs four nodes and a model")
        return Card(name, tuple(fields[:4]), fields[4], tuple(fields[5:]))
    count = NESTED_NODES.get(letter, 0)
    return Card(name, tuple(fields[:count]), "", tuple(fields[count:]))


def read_cells(text: str, folder: Path | None = None) -> Cells:
    """The .subckt cells of a netlist and its other dot lines, relative includes made absolute."""
    lines = logical_lines(text)
    subckts, outside, current = {}, [], None
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise StartupError(f"nested .subckt {line} inside {current[0]}")
            head = words(line)
            if len(head) < 2:
                raise StartupError(f"a .subckt line names no cell: {line}")
            if any("=" in word for word in head[2:]):
                raise StartupError(f"cell {head[1]} takes parameters, which the flattening does not carry")
            current = (head[1], tuple(head[2:]), [], [])
        elif lower.startswith(".ends"):
            if current is None:
                raise StartupError(f"{line} closes no .subckt")
            name, ports, cards, dots = current
            subckts[name.lower()] = Subckt(name, ports, tuple(cards), tuple(dots))
            current = None
        elif lower == ".end":
            break
        elif line.startswith("."):
            if folder is not None:
                line = re.sub(r"""(?i)^(\.(?:include|inc|lib)\s+)(["']?)([^\s"']+)""",
                              lambda match: match[1] + match[2] + _absolute(match[3], folder), line)
            (current[3] if current is not None else outside).append(line)
        elif current is None:
            raise StartupError(f"element outside any .subckt: {line}")
        else:
            current[2].append(card(line))
    if current is not None:
        raise StartupError(f"cell {current[0]} has no .ends")
    return Cells(subckts, tuple(outside))


def _absolute(path: str, folder: Path) -> str:
    return path if Path(path).is_absolute() else str((folder / path).resolve())


# Flattening

@dataclass(frozen=True)
class Flat:
    """The top cell with every instance of a netlist cell expanded down to its leaves."""
    ports: tuple[str, ...]
    cards: tuple[Card, ...]
    top_lines: tuple[str, ...]
    lines: tuple[str, ...]

    def nets(self) -> set[str]:
        return {node.lower() for leaf in self.cards for node in leaf.nodes}

    def text(self, title: str = "flattened by desta.measure.startup") -> str:
        body = [f"* {TOP} {title}", *self.lines, f".subckt {TOP} {' '.join(self.ports)}",
                *self.top_lines, *(leaf.text() for leaf in self.cards), f".ends {TOP}", ""]
        return "\n".join(body)


def flatten(cells: Cells, top: str = TOP) -> Flat:
    """Expand the top cell recursively; a leaf is any card whose model is not a cell of the netlist."""
    if top.lower() not in cells.subckts:
        raise StartupError(f"the netlist has no .subckt {top}")
    cell = cells.subckts[top.lower()]
    shared = {"0", *(net.lower() for line in cells.lines if line.lower().startswith(".global")
                     for net in words(line)[1:])}
    leaves: list[Card] = []

    def expand(subckt: Subckt, nodes: dict[str, str], path: tuple[str, ...], stack: tuple[str, ...]):
        own_nets = {node.lower() for node in subckt.ports} | {node.lower() for item in subckt.cards
                                                              for node in item.nodes}

        def net(node: str) -> str:
            if node.lower() in nodes:
                return nodes[node.lower()]
            if node.lower() in shared or not path:
                return node
            return ".".join(path + (node,))

        for item in subckt.cards:
            child = cells.subckts.get(item.model.lower()) if item.letter == "x" else None
            if child is not None:
                if child.name.lower() in stack:
                    raise StartupError(f"cell {child.name} instantiates itself")
                if len(item.nodes) != len(child.ports):
                    raise StartupError(f"instance {item.name} gives {len(item.nodes)} nodes to {child.name}, "
                                       f"which has {len(child.ports)} ports")
                if item.rest:
                    raise StartupError(f"instance {item.name} passes parameters to {child.name}, "
                                       f"which the flattening does not carry")
                if child.lines:
                    raise StartupError(f"cell {child.name} holds dot lines ({child.lines[0]}), "
                                       f"which the flattening does not carry")
                inner = {port.lower(): net(node) for port, node in zip(child.ports, item.nodes)}
                expand(child, inner, path + (item.name,), stack + (child.name.lower(),))
                continue
            # Refuse a line cut short before its cell, whose last node would pass for the cell
            if item.letter == "x" and item.model.lower() in own_nets:
                raise StartupError(f"instance {item.name} in {subckt.name} names its net {item.model} as its cell; "
                                   f"the line is cut short or garbled")
            if not path:
                leaves.append(item)
                continue
            if item.letter != "x" and item.letter not in NESTED_NODES:
                raise StartupError(f"element {item.name} inside cell {subckt.name} can't be flattened")
            name = ".".join(path + (item.name,)) if item.letter == "x" else f"{item.letter}.{'.'.join(path)}.{item.name}"
            leaves.append(Card(name, tuple(net(node) for node in item.nodes), item.model, item.rest))

    expand(cell, {}, (), (cell.name.lower(),))
    return Flat(cell.ports, tuple(leaves), cell.lines, cells.lines)


def read_flat(path: Path) -> Flat:
    if not path.is_file():
        raise StartupError(f"netlist missing: {path}")
    return flatten(read_cells(path.read_text(), path.parent))


# Pair finding

def whole_net(net: str) -> str:
    """The net of an extracted piece NET__N, or the net itself."""
    match = re.fullmatch(r"(.+)__\d+", net)
    return match[1] if match else net


def piece_of(net: str, name: str) -> bool:
    """True for the net itself and for its extracted pieces NET__N."""
    return whole_net(net.lower()) == name


def is_mos(leaf: Card) -> bool:
    return leaf.letter == "m" or (leaf.letter == "x" and re.search(r"(?i)[np]mos", leaf.model) is not None)


def find_pair(flat: Flat) -> tuple[list[int], list[int]]:
    """Indices of the cross-coupled devices: gate on t1n and drain or source on t1p, and the reverse."""
    forward, backward = [], []
    for index, leaf in enumerate(flat.cards):
        if not is_mos(leaf):
            continue
        if len(leaf.nodes) != 4:
            raise StartupError(f"{leaf.name} ({leaf.model}) has {len(leaf.nodes)} nodes, not drain, gate, source "
                               f"and body")

        # Take drain or source, because an extractor can't tell the two apart on a symmetric device
        drain, gate, source = leaf.nodes[:3]
        if piece_of(gate, "t1n") and (piece_of(drain, "t1p") or piece_of(source, "t1p")):
            forward.append(index)
        elif piece_of(gate, "t1p") and (piece_of(drain, "t1n") or piece_of(source, "t1n")):
            backward.append(index)
        else:
            continue
        if re.search(r"(?i)pmos", leaf.model):
            raise StartupError(f"{leaf.name} ({leaf.model}) is cross-coupled on t1p/t1n but is a PMOS, "
                               f"which a gate at 0 V would turn on")
    if not forward or not backward:
        raise StartupError(f"no cross-coupled pair on t1p/t1n: {len(forward)} device(s) with drain or source on "
                           f"t1p and gate on t1n, {len(backward)} the other way")
    if len(forward) != len(backward):
        raise StartupError(f"lopsided pair: {len(forward)} device(s) with drain or source on t1p and gate on "
                           f"t1n, {len(backward)} the other way")
    return forward, backward


def pair_off(flat: Flat) -> Flat:
    """The same leaves in the same order, with the pair's gates on ground."""
    forward, backward = find_pair(flat)
    cards = list(flat.cards)
    for index in forward + backward:
        leaf = cards[index]
        cards[index] = replace(leaf, nodes=(leaf.nodes[0], "0", *leaf.nodes[2:]))
    return replace(flat, cards=tuple(cards))


def pair_removed(flat: Flat) -> Flat:
    """The leaves without the pair; a check of Goff only, since the mismatch draws shift."""
    forward, backward = find_pair(flat)
    dropped = set(forward + backward)
    return replace(flat, cards=tuple(leaf for index, leaf in enumerate(flat.cards) if index not in dropped))


# The kit's RF model, finger by finger

def parameters(leaf: Card) -> dict[str, str]:
    """The 'key=value' words after a device's model, keys in lower case."""
    found = {}
    for word in leaf.rest:
        key, equals, value = word.partition("=")
        if not equals or not key or not value or "=" in value and value[0] not in "{'\"":
            raise StartupError(f"{leaf.name} has a word that is not key=value after its model: {word!r}")
        found[key.lower()] = value
    return found


def number(leaf: Card, values: dict[str, str], key: str, default: str | None = None) -> float:
    if key not in values and default is None:
        raise StartupError(f"{leaf.name} gives no {key}")
    try:
        return parse_si(values.get(key, default))
    except ValueError:
        raise StartupError(f"{leaf.name} gives {key} garbled: {values[key]!r}")


def whole(leaf: Card, values: dict[str, str], key: str) -> int:
    value = number(leaf, values, key, "1")
    if value != round(value) or value < 1:
        raise StartupError(f"{leaf.name} gives {key}={values[key]}, not a whole count of at least 1")
    return round(value)


def finger_by_finger(leaf: Card) -> Card:
    """The device as one finger repeated ng times (ng=1, m=ng*m) in the kit's RF model (rfmode=1).

    Given junction areas and perimeters (an extracted device's) are shared out so that their totals
    stay; where none are given, or as is zero, the kit computes them for the single finger.
    """
    values = parameters(leaf)
    width, fingers, copies = number(leaf, values, "w"), whole(leaf, values, "ng"), whole(leaf, values, "m")
    junctions = ("as", "ad", "ps", "pd")
    given = {key: number(leaf, values, key) for key in junctions if key in values}

    # Refuse part of the four, because the kit takes the given ones only when as is set and the
    # shared-out values would then set it
    if given and len(given) != len(junctions):
        missing = ", ".join(key for key in junctions if key not in given)
        raise StartupError(f"{leaf.name} gives {', '.join(given)} but not {missing}")
    rest = {key: value for key, value in values.items() if key not in ("w", "ng", "m", "rfmode", *junctions)}
    rest.update(w=f"{width / fingers:.12g}", ng="1", m=str(fingers * copies), rfmode="1")

    # Share out the totals, unless as is zero, which the kit reads as none given
    if given and given["as"] > 1e-50:
        for source, drain in (("as", "ad"), ("ps", "pd")):
            rest[source] = rest[drain] = f"{(given[source] + given[drain]) / (2 * fingers):.12g}"
    return replace(leaf, rest=tuple(f"{key}={value}" for key, value in rest.items()))


def find_varactors(flat: Flat) -> dict[str, list[int]]:
    """Indices of the varactors on each tank-1 node: gate on the node, drain and source on vtune."""
    found = {"t1p": [], "t1n": []}
    for index, leaf in enumerate(flat.cards):
        if not is_mos(leaf) or len(leaf.nodes) != 4:
            continue
        drain, gate, source = leaf.nodes[:3]
        if not (piece_of(drain, "vtune") and piece_of(source, "vtune")):
            continue
        for node in found:
            if piece_of(gate, node):
                found[node].append(index)
    return found


@dataclass(frozen=True)
class Varactors:
    """What each tank-1 node must carry: fingers, their total width in m and, where given, their gate
    length in m."""
    fingers: int
    width: float
    length: float | None = None

    @classmethod
    def of(cls, vco: FtVco) -> "Varactors":
        return cls(vco.varactor.nf, vco.varactor.w, vco.varactor.l)

    @classmethod
    def of_design(cls, path: Path = DESIGN) -> "Varactors":
        return cls.of(read_design(FtVco, path))


def rf_varactors(flat: Flat, expected: Varactors) -> Flat:
    """The same leaves with each varactor finger by finger in the kit's RF model. Each tank-1 node must
    hold the design's fingers and width, so that a varactor missed by its nets can't pass unseen."""
    found = find_varactors(flat)
    cards = list(flat.cards)
    for node, indices in found.items():
        if not indices:
            raise StartupError(f"no varactor on {node}: no MOS device with its gate on {node} and drain and "
                               f"source on vtune")
        leaves = [cards[index] for index in indices]
        fingers = sum(whole(leaf, parameters(leaf), "ng") * whole(leaf, parameters(leaf), "m") for leaf in leaves)
        width = sum(number(leaf, parameters(leaf), "w") * whole(leaf, parameters(leaf), "m") for leaf in leaves)
        if fingers != expected.fingers or not np.isclose(width, expected.width, rtol=1e-6, atol=0):
            raise StartupError(f"the varactors on {node} hold {fingers} fingers and {width * 1e6:.9g} um, not the "
                               f"design's {expected.fingers} fingers and {expected.width * 1e6:.9g} um")
        for leaf in leaves:
            length = number(leaf, parameters(leaf), "l")
            if expected.length is not None and not np.isclose(length, expected.length, rtol=1e-6, atol=0):
                raise StartupError(f"varactor {leaf.name} on {node} has a gate length of {length * 1e6:.9g} um, not "
                                   f"the design's {expected.length * 1e6:.9g} um")
        for index in indices:
            cards[index] = finger_by_finger(cards[index])
    return replace(flat, cards=tuple(cards))


def rf_devices(flat: Flat, expected: Varactors) -> Flat:
    """The varactors and the pair in the kit's RF model, as the start-up row judges the margin."""
    return rf_pair(rf_varactors(flat, expected))


def rf_pair(flat: Flat) -> Flat:
    """The same leaves with the cross pair finger by finger in the kit's RF model."""
    forward, backward = find_pair(flat)
    cards = list(flat.cards)
    for index in forward + backward:
        cards[index] = finger_by_finger(cards[index])
    return replace(flat, cards=tuple(cards))


# Decks

def header_vdd(header: Path) -> float:
    """The last '.param vdd=...' of the corner header."""
    if not header.is_file():
        raise StartupError(f"header missing: {header}")
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*\{?([-+0-9.eE]+)\}?\s*$", header.read_text())
    if not found:
        raise StartupError(f"{header} sets no .param vdd")
    return float(found[-1])


def deck(header: Path, cells: Path, vdd: float, taps: dict[str, float] | None = None, extra: str = "") -> str:
    """One run of a sample: the core on (taps None), or ibias at zero and the tap held at each setting's value.
    Extra lines go in after the sources."""
    run = "on" if taps is None else "off"
    lines = [f"* Start-up admittance, core {run}",
             f'.include "{header}"',
             f'.include "{cells}"',
             f"Xdut {' '.join(PORTS)} {TOP}",
             "Vdd vdd 0 {vdd}",
             "Vddb vddb 0 {vdd}",
             "Vss vss 0 0",
             "Vtune vtune 0 0",
             "Vsw sw 0 0",
             f"Ibias ibias 0 {IBIAS if taps is None else 0:g}",
             "Iprobe t1n t1p dc 0 ac 1"]
    if taps is not None:
        lines.append(f"Vtap xdut.{TAP} 0 {taps[SETTINGS[0][0]]!r}")
    lines += [extra] if extra else []
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for name, vtune, switch in SETTINGS:
        lines += [f"* {name}", f"alter vtune dc={vtune!r}", f"alter vsw dc={vdd if switch else 0.0!r}"]
        if taps is not None:
            lines.append(f"alter vtap dc={taps[name]!r}")
        lines += ["op", f"print {' '.join(POINT)} > {run}_op_{name}.txt",
                  f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
                  "let yre = real(1 / (v(t1p) - v(t1n)))",
                  "let yim = imag(1 / (v(t1p) - v(t1n)))",
                  f"wrdata {run}_ac_{name}.txt yre yim"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(text: str, folder: Path, name: str) -> str:
    """Run a deck in batch mode in the folder, after clearing the tables an earlier run left."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob(f"{name}_op_*.txt"), *folder.glob(f"{name}_ac_*.txt")]:
        stale.unlink()
    try:
        return run(text, folder, name, TIMEOUT)
    except RuntimeError as error:
        raise StartupError(str(error))


# Output reading

def read_table(path: Path, names: tuple[str, ...], rows: int) -> np.ndarray:
    """A wrdata file under exactly these names, with the number of rows asked."""
    try:
        found, values = read_columns(path, names)
    except MeasureError as error:
        raise StartupError(str(error))
    if tuple(found) != names:
        raise StartupError(f"{path.name} starts {' '.join(found)!r}, not with the names {' '.join(names)}")
    if len(values) != rows:
        raise StartupError(f"{path.name} has {len(values)} rows, not {rows}")
    return values


def read_point(path: Path) -> tuple[float, float, float]:
    """Tap, t1p and t1n in V from the printed operating point."""
    if not path.is_file():
        raise StartupError(f"ngspice wrote no {path.name}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in POINT:
            if line.strip():
                raise StartupError(f"{path.name} has a line that is not a value of {', '.join(POINT)}: {line.strip()!r}")
            continue
        if match[1] in found:
            raise StartupError(f"{path.name} gives {match[1]} twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise StartupError(f"{path.name} gives {match[1]} garbled: {match[2]!r}")
        if not np.isfinite(found[match[1]]):
            raise StartupError(f"{path.name} gives {match[1]} as {match[2]}")
    missing = [name for name in POINT if name not in found]
    if missing:
        raise StartupError(f"{path.name} lacks {', '.join(missing)}")
    return found[POINT[0]], found[POINT[1]], found[POINT[2]]


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and admittance from an AC file on the fixed sweep."""
    table = read_table(path, ("frequency", "yre", "yim"), SWEEP_POINTS)
    frequency = table[:, 0]
    expected = np.linspace(SWEEP_START, SWEEP_STOP, SWEEP_POINTS)
    if not np.allclose(frequency, expected, rtol=1e-9, atol=0):
        raise StartupError(f"{path.name} is not on the sweep of {SWEEP_POINTS} points "
                           f"from {SWEEP_START:g} to {SWEEP_STOP:g} Hz")
    return frequency, table[:, 1] + 1j * table[:, 2]


# Figures

def resonance(frequency: np.ndarray, admittance: np.ndarray) -> float:
    """The one upward zero crossing of Im Y in the sweep, interpolated."""
    imaginary = admittance.imag
    upward = [index for index in range(len(imaginary) - 1) if imaginary[index] < 0 <= imaginary[index + 1]]
    if not upward:
        raise StartupError(f"Im Yon has no upward zero crossing from {frequency[0] / 1e9:g} "
                           f"to {frequency[-1] / 1e9:g} GHz")
    if len(upward) > 1:
        where = ", ".join(f"{frequency[index] / 1e9:.2f}" for index in upward)
        raise StartupError(f"Im Yon crosses zero upward {len(upward)} times (near {where} GHz)")
    index = upward[0]
    low, high = imaginary[index], imaginary[index + 1]
    return float(frequency[index] + (frequency[index + 1] - frequency[index]) * -low / (high - low))


def real_at(frequency: np.ndarray, admittance: np.ndarray, at: float) -> float:
    return float(np.interp(at, frequency, admittance.real))


@dataclass(frozen=True)
class Setting:
    name: str
    tap_v: float
    f_res: float
    re_yon: float
    goff: float

    @property
    def margin(self) -> float:
        return (self.goff - self.re_yon) / self.goff


def setting_from(name: str, tap_v: float, on: tuple[np.ndarray, np.ndarray],
                 off: tuple[np.ndarray, np.ndarray]) -> Setting:
    """Resonance of Yon, Re Yon there, and Goff at the same frequency."""
    if not np.array_equal(on[0], off[0]):
        raise StartupError(f"{name}: the on and off sweeps are on different frequencies")
    f_res = resonance(*on)
    goff = real_at(*off, f_res)
    if not goff > 0:
        raise StartupError(f"{name}: Goff is {goff:g} S at {f_res / 1e9:.3f} GHz, not positive")
    return Setting(name, tap_v, f_res, real_at(*on, f_res), goff)


def worst(settings: list[Setting]) -> Setting:
    if not settings:
        raise StartupError("no settings measured")
    return min(settings, key=lambda setting: setting.margin)


def figures(settings: list[Setting], quasi_static: list[Setting] | None = None) -> list[tuple[str, float]]:
    """Named figures: the worst margin, the tap voltage and each setting's own; with the quasi-static run
    beside, its worst margin and each setting's as margin_qs."""
    low = worst(settings)
    found = [("margin", low.margin)]
    if quasi_static is not None:
        found.append(("margin_qs", worst(quasi_static).margin))
    found.append(("tap_v", settings[0].tap_v))
    for setting in settings:
        found += [(f"margin_{setting.name}", setting.margin),
                  (f"f_res_{setting.name}_ghz", setting.f_res / 1e9),
                  (f"re_yon_{setting.name}_ms", setting.re_yon * 1e3),
                  (f"goff_{setting.name}_ms", setting.goff * 1e3),
                  (f"tap_v_{setting.name}", setting.tap_v)]
    for setting in quasi_static or []:
        found.append((f"margin_qs_{setting.name}", setting.margin))
    return found


# Measurement

Sweep = tuple[np.ndarray, np.ndarray]
Point = tuple[float, float, float]


def run_on(cells: Path, header: Path, folder: Path, vdd: float) -> tuple[dict[str, Point], dict[str, Sweep]]:
    """Operating point and Yon of each setting with the core on."""
    print(f"startup: core on, ibias {IBIAS * 1e6:g} uA, vdd {vdd:g} V")
    run_ngspice(deck(header, cells, vdd), folder, "on")
    points, sweeps = {}, {}
    for name, _, _ in SETTINGS:
        points[name] = read_point(folder / f"on_op_{name}.txt")
        sweeps[name] = read_sweep(folder / f"on_ac_{name}.txt")
        print(f"startup: {name} tap {points[name][0]:.4f} V, t1p {points[name][1]:.4f} V, t1n {points[name][2]:.4f} V")
    return points, sweeps


def run_off(cells: Path, header: Path, folder: Path, vdd: float, points: dict[str, Point],
            extra: str = "") -> dict[str, Sweep]:
    """Yoff of each setting with ibias at zero and the tap held where the core-on run left it."""
    print("startup: ibias at zero, tap held at its core-on voltage")
    run_ngspice(deck(header, cells, vdd, {name: point[0] for name, point in points.items()}, extra), folder, "off")
    sweeps = {}
    for name, _, _ in SETTINGS:
        held = read_point(folder / f"off_op_{name}.txt")
        moved = max(abs(held[1] - points[name][1]), abs(held[2] - points[name][2]))
        if moved > HELD_BIAS_TOLERANCE:
            raise StartupError(f"{name}: with the tap held, t1p or t1n moved {moved * 1e3:.1f} mV from the core-on "
                               f"run, over {HELD_BIAS_TOLERANCE * 1e3:g} mV, so the source misses the tap")
        print(f"startup: {name} t1p and t1n within {moved * 1e3:.2f} mV of the core-on run")
        sweeps[name] = read_sweep(folder / f"off_ac_{name}.txt")
    return sweeps


def measure(netlist: Path, header: Path, folder: Path, turn_off=pair_off, rewrite=None) -> list[Setting]:
    """Both runs of one sample from the netlist of the cells and the corner header; rewrite, where given,
    changes the flattened leaves of both runs alike."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = header_vdd(header)

    # Flatten, and turn the pair off in a copy of the same leaves
    flat = read_flat(netlist)
    if rewrite is not None:
        before = flat
        flat = rewrite(flat)
        print(f"startup: {sum(a != b for a, b in zip(before.cards, flat.cards))} device(s) in the kit's RF model")
    if TAP not in flat.nets():
        raise StartupError(f"the {TOP} netlist has no net {TAP}, so the held-tap run can't hold it")
    off = turn_off(flat)
    print(f"startup: {len(flat.cards)} leaves, {len(flat.cards) - len(off.cards)} removed and "
          f"{sum(a != b for a, b in zip(flat.cards, off.cards))} rewritten for the off run")
    on_cells, off_cells = folder / "on_cells.spice", folder / "off_cells.spice"
    on_cells.write_text(flat.text())
    off_cells.write_text(off.text("flattened by desta.measure.startup, pair turned off"))

    # Run both, then read each setting
    points, on_sweeps = run_on(on_cells, header, folder, vdd)
    off_sweeps = run_off(off_cells, header, folder, vdd, points)
    settings = []
    for name, _, _ in SETTINGS:
        setting = setting_from(name, points[name][0], on_sweeps[name], off_sweeps[name])
        print(f"startup: {name} resonance {setting.f_res / 1e9:.3f} GHz, Re Yon {setting.re_yon * 1e3:.3f} mS, "
              f"Goff {setting.goff * 1e3:.3f} mS, margin {setting.margin:.3f}")
        settings.append(setting)
    return settings


def measure_both(netlist: Path, header: Path, folder: Path, expected: Varactors) -> tuple[list[Setting],
                                                                                       list[Setting]]:
    """The RF-model run, which the row judges, and the quasi-static run, each in its own folder. The pair
    goes into the RF model with the varactors, because it moves the margin by 5 % at tt (datasheet)."""
    print("startup: varactors and pair in the kit's RF model")
    rf = measure(netlist, header, folder / "rf", rewrite=lambda flat: rf_devices(flat, expected))
    print("startup: every device in the kit's quasi-static model")
    quasi_static = measure(netlist, header, folder / "quasi_static")
    return rf, quasi_static


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.measure.startup",
                                     description="Start-up margin of the VCO core at one corner and sample, with "
                                                 "the varactors and the pair in the kit's RF model; the "
                                                 "quasi-static margin is printed beside it as margin_qs")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="cells with .subckt ftvco (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER") or None,
                        help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR") or None,
                        help="folder to run in (default $SIGNOFF_DIR)")
    parser.add_argument("--design", type=Path, default=DESIGN,
                        help="design file whose varactor each tank-1 node must carry (default spec/ftvco.toml)")
    args = parser.parse_args(argv)
    for option in ("netlist", "header", "dir"):
        if getattr(args, option) is None:
            print(f"startup failed: give --{option} or run under signoff", file=sys.stderr)
            return 2

    try:
        expected = Varactors.of_design(args.design)
        rf, quasi_static = measure_both(args.netlist.resolve(), args.header.resolve(), args.dir.resolve(), expected)
    except (StartupError, DesignError, kit.KitError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        return 1
    print(f"startup: margin {worst(rf).margin:.3f} with RF-model varactors, {worst(quasi_static).margin:.3f} "
          f"quasi-static")
    for name, value in figures(rf, quasi_static):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
