# Own extraction of spiral cells

import importlib.util
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from desta import extract, kit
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


def parse_netlist(path: Path) -> Netlist:
    """Read an extracted netlist; any line that is not a comment, subckt, X or C line fails."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    body = [line for line in lines if not line.startswith("*")]
    head = body[0].split()
    assert head[0] == ".subckt" and len(head) >= 3, f"{path}: first line is not .subckt: {body[0]}"
    assert body[-1].split() == [".ends", head[1]], f"{path}: last line is not .ends {head[1]}: {body[-1]}"
    netlist = Netlist(head[1], head[2:], {}, {})
    for line in body[1:-1]:
        words = line.split()
        name = words[0]
        assert name not in netlist.devices and name not in netlist.capacitors, f"{path}: {name} twice"
        if name[0] in "Cc":
            assert len(words) == 4, f"{path}: capacitor line not understood: {line}"
            netlist.capacitors[name] = (words[1], words[2], parse_si(words[3]))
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
