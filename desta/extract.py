# Own extraction of cells that hold spiral inductors

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from desta import kit
from desta.analysis.inductor import CALIBRATION
from desta.prim.inductor import TERMINALS, terminal_pin

INDUCTORS = tuple(TERMINALS)

# Kit MOS models whose pre_layout estimate must be off in an extracted netlist
PRE_LAYOUT = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Longest Magic run before the extraction is given up as failed, in s
MAGIC_LIMIT = 900

FLAT = "flat"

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
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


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

    def capacitance(self) -> float:
        """Capacitance of the spiral's metal to substrate in F, from Magic's own coefficients."""
        total = 0.0
        for metal, (area, perimeter) in self.metal.items():
            per_area, per_edge = kit.magic_substrate_cap(metal)
            total += (per_area * area + per_edge * perimeter) * 1e-18
        return total

    def device(self, nets: dict[str, str], ground: str) -> str:
        terminals = " ".join(nets[terminal] for terminal in TERMINALS[self.model])
        values = " ".join(f"{key}={self.params[key]}" for key in ("w", "s", "d", "nr_r"))
        return f"X{self.name} {terminals} {ground} {self.model} {values} shunt=0"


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


def stub_layout(layout: db.Layout, top: db.Cell, spirals: list[Spiral], path: Path) -> dict[str, str]:
    """Write the flat layout with each spiral cut to its stubs; return label -> meaning.

    Every label is renamed, so that the names Magic gives can be mapped back: a port
    label becomes 'port:NAME' and a stub label 'stub:L1:LA'.
    """
    meaning = {}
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

    # Label the ports, then the stubs
    used = set()
    for text, number, position in port_labels(layout, top):
        if ("port", text) in used:
            continue
        used.add(("port", text))
        label = f"label{len(meaning)}x"
        meaning[label] = f"port:{text}"
        cell.shapes(flat.layer(number, kit.TEXT_DATATYPE)).insert(db.Text(label, position.x, position.y))
    for spiral in spirals:
        for terminal, metal, box in spiral.stubs:
            number, _ = kit.LAYERS[metal]
            cell.shapes(flat.layer(number, 0)).insert(box)
            label = f"label{len(meaning)}x"
            meaning[label] = f"stub:{spiral.name}:{terminal}"
            centre = box.center()
            cell.shapes(flat.layer(number, kit.TEXT_DATATYPE)).insert(db.Text(label, centre.x, centre.y))

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    flat.write(str(path), options)
    return meaning


def walk_instances(top: db.Cell):
    walk = top.begin_instances_rec()
    while not walk.at_end():
        yield walk.current_inst_element().inst()
        walk.next()


def is_spiral(instance: db.Instance) -> bool:
    declaration = instance.pcell_declaration() if instance.is_pcell() else None
    return declaration is not None and declaration.name() in INDUCTORS


def run_magic(folder: Path) -> Path:
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=(folder / f"{FLAT}.gds").resolve(), cell=FLAT))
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
        raise ExtractError(f"Magic extraction failed ({problem}); see {log}")
    netlist = folder / f"{FLAT}.spice"
    if not netlist.is_file():
        raise ExtractError(f"Magic wrote no netlist; see {log}")
    return netlist


@dataclass
class MagicNetlist:
    devices: list = field(default_factory=list)    # (name, nets, model, params)
    capacitors: list = field(default_factory=list)  # (net, net, farad)


def read_magic(path: Path) -> MagicNetlist:
    """Devices and capacitors of Magic's flat netlist; any other line is an error."""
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


