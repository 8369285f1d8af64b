# Own extraction of cells that hold spiral inductors

import argparse
import heapq
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from desta import kit
from desta.analysis.inductor import CALIBRATION
from desta.prim.inductor import TERMINALS, terminal_pin
from desta.units import parse_si

INDUCTORS = tuple(TERMINALS)

# Kit MOS models whose pre_layout estimate must be off in an extracted netlist
PRE_LAYOUT = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Resistance to ground of metal that no device or wire ties, in ohm
FLOAT_OHM = 1e15

# Longest Magic run before the extraction is given up as failed, in s
MAGIC_LIMIT = 900

FLAT = "flat"

# A node with d neighbours becomes up to d(d-1)/2 resistors, so busier nodes are kept
DEGREE_LIMIT = 16

# Tie between the pieces of one terminal of a joined device's fingers, in Ohm
FINGER_TIE = 1e-3

# Magic can write a tiny resistance as 0, which has no finite conductance; it is taken as this, in ohm
LEAST_OHM = 1e-6

# Farthest a label may lie from the node that stands for it, in nm, where Magic gives it none of its own
LABEL_REACH = 5000

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
{resistance}}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""

# Magic's own simplification stalls on via arrays, so its whole network is read and reduced here
RESISTANCE_STEPS = """extresist threshold 0
extresist tolerance 1e-6
extresist simplify off
extresist all
ext2spice extresist on
ext2spice -o {cell}_rc.spice
"""

# Line keywords of Magic's .ext format
EXT_KEYWORDS = ("timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "node",
                "substrate", "equiv", "cap", "device", "fet", "port", "attr", "use", "merge", "killnode",
                "abstract", "subcap", "distance", "resist")


class ExtractError(RuntimeError):
    pass


@dataclass
class Spiral:
    """One placed kit inductor: device parameters, terminal stubs and spiral metal."""

    name: str
    model: str
    params: dict
    stubs: list = field(default_factory=list)     # (terminal, metal, box in top coordinates)
    metal: dict = field(default_factory=dict)     # metal: (area um2, perimeter um), stubs left out
    instance: str | None = None                   # schematic instance of the primitive that holds it

    def capacitance(self) -> float:
        """Capacitance of the spiral's metal to substrate in F, from Magic's own coefficients."""
        total = 0.0
        for metal, (area, perimeter) in self.metal.items():
            per_area, per_edge = kit.magic_substrate_cap(metal)
            total += (per_area * area + per_edge * perimeter) * 1e-18
        return total

    def values(self) -> str:
        return " ".join(f"{key}={self.params[key]}" for key in ("w", "s", "d", "nr_r"))

    def wrapper(self, cell: str) -> str:
        return f"{cell}_{self.instance.lower()}"

    def device(self, nets: dict[str, str], ground: str, cell: str) -> str:
        terminals = " ".join(nets[terminal] for terminal in TERMINALS[self.model])
        if self.instance:
            return f"{self.instance} {terminals} {ground} {self.wrapper(cell)}"
        return f"X{self.name} {terminals} {ground} {self.model} {self.values()} shunt=0"

    def wrapper_lines(self, cell: str) -> list[str]:
        """The subcircuit that gives the model device its schematic path, instance.XL1."""
        pins = " ".join(terminal.lower() for terminal in TERMINALS[self.model])
        return [f".subckt {self.wrapper(cell)} {pins} sub",
                f"XL1 {pins} sub {self.model} {self.values()} shunt=0",
                f".ends {self.wrapper(cell)}",
                ""]


@dataclass
class Label:
    """A label of the flat layout: Magic's text, what it stands for and where it sits."""

    text: str
    meaning: str        # port:NAME, net:NAME or stub:L1:LA
    layer: int          # GDS layer number of its metal
    position: db.Point

    @property
    def name(self) -> str | None:
        kind, _, rest = self.meaning.partition(":")
        return rest if kind in ("port", "net") else None


def read_layout(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    if not gds.is_file():
        raise ExtractError(f"layout missing: {gds}")
    kit.load_library()
    layout = kit.new_layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds}: no cell named {cell}")
    return layout, top


