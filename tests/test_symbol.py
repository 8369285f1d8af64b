# xschem symbol of a block

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from desta import kit
from desta.block import DesignError, FtVco, read_design
from desta.views import symbol

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "spec" / "ftvco.toml"
DATASHEET = ROOT / "doc" / "ftvco.rst"

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$")


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("ftvco")
    vco = read_design(FtVco, DESIGN)
    print(f"wrote {vco.write_spice(folder)} and {vco.write_symbol(folder)}")
    return folder


def pins(text: str) -> list[tuple[str, str, float, float]]:
    """Name, dir and centre of every pin box, in file order."""
    found = []
    for line in text.splitlines():
        match = PIN.match(line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            found.append((match[5], match[6], (x1 + x2) / 2, (y1 + y2) / 2))
    return found


def subcircuit_ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"{netlist} has no .subckt {cell}")


def netlist(folder: Path, sym: Path) -> list[str]:
    """Nodes of the one instance in xschem's netlist of a schematic that labels each pin with its name."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{sym}}} 0 0 0 0 {{name=x1}}"]
    for number, (name, _, x, y) in enumerate(pins(sym.read_text()), 1):
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{number} lab={name}}}")
    schematic = folder / "top.sch"
    schematic.write_text("\n".join(lines) + "\n")

    # Set PDK for xschem, because the kit's xschemrc sources its menus from $PDK_ROOT/$PDK and the
    # shell may name another kit
    rcfile = kit.pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert rcfile.is_file(), f"kit xschemrc missing: {rcfile}"
    environment = {**os.environ, "PDK": kit.KIT}
    command = ["xschem", "--rcfile", str(rcfile), "--pipe", "--no_x", "-q", "-n", "-s", "-o", str(folder),
               str(schematic)]
    print(" ".join(command))
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
    print(done.stdout.strip())
    print(done.stderr.strip())
    assert done.returncode == 0, f"xschem exited with {done.returncode}"
    assert not [line for line in done.stderr.splitlines() if line.startswith("Error")]
    written = folder / "top.spice"
    assert written.is_file(), f"xschem wrote no {written}"
    text = written.read_text()
    print(text)
    instances = [line.split() for line in text.splitlines() if line.split()[:1] == ["x1"]]
    assert len(instances) == 1, f"expected one x1 line in {written}"
    assert instances[0][-1] == "ftvco"
    return instances[0][1:-1]


def differences(nodes: list[str], ports: list[str]) -> list[str]:
    found = [f"position {index + 1}: node {node}, port {port}"
             for index, (node, port) in enumerate(zip(nodes, ports)) if node != port]
    if len(nodes) != len(ports):
        found.append(f"{len(nodes)} nodes for {len(ports)} ports")
    return found


# Netlist of the symbol

def test_instance_follows_subcircuit(built, tmp_path):
    ports = subcircuit_ports(built / "ftvco.spice", "ftvco")
    nodes = netlist(tmp_path, built / "ftvco.sym")
    print(f"instance {' '.join(nodes)}")
    print(f"subckt   {' '.join(ports)}")
    assert differences(nodes, ports) == []
    assert ports == list(FtVco.ports)


def test_swapped_pins_fail(built, tmp_path):
    lines = (built / "ftvco.sym").read_text().splitlines()
    first, second = (index for index, line in enumerate(lines) if re.search(r"\{name=(vtune|out3p) ", line))
    lines[first], lines[second] = lines[second], lines[first]
    swapped = tmp_path / "ftvco.sym"
    swapped.write_text("\n".join(lines) + "\n")
    nodes = netlist(tmp_path, swapped)
    found = differences(nodes, subcircuit_ports(built / "ftvco.spice", "ftvco"))
    print("\n".join(found))
    assert found == ["position 4: node out3p, port vtune", "position 7: node vtune, port out3p"]


# Writer

def test_every_port_once_on_its_side(built):
    text = (built / "ftvco.sym").read_text()
    print(text.splitlines()[0])
    assert text.startswith("v {xschem version=")
    assert 'generator="desta, from FtVco"' in text
    assert "type=subcircuit" in text and 'format="@name @pinlist @symname"' in text

    placed = pins(text)
    print(f"pins {[name for name, *_ in placed]}")
    assert [name for name, *_ in placed] == list(FtVco.ports)
    where = {name: (kind, x, y) for name, kind, x, y in placed}
    box = [[float(value) for value in line.split()[2:6]] for line in text.splitlines() if line.startswith("L 4")]
    left = min(min(x1, x2) for x1, _, x2, _ in box)
    right = max(max(x1, x2) for x1, _, x2, _ in box)
    top = min(min(y1, y2) for _, y1, _, y2 in box)
    bottom = max(max(y1, y2) for _, y1, _, y2 in box)
    for name, side in FtVco.directions.items():
        kind, x, y = where[name]
        print(f"{name}: {side}, dir={kind} at ({x:g}, {y:g})")
        assert kind == {"input": "in", "output": "out"}.get(side, "inout")
        assert {"input": x == left, "output": x == right, "supply": y == top, "ground": y == bottom}[side]

        # Every pin has its label
        assert f"T {{{name}}} " in text


def test_directions_follow_the_datasheet():
    text = DATASHEET.read_text()
    assert "\nPorts\n-----\n" in text, f"{DATASHEET} has no Ports section"
    section = text.split("\nPorts\n-----\n", 1)[1]

    # Keep the table alone, which ends at the first line that is not indented
    table = re.match(r"\s*\.\. list-table::\n(?:(?: .*)?\n)*", section)
    assert table, f"{DATASHEET}: Ports holds no list-table"
    table = table[0]
    rows = re.findall(r"^   \* - (.+)\n     - (\w+)\n", table, re.M)
    listed = {}
    for names, direction in rows[1:]:
        for name in re.findall(r"``(\w+)``", names):
            listed[name] = direction
    print(f"datasheet {listed}")
    print(f"block     {FtVco.directions}")
    assert listed == FtVco.directions


@pytest.mark.parametrize("directions, port, problem", [
    pytest.param({"a": "input", "b": "output"}, "c", "has no direction", id="missing"),
    pytest.param({"a": "input", "b": "output", "c": "supply", "d": "ground"}, "d", "is not a port", id="unknown"),
    pytest.param({"a": "input", "b": "output", "c": "bidirectional"}, "c", "can't be placed", id="unplaceable"),
])
def test_writer_refuses(directions, port, problem):
    print(f"ports a b c, directions {directions}")
    with pytest.raises(symbol.SymbolError, match=problem) as caught:
        symbol.symbol("nocell", ("a", "b", "c"), directions, "test")
    print(caught.value)
    assert caught.value.port == port


def test_writer_refuses_a_port_twice():
    with pytest.raises(symbol.SymbolError, match="listed twice") as caught:
        symbol.symbol("nocell", ("a", "b", "a"), {"a": "input", "b": "output"}, "test")
    print(caught.value)
    assert caught.value.port == "a"


def test_block_without_a_direction_fails_by_name(tmp_path):
    class Partial(FtVco):
        directions = {port: side for port, side in FtVco.directions.items() if port != "ibias"}

    vco = read_design(Partial, DESIGN)
    with pytest.raises(DesignError, match="port 'ibias' has no direction") as caught:
        vco.write_symbol(tmp_path)
    print(caught.value)
    assert caught.value.field == "directions"
    assert not (tmp_path / "ftvco.sym").exists()