def extract(gds: Path, cell: str, schematic: Path, output: Path, work: Path, ground: str = "vss") -> dict:
    """Write the extracted netlist of cell; return a summary of what it holds."""
    ports = schematic_ports(schematic, cell)
    if ground not in ports:
        raise ExtractError(f"ground net {ground} is not a port of {cell} ({' '.join(ports)})")
    layout, top = read_layout(gds, cell)
    spirals = find_spirals(layout, top)
    print(f"{cell}: {len(spirals)} spiral(s): " +
          ", ".join(f"{spiral.name} {spiral.model} {spiral.params}" for spiral in spirals))

    # Extract the layout with each spiral cut to its stubs
    work.mkdir(parents=True, exist_ok=True)
    meaning = stub_layout(layout, top, spirals, work / f"{FLAT}.gds")
    magic = read_magic(run_magic(work))

    # Name every net: ports by their own names, the rest as Magic gave them
    names = {}
    for label, what in meaning.items():
        if what.startswith("port:"):
            names[label] = what.split(":", 1)[1]
    missing = [name for name in ports if name not in names.values()]
    if missing:
        raise ExtractError(f"{cell}: port(s) {' '.join(missing)} have no label in the layout's top cell")

    def rename(net: str) -> str:
        return names.get(net, net_name(net))

    nets_seen = {net for _, nodes, _, _ in magic.devices for net in nodes}
    nets_seen |= {net for first, second, _ in magic.capacitors for net in (first, second)}
    stub_nets = {}
    for label, what in meaning.items():
        if what.startswith("stub:"):
            if label not in nets_seen and label not in names:
                stub_nets[what] = None
            else:
                stub_nets[what] = rename(label)
    unnamed = [what for what, net in stub_nets.items() if net is None]
    if unnamed:
        stub_nets.update(resolve_aliases(work, meaning, names, unnamed))

    lines = [f"* {cell}, extracted by desta.extract: Magic with each spiral cut to its stubs,",
             "* the spirals as model devices (shunt=0) and their metal's end shares as capacitors to ground",
             f".subckt {cell} {' '.join(ports)}"]
    for name, nodes, model, params in magic.devices:
        extra = ["pre_layout=0"] if model in PRE_LAYOUT else []
        lines.append(" ".join([name, *map(rename, nodes), model, *params, *extra]))
    wiring = 0.0
    for number, (first, second, farad) in enumerate(magic.capacitors):
        lines.append(f"Cw{number} {rename(first)} {rename(second)} {farad:.6g}")
        wiring += farad
    spiral_total = 0.0
    for spiral in spirals:
        nets = {terminal: stub_nets[f"stub:{spiral.name}:{terminal}"] for terminal, _, _ in spiral.stubs}
        lines.append(spiral.device(nets, ground))

        # The model keeps the middle share of the metal's capacitance with shunt=0
        end = spiral.capacitance() * CALIBRATION["end_share"]
        first, last = TERMINALS[spiral.model][0], TERMINALS[spiral.model][-1]
        lines.append(f"C{spiral.name}a {nets[first]} {ground} {end:.6g}")
        lines.append(f"C{spiral.name}b {nets[last]} {ground} {end:.6g}")
        spiral_total += 2 * end
    lines += [f".ends {cell}", ""]

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    summary = {"cell": cell, "spirals": len(spirals), "magic_fF": wiring * 1e15, "spiral_fF": spiral_total * 1e15}
    print(f"wrote {output}: {len(magic.devices)} device(s) from Magic, {len(spirals)} spiral(s), "
          f"{summary['magic_fF']:.2f} fF from Magic and {summary['spiral_fF']:.2f} fF of spiral metal")
    return summary


def resolve_aliases(work: Path, meaning: dict, names: dict, unnamed: list) -> dict:
    """Nets of stub labels that Magic merged into another label, from its .ext aliases."""
    ext = work / f"{FLAT}.ext"
    if not ext.is_file():
        raise ExtractError(f"Magic wrote no {ext}, so the stubs' nets cannot be found")
    alias = {}
    for line in ext.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "equiv":
            first, second = (word.strip('"') for word in words[1:])
            alias[first] = second
            alias[second] = first
    labels = {what: label for label, what in meaning.items()}
    found = {}
    for what in unnamed:
        other = alias.get(labels[what])
        if other is None:
            raise ExtractError(f"the net of {what} is not in Magic's netlist or aliases")
        found[what] = names.get(other, net_name(other))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.extract",
                                     description="Extract a cell that holds kit spiral inductors.")
    parser.add_argument("folder", type=Path, help="folder with CELL.gds and CELL.spice (build/prims)")
    parser.add_argument("cells", nargs="*", help="cells to extract (default: every cell that holds a spiral)")
    parser.add_argument("-o", "--out", type=Path, default=Path("build/pex"), help="output folder")
    parser.add_argument("--ground", default="vss", help="net of the substrate and spiral capacitance")
    args = parser.parse_args(argv)

    try:
        cells = args.cells or [path.stem for path in sorted(args.folder.glob("*.gds")) if holds_spiral(path)]
        if not cells:
            raise ExtractError(f"no cell in {args.folder} holds a spiral inductor")
        for cell in cells:
            extract(args.folder / f"{cell}.gds", cell, args.folder / f"{cell}.spice",
                    args.out / f"{cell}.spice", args.out / cell, args.ground)
    except (ExtractError, kit.KitError) as error:
        print(f"desta.extract: error: {error}", file=sys.stderr)
        return 1
    return 0


def holds_spiral(gds: Path) -> bool:
    layout, top = read_layout(gds, gds.stem)
    return any(is_spiral(instance) for instance in walk_instances(top))


if __name__ == "__main__":
    sys.exit(main())