def find_spirals(layout: db.Layout, top: db.Cell) -> list[Spiral]:
    """Every kit inductor PCell under top, placed in top's coordinates."""
    spirals = []
    walk = top.begin_instances_rec()
    while not walk.at_end():
        element = walk.current_inst_element()
        instance = element.inst()
        if is_spiral(instance):
            model = instance.pcell_declaration().name()
            values = instance.pcell_parameters_by_name()
            spiral = Spiral(f"L{len(spirals) + 1}", model, {key: values[key] for key in ("w", "s", "d", "nr_r")})
            place = walk.trans() * element.specific_cplx_trans()
            variant = layout.cell(instance.cell_index)

            # Name the spiral after the primitive instance that holds it
            owner = walk.path()
            if owner:
                named = owner[0].inst().property(kit.INSTANCE_KEY)
                spiral.instance = None if named is None else str(named)
            if spiral.instance and any(other.instance == spiral.instance for other in spirals):
                raise ExtractError(f"instance {spiral.instance} holds more than one spiral")

            # Record the stubs and the metal that they leave out
            cut = {}
            for terminal in TERMINALS[model]:
                metal, box = terminal_pin(layout, variant, terminal)
                spiral.stubs.append((terminal, metal, box.transformed(place)))
                cut.setdefault(metal, db.Region()).insert(box)
            for metal in ("TopMetal1", "TopMetal2"):
                region = db.Region(variant.begin_shapes_rec(kit.layer(layout, metal))).merged()
                region -= cut.get(metal, db.Region())
                spiral.metal[metal] = (region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu)
            spirals.append(spiral)
        walk.next()
    return spirals


def port_labels(layout: db.Layout, top: db.Cell) -> list[tuple[str, int, db.Point]]:
    """Labels drawn in the top cell itself: (text, metal layer number, position)."""
    labels = []
    for metal in kit.METALS:
        number, _ = kit.LAYERS[metal]
        for datatype in (kit.PIN_DATATYPE, kit.TEXT_DATATYPE):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.append((shape.text_string, number, shape.text_pos))
    return labels


def stub_layout(layout: db.Layout, top: db.Cell, spirals: list[Spiral], path: Path,
                ports: list[str]) -> list[Label]:
    """Write the flat layout with each spiral cut to its stubs; return its labels.

    Every label is renamed, so that the names Magic gives can be mapped back: a port
    label stands for 'port:NAME', any other top-cell label for 'net:NAME' and a stub
    label for 'stub:L1:LA'.
    """
    labels = []
    flat = kit.new_layout()
    cell = flat.create_cell(FLAT)

    # Copy the drawn shapes, with spirals, pins and texts left out
    replaced = {layout.cell(instance.cell_index).cell_index()
                for instance in walk_instances(top) if is_spiral(instance)}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (kit.PIN_DATATYPE, kit.TEXT_DATATYPE):
            continue
        region = db.Region()
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            if not any(entry.inst().cell_index in replaced for entry in iterator.path()):
                shape = iterator.shape()
                if not shape.is_text():
                    region.insert(shape.polygon.transformed(iterator.trans()))
            iterator.next()
        if not region.is_empty():
            cell.shapes(flat.layer(info.layer, info.datatype)).insert(region)

    # Label the ports and inner nets, then the stubs
    used = set()
    for text, number, position in port_labels(layout, top):
        if text in used:
            continue
        used.add(text)
        kind = "port" if text in ports else "net"
        labels.append(Label(f"label{len(labels)}x", f"{kind}:{text}", number, position))
    for spiral in spirals:
        for terminal, metal, box in spiral.stubs:
            number, _ = kit.LAYERS[metal]
            cell.shapes(flat.layer(number, 0)).insert(box)
            labels.append(Label(f"label{len(labels)}x", f"stub:{spiral.name}:{terminal}", number, box.center()))
    for label in labels:
        text = db.Text(label.text, label.position.x, label.position.y)
        cell.shapes(flat.layer(label.layer, kit.TEXT_DATATYPE)).insert(text)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    flat.write(str(path), options)
    return labels


