# VCO layout cost

import argparse
import contextlib
import datetime
import json
import os
import re
import resource
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from desta.analysis import band, margin, rejection, rf_shift
from desta.measure import startup, tune
from desta.measure.wrdata import MeasureError
from desta.spice import CONFIG, ROOT, Corner, read_corners, run
from desta.units import parse_si

OUT = ROOT / "doc" / "ftvco_layout_cost.rst"
WORK = ROOT / "build" / "study" / "layout_cost"

NETS = ("t1p", "t1n", "s1p", "s1n")
GROUND = ("vss", "0")

# Start-up models: the one the row judges, and every device quasi-static
RF_MODEL = "rf varactors and pair"
QS_MODEL = "quasi-static"

# Runs of each corner and netlist, and the figures each gives
BENCHES = {"tune": ("f0_min_ghz", "f0_max_ghz", "tuning_range_pct"),
           "startup": ("margin",),
           "startup_qs": ("margin_qs",),
           "edges": ("rejection_db", "swing_3f0_mvpp")}

# Table rows: bench, figure, label, unit, decimals
ROWS = (("tune", "f0_min_ghz", "f0 low", "GHz", 3),
        ("tune", "f0_max_ghz", "f0 high", "GHz", 3),
        ("tune", "tuning_range_pct", "Tuning range", "%", 2),
        ("startup", "margin", "Start-up margin, RF model", "", 2),
        ("startup", "margin_qs", "Start-up margin, quasi-static", "", 2),
        ("edges", "rejection_db", "f0 rejection", "dB", 2),
        ("edges", "swing_3f0_mvpp", "3f0 swing", "mVpp", 1))

TIMED_CORNER = "tt"
LISTING = "listing.txt"

# Lines of ngspice's 'rusage all' that the time table reads
STATISTICS = {"analysis_s": "Total analysis time (seconds)",
              "equations": "Circuit Equations",
              "nonzeros": "Circuit original non-zeroes",
              "fill": "Circuit fill-in non-zeroes",
              "timepoints": "Transient timepoints",
              "rejected": "Rejected timepoints",
              "iterations": "Transient iterations",
              "load_s": "Transient load time",
              "factor_s": "Transient factor time",
              "solve_s": "Transient solve time"}

# Element kinds of ngspice's expanded listing by first letter; the kit's MOS and rppd devices are OSDI
ELEMENTS = {"n": "OSDI devices (MOS, rppd)", "r": "Resistors", "c": "Capacitors", "l": "Inductors",
            "k": "Inductor couplings", "v": "Voltage sources", "i": "Current sources"}

MOS_TERMINALS = ("drain", "gate", "source", "body")
MIM_TERMINALS = ("top", "bottom")


class LayoutError(ValueError):
    pass


# Extracted netlist

def read_top(text: str, source: str) -> tuple[startup.Cells, startup.Subckt]:
    try:
        cells = startup.read_cells(text)
    except MeasureError as error:
        raise LayoutError(f"{source}: {error}")
    top = cells.subckts.get(startup.TOP)
    if top is None:
        raise LayoutError(f"{source} has no .subckt {startup.TOP}")
    return cells, top


def value(card: startup.Card) -> float:
    """The value of an R or C line: two nodes and one number, positive for a resistor. The extraction
    writes a few capacitors of 0 F, which pass."""
    least = "positive" if card.letter == "r" else "non-negative"
    garbled = LayoutError(f"{card.name}: garbled line '{card.text()}', not two nodes and one {least} value")
    if len(card.nodes) != 2 or len(card.rest) != 1:
        raise garbled
    try:
        found = parse_si(card.rest[0])
    except ValueError:
        raise garbled
    if found < 0 or (card.letter == "r" and found == 0):
        raise garbled
    return found


def is_passive(card: startup.Card) -> bool:
    return card.letter in ("r", "c")


def pieces(top: startup.Subckt, net: str) -> set[str]:
    found = {node for card in top.cards for node in card.nodes if startup.whole_net(node.lower()) == net}
    if not found:
        raise LayoutError(f"the extracted netlist has no net {net}")
    return found


