# Own extraction of spiral cells

import importlib.util
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from desta import extract, kit, spice
from desta.analysis.inductor import CALIBRATION, Geometry, substrate_cap
from desta.prim import GuardRing, Inductor
from desta.prim.inductor import TERMINALS
from desta.units import parse_si

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extract"
FAULT = ROOT / "tests" / "faults" / "spiral_cap_dropped.patch"

CELLS = {
    "ct_ring": Inductor(w=6e-6, s=2.1e-6, d=60e-6, turns=2),
    "2t_ring": Inductor(w=6e-6, s=2.1e-6, d=60e-6, turns=2, model="inductor2"),
}


@dataclass
class Run:
    prim: Inductor
    gds: Path
    schematic: Path
    output: Path
    summary: dict | None
    error: Exception | None


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: dict     # name: (nets, model, params)
    capacitors: dict  # name: (net, net, farad)
    resistors: dict = field(default_factory=dict)  # name: (node, node, ohm)
    wrappers: dict = field(default_factory=dict)   # subcircuit: (ports, lines)


def parse_netlist(path: Path) -> Netlist:
    """Read an extracted netlist; in the top subcircuit any line that is not X, C or R fails."""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    blocks = []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            assert len(words) >= 3, f"{path}: subcircuit without ports: {line}"
            blocks.append([line])
        else:
            assert blocks and blocks[-1][-1].split()[0] != ".ends", f"{path}: line outside a subcircuit: {line}"
            blocks[-1].append(line)
    assert blocks, f"{path}: no subcircuit"
    for block in blocks:
        name = block[0].split()[1]
        assert block[-1].split() == [".ends", name], f"{path}: {name} does not end with .ends {name}"

    head = blocks[0][0].split()
    netlist = Netlist(head[1], head[2:], {}, {})
    for block in blocks[1:]:
        words = block[0].split()
        netlist.wrappers[words[1]] = (words[2:], block[1:-1])
    for line in blocks[0][1:-1]:
        words = line.split()
        name = words[0]
        assert all(name not in table for table in (netlist.devices, netlist.capacitors, netlist.resistors)), \
            f"{path}: {name} twice"
        if name[0] in "Cc":
            assert len(words) == 4, f"{path}: capacitor line not understood: {line}"
            netlist.capacitors[name] = (words[1], words[2], parse_si(words[3]))
        elif name[0] in "Rr":
            assert len(words) == 4, f"{path}: resistor line not understood: {line}"
            netlist.resistors[name] = (words[1], words[2], parse_si(words[3]))
        elif name[0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            assert len(nodes) >= 2, f"{path}: device line not understood: {line}"
            netlist.devices[name] = (nodes[:-1], nodes[-1], values)
        else:
            raise AssertionError(f"{path}: line not understood: {line}")
    return netlist


def schematic_line(path: Path) -> tuple[list[str], list[str]]:
    """Ports and the XL1 words of a primitive's own netlist."""
    ports, device = None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            ports = words[2:]
        elif words[:1] == ["XL1"]:
            device = words
    assert ports is not None and device is not None, f"{path}: no .subckt or XL1 line"
    return ports, device


def run_extract(prim: Inductor, folder: Path, module=extract) -> Run:
    gds = prim.write_gds(folder)
    schematic = prim.write_spice(folder)
    prim.write_description(folder)
    output = folder / "pex" / f"{prim.name}.spice"
    print(f"extracting {prim.name} in {folder}")
    start = time.monotonic()
    try:
        summary = module.extract(gds, prim.name, schematic, output, folder / "work")
        error = None
    except module.ExtractError as caught:
        summary, error = None, caught
    print(f"{prim.name}: {time.monotonic() - start:.1f} s, {'failed: ' + str(error) if error else summary}")
    return Run(prim, gds, schematic, output, summary, error)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return {key: run_extract(prim, tmp_path_factory.mktemp(f"extract_{key}")) for key, prim in CELLS.items()}


def extracted(run: Run) -> Netlist:
    if run.error is not None:
        pytest.fail(f"{run.prim.name}: extraction failed: {run.error}")
    return parse_netlist(run.output)


def spiral_of(run: Run) -> extract.Spiral:
    layout, top = extract.read_layout(run.gds, run.prim.name)
    spirals = extract.find_spirals(layout, top)
    assert len(spirals) == 1, f"{run.prim.name}: {len(spirals)} spirals found"
    return spirals[0]


def spiral_capacitors(netlist: Netlist) -> float:
    return sum(farad for name, (_, _, farad) in netlist.capacitors.items() if name.startswith("CL1"))


def total_capacitance(netlist: Netlist) -> float:
    return sum(farad for _, _, farad in netlist.capacitors.values())


# Extracted netlist

@pytest.mark.parametrize("key", list(CELLS))
def test_extraction_runs(runs, key):
    run = runs[key]
    print(f"{run.prim.name}: {run.error or run.summary}")
    assert run.error is None, f"{run.prim.name}: {run.error}"
    assert run.output.is_file()
    assert run.summary["cell"] == run.prim.name
    assert run.summary["spirals"] == 1


@pytest.mark.parametrize("key", list(CELLS))
def test_ports_in_schematic_order(runs, key):
    run = runs[key]
    netlist = extracted(run)
    ports, _ = schematic_line(run.schematic)
    print(f"{netlist.cell}: ports {' '.join(netlist.ports)}")
    assert netlist.cell == run.prim.name
    assert netlist.ports == ports == list(run.prim.ports)


@pytest.mark.parametrize("key", list(CELLS))
def test_one_spiral_device_on_ports(runs, key):
    run = runs[key]
    netlist = extracted(run)
    spirals = {name: device for name, device in netlist.devices.items() if device[1] in TERMINALS}
    assert list(spirals) == ["XL1"], f"spiral devices: {list(spirals)}"
    nets, model, values = spirals["XL1"]
    print(f"XL1 {' '.join(nets)} {model} {values}")
    assert model == run.prim.model
    assert nets == [*(terminal.lower() for terminal in TERMINALS[model]), "vss"]

    # The same parameters as the schematic line, with the shunt capacitance off
    _, device = schematic_line(run.schematic)
    drawn = dict(word.split("=", 1) for word in device if "=" in word)
    nodes = [word for word in device[1:] if "=" not in word]
    assert values == {**drawn, "shunt": "0"}
    assert nodes == [*nets, model]

    # The parameters equal those of the placed kit PCell
    kit.load_library()
    layout = kit.new_layout()
    layout.read(str(run.gds))
    placed = [instance for instance in layout.cell(run.prim.name).each_inst() if instance.is_pcell()]
    assert len(placed) == 1
    pcell = placed[0].pcell_parameters_by_name()
    print(f"kit PCell parameters: w={pcell['w']} s={pcell['s']} d={pcell['d']} nr_r={pcell['nr_r']}")
    for key_name in ("w", "s", "d"):
        assert parse_si(values[key_name]) == pytest.approx(parse_si(str(pcell[key_name])), rel=1e-9)
    assert int(values["nr_r"]) == pcell["nr_r"] == run.prim.turns
    assert parse_si(values["w"]) == pytest.approx(run.prim.w, rel=1e-9)
    assert parse_si(values["d"]) == pytest.approx(run.prim.d, rel=1e-9)


@pytest.mark.parametrize("key", list(CELLS))
def test_spiral_capacitors_are_end_shares(runs, key):
    run = runs[key]
    netlist = extracted(run)
    first, last = (terminal.lower() for terminal in (TERMINALS[run.prim.model][0], TERMINALS[run.prim.model][-1]))
    half = spiral_of(run).capacitance() * CALIBRATION["end_share"]
    print(f"{run.prim.name}: Spiral.capacitance() x end share {CALIBRATION['end_share']} = {half * 1e15:.3f} fF")
    assert netlist.capacitors["CL1a"][:2] == (first, "vss")
    assert netlist.capacitors["CL1b"][:2] == (last, "vss")
    for name in ("CL1a", "CL1b"):
        assert netlist.capacitors[name][2] == pytest.approx(half, rel=1e-5), name
    assert [name for name in netlist.capacitors if name.startswith("CL")] == ["CL1a", "CL1b"]
    assert run.summary["spiral_fF"] == pytest.approx(spiral_capacitors(netlist) * 1e15, rel=1e-5)


@pytest.mark.parametrize("key", list(CELLS))
def test_every_line_parses(runs, key):
    run = runs[key]
    netlist = extracted(run)
    print(f"{run.output.name}: {len(netlist.devices)} device(s), {len(netlist.capacitors)} capacitor(s)")
    nets = set(netlist.ports)
    for name, (first, second, farad) in netlist.capacitors.items():
        assert farad > 0, name
        assert first != second, name
    for nets_of, _, _ in netlist.devices.values():
        assert set(nets_of) <= nets, f"device on a net that is not a port: {nets_of}"


# Spiral capacitance from the drawn metal

def hand_capacitance(prim: Inductor) -> float:
    """Top metal of a fresh kit PCell, stubs kept, times Magic's substrate coefficients, in F."""
    layout = kit.new_layout()
    cell = kit.pcell(layout, prim.model, w=f"{prim.w * 1e6:g}u", s=f"{prim.s * 1e6:g}u",
                     d=f"{prim.d * 1e6:g}u", nr_r=prim.turns)
    total = 0.0
    for metal in ("TopMetal1", "TopMetal2"):
        region = db.Region(cell.begin_shapes_rec(kit.layer(layout, metal))).merged()
        area = region.area() * layout.dbu ** 2
        perimeter = region.perimeter() * layout.dbu
        per_area, per_edge = kit.magic_substrate_cap(metal)
        part = (per_area * area + per_edge * perimeter) * 1e-18
        print(f"{prim.model} {metal}: {area:.1f} um2 x {per_area} aF/um2 + {perimeter:.1f} um x {per_edge} aF/um"
              f" = {part * 1e15:.2f} fF")
        total += part
    return total


@pytest.mark.parametrize("key", list(CELLS))
def test_spiral_capacitance_by_hand(runs, key):
    run = runs[key]
    hand = hand_capacitance(run.prim)
    netlist = extracted(run)
    spiral = spiral_capacitors(netlist) / (2 * CALIBRATION["end_share"])
    model = substrate_cap(Geometry(run.prim.model, run.prim.w, run.prim.s, run.prim.d, run.prim.turns))
    print(f"{run.prim.name}: hand {hand * 1e15:.2f} fF, extracted (CL1a+CL1b)/(2 x end share) {spiral * 1e15:.2f} fF, "
          f"model {model * 1e15:.2f} fF")

    # The extraction leaves the stubs out, so it lies a little under the hand figure
    assert spiral < hand
    assert spiral > 0.9 * hand
    assert model == pytest.approx(spiral, rel=0.1)
    assert model == pytest.approx(hand, rel=0.1)


# Bad inputs

def test_read_magic_good_case():
    netlist = extract.read_magic(CASES / "good.spice")
    print(f"good.spice: {netlist}")
    assert len(netlist.devices) == 1
    name, nodes, model, values = netlist.devices[0]
    assert (name, model) == ("X0", "sg13_lv_nmos")
    assert nodes == ["label1x", "label2x", "label3x", "label0x"]
    assert "w=1u" in values and "l=0.13u" in values
    assert [farad for _, _, farad in netlist.capacitors] == pytest.approx([0.06171e-15, 12e-18, 2e-16])


@pytest.mark.parametrize("name, message", [
    pytest.param("garbled.spice", "line not understood: R0", id="garbled"),
    pytest.param("bad_value.spice", "capacitance not understood: 0.06171q", id="bad-value"),
    pytest.param("outside.spice", "outside the subcircuit", id="outside"),
    pytest.param("no_nets.spice", "device without nets", id="no-nets"),
])
def test_read_magic_refuses_garbled(name, message):
    print(f"reading {name}")
    with pytest.raises(extract.ExtractError, match=message):
        extract.read_magic(CASES / name)


@pytest.mark.parametrize("name", ["empty.spice", "truncated.spice"])
def test_read_magic_refuses_incomplete(name):
    print(f"reading {name}")
    with pytest.raises(extract.ExtractError):
        extract.read_magic(CASES / name)


def test_read_magic_missing_file(tmp_path):
    print("reading a Magic netlist that is not there")
    with pytest.raises(extract.ExtractError):
        extract.read_magic(tmp_path / "flat.spice")


def test_schematic_ports():
    print("looking up ports in schematic.spice")
    assert extract.schematic_ports(CASES / "schematic.spice", "first") == ["a", "b", "vss"]
    assert extract.schematic_ports(CASES / "schematic.spice", "second") == ["x", "y"]
    with pytest.raises(extract.ExtractError, match="no .subckt nocell"):
        extract.schematic_ports(CASES / "schematic.spice", "nocell")
    with pytest.raises(extract.ExtractError, match="schematic missing"):
        extract.schematic_ports(CASES / "nofile.spice", "first")


def test_ground_not_a_port(runs, tmp_path):
    run = runs["ct_ring"]
    with pytest.raises(extract.ExtractError) as caught:
        extract.extract(run.gds, run.prim.name, run.schematic, tmp_path / "out.spice", tmp_path / "work",
                        ground="gnd")
    print(caught.value)
    assert "ground net gnd is not a port" in str(caught.value)
    assert "la lc lb vss" in str(caught.value)
    assert not (tmp_path / "out.spice").exists()


def test_port_without_label(runs, tmp_path):
    run = runs["ct_ring"]
    gds = tmp_path / run.gds.name
    layout = db.Layout()
    layout.read(str(run.gds))
    top = layout.cell(run.prim.name)

    # Drop the lc label from the top cell
    dropped = 0
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == "lc":
                top.shapes(index).erase(shape)
                dropped += 1
    assert dropped == 1
    layout.write(str(gds))

    with pytest.raises(extract.ExtractError) as caught:
        extract.extract(gds, run.prim.name, run.schematic, tmp_path / "out.spice", tmp_path / "work")
    print(caught.value)
    assert "port(s) lc have no label" in str(caught.value)
    assert not (tmp_path / "out.spice").exists()


def test_missing_layout(runs, tmp_path):
    run = runs["ct_ring"]
    print("extracting from a layout that is not there")
    with pytest.raises(extract.ExtractError, match="layout missing"):
        extract.extract(tmp_path / "none.gds", run.prim.name, run.schematic, tmp_path / "out.spice",
                        tmp_path / "work")


@pytest.mark.parametrize("with_ring", [True, False], ids=["guard-ring-only", "empty-folder"])
def test_main_without_spiral(tmp_path, capsys, with_ring):
    folder = tmp_path / "prims"
    folder.mkdir()
    if with_ring:
        ring = GuardRing(width=5e-6, height=5e-6)
        ring.write_gds(folder)
        ring.write_spice(folder)
    status = extract.main([str(folder), "-o", str(tmp_path / "pex")])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1
    assert "desta.extract: error: no cell in" in captured.err
    assert "holds a spiral inductor" in captured.err
    assert not (tmp_path / "pex").exists()


# Planted fault

def patched_module(tmp_path: Path):
    """desta/extract.py with the spiral_cap_dropped patch, loaded under its own name."""
    tree = tmp_path / "tree"
    (tree / "desta").mkdir(parents=True)
    shutil.copy(ROOT / "desta" / "extract.py", tree / "desta" / "extract.py")
    if shutil.which("patch") is None:
        raise RuntimeError("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "-d", str(tree), "-i", str(FAULT)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"applied {FAULT.name} to a copy in {tree}")
    spec = importlib.util.spec_from_file_location("extract_spiral_cap_dropped", tree / "desta" / "extract.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fault_spiral_cap_dropped(runs, tmp_path):
    clean = extracted(runs["ct_ring"])
    patched = patched_module(tmp_path)
    run = run_extract(CELLS["ct_ring"], tmp_path / "build", module=patched)
    assert run.error is None, run.error
    faulty = parse_netlist(run.output)

    clean_total = total_capacitance(clean)
    faulty_total = total_capacitance(faulty)
    print(f"total capacitance: {clean_total * 1e15:.2f} fF clean, {faulty_total * 1e15:.2f} fF with the fault")
    assert "CL1a" in clean.capacitors and "CL1b" in clean.capacitors
    assert not [name for name in faulty.capacitors if name.startswith("CL1")]
    assert faulty.devices["XL1"][2]["shunt"] == "0"
    assert faulty_total < 0.5 * clean_total

    # The checkout itself is left as it was
    assert "C{spiral.name}a" in (ROOT / "desta" / "extract.py").read_text()


# Wire resistance

RC = ROOT / "tests" / "cases" / "extract_rc"
RC_CELL = "rc_case"

# The case's layout and schematic, written by its script once for this module
CASE = {}


def load_case_script():
    spec = importlib.util.spec_from_file_location("make_case", RC / "make_case.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module", autouse=True)
def rc_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_case")
    CASE["gds"], CASE["spice"] = load_case_script().write_case(folder)
    CASE["folder"] = folder
    return folder
RC_PORTS = ["wa", "wb", "da", "db", "ga", "gb", "la", "lc", "lb", "vss"]
INNER = "tail"
WRAPPER = f"{RC_CELL}_xcoil"


@dataclass
class Wired:
    output: Path
    seconds: float


@pytest.fixture(scope="module")
def wired(tmp_path_factory) -> Wired:
    folder = tmp_path_factory.mktemp("extract_rc")
    print(f"extracting {RC_CELL} with wire resistance into {folder}")
    start = time.monotonic()
    status = extract.main([str(CASE["folder"]), RC_CELL, "-o", str(folder), "--resistance"])
    seconds = time.monotonic() - start
    assert status == 0, f"python -m desta.extract {CASE['folder']} {RC_CELL} --resistance ended with status {status}"
    return Wired(folder / f"{RC_CELL}.spice", seconds)


def connected(resistors: list, start: str) -> set:
    reach, todo = {start}, [start]
    while todo:
        node = todo.pop()
        for first, second, _ in resistors:
            for here, there in ((first, second), (second, first)):
                if here == node and there not in reach:
                    reach.add(there)
                    todo.append(there)
    return reach


def effective(resistors: list, first: str, second: str) -> float:
    """Resistance between two nodes of a resistor network, by nodal analysis."""
    resistors = [resistor for resistor in resistors if resistor[0] != resistor[1]]
    nodes = sorted(connected(resistors, first))
    assert second in nodes, f"{second} is not connected to {first}"
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for one, other, ohm in resistors:
        if one in index:
            i, j = index[one], index[other]
            matrix[i, i] += 1 / ohm
            matrix[j, j] += 1 / ohm
            matrix[i, j] -= 1 / ohm
            matrix[j, i] -= 1 / ohm

    # Ground the second node and drive 1 A into the first
    rest = [index[node] for node in nodes if node != second]
    current = np.zeros(len(rest))
    current[rest.index(index[first])] = 1.0
    voltage = np.linalg.solve(matrix[np.ix_(rest, rest)], current)
    return float(voltage[rest.index(index[first])])


def case_wire() -> tuple[float, float, float]:
    """Width and length of the case's TopMetal1 wire and the distance between its labels, in um."""
    layout = db.Layout()
    layout.read(str(CASE["gds"]))
    top = layout.cell(RC_CELL)
    number, _ = kit.LAYERS["TopMetal1"]
    boxes = [shape.bbox() for shape in top.shapes(layout.layer(number, 0)).each()]
    assert len(boxes) == 1, f"{RC_CELL}: {len(boxes)} TopMetal1 shapes in the top cell"
    texts = {shape.text_string: shape.text_pos for shape in top.shapes(layout.layer(number, kit.TEXT_DATATYPE)).each()
             if shape.is_text()}
    distance = (texts["wb"] - texts["wa"]).length() * layout.dbu
    return boxes[0].height() * layout.dbu, boxes[0].width() * layout.dbu, distance


def sheet_resistance(metal: str) -> tuple[float, int, str]:
    """Nominal sheet resistance in ohm of a metal in the kit's Magic extraction rules, with its line."""
    name = kit.MAGIC_METALS[metal]
    path = kit.magic_extract_file()
    found = []
    nominal = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:1] == ["variants"]:
            nominal = "()" in words[1].split(",")
            continue
        if nominal and len(words) == 3 and words[0] == "resist" and words[1].endswith(f"/{name}"):
            found.append((float(words[2]) / 1000, number, line.strip()))
    assert len(found) == 1, f"{path}: {len(found)} nominal resist lines for {name}"
    return found[0]


def test_rc_extraction_runs(wired):
    netlist = parse_netlist(wired.output)
    header = [line for line in wired.output.read_text().splitlines() if line.startswith("* wire resistance")]
    print(f"{RC_CELL}: {wired.seconds:.1f} s; {header}")
    assert len(header) == 1
    match = re.search(r"(\d+) resistors from Magic, (\d+) left after the reduction", header[0])
    assert match, header[0]
    given, left = int(match[1]), int(match[2])
    assert left == len(netlist.resistors)
    assert 0 < left < given
    assert netlist.ports == RC_PORTS
    assert all(ohm > 0 for _, _, ohm in netlist.resistors.values())


def test_rc_wire_by_hand(wired):
    netlist = parse_netlist(wired.output)
    width, length, distance = case_wire()
    sheet, line, text = sheet_resistance("TopMetal1")
    per_area, per_edge = kit.magic_substrate_cap("TopMetal1")
    print(f"TopMetal1 wire {width:g} um x {length:g} um, labels {distance:g} um apart; "
          f"sheet resistance {sheet * 1e3:g} mohm/sq from line {line} of {kit.magic_extract_file().name}: {text}")

    # Resistance between the two labels
    hand_ohm = sheet * distance / width
    resistors = list(netlist.resistors.values())
    ohm = effective(resistors, "wa", "wb")
    print(f"R: hand {sheet:g} x {distance:g} / {width:g} = {hand_ohm:.4f} ohm, extracted {ohm:.4f} ohm")
    assert ohm == pytest.approx(hand_ohm, rel=0.2)

    # Capacitance of the wire's nodes to vss
    area, perimeter = width * length, 2 * (width + length)
    hand_farad = (per_area * area + per_edge * perimeter) * 1e-18
    wire = connected(resistors, "wa")
    farad = sum(value for first, second, value in netlist.capacitors.values()
                if {first, second} & wire and {first, second} - wire == {"vss"})
    print(f"C: hand {area:g} um2 x {per_area} aF/um2 + {perimeter:g} um x {per_edge} aF/um = "
          f"{hand_farad * 1e15:.3f} fF, extracted {farad * 1e15:.3f} fF")
    assert farad == pytest.approx(hand_farad, rel=0.2)
    assert not [name for name, (first, second, _) in netlist.capacitors.items()
                if {first, second} & wire and {first, second} - wire - {"vss"}]


def test_rc_net_names(wired):
    netlist = parse_netlist(wired.output)
    nodes = {node for nets, _, _ in netlist.devices.values() for node in nets}
    nodes |= {node for first, second, _ in [*netlist.capacitors.values(), *netlist.resistors.values()]
              for node in (first, second)}
    pieces = sorted(node for node in nodes if "__" in node)
    print(f"{len(nodes)} nodes: {sorted(nodes - set(pieces))} and {len(pieces)} numbered pieces")

    # Ports and the inner net keep their names, other pieces are NAME__k
    assert set(RC_PORTS) | {INNER} <= nodes
    for node in pieces:
        base, number = node.split("__")
        assert base in [*RC_PORTS, INNER] and number.isdigit(), node
    assert effective(list(netlist.resistors.values()), "wa", "wb") > 0
    assert {"tail__1", "da__1", "vss__1"} <= nodes


def test_rc_spiral_wrapper(wired):
    netlist = parse_netlist(wired.output)
    nets, model, values = netlist.devices["Xcoil"]
    ports, lines = netlist.wrappers[WRAPPER]
    print(f"Xcoil {' '.join(nets)} {model}; .subckt {WRAPPER} {' '.join(ports)}: {lines}")
    assert (nets, model, values) == (["la", "lc", "lb", "vss"], WRAPPER, {})
    assert ports == ["la", "lc", "lb", "sub"]
    assert list(netlist.wrappers) == [WRAPPER]

    # The wrapped device is the schematic's XL1 with the shunt capacitance off
    _, device = schematic_line(CASE["spice"])
    drawn = " ".join(device[5:])
    assert lines == [f"XL1 la lc lb sub {drawn} shunt=0"]
    assert [name for name in netlist.devices if name.upper() == "XL1"] == []
    assert netlist.capacitors["CL1a"][:2] == ("la", "vss")
    assert netlist.capacitors["CL1b"][:2] == ("lb", "vss")


def bench(netlist: Path, coupled: str) -> str:
    return "\n".join([
        "* extracted rc_case with a coupling to its spiral's inner inductors",
        f'.include "{netlist}"',
        f"X1 {' '.join(RC_PORTS)} {RC_CELL}",
        f"K1 l.x1.{coupled}.xl1.l1 l.x1.{coupled}.xl1.l2 0.005",
        "Vss vss 0 0", "Vwa wa 0 0.1", "Vda da 0 0.6", "Vdb db 0 0.6", "Vga ga 0 0.7", "Vgb gb 0 0.7", "Vlc lc 0 0",
        ".control", "set num_threads=1", "op", f"print v(x1.{INNER}) v(wb)", ".endc", ".end", ""])


def test_rc_wrapper_in_ngspice(wired, tmp_path):
    header = spice.read_corners()["tt"].header()
    output = spice.run(header + bench(wired.output, "xcoil"), tmp_path / "wrapped")
    probed = re.search(rf"v\(x1\.{INNER}\)\s*=\s*(\S+)", output)
    print(f"K1 on l.x1.xcoil.xl1.l1 and .l2: v(x1.{INNER}) = {probed[1] if probed else 'missing'}")
    assert probed, output[-2000:]
    assert 0 < float(probed[1]) < 0.7

    # An inductor that the netlist does not hold stops ngspice
    with pytest.raises(RuntimeError, match="non-existent inductor") as caught:
        spice.run(header + bench(wired.output, "xnocoil"), tmp_path / "unwrapped")
    print(f"K1 on l.x1.xnocoil.xl1.l1: {caught.value}")


def test_lumped_refuses_shorted_labels(tmp_path):
    print(f"extracting {RC_CELL} without resistance, where wa and wb are one wire")
    with pytest.raises(extract.ExtractError, match="labels wa and wb are on one net") as caught:
        extract.extract(CASE["gds"], RC_CELL, CASE["spice"], tmp_path / "out.spice",
                        tmp_path / "work")
    print(caught.value)
    assert not (tmp_path / "out.spice").exists()


def test_lumped_names_inner_net(tmp_path):
    layout = db.Layout()
    layout.read(str(CASE["gds"]))
    top = layout.cell(RC_CELL)

    # Drop the wire and its labels, which lie above both cells, and wa and wb from the schematic
    number, _ = kit.LAYERS["TopMetal1"]
    above = max(layout.cell(instance.cell_index).bbox().top for instance in top.each_inst())
    dropped = 0
    for datatype in (0, kit.PIN_DATATYPE, kit.TEXT_DATATYPE):
        shapes = top.shapes(layout.layer(number, datatype))
        for shape in [shape for shape in shapes.each() if shape.bbox().bottom > above]:
            shapes.erase(shape)
            dropped += 1
    assert dropped == 5, f"{dropped} shapes of the wire dropped"
    gds = tmp_path / f"{RC_CELL}.gds"
    layout.write(str(gds))
    schematic = tmp_path / f"{RC_CELL}.spice"
    schematic.write_text((CASE["spice"]).read_text().replace(".subckt rc_case wa wb ", ".subckt rc_case "))

    output = tmp_path / "pex" / f"{RC_CELL}.spice"
    summary = extract.extract(gds, RC_CELL, schematic, output, tmp_path / "work")
    netlist = parse_netlist(output)
    nodes = {node for nets, _, _ in netlist.devices.values() for node in nets}
    print(f"{summary}: device nodes {sorted(nodes)}")
    assert INNER in nodes
    assert nodes <= set(RC_PORTS) | {INNER}
    assert not netlist.resistors
    assert netlist.devices["Xcoil"][:2] == (["la", "lc", "lb", "vss"], WRAPPER)


# Reduction of a resistor network

@pytest.mark.parametrize("values", [(1.0, 2.0, 5.0), (5.0, 2.0, 1.0)], ids=["rising", "falling"])
def test_reduce_star(values):
    first, second, third = values
    star = [("a", "o", first), ("b", "o", second), ("c", "o", third)]
    left = extract.reduce_network(star, {"a", "b", "c"})
    print(f"star {values} -> {left}")
    assert {frozenset(resistor[:2]) for resistor in left} == {frozenset("ab"), frozenset("bc"), frozenset("ac")}
    total = first * second + second * third + third * first
    mesh = {frozenset(resistor[:2]): resistor[2] for resistor in left}
    assert mesh[frozenset("ab")] == pytest.approx(total / third, rel=1e-12)
    assert mesh[frozenset("bc")] == pytest.approx(total / first, rel=1e-12)

    # Series through the centre with c open, then with c shorted to b
    assert effective(left, "a", "b") == pytest.approx(first + second, rel=1e-12)
    shorted = [tuple("b" if node == "c" else node for node in resistor[:2]) + (resistor[2],) for resistor in left]
    assert effective(shorted, "a", "b") == pytest.approx(first + second * third / (second + third), rel=1e-12)


@pytest.mark.parametrize("values", [(1.0, 2.0, 3.0, 4.0, 5.0), (5.0, 4.0, 3.0, 2.0, 1.0)],
                         ids=["rising", "falling"])
def test_reduce_ladder(values):
    series1, series2, series3, shunt1, shunt2 = values
    ladder = [("in", "m1", series1), ("m1", "m2", series2), ("m2", "out", series3),
              ("m1", "gnd", shunt1), ("m2", "gnd", shunt2)]
    left = extract.reduce_network(ladder, {"in", "out", "gnd"})
    print(f"ladder {values} -> {left}")
    assert {node for resistor in left for node in resistor[:2]} == {"in", "out", "gnd"}

    def parallel(one: float, other: float) -> float:
        return one * other / (one + other)

    assert effective(left, "in", "gnd") == pytest.approx(series1 + parallel(shunt1, series2 + shunt2), rel=1e-12)
    assert effective(left, "in", "out") == pytest.approx(series1 + parallel(series2, shunt1 + shunt2) + series3,
                                                         rel=1e-12)


def test_reduce_parallel_and_limit():
    parallel = extract.reduce_network([("a", "b", 2.0), ("a", "b", 3.0)], {"a", "b"})
    print(f"2 ohm || 3 ohm -> {parallel}")
    assert len(parallel) == 1 and parallel[0][2] == pytest.approx(1.2, rel=1e-12)

    # A centre with more neighbours than the limit stays
    star = [("a", "o", 1.0), ("b", "o", 2.0), ("c", "o", 5.0)]
    kept = extract.reduce_network(star, {"a", "b", "c"}, limit=2)
    gone = extract.reduce_network(star, {"a", "b", "c"}, limit=3)
    print(f"limit 2 -> {kept}; limit 3 -> {gone}")
    assert {(frozenset(resistor[:2]), resistor[2]) for resistor in kept} == \
        {(frozenset(resistor[:2]), resistor[2]) for resistor in star}
    assert "o" not in {node for resistor in gone for node in resistor[:2]}


# Bad inputs of the resistance extraction

# Samples of Magic's .res.ext and .ext files, written for these tests
RES_EXT = {
    "good": """scale 1000 1 0.5
rnode "label0x" 0 0 200 400 0
rnode "label0x.n0" 0 0 1200 400 0
rnode "label0x.t0" 0 0 2200 400 0
resist "label0x" "label0x.n0" 1.8
resist "label0x.n0" "label0x.t0" 0
device msubckt sg13_lv_nmos 2200 380 2201 381  "label0x.t0" "label1x" 52 0 "label2x" 132 0 "label3x" 132 0
""",
    "garbled": """scale 1000 1 0.5
rnode "label0x" 0 0 200 400 0
resist "label0x" "label0x.n0"
""",
    "bad_ohm": """scale 1000 1 0.5
rnode "label0x" 0 0 200 400 0
resist "label0x" "label0x.n0" 1.8q
""",
    "no_scale": """rnode "label0x" 0 0 200 400 0
resist "label0x" "label0x.n0" 1.8
""",
}
EXT = {
    "good": """tech ihp-sg13g2
scale 1000 1 0.5
node "label8x" 2 17362.3 200 22428 m6 0 0 0 0
equiv "label8x" "label9x"
node "a_512_524#" 8 638.637 512 524 ndif 0 0 0 0
substrate "label0x" 0 0 6 6 ppd 0 0 0 0
equiv "label11x" "label0x"
cap "label8x" "label0x" 17.4
""",
    "garbled": """tech ihp-sg13g2
node "label8x" 2 17362.3 200 22428 m6 0 0 0 0
label8x is a wire
""",
    "stray_alias": """tech ihp-sg13g2
node "label8x" 2 17362.3 200 22428 m6 0 0 0 0
equiv "label12x" "label13x"
""",
}


def sample(tmp_path: Path, name: str, texts: dict, suffix: str) -> Path:
    """The sample name as a file, or a path with no file where name is not a sample."""
    path = tmp_path / f"{name}{suffix}"
    if name in texts:
        path.write_text(texts[name])
    return path

def test_read_resistance_good_case(tmp_path):
    network = extract.read_resistance(sample(tmp_path, "good", RES_EXT, ".res.ext"))
    print(f"good.res.ext: {network}")
    assert network.unit == pytest.approx(5.0)
    assert network.positions == {"label0x": (200, 400), "label0x.n0": (1200, 400), "label0x.t0": (2200, 400)}
    assert network.resistors == [("label0x", "label0x.n0", 1.8), ("label0x.n0", "label0x.t0", extract.LEAST_OHM)]


def test_read_ext_good_case(tmp_path):
    aliases = extract.read_ext(sample(tmp_path, "good", EXT, ".ext"))
    print(f"good.ext: {aliases}")
    assert aliases == {"label8x": "label8x", "label9x": "label8x", "a_512_524#": "a_512_524#",
                       "label0x": "label0x", "label11x": "label0x"}


@pytest.mark.parametrize("reader, name, message", [
    pytest.param("res.ext", "garbled", "line not understood", id="res-garbled"),
    pytest.param("res.ext", "bad_ohm", "line not understood: resist", id="res-bad-value"),
    pytest.param("res.ext", "no_scale", "no scale line", id="res-no-scale"),
    pytest.param("res.ext", "missing", "its resistance extraction did not run", id="res-missing"),
    pytest.param("ext", "garbled", "line not understood: label8x is a wire", id="ext-garbled"),
    pytest.param("ext", "stray_alias", "alias label1[23]x belongs to no node", id="ext-stray-alias"),
    pytest.param("ext", "missing", "Magic wrote no", id="ext-missing"),
])
def test_magic_file_refused(tmp_path, reader, name, message):
    read, texts = (extract.read_resistance, RES_EXT) if reader == "res.ext" else (extract.read_ext, EXT)
    print(f"reading {name}.{reader}")
    with pytest.raises(extract.ExtractError, match=message) as caught:
        read(sample(tmp_path, name, texts, f".{reader}"))
    print(caught.value)


def test_read_magic_resistors():
    netlist = extract.read_magic(RC / "good_rc.spice", resistance=True)
    print(f"good_rc.spice: {netlist}")
    assert netlist.resistors == [("label1x.t0", "label1x", 17.8335), ("label1x", "label1x.t1", 1200.0)]
    with pytest.raises(extract.ExtractError, match="resistance not understood: 17.8q"):
        extract.read_magic(RC / "bad_ohm.spice", resistance=True)
    with pytest.raises(extract.ExtractError, match="line not understood: R0"):
        extract.read_magic(RC / "good_rc.spice")


def test_missing_magic(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    print(f"extracting {RC_CELL} with PATH={empty}")
    with pytest.raises(extract.ExtractError, match="magic is not on PATH") as caught:
        extract.extract(CASE["gds"], RC_CELL, CASE["spice"], tmp_path / "out.spice",
                        tmp_path / "work", resistance=True)
    print(caught.value)


# Node of a label that Magic gives none of its own

def label_at_origin() -> extract.Label:
    return extract.Label("label0x", "net:tap", 134, db.Point(0, 0))


@pytest.mark.parametrize("order", [1, -1], ids=["near-first", "far-first"])
def test_node_at_picks_nearest(order):
    places = [("n.a", (980, 0)), ("n.b", (0, 990)), ("m.c", (100, 0))]
    network = extract.Resistance(5.0, dict(places[:2][::order] + places[2:]), [])
    nets = {"n.a": "n", "n.b": "n", "m.c": "m"}
    node = extract.node_at(label_at_origin(), "n", network, nets)
    print(f"nodes {list(network.positions)}: label at the origin joins {node}")
    assert node == "n.a"


def test_node_at_reach():
    nets = {"n.a": "n"}
    inside = extract.Resistance(5.0, {"n.a": (990, 0)}, [])
    outside = extract.Resistance(5.0, {"n.a": (1010, 0)}, [])
    print(f"reach {extract.LABEL_REACH} nm: node at 4.95 um joins, node at 5.05 um fails")
    assert extract.node_at(label_at_origin(), "n", inside, nets) == "n.a"
    with pytest.raises(extract.ExtractError, match="lies 5.05 um from the nearest node of its net") as caught:
        extract.node_at(label_at_origin(), "n", outside, nets)
    print(caught.value)
    with pytest.raises(extract.ExtractError, match="its net m has no node"):
        extract.node_at(label_at_origin(), "m", inside, nets)


# Fingers joined for simulation

def finger(name, drain, gate, source, width):
    return (name, [drain, gate, source, "vss__1"], "sg13_lv_nmos",
            [f"ad={width * 0.2:.3g}p", "pd=1u", "as=0", "ps=0", f"w={width}u", "l=0.13u"])


@pytest.mark.parametrize("widths", [(5, 3), (3, 5)], ids=["wide-first", "narrow-first"])
def test_fingers_joined(widths):
    """Two fingers of one device, drain and source swapped on the second, become one device of the
    total width and two fingers on the first finger's pieces, tied to the second's; a third device on
    other nets stays."""
    wiring = extract.Wiring(
        devices=[finger("X1", "d__1", "g", "s__1", widths[0]), finger("X2", "s__2", "g", "d__2", widths[1]),
                 finger("X3", "d__1", "h", "s__1", 4)],
        capacitors=[("d__1", "vss", 1e-15)], stubs={},
        resistors=[("d__1", "d__2", 2.0), ("s__1", "s__2", 3.0)])
    joined = extract.join_fingers(wiring, {"g"})
    print(f"widths {widths}: {joined.devices}")
    assert len(joined.devices) == 2
    name, nodes, model, params = joined.devices[0]
    values = dict(word.split("=") for word in params)
    assert (name, nodes) == ("X1", ["d__1", "g", "s__1", "vss__1"])
    assert float(values["w"]) == pytest.approx((widths[0] + widths[1]) * 1e-6)
    assert values["ng"] == "2" and values["l"] == "0.13u"
    assert float(values["ad"]) == pytest.approx(widths[0] * 0.2e-12 + widths[1] * 0.2e-12)
    assert joined.devices[1][0] == "X3"

    # The pieces that no device holds any longer are reduced away
    assert joined.resistors == []


def test_fingers_keep_their_own_paths():
    """Three fingers, each fed through its own 3 Ohm from the pin d, joined into one device: the pin sees
    the three paths in parallel, 1 Ohm, plus the tie, and not one finger's 3 Ohm."""
    wiring = extract.Wiring(
        devices=[finger(f"X{index}", f"d__{index}", f"g__{index}", f"s__{index}", 2) for index in (1, 2, 3)],
        capacitors=[], stubs={},
        resistors=[*((("d", f"d__{index}", 3.0)) for index in (1, 2, 3)),
                   *((("g", f"g__{index}", 6.0)) for index in (1, 2, 3)),
                   ("s__1", "s__2", 0.5), ("s__2", "s__3", 0.5)])
    joined = extract.join_fingers(wiring, {"d", "g"})
    print(f"joined: {joined.devices}; resistors {joined.resistors}")
    assert [nodes for _, nodes, _, _ in joined.devices] == [["d__1", "g__1", "s__1", "vss__1"]]
    resistors = {tuple(sorted((first, second))): ohm for first, second, ohm in joined.resistors}
    assert resistors[("d", "d__1")] == pytest.approx(1.0 + extract.FINGER_TIE * 2 / 3, rel=1e-3)
    assert resistors[("g", "g__1")] == pytest.approx(2.0, rel=1e-3)
    assert not any("s__" in first + second for first, second in resistors)


def test_finger_without_its_net_fails():
    wiring = extract.Wiring([finger("X1", "d__1", "g", "s__1", 2), finger("X2", "d__2", "g", "s__2", 2)], [], {})
    wiring.devices[1] = ("X2", ["d__2", "g", "s__2", "vss__1"], "sg13_lv_nmos", wiring.devices[1][3])
    groups = [wiring.devices[0], ("X2", ["q__1", "g", "s__2", "vss__1"], "sg13_lv_nmos", wiring.devices[1][3])]
    with pytest.raises(extract.ExtractError, match="no piece of net d"):
        extract.finger_ties(groups)


def test_fingers_of_other_lengths_stay_apart():
    first = finger("X1", "d", "g", "s", 2)
    second = ("X2", ["d", "g", "s", "vss__1"], "sg13_lv_nmos", ["w=2u", "l=0.5u"])
    joined = extract.join_fingers(extract.Wiring([first, second], [], {}), set())
    print(f"l 0.13u and 0.5u: {len(joined.devices)} devices")
    assert len(joined.devices) == 2


def test_garbled_finger_width_fails():
    bad = ("X1", ["d", "g", "s", "b"], "sg13_lv_nmos", ["w=5q", "l=0.13u"])
    wiring = extract.Wiring([bad, finger("X2", "d", "g", "s", 1)], [], {})
    wiring.devices[1] = ("X2", ["d", "g", "s", "b"], "sg13_lv_nmos", ["w=1u", "l=0.13u"])
    with pytest.raises(extract.ExtractError, match="not understood: 5q"):
        extract.join_fingers(wiring, set())


def test_base_net():
    print("pieces to nets: t1p__3, a_728_75712___1, vss")
    assert extract.base_net("t1p__3") == "t1p"
    assert extract.base_net("a_728_75712___1") == "a_728_75712_"
    assert extract.base_net("vss") == "vss"


def test_floating_metal_gets_a_path(wired):
    """Metal that only capacitors touch (a resistor's body) gets a resistor to ground, so that the
    operating point has a DC path; every other node is held by a device or a wire."""
    text = wired.output.read_text()
    lines = [line.split() for line in text.splitlines() if line and line[0] in "RCX"]
    loose = [words for words in lines if words[0].startswith("Rfloat")]
    held = {node for words in lines if not words[0].startswith(("C", "Rfloat"))
            for node in words[1:] if "=" not in node}
    capacitor_nodes = {node for words in lines if words[0].startswith("C") for node in words[1:3]}
    print(f"{len(loose)} floating nodes tied, {len(capacitor_nodes)} capacitor nodes")
    for words in loose:
        assert float(words[3]) == extract.FLOAT_OHM
    assert capacitor_nodes <= held | {words[1] for words in loose}