def mark_ports(source: Path, target: Path, texts: set[str]) -> None:
    """Copy the flat layout with the named labels moved to the pin datatype, which Magic reads as ports."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(FLAT)
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if info.datatype != kit.TEXT_DATATYPE:
            continue
        pins = layout.layer(info.layer, kit.PIN_DATATYPE)
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and shape.text_string in texts:
                cell.shapes(pins).insert(shape.text)
                cell.shapes(index).erase(shape)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(target), options)


def walk_instances(top: db.Cell):
    walk = top.begin_instances_rec()
    while not walk.at_end():
        yield walk.current_inst_element().inst()
        walk.next()


def is_spiral(instance: db.Instance) -> bool:
    declaration = instance.pcell_declaration() if instance.is_pcell() else None
    return declaration is not None and declaration.name() in INDUCTORS


def run_magic(folder: Path, resistance: bool = False) -> Path:
    """Run Magic on folder/flat.gds; return its netlist, with flat_rc.spice beside it for resistance."""
    script = folder / "extract.tcl"
    steps = RESISTANCE_STEPS.format(cell=FLAT) if resistance else ""
    script.write_text(MAGIC_SCRIPT.format(gds=(folder / f"{FLAT}.gds").resolve(), cell=FLAT, resistance=steps))
    rc = kit.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())]
    log = folder / "extract.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=MAGIC_LIMIT)
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic ran past {MAGIC_LIMIT} s; see {log}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "SCRIPT FINISHED" not in text:
        problem = next((line for line in text.splitlines() if line.startswith("Error")), "no finish line")
        raise ExtractError(f"Magic extraction failed ({problem}, exit status {done.returncode}); see {log}")
    netlist = folder / f"{FLAT}.spice"
    for path in [netlist, folder / f"{FLAT}_rc.spice"] if resistance else [netlist]:
        if not path.is_file():
            raise ExtractError(f"Magic wrote no {path.name}; see {log}")
    return netlist


@dataclass
class MagicNetlist:
    devices: list = field(default_factory=list)    # (name, nets, model, params)
    capacitors: list = field(default_factory=list)  # (net, net, farad)
    resistors: list = field(default_factory=list)   # (node, node, ohm)


def read_magic(path: Path, resistance: bool = False) -> MagicNetlist:
    """Devices and capacitors of Magic's flat netlist, and resistors where asked; any other line is an error."""
    if not path.is_file():
        raise ExtractError(f"Magic netlist missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())

    netlist = MagicNetlist()
    inside = False
    opened = closed = 0
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("*"):
            continue
        if head == ".subckt":
            if opened:
                raise ExtractError(f"{path}: more than one subcircuit")
            inside = True
            opened += 1
            continue
        if head == ".ends":
            if not inside:
                raise ExtractError(f"{path}: .ends without .subckt")
            inside = False
            closed += 1
            continue
        if not inside:
            raise ExtractError(f"{path}: unexpected line outside the subcircuit: {line}")
        if head.startswith("c") and len(words) == 4:
            netlist.capacitors.append((words[1], words[2], parse_farad(words[3], path)))
        elif resistance and head.startswith("r") and len(words) == 4:
            netlist.resistors.append((words[1], words[2], parse_ohm(words[3], path)))
        elif head.startswith("x"):
            params = [word for word in words[1:] if "=" in word]
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ExtractError(f"{path}: device without nets and model: {line}")
            netlist.devices.append((words[0], nodes[:-1], nodes[-1], params))
        else:
            raise ExtractError(f"{path}: line not understood: {line}")
    if not opened or not closed:
        raise ExtractError(f"{path}: no complete .subckt ... .ends; Magic's netlist is cut short")
    return netlist


def parse_farad(text: str, path: Path) -> float:
    match = re.fullmatch(r"([0-9.eE+-]+)([fpna]?)", text)
    if not match:
        raise ExtractError(f"{path}: capacitance not understood: {text}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}[match[2]]
    return float(match[1]) * scale


def parse_ohm(text: str, path: Path) -> float:
    try:
        ohm = parse_si(text)
    except ValueError:
        raise ExtractError(f"{path}: resistance not understood: {text}") from None
    if ohm < 0:
        raise ExtractError(f"{path}: negative resistance: {text}")
    return max(ohm, LEAST_OHM)


def unquote(word: str) -> str:
    return word[1:-1] if len(word) >= 2 and word[0] == word[-1] == '"' else word


def read_ext(path: Path) -> dict[str, str]:
    """Every node name and alias of Magic's .ext file, mapped to the name of its node."""
    if not path.is_file():
        raise ExtractError(f"Magic wrote no {path}, so the nets of the labels cannot be found")
    nodes = []
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in EXT_KEYWORDS:
            raise ExtractError(f"{path}:{number}: line not understood: {line}")
        if words[0] in ("node", "substrate"):
            if len(words) < 2:
                raise ExtractError(f"{path}:{number}: node without a name: {line}")
            nodes.append(unquote(words[1]))
        elif words[0] == "equiv":
            if len(words) != 3:
                raise ExtractError(f"{path}:{number}: equiv line not understood: {line}")
            pairs.append((unquote(words[1]), unquote(words[2])))

    # Join the aliases, then name each group after its node
    groups = Groups(nodes)
    for first, second in pairs:
        groups.join(first, second)
    owner = {}
    for name in nodes:
        if owner.setdefault(groups.root(name), name) != name:
            raise ExtractError(f"{path}: nodes {owner[groups.root(name)]} and {name} are aliases of each other")
    aliases = {}
    for name in groups.names():
        if groups.root(name) not in owner:
            raise ExtractError(f"{path}: alias {name} belongs to no node")
        aliases[name] = owner[groups.root(name)]
    return aliases


class Groups:
    """Names joined into groups, each led by its root (union-find)."""

    def __init__(self, names=()):
        self.parent = {name: name for name in names}

    def root(self, name: str) -> str:
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first: str, second: str) -> None:
        self.parent[self.root(first)] = self.root(second)

    def names(self) -> list[str]:
        return list(self.parent)


@dataclass
class Resistance:
    """Magic's .res.ext: size of its unit in nm, node positions in units and resistors in ohm."""

    unit: float
    positions: dict
    resistors: list


def read_resistance(path: Path) -> Resistance:
    """Nodes and resistors of Magic's .res.ext file; any other kind of line is an error."""
    if not path.is_file():
        raise ExtractError(f"Magic wrote no {path}; its resistance extraction did not run")
    unit = None
    positions = {}
    resistors = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if not words:
                continue
            if words[0] == "scale" and len(words) == 4:
                unit = float(words[3]) * 10
            elif words[0] == "rnode" and len(words) == 7:
                positions[unquote(words[1])] = (int(words[4]), int(words[5]))
            elif words[0] == "resist" and len(words) == 4:
                resistors.append((unquote(words[1]), unquote(words[2]), parse_ohm(words[3], path)))
            elif not (words[0] == "device" or words[0] == "killnode" and len(words) == 2):
                raise ValueError
        except (ValueError, ExtractError):
            raise ExtractError(f"{path}:{number}: line not understood: {line}") from None
    if unit is None:
        raise ExtractError(f"{path}: no scale line")
    return Resistance(unit, positions, resistors)


def reduce_network(resistors: list, keep: set, limit: int = DEGREE_LIMIT) -> list[tuple[str, str, float]]:
    """Eliminate every node outside keep by star-mesh transformation; return the resistors left.

    Nodes go fewest neighbours first, and a node with more than limit neighbours stays.
    """
    links = {}
    order = {}
    for first, second, ohm in resistors:
        for node in (first, second):
            order.setdefault(node, len(order))
            links.setdefault(node, {})
        if first == second:
            continue
        links[first][second] = links[first].get(second, 0.0) + 1 / ohm
        links[second][first] = links[second].get(first, 0.0) + 1 / ohm

    queue = [(len(links[node]), order[node], node) for node in links if node not in keep]
    heapq.heapify(queue)
    while queue:
        degree, _, node = heapq.heappop(queue)
        neighbours = links.get(node)
        if neighbours is None or degree != len(neighbours):
            continue
        if degree > limit:
            break

        # Replace the star around node by the mesh between its neighbours
        del links[node]
        total = sum(neighbours.values())
        around = list(neighbours)
        for other in around:
            del links[other][node]
        for index, first in enumerate(around):
            for second in around[index + 1:]:
                share = neighbours[first] * neighbours[second] / total
                links[first][second] = links[first].get(second, 0.0) + share
                links[second][first] = links[second].get(first, 0.0) + share
        for other in around:
            if other not in keep:
                heapq.heappush(queue, (len(links[other]), order[other], other))

    left = []
    for first in sorted(links, key=order.get):
        for second, conductance in links[first].items():
            if order[first] < order[second]:
                left.append((first, second, 1 / conductance))
    return left


def schematic_ports(path: Path, cell: str) -> list[str]:
    if not path.is_file():
        raise ExtractError(f"schematic missing: {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{path}: no .subckt {cell}")


def net_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_of(label: Label, aliases: dict[str, str]) -> str:
    if label.text not in aliases:
        raise ExtractError(f"label {label.meaning} is on no net of Magic's extraction")
    return aliases[label.text]


@dataclass
class Wiring:
    """What Magic found, named for the netlist."""

    devices: list          # (name, names of nodes, model, params)
    capacitors: list       # (name, name, farad)
    stubs: dict            # stub:L1:LA -> name
    resistors: list = field(default_factory=list)  # (name, name, ohm)
    given: int = 0         # resistors that Magic wrote


def lumped(labels: list[Label], magic: MagicNetlist, aliases: dict[str, str]) -> Wiring:
    """Name each net after its label; two names on one net fail, because one node cannot hold both."""
    names = {}
    for label in labels:
        if label.name is not None:
            net = net_of(label, aliases)
            if names.setdefault(net, label.name) != label.name:
                raise ExtractError(f"labels {names[net]} and {label.name} are on one net of the layout")

    def rename(net: str) -> str:
        return names.get(aliases.get(net, net), net_name(net))

    devices = [(name, [rename(net) for net in nets], model, params) for name, nets, model, params in magic.devices]
    capacitors = [(rename(first), rename(second), farad) for first, second, farad in magic.capacitors]
    stubs = {label.meaning: rename(net_of(label, aliases)) for label in labels if label.meaning.startswith("stub:")}
    return Wiring(devices, capacitors, stubs)


def drive_labels(labels: list[Label], aliases: dict[str, str]) -> set[str]:
    """One label of every labelled net, a stub before a port before an inner net.

    Magic's extresist starts a net without a transistor at a port, and a second port
    on the same net crashes it, so exactly one label of each net becomes a port.
    Magic does not give every other label a node of its own, and the stub is
    where the spiral joins, so the stub gets the port.
    """
    rank = {"stub": 0, "port": 1, "net": 2}
    chosen = {}
    for label in sorted(labels, key=lambda label: rank[label.meaning.split(":")[0]]):
        chosen.setdefault(net_of(label, aliases), label.text)
    return set(chosen.values())


def resistive(labels: list[Label], work: Path) -> Wiring:
    """Run Magic's resistance extraction and reduce its network to the nodes that matter."""
    folder = work / "rc"
    folder.mkdir(parents=True, exist_ok=True)
    mark_ports(work / f"{FLAT}.gds", folder / f"{FLAT}.gds", drive_labels(labels, read_ext(work / f"{FLAT}.ext")))
    netlist = run_magic(folder, resistance=True)
    magic = read_magic(netlist)
    wired = read_magic(folder / f"{FLAT}_rc.spice", resistance=True)
    aliases = read_ext(folder / f"{FLAT}.ext")
    network = read_resistance(folder / f"{FLAT}.res.ext")

    # Both netlists must hold the same devices; their diffusion areas may differ
    def signature(netlist: MagicNetlist) -> list:
        return sorted((name, model) for name, _, model, _ in netlist.devices)
    if signature(magic) != signature(wired):
        raise ExtractError(f"Magic's netlists with and without resistance hold different devices; see {folder}")

    # The resistors are read from the .res.ext, because ext2spice drops those between two labels of one
    # net; its netlist must still hold some, or it did not read the .res.ext
    if network.resistors and not wired.resistors:
        raise ExtractError(f"Magic's netlist with resistance holds no resistor; see {folder}")

    # Find the net of every node of the resistance network
    def net_of_node(node: str) -> str:
        stem = node.split(".", 1)[0]
        for name in (node, stem, stem + "#"):
            if name in aliases:
                return aliases[name]
        raise ExtractError(f"node {node} of Magic's resistance network is on no net of its extraction")

    seen = {}
    for _, nodes, _, _ in wired.devices:
        for node in nodes:
            seen.setdefault(node, net_of_node(node))
    for first, second, _ in network.resistors:
        for node in (first, second):
            seen.setdefault(node, net_of_node(node))
    placed = {node: net_of_node(node) for node in network.positions}
    extracted = set(placed.values())

    # Put each net's capacitance on its own node, or else on its first node
    holder = {}
    for node, net in seen.items():
        if node == net or node + "#" == net:
            holder[net] = node
    for node, net in seen.items():
        holder.setdefault(net, node)

    def carrier(net: str) -> str:
        return holder.get(aliases.get(net, net), net)

    capacitors = [(carrier(first), carrier(second), farad) for first, second, farad in magic.capacitors]

    # Note the nets that carry two names, which only their resistance keeps apart
    shared = {}
    for label in labels:
        if label.name is not None:
            shared.setdefault(net_of(label, aliases), []).append(label.name)
    for names in shared.values():
        if len(names) > 1:
            print(f"labels {' and '.join(names)} are on one net of the layout")

    # Find the node at each label, by name or else by position
    at_label = {}
    for label in labels:
        net = net_of(label, aliases)
        if label.text in seen:
            at_label[label.text] = label.text
        elif net in extracted:
            at_label[label.text] = node_at(label, net, network, placed)
        else:
            at_label[label.text] = carrier(net)

    # Keep the device terminals, labels and capacitor nodes
    keep = {node for _, nodes, _, _ in wired.devices for node in nodes}
    keep |= set(at_label.values())
    keep |= {node for first, second, _ in capacitors for node in (first, second)}

    # Magic numbers its nodes differently from run to run, so reduce them in order of position
    def place(node: str) -> tuple:
        x, y = network.positions.get(node, (sys.maxsize, sys.maxsize))
        return x, y, node

    ordered = [(*sorted((first, second), key=place), ohm) for first, second, ohm in network.resistors]
    ordered.sort(key=lambda resistor: (place(resistor[0]), place(resistor[1]), resistor[2]))
    left = reduce_network(ordered, keep)
    check_joined(left, keep, net_of_node, extracted)

    # Name the label nodes, then number the other pieces of each net
    names = {}
    for label in labels:
        node = at_label[label.text]
        if label.name is not None and names.setdefault(node, label.name) != label.name:
            raise ExtractError(f"labels {names[node]} and {label.name} share one node of the layout")
    primary = {}
    for label in labels:
        if label.name is not None:
            net = net_of(label, aliases)
            if label.text == net or net not in primary:
                primary[net] = label.name
    counts = {}

    def name(node: str) -> str:
        if node not in names:
            net = net_of_node(node)
            base = primary.get(net, net_name(net))
            counts[base] = counts.get(base, 0) + 1
            names[node] = f"{base}__{counts[base]}"
        return names[node]

    devices = [(device, [name(node) for node in nodes], model, params)
               for device, nodes, model, params in sorted(wired.devices, key=lambda device: natural(device[0]))]
    stubs = {label.meaning: name(at_label[label.text]) for label in labels if label.meaning.startswith("stub:")}
    for node in sorted({node for first, second, _ in [*capacitors, *left] for node in (first, second)}, key=place):
        name(node)
    return Wiring(devices,
                  [(names[first], names[second], farad) for first, second, farad in capacitors],
                  stubs,
                  sorted(((*sorted((names[first], names[second]), key=natural), ohm) for first, second, ohm in left),
                         key=lambda resistor: (natural(resistor[0]), natural(resistor[1]), resistor[2])),
                  len(network.resistors))


def natural(name: str) -> tuple:
    """Sort key that puts X2 before X10 and vss__2 before vss__10."""
    return tuple(int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name))