@dataclass(frozen=True)
class NetCapacitance:
    net: str
    ground: float
    spiral: float
    others: dict[str, float]
    within: float

    @property
    def other(self) -> float:
        return sum(self.others.values())

    @property
    def total(self) -> float:
        return self.ground + self.other

    def largest(self) -> tuple[str, float]:
        if not self.others:
            return "none", 0.0
        name = max(self.others, key=self.others.get)
        return name, self.others[name]


def capacitance(top: startup.Subckt, net: str) -> NetCapacitance:
    """Every capacitor with an end on a piece of the net, to ground or by the other end's net. Capacitors
    not named Cw are the extractor's spiral metal."""
    pieces(top, net)
    ground = spiral = within = 0.0
    others = Counter()
    for card in top.cards:
        if not is_passive(card):
            continue
        farad = value(card)
        if card.letter != "c":
            continue
        first, second = (startup.whole_net(node.lower()) for node in card.nodes)
        if net not in (first, second):
            continue
        if first == second:
            within += farad
            continue
        other = second if first == net else first
        if other in GROUND:
            ground += farad
            spiral += 0.0 if card.name.lower().startswith("cw") else farad
        else:
            others[other] += farad
    return NetCapacitance(net, ground, spiral, dict(others), within)


@dataclass(frozen=True)
class Terminal:
    """A device terminal on the net, its piece and its resistance from the coil's feed."""
    device: str
    piece: str
    ohm: float


def feed(cells: startup.Cells, top: startup.Subckt, net: str) -> tuple[str, str]:
    """The wrapper instance of a spiral that touches the net, and its piece."""
    found = [(card.name, node) for card in top.cards
             if card.letter == "x" and card.model.lower() in cells.subckts
             for node in card.nodes if startup.whole_net(node.lower()) == net]
    if len(found) != 1:
        named = ", ".join(f"{name} at {node}" for name, node in found) or "none"
        raise LayoutError(f"net {net} needs one spiral wrapper instance on it to feed it, found {named}")
    return found[0]