def node_at(label: Label, net: str, network: Resistance, nets: dict[str, str]) -> str:
    """The node of Magic's network at a label, or else the nearest node of its net within LABEL_REACH."""
    found = []
    for node, (x, y) in network.positions.items():
        if nets[node] == net:
            distance = math.hypot(x * network.unit - label.position.x, y * network.unit - label.position.y)
            found.append((distance, node))
    if not found:
        raise ExtractError(f"label {label.meaning}: its net {net} has no node in Magic's resistance network")
    distance, node = min(found)
    if distance > LABEL_REACH:
        raise ExtractError(f"label {label.meaning} lies {distance / 1000:.2f} um from the nearest node of its net "
                           f"in Magic's resistance network, over the {LABEL_REACH / 1000:g} um allowed")
    if distance > network.unit:
        print(f"label {label.meaning} has no node of its own and joins the nearest node of its net, "
              f"{distance / 1000:.2f} um away")
    return node


def check_joined(resistors: list, keep: set, net_of_node, extracted: set) -> None:
    """Every kept node of a net with resistance must still reach the others through resistors."""
    groups = Groups()
    for first, second, _ in resistors:
        groups.join(first, second)
    pieces = {}
    for node in keep:
        net = net_of_node(node)
        if net in extracted:
            pieces.setdefault(net, set()).add(groups.root(node))
    for net, roots in sorted(pieces.items()):
        if len(roots) > 1:
            raise ExtractError(f"the resistance network of net {net} falls apart into {len(roots)} pieces")


def extract(gds: Path, cell: str, schematic: Path, output: Path, work: Path, ground: str = "vss",
            resistance: bool = False, joined: bool = False) -> dict:
    """Write the extracted netlist of cell; return a summary of what it holds."""
    ports = schematic_ports(schematic, cell)
    if ground not in ports:
        raise ExtractError(f"ground net {ground} is not a port of {cell} ({' '.join(ports)})")
    layout, top = read_layout(gds, cell)
    spirals = find_spirals(layout, top)
    print(f"{cell}: {len(spirals)} spiral(s): " +
          ", ".join(f"{spiral.name}{' in ' + spiral.instance if spiral.instance else ''} {spiral.model} "
                    f"{spiral.params}" for spiral in spirals))

    # Extract the layout with each spiral cut to its stubs
    work.mkdir(parents=True, exist_ok=True)
    labels = stub_layout(layout, top, spirals, work / f"{FLAT}.gds", ports)
    labelled = {label.name for label in labels if label.meaning.startswith("port:")}
    missing = [name for name in ports if name not in labelled]
    if missing:
        raise ExtractError(f"{cell}: port(s) {' '.join(missing)} have no label in the layout's top cell")
    magic = read_magic(run_magic(work))
    if resistance:
        wiring = resistive(labels, work)
        if joined:
            wiring = join_fingers(wiring, {label.name for label in labels if label.name})
    else:
        wiring = lumped(labels, magic, read_ext(work / f"{FLAT}.ext"))

    lines = [f"* {cell}, extracted by desta.extract: Magic with each spiral cut to its stubs,",
             "* the spirals as model devices (shunt=0) and their metal's end shares as capacitors to ground"]
    if resistance:
        lines.append(f"* wire resistance from Magic's extresist: {wiring.given} resistors from Magic, "
                     f"{len(wiring.resistors)} left after the reduction")
    lines.append(f".subckt {cell} {' '.join(ports)}")
    for name, nodes, model, params in wiring.devices:
        extra = ["pre_layout=0"] if model in PRE_LAYOUT else []
        lines.append(" ".join([name, *nodes, model, *params, *extra]))
    wiring_farad = 0.0
    for number, (first, second, farad) in enumerate(sorted(wiring.capacitors, key=capacitor_order)):
        lines.append(f"Cw{number} {first} {second} {farad:.6g}")
        wiring_farad += farad
    for number, (first, second, ohm) in enumerate(wiring.resistors):
        lines.append(f"Rw{number} {first} {second} {ohm:.6g}")

    # Give metal that only capacitors touch, such as a resistor's body, a DC path for the operating point
    held = {node for _, nodes, _, _ in wiring.devices for node in nodes}
    held |= {node for first, second, _ in wiring.resistors for node in (first, second)}
    held |= set(ports) | set(wiring.stubs.values())
    loose = sorted({node for first, second, _ in wiring.capacitors for node in (first, second)} - held,
                   key=natural)
    lines += [f"Rfloat{number} {node} {ground} {FLOAT_OHM:g}" for number, node in enumerate(loose)]
    spiral_total = 0.0
    for spiral in spirals:
        nets = {terminal: wiring.stubs[f"stub:{spiral.name}:{terminal}"] for terminal, _, _ in spiral.stubs}
        lines.append(spiral.device(nets, ground, cell))

        # The model keeps the middle share of the metal's capacitance with shunt=0
        end = spiral.capacitance() * CALIBRATION["end_share"]
        first, last = TERMINALS[spiral.model][0], TERMINALS[spiral.model][-1]
        lines.append(f"C{spiral.name}a {nets[first]} {ground} {end:.6g}")
        lines.append(f"C{spiral.name}b {nets[last]} {ground} {end:.6g}")
        spiral_total += 2 * end
    lines += [f".ends {cell}", ""]

    # Wrap each spiral of a named instance, so that its inductors keep their schematic path
    for spiral in spirals:
        if spiral.instance:
            lines += spiral.wrapper_lines(cell)

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    summary = {"cell": cell, "spirals": len(spirals), "magic_fF": wiring_farad * 1e15,
               "spiral_fF": spiral_total * 1e15, "resistance": resistance}
    if resistance:
        summary.update(magic_resistors=wiring.given, resistors=len(wiring.resistors))
    print(f"wrote {output}: {len(wiring.devices)} device(s) from Magic, {len(spirals)} spiral(s), "
          f"{summary['magic_fF']:.2f} fF from Magic and {summary['spiral_fF']:.2f} fF of spiral metal"
          + (f", {wiring.given} resistors from Magic reduced to {len(wiring.resistors)}" if resistance else ""))
    return summary