def resistance(cells: startup.Cells, top: startup.Subckt, net: str) -> tuple[str, str, list[Terminal]]:
    """The feed instance, its piece, and the resistance from there to each device terminal and to the node
    named after the net (a port or a label), from the net's Rw network with the feed grounded."""
    own = pieces(top, net)
    wrapper, start = feed(cells, top, net)

    # Gather the net's Rw resistors
    links = []
    for card in top.cards:
        if not is_passive(card):
            continue
        ohm = value(card)
        if card.letter != "r" or not card.name.lower().startswith("rw"):
            continue
        inside = [node in own for node in card.nodes]
        if any(inside) and not all(inside):
            raise LayoutError(f"{card.name} joins {card.nodes[0]} and {card.nodes[1]}, which are not both "
                              f"pieces of {net}")
        if all(inside):
            links.append((*card.nodes, ohm))

    # List the device terminals on the net, and the port
    targets = [Terminal(card.name, node, 0.0) for card in top.cards
               if not is_passive(card) and card.name != wrapper for node in card.nodes if node in own]
    if net in own:
        targets.append(Terminal("port" if net in top.ports else "label", net, 0.0))
    if not targets:
        raise LayoutError(f"net {net} holds no device")

    # Walk the network from the feed
    reached, frontier = {start}, [start]
    neighbours = {}
    for first, second, _ in links:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    cut = [target for target in targets if target.piece not in reached]
    if cut:
        named = ", ".join(f"{target.device} at {target.piece}" for target in cut)
        raise LayoutError(f"net {net}: no Rw path from the feed {start} ({wrapper}) to {named}")

    # Solve the nodal equations with the feed grounded
    order = sorted(reached - {start})
    index = {node: number for number, node in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for first, second, ohm in links:
        if first not in reached:
            continue
        for node, other in ((first, second), (second, first)):
            if node != start:
                matrix[index[node], index[node]] += 1 / ohm
                if other != start:
                    matrix[index[node], index[other]] -= 1 / ohm
    inverse = np.linalg.inv(matrix) if order else matrix
    found = []
    for target in targets:
        ohm = 0.0 if target.piece == start else float(inverse[index[target.piece], index[target.piece]])
        found.append(Terminal(target.device, target.piece, ohm))
    return wrapper, start, found


def largest(terminals: list[Terminal]) -> Terminal:
    if not terminals:
        raise LayoutError("no terminal to pick the largest resistance from")
    return max(terminals, key=lambda terminal: terminal.ohm)


# Schematic parts

def terminal_name(card: startup.Card, index: int) -> str:
    if startup.is_mos(card) and len(card.nodes) == 4:
        return MOS_TERMINALS[index]
    if card.model.lower() == "cap_cmim" and len(card.nodes) == 2:
        return MIM_TERMINALS[index]
    return f"node {index + 1}"


def signature(card: startup.Card) -> tuple[str, tuple[str, ...]]:
    return card.model.lower(), tuple(sorted(startup.whole_net(node.lower()) for node in card.nodes))


def schematic_leaves(schematic: str) -> list[startup.Card]:
    try:
        return list(startup.flatten(startup.read_cells(schematic)).cards)
    except MeasureError as error:
        raise LayoutError(f"the schematic: {error}")


def labels(leaves: list[startup.Card], top: startup.Subckt, net: str, terminals: list[Terminal]) -> list[str]:
    """Each terminal's schematic part and terminal name, found by the device's model and nets."""
    cards = {card.name: card for card in top.cards}
    found = []
    for terminal in terminals:
        if terminal.device in ("port", "label"):
            found.append(f"{terminal.device} node")
            continue
        card = cards[terminal.device]
        matches = [leaf for leaf in leaves if signature(leaf) == signature(card)]
        if not matches:
            raise LayoutError(f"{card.name} ({card.model} on {' '.join(card.nodes)}) matches no device of the "
                              f"schematic")
        parts = sorted({leaf.name.split(".")[0][1:] for leaf in matches})
        names = sorted({terminal_name(leaf, number) for leaf in matches
                        for number, node in enumerate(leaf.nodes) if node.lower() == net})
        found.append(f"{' or '.join(parts)} {'/'.join(names)}")
    return found


@dataclass(frozen=True)
class NetWiring:
    capacitance: NetCapacitance
    wrapper: str
    feed: str
    terminals: list[Terminal]
    labels: list[str]


def tank_wiring(schematic: str, extracted: str) -> dict[str, NetWiring]:
    cells, top = read_top(extracted, "the extracted netlist")
    leaves = schematic_leaves(schematic)
    found = {}
    for net in NETS:
        wrapper, start, terminals = resistance(cells, top, net)
        found[net] = NetWiring(capacitance(top, net), wrapper, start, terminals,
                               labels(leaves, top, net, terminals))
        worst = largest(terminals)
        print(f"{net}: {found[net].capacitance.total * 1e15:.1f} fF of wiring, feed {start} ({wrapper}), largest "
              f"series resistance {worst.ohm:.2f} Ohm to {worst.device} at {worst.piece}", flush=True)
    return found


# Bench runs

def design_varactors(path: Path) -> startup.Varactors:
    """The varactor of the build's own description, which the RF rewrite must find on each tank-1 node."""
    if not path.is_file():
        raise LayoutError(f"description missing: {path}")
    try:
        params = json.loads(path.read_text())["parts"]["varactor"]["params"]
        return startup.Varactors(int(params["nf"]), float(params["w"]), float(params["l"]))
    except (KeyError, TypeError, ValueError) as error:
        raise LayoutError(f"{path}: no varactor nf, w and l ({error})")


def measure(bench: str, netlist: str, corner: Corner, folder: Path, varactors: startup.Varactors) -> dict:
    """One bench on one netlist at one corner, its measurement's output in folder/measure.log."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "measure.log", "w") as log, contextlib.redirect_stdout(log):
        if bench == "tune":
            figures = band.band(netlist, corner, 0.0, folder)
        elif bench == "edges":
            figures = rejection.bench_run(netlist, corner, rejection.EDGES, folder)
        else:
            model, name = (RF_MODEL, "margin") if bench == "startup" else (QS_MODEL, "margin_qs")
            if model not in margin.MODELS:
                raise LayoutError(f"desta.analysis.margin has no model {model!r}")
            figures = {name: startup.worst(margin.sample(netlist, corner, folder, model, varactors)).margin}
    missing = [name for name in BENCHES[bench] if name not in figures]
    if missing:
        raise LayoutError(f"{bench} in {folder} gave no {', '.join(missing)}")
    return {name: figures[name] for name in BENCHES[bench]}


def run_benches(netlists: dict[str, str], corners: dict[str, Corner], work: Path, jobs: int,
                varactors: startup.Varactors) -> dict[tuple[str, str], dict[str, float]]:
    """Every bench on both netlists at every corner, one folder each; the figures by corner and netlist."""
    results = {(corner, kind): {} for corner in corners for kind in netlists}
    failures = []
    started = time.monotonic()
    with ProcessPoolExecutor(jobs) as pool:
        futures = {}
        for name, corner in corners.items():
            for kind, netlist in netlists.items():
                for bench in BENCHES:
                    folder = (work / f"{name}_{kind}_{bench}").resolve()
                    futures[pool.submit(measure, bench, netlist, corner, folder, varactors)] = (name, kind, bench)
        for count, future in enumerate(as_completed(futures), 1):
            name, kind, bench = futures[future]
            try:
                figures = future.result()
            except Exception as error:
                failures.append(f"{name} {kind} {bench}: {error}")
                print(f"{count} of {len(futures)}: {name} {kind} {bench} failed: {error}", flush=True)
                continue
            results[(name, kind)].update(figures)
            shown = ", ".join(f"{figure} {number:.4g}" for figure, number in figures.items())
            print(f"{count} of {len(futures)}: {name} {kind} {bench}: {shown} ({time.monotonic() - started:.0f} s "
                  f"in)", flush=True)
    if failures:
        raise LayoutError(f"{len(failures)} run(s) failed: " + "; ".join(failures))
    return results


def limit(figure: str, path: Path = CONFIG) -> str:
    """The binding rows' bounds of a figure, from the signoff configuration and its includes, 'none' where
    no row holds it."""
    try:
        rows = rf_shift.read_limits(path)
    except rf_shift.ShiftError as error:
        raise LayoutError(str(error))
    bounds = set()
    for row in rows:
        if row.figure != figure or row.stretch:
            continue
        if row.minimum is not None:
            bounds.add(f"min {row.minimum:g}")
        if row.maximum is not None:
            bounds.add(f"max {row.maximum:g}")
    return ", ".join(sorted(bounds)) or "none"


# Transient time

def first_tran(netlist: str, corner: Corner) -> str:
    """The tune bench cut to its first run (vtune 0, switch on), with ngspice's statistics and its expanded
    listing written after it."""
    circuit, found, control = band.deck(netlist, corner).partition("\n.control\n")
    if not found:
        raise LayoutError("the tune bench has no .control section")
    lines = control.splitlines()
    runs = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    writes = [number for number, line in enumerate(lines) if line.startswith("wrdata ")]
    first = f"tune_{tune.SETTINGS[0][0]}.txt"
    if not runs or not writes or writes[0] < runs[0] or lines[writes[0]].split()[1] != first:
        raise LayoutError(f"the tune bench does not start with a tran and its wrdata to {first}")
    kept = lines[:writes[0] + 1] + ["rusage all", f"listing e > {LISTING}", ".endc", ".end", ""]
    return f"{circuit}\n.control\n" + "\n".join(kept)


def statistics(output: str) -> dict[str, float]:
    found = {}
    for key, label in STATISTICS.items():
        matches = re.findall(rf"(?m)^{re.escape(label)} = (\S+)", output)
        if len(matches) != 1:
            raise LayoutError(f"ngspice printed '{label}' {len(matches)} times, not once")
        found[key] = float(matches[0])
    return found


def elements(listing: Path) -> Counter:
    """Element lines of ngspice's expanded listing, by their first letter."""
    if not listing.is_file():
        raise LayoutError(f"ngspice wrote no {listing}")
    found = Counter()
    for line in listing.read_text().splitlines():
        match = re.match(r"\s*\d+\s*:\s*(\S)", line)
        if match and match[1].isalpha():
            found[match[1].lower()] += 1
    if not found:
        raise LayoutError(f"{listing} lists no element")
    return found


@dataclass(frozen=True)
class Timing:
    cpu_s: float
    wall_s: float
    load: float
    f0: float
    statistics: dict[str, float]
    elements: Counter


def timed(netlist: str, corner: Corner, folder: Path) -> Timing:
    """One first tune transient alone, with the CPU time of its ngspice process and the machine's one-minute
    load average before it, since other users' runs share the machine."""
    load = os.getloadavg()[0]
    before, clock = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    output = run(first_tran(netlist, corner), folder, "time")
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - clock
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    tag = tune.SETTINGS[0][0]
    f0 = tune.oscillation(tag, *tune.read_waveform(folder / f"tune_{tag}.txt")).frequency
    return Timing(cpu, wall, load, f0, statistics(output), elements(folder / LISTING))


def time_runs(netlists: dict[str, str], corner: Corner, work: Path) -> dict[str, Timing]:
    found = {}
    for kind, netlist in netlists.items():
        print(f"timing the first tune transient on the {kind} netlist at {corner.name}, alone", flush=True)
        found[kind] = timed(netlist, corner, (work / f"time_{kind}").resolve())
        print(f"{kind}: {found[kind].cpu_s:.1f} s CPU, ngspice analysis {found[kind].statistics['analysis_s']:.1f} s, "
              f"{found[kind].statistics['equations']:.0f} equations, f0 {found[kind].f0 / 1e9:.3f} GHz", flush=True)
    return found


# Document

def table(title: str, rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def figure_tables(results: dict, corners: dict[str, Corner]) -> list[str]:
    lines = []
    for name, corner in corners.items():
        rows = [["Figure", "Limit", "Schematic", "Extracted", "Shift"]]
        for bench, figure, label, unit, decimals in ROWS:
            before, after = results[(name, "schematic")][figure], results[(name, "extracted")][figure]
            suffix = f" ({unit})" if unit else ""
            rows.append([label + suffix, limit(f"{bench}.{figure}"), f"{before:.{decimals}f}",
                         f"{after:.{decimals}f}", f"{after - before:+.{decimals}f}"])
        lines += table(f"Corner {name} (process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C)", rows)
    return lines


def wiring_tables(wiring: dict[str, NetWiring]) -> list[str]:
    rows = [["Net", "Total (fF)", "To vss (fF)", "Spiral metal in it (fF)", "To other nets (fF)",
             "Largest other net (fF)", "Within the net (fF)"]]
    for net, found in wiring.items():
        load = found.capacitance
        other, farad = load.largest()
        rows.append([net, f"{load.total * 1e15:.1f}", f"{load.ground * 1e15:.1f}", f"{load.spiral * 1e15:.1f}",
                     f"{load.other * 1e15:.1f}", f"{other} {farad * 1e15:.1f}", f"{load.within * 1e15:.1f}"])
    lines = table("Wiring capacitance of the tank nets in the extracted netlist", rows)

    rows = [["Net", "Feed", "Device", "Part and terminal", "Piece", "Series R (Ohm)"]]
    for net, found in wiring.items():
        ordered = sorted(zip(found.terminals, found.labels), key=lambda pair: -pair[0].ohm)
        for terminal, label in ordered:
            rows.append([net, f"{found.feed} ({found.wrapper})", terminal.device, label, terminal.piece,
                         f"{terminal.ohm:.2f}"])
    lines += table("Series resistance from the coil's feed to each device on the net, largest first", rows)
    return lines


def ratio(timings: dict[str, Timing], key: str) -> float:
    return timings["extracted"].statistics[key] / timings["schematic"].statistics[key]


def time_table(timings: dict[str, Timing]) -> list[str]:
    schematic, extracted = timings["schematic"], timings["extracted"]
    rows = [["Quantity", "Schematic", "Extracted", "Ratio"]]

    def add(label: str, before: float, after: float, form: str):
        rows.append([label, format(before, form), format(after, form), f"{after / before:.2f}" if before else "none"])

    add("CPU time of the ngspice process (s)", schematic.cpu_s, extracted.cpu_s, ".1f")
    add("Wall time of the ngspice process (s)", schematic.wall_s, extracted.wall_s, ".1f")
    add("ngspice analysis time (s)", schematic.statistics["analysis_s"], extracted.statistics["analysis_s"], ".1f")
    add("Device load time (s)", schematic.statistics["load_s"], extracted.statistics["load_s"], ".1f")
    add("Factor and solve time (s)", schematic.statistics["factor_s"] + schematic.statistics["solve_s"],
        extracted.statistics["factor_s"] + extracted.statistics["solve_s"], ".1f")
    for key, label in (("equations", "Equations (nodes and branch currents)"),
                       ("nonzeros", "Matrix entries before fill-in"),
                       ("fill", "Matrix entries added by fill-in"),
                       ("timepoints", "Time points"),
                       ("rejected", "Rejected time points"),
                       ("iterations", "Newton iterations")):
        add(label, schematic.statistics[key], extracted.statistics[key], ".0f")
    letters = sorted(set(schematic.elements) | set(extracted.elements))
    for letter in letters:
        add(ELEMENTS.get(letter, f"{letter.upper()} elements"), schematic.elements[letter],
            extracted.elements[letter], ".0f")
    add("Elements in all", sum(schematic.elements.values()), sum(extracted.elements.values()), ".0f")
    return table(f"First tune transient at {TIMED_CORNER} (vtune 0, switch on), one thread", rows)


def time_text(timings: dict[str, Timing]) -> str:
    schematic, extracted = timings["schematic"], timings["extracted"]
    cpu = extracted.cpu_s / schematic.cpu_s
    per_point = ratio(timings, "iterations") / ratio(timings, "timepoints")
    per_iteration = ratio(timings, "analysis_s") / ratio(timings, "iterations")
    load = extracted.statistics["load_s"] / extracted.statistics["analysis_s"]
    solve = (extracted.statistics["factor_s"] + extracted.statistics["solve_s"]) / extracted.statistics["analysis_s"]
    entries = {kind: timing.statistics["nonzeros"] + timing.statistics["fill"] for kind, timing in timings.items()}
    return (f"The extracted run takes {cpu:.2f} times the schematic's CPU time. It has {ratio(timings, 'equations'):.1f} "
            f"times the equations and {ratio(timings, 'nonzeros'):.1f} times the matrix entries "
            f"({entries['extracted'] / entries['schematic']:.1f} times after fill-in), takes "
            f"{ratio(timings, 'timepoints'):.2f} times the time points with {per_point:.2f} times the Newton "
            f"iterations per point, and spends {per_iteration:.2f} times as long on each iteration. Of the extracted "
            f"run's analysis time, {load:.0%} goes to loading the devices and {solve:.0%} to factoring and solving "
            f"the matrix. Both runs oscillate, at {schematic.f0 / 1e9:.3f} GHz on the schematic and "
            f"{extracted.f0 / 1e9:.3f} GHz extracted. The machine's one-minute load average was "
            f"{schematic.load:.1f} before the schematic run and {extracted.load:.1f} before the extracted one.")


def document(command: str, build: Path, corners: dict[str, Corner], results: dict, wiring: dict[str, NetWiring],
             timings: dict[str, Timing]) -> str:
    today = datetime.date.today().isoformat()
    lines = ["VCO layout cost", "===============", "",
             f".. Generated by ``{command}`` on {today}; do not edit.", "",
             "The VCO's figures move once its layout's wiring is in the netlist. This page compares each figure on "
             f"the schematic netlist (``{build / 'ftvco.spice'}``) with the same figure on the project's own "
             f"extraction of the layout (``{build / 'pex' / 'ftvco.spice'}``), and shows what the extracted wiring "
             f"puts on the tank nets. It was generated by ``{command}`` on {today}.", "",
             "Figures before and after extraction", "-----------------------------------", "",
             "Each figure is measured as signoff measures it at each corner without mismatch. The band and the tuning "
             "range come from the tune bench, the rejection and the 3f0 swing from the edges bench, and the start-up "
             "margin from the startup command. The RF-model margin, which the row judges, has the varactors and the "
             "pair finger by finger in the kit's RF model, and the quasi-static margin has every device in the "
             "kit's quasi-static model. The shift is the extracted figure minus the schematic's, in the figure's "
             "unit.", ""]
    lines += figure_tables(results, corners)
    lines += ["Tank wiring", "-----------", "",
              "The capacitance of a net is the sum of every capacitor of the extracted netlist with one end on a "
              "piece of the net, split by the net at its other end. The spiral metal is the share of the coils' "
              "own metal that the extraction adds to ground at the coil's ends. Capacitors with both ends on pieces "
              "of the net are given apart and are not in the total.", "",
              "The series resistance is the effective resistance of the net's wire resistors (``Rw``) from the "
              "piece that the coil's wrapper instance connects (the feed) to the piece of each device terminal on "
              "the net, solved exactly by nodal analysis with the feed grounded. The port and label rows are the node "
              "named after the net, which the benches drive or probe. Each device is named as in the extracted netlist, with the schematic part "
              "that it matches by model and nets. Note that the extraction joins each MOS device's fingers into one "
              "device on its first finger's piece, so a MOS device's figure is the resistance to its first finger, "
              "which the simulation applies to every finger.", ""]
    lines += wiring_tables(wiring)
    lines += ["Transient time", "--------------", "",
              "The first transient of the tune bench runs alone on each netlist, one after the other with one "
              "thread each. The times and counts are ngspice's own (``rusage all``), the CPU time is that of the "
              "ngspice process, and the elements are counted in ngspice's expanded listing, so the kit's devices "
              "and the spirals' models are counted by the elements inside them.", ""]
    lines += time_table(timings)
    lines += [time_text(timings), ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="The VCO's figures on its schematic and extracted netlists at every "
                                                 "corner, the extracted wiring of the tank nets, and the time of one "
                                                 "tune transient on each netlist.")
    parser.add_argument("--build", type=Path, required=True,
                        help="folder of 'desta block ftvco', with ftvco.spice, ftvco.json and pex/ftvco.spice")
    parser.add_argument("-o", "--out", type=Path, default=OUT)
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the runs, one folder each")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = " ".join(["python doc/layout_cost.py", *(argv if argv is not None else sys.argv[1:])])

    try:
        paths = {"schematic": args.build / "ftvco.spice", "extracted": args.build / "pex" / "ftvco.spice"}
        for path in paths.values():
            if not path.is_file():
                raise LayoutError(f"netlist missing: {path}")
        netlists = {kind: path.read_text() for kind, path in paths.items()}
        varactors = design_varactors(args.build / "ftvco.json")

        # Read the wiring first, so that a bad netlist fails before the runs
        wiring = tank_wiring(netlists["schematic"], netlists["extracted"])
        corners = read_corners()
        if TIMED_CORNER not in corners:
            raise LayoutError(f"no corner {TIMED_CORNER} to time the transient at")
        results = run_benches(netlists, corners, args.work, args.jobs, varactors)

        # Time after the pool has stopped, so that nothing else runs beside
        timings = time_runs(netlists, corners[TIMED_CORNER], args.work)
    except (LayoutError, MeasureError, RuntimeError, OSError) as error:
        print(f"layout_cost failed: {error}", file=sys.stderr)
        return 1

    args.out.write_text(document(command, args.build, corners, results, wiring, timings))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