def base_net(node: str) -> str:
    """The net of a piece NET__k, or the node itself."""
    match = re.fullmatch(r"(.+?)__\d+", node)
    return match[1] if match else node


def join_fingers(wiring: Wiring, keep: set[str]) -> Wiring:
    """Wiring for simulation with the fingers of each MOS device joined into one.

    The fingers of one device (same model, length and nets) become one device of their total width and
    finger count on the first finger's pieces, as the schematic draws it. The pieces of each finger's
    drain, gate and source are tied to the first finger's through FINGER_TIE, so that every finger's own
    path from the primitive's wiring still carries its share of the current. That leaves out the wire
    resistance between the fingers along the primitive's straps, and the model's per-finger edge terms.
    """
    # Join the fingers
    groups = {}
    for name, nodes, model, params in wiring.devices:
        values = dict(word.split("=", 1) for word in params)
        if not model.startswith("sg13_") or "w" not in values:
            groups[(name,)] = [(name, nodes, model, params)]
            continue
        drain, gate, source, body = (base_net(item) for item in nodes)
        key = (model, values.get("l"), gate, body, *sorted((drain, source)))
        groups.setdefault(key, []).append((name, nodes, model, params))
    devices, ties = [], []
    for members in groups.values():
        name, nodes, model, params = members[0]
        if len(members) > 1:
            total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            for _, _, _, words in members:
                values = dict(word.split("=", 1) for word in words)
                for key in total:
                    total[key] += device_value(values.get(key, "0"))
            values = dict(word.split("=", 1) for word in params)
            values.update({key: f"{value:.6g}" for key, value in total.items()}, ng=str(len(members)))
            params = [f"{key}={value}" for key, value in values.items()]
            ties += finger_ties(members)
        devices.append((name, nodes, model, params))

    # Keep the pieces that devices, labels and stubs hold, and reduce the rest away exactly
    held = {item for _, nodes, _, _ in devices for item in nodes} | set(keep) | set(wiring.stubs.values())
    capacitors = [(first, second, farad) for first, second, farad in wiring.capacitors if first != second]
    held |= {item for first, second, _ in capacitors for item in (first, second)}
    resistors = reduce_network(wiring.resistors + ties, held)
    return Wiring(devices, capacitors, wiring.stubs, resistors, wiring.given)


def finger_ties(members: list) -> list[tuple[str, str, float]]:
    """Resistors of FINGER_TIE from the first finger's drain, gate and source pieces to every other
    finger's piece of the same net; a finger may have drain and source swapped."""
    first = members[0][1]
    ties = []
    for _, nodes, _, _ in members[1:]:
        for position in (0, 1, 2):
            net = base_net(first[position])
            candidates = (nodes[1],) if position == 1 else (nodes[position], nodes[2 - position])
            piece = next((item for item in candidates if base_net(item) == net), None)
            if piece is None:
                raise ExtractError(f"finger {nodes} of the device at {first} has no piece of net {net}")
            if piece != first[position]:
                ties.append((first[position], piece, FINGER_TIE))
    return ties


def device_value(text: str) -> float:
    try:
        return parse_si(text)
    except ValueError:
        raise ExtractError(f"device value not understood: {text}") from None


def capacitor_order(capacitor: tuple) -> tuple:
    first, second, farad = capacitor
    return (*sorted((natural(first), natural(second))), farad)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.extract",
                                     description="Extract a cell that holds kit spiral inductors.")
    parser.add_argument("folder", type=Path, help="folder with CELL.gds and CELL.spice (build/prims)")
    parser.add_argument("cells", nargs="*", help="cells to extract (default: every cell that holds a spiral)")
    parser.add_argument("-o", "--out", type=Path, default=Path("build/pex"), help="output folder")
    parser.add_argument("--ground", default="vss", help="net of the substrate and spiral capacitance")
    parser.add_argument("--resistance", action="store_true", help="also extract the wire resistance of every net")
    parser.add_argument("--join-fingers", action="store_true",
                        help="with --resistance, join each MOS device's fingers into one, as the schematic has it")
    args = parser.parse_args(argv)
    if args.join_fingers and not args.resistance:
        parser.error("--join-fingers needs --resistance")

    try:
        cells = args.cells or [path.stem for path in sorted(args.folder.glob("*.gds")) if holds_spiral(path)]
        if not cells:
            raise ExtractError(f"no cell in {args.folder} holds a spiral inductor")
        for cell in cells:
            extract(args.folder / f"{cell}.gds", cell, args.folder / f"{cell}.spice",
                    args.out / f"{cell}.spice", args.out / cell, args.ground, args.resistance, args.join_fingers)
    except (ExtractError, kit.KitError) as error:
        print(f"desta.extract: error: {error}", file=sys.stderr)
        return 1
    return 0


def holds_spiral(gds: Path) -> bool:
    layout, top = read_layout(gds, gds.stem)
    return any(is_spiral(instance) for instance in walk_instances(top))


if __name__ == "__main__":
    sys.exit(main())
