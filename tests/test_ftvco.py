# VCO block generator, design file and command

import dataclasses
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from desta.block import BLOCKS, DesignError, FtVco, read_design
from desta.cli import make
from desta.prim import DiffPair, Mirror, Varactor
from desta.spice import read_corners, run

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "spec" / "ftvco.toml"
PRIMS = ROOT / "spec" / "prims.toml"
SIGNOFF = ROOT / "signoff" / "prims.toml"


@pytest.fixture(scope="module")
def vco() -> FtVco:
    return read_design(FtVco, DESIGN)


def desta(folder: Path, *words):
    print(f"desta {' '.join(words)}")
    return subprocess.run([sys.executable, "-m", "desta.cli", *words], cwd=folder, capture_output=True,
                          text=True, timeout=300)


def subcircuits(text: str) -> dict[str, list[str]]:
    """Ports of every .subckt in a netlist."""
    found = {}
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name, *ports = line.split()[1:]
            assert name not in found, f"{name} defined twice"
            found[name] = ports
    return found


def test_ports_in_plan_order(vco):
    print("block ports")
    assert FtVco.ports == ("vdd", "vddb", "vss", "vtune", "sw", "ibias", "out3p", "out3n", "t1p", "t1n")
    assert subcircuits(vco.spice())["ftvco"] == list(FtVco.ports)


def test_every_instance_calls_its_primitive_subcircuit(vco):
    print("instances against the primitives' own subcircuits")
    text = vco.spice()
    cells = subcircuits(text)
    body = text.split(".subckt ftvco", 1)[1].split(".ends ftvco")[0].splitlines()[1:]
    assert len(body) == len(vco.wired()) == 27
    for line, instance in zip(body, vco.wired()):
        words = line.split()
        assert words[0] == instance.name
        assert words[-1] == instance.part.name
        assert len(words) - 2 == len(cells[instance.part.name])
        assert instance.part.spice() in text


def test_core_nets(vco):
    print("core nets: pair, tanks, tail and filter")
    lines = {instance.name: instance.nets for instance in vco.wired()}
    assert lines["Xcore"] == {"da": "t1p", "db": "t1n", "sa": "s1p", "sb": "s1n", "vss": "vss"}
    assert lines["Xtank1"]["lc"] == "tap" and lines["Xtank2"]["lc"] == "vss"
    assert lines["Xtail"] == {"ref": "ibias", "out": "tap", "gate": "tailg", "vdd": "vdd"}
    assert lines["Xfilter_r"]["a"] == "ibias" and lines["Xfilter_r"]["b"] == "tailg"
    assert lines["Xfilter_c"] == {"top": "tailg", "bottom": "vdd"}
    for side in "pn":
        assert lines[f"Xvaractor_{side}"] == {"g": f"t1{side}", "c": "vtune", "vss": "vss"}
        assert lines[f"Xbank_{side}"]["bottom"] == lines[f"Xbleed_{side}"]["a"] == f"bp{side}"
        assert lines[f"Xcs_{side}"]["top"] == f"s1{side}"


def test_buffer_nets(vco):
    print("3f0 path nets: buffer pair, its tail and bias, gate coupling and bias, load")
    lines = {instance.name: instance.nets for instance in vco.wired()}
    assert lines["Xbias"] == {"ref": "ibias", "out": "bref", "vdd": "vdd"}
    assert lines["Xbuffer_tail"] == {"ref": "bref", "out": "btail", "vss": "vss"}
    assert lines["Xbuffer"] == {"da": "out3p", "db": "out3n", "ga": "bgn", "gb": "bgp", "tail": "btail",
                                "vss": "vss"}
    assert lines["Xload"] == {"la": "out3p", "lc": "vddb", "lb": "out3n", "vss": "vss"}
    for side in "pn":
        assert lines[f"Xcoupling_{side}"] == {"top": f"bg{side}", "bottom": f"s1{side}"}
        assert lines[f"Xgate_bias_{side}"] == {"a": "vddb", "b": f"bg{side}", "vss": "vss"}
        assert lines[f"Xload_r_{side}"] == {"a": f"out3{side}", "b": "vddb", "vss": "vss"}


def test_every_port_is_connected(vco):
    print("netlist header and port use")
    text = vco.spice()
    assert "not connected" not in text
    body = text.split(".subckt ftvco", 1)[1].split(".ends ftvco")[0]
    for port in FtVco.ports:
        assert len(re.findall(rf"\b{port}\b", body)) > 1, port


def test_design_file_primitives_are_signed_off(vco):
    print("every primitive of the VCO listed in spec/prims.toml and signoff/prims.toml")
    listed = set()
    for entry in tomllib.loads(PRIMS.read_text())["prim"]:
        values = dict(entry)
        listed.add(make(values.pop("kind"), values).name)
    cells = {cell["name"] for cell in tomllib.loads(SIGNOFF.read_text())["cell"]}
    for part in vco.primitives():
        assert part.name in listed, part.name
        assert part.name in cells, part.name


@pytest.mark.parametrize("field, value, message", [
    pytest.param("core", Varactor(w=60e-6, nf=12), "expected CrossPair", id="wrong-kind"),
    pytest.param("tank1", "inductor", "expected Inductor", id="not-a-primitive"),
    pytest.param("tail", Mirror(w=5e-6, output=80, polarity="pmos", gates="joined"), "own port", id="tail-joined"),
    pytest.param("tail", Mirror(w=5e-6, output=80, polarity="nmos", gates="split"), "pmos", id="tail-nmos"),
    pytest.param("bias", Mirror(w=5e-6, output=4, polarity="nmos"), "pmos", id="bias-nmos"),
    pytest.param("bias", Mirror(w=5e-6, output=4, polarity="pmos", gates="split"), "joined", id="bias-split"),
    pytest.param("buffer_tail", Mirror(w=5e-6, output=80, polarity="nmos", cascode="cascode"), "simple",
                 id="buffer-tail-cascode"),
    pytest.param("buffer_tail", Mirror(w=5e-6, output=80, polarity="pmos"), "nmos", id="buffer-tail-pmos"),
    pytest.param("buffer", DiffPair(w=16e-6, nf=8, polarity="pmos"), "nmos", id="buffer-pmos"),
])
def test_block_refuses_parts(vco, field, value, message):
    print(f"refuse {field} = {value!r}")
    with pytest.raises(DesignError, match=message) as caught:
        dataclasses.replace(vco, **{field: value})
    assert caught.value.field == field


def test_block_refuses_two_terminal_coil(vco):
    print("refuse an inductor2 for tank 1")
    coil = dataclasses.replace(vco.tank1, model="inductor2")
    with pytest.raises(DesignError, match="centre tap"):
        dataclasses.replace(vco, tank1=coil)


def test_block_refuses_bank_without_bottom_port(vco):
    print("refuse a bank whose bottom plates have no port")
    with pytest.raises(DesignError, match="bleed"):
        dataclasses.replace(vco, bank=dataclasses.replace(vco.bank, bottom="inner"))


def test_command_writes_netlist_and_description(tmp_path):
    result = desta(tmp_path, "block", "ftvco", "--spec", str(DESIGN), "-o", "out", "--no-pex")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "out"
    for suffix in ("spice", "json", "gds", "lef"):
        assert re.search(rf"^wrote out/ftvco\.{suffix}\b", result.stdout, re.MULTILINE), suffix
        assert (folder / f"ftvco.{suffix}").is_file(), suffix
    assert "extraction left out (--no-pex)" in result.stdout
    assert not (folder / "pex").exists()
    assert (folder / "ftvco.spice").read_text() == read_design(FtVco, DESIGN).spice()
    assert "MACRO ftvco" in (folder / "ftvco.lef").read_text()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory) -> tuple[subprocess.CompletedProcess, Path]:
    folder = tmp_path_factory.mktemp("ftvco_pex")
    result = desta(folder, "block", "ftvco", "--spec", str(DESIGN), "-o", "out")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result, folder / "out" / "pex" / "ftvco.spice"


def test_command_extracts_with_wire_resistance(extracted):
    result, netlist = extracted
    assert netlist.is_file(), netlist
    text = netlist.read_text()

    # Print the timed steps
    steps = re.findall(r"^wrote (out/ftvco\.gds|out/ftvco\.lef|out/pex/ftvco\.spice) in (\d+\.\d) s$",
                       result.stdout, re.MULTILINE)
    print(f"timed steps: {steps}")
    assert [path for path, _ in steps] == ["out/ftvco.gds", "out/ftvco.lef", "out/pex/ftvco.spice"]
    assert "extracting with Magic, wire resistance included" in result.stdout
    assert "extraction left out" not in result.stdout

    # Ports of the schematic, the three spirals in their wrappers, and wire resistors
    assert subcircuits(text)["ftvco"] == list(FtVco.ports)
    lines = {line.split()[0]: line.split() for line in text.split(".subckt ftvco", 1)[1].split(".ends ftvco")[0]
             .splitlines()[1:] if line.strip()}
    schematic = {instance.name: instance.nets for instance in read_design(FtVco, DESIGN).wired()}
    for name in ("Xtank1", "Xtank2", "Xload"):
        print(" ".join(lines[name]))
        assert lines[name][-1] == f"ftvco_{name.lower()}"
        nets = [node.split("__")[0] for node in lines[name][1:-1]]
        assert nets == [schematic[name][port] for port in ("la", "lc", "lb", "vss")], name
        assert f".subckt ftvco_{name.lower()} la lc lb sub" in text
    resistors = [name for name in lines if name.startswith("Rw")]
    print(f"{len(resistors)} wire resistors, {len(lines)} lines in .subckt ftvco")
    assert resistors
    assert re.search(r"^\* wire resistance from Magic's extresist: \d+ resistors", text, re.MULTILINE)


def bad_design(tmp_path: Path, old: str, new: str) -> str:
    text = DESIGN.read_text()
    assert old in text, old
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("old, new, field", [
    pytest.param('w = "64u"', 'w = "64q"', "core.w", id="garbled-value"),
    pytest.param("nf = 32", "nf = 30", "core.nf", id="nf-not-multiple-of-4"),
    pytest.param("nf = 32", "nf = 32.0", "core.nf", id="float-for-int"),
    pytest.param('d = "170u"', 'd = "10u"', "tank1.d", id="coil-under-least-diameter"),
    pytest.param('[cs]\nw = "4u"', '[cs]\nw = "1.13u"', "cs.w", id="mim-just-under-least-side"),
    pytest.param('r = "20k"', 'r = "-20k"', "bleed.r", id="negative-resistor"),
    pytest.param('gates = "split"', 'gates = "joined"', "tail", id="tail-joined"),
    pytest.param('bottom = "port"', 'bottom = "plate"', "bank.bottom", id="unknown-choice"),
    pytest.param("[tap_c]", "[tap_cap]", "tap_cap", id="unknown-table"),
    pytest.param('sw_nf = 16', 'sw_nf = 16\nswitch = "60u"', "bank.switch", id="unknown-field"),
    pytest.param('[fixed]\nw = "3u"', '[fixed]', "fixed.w", id="missing-field"),
    pytest.param("[tap_c]", "[tap_c", "design", id="garbled-toml"),
    pytest.param('load = { x = "0u", y = "-550u", angle = 180 }', "", "placement.load", id="coil-not-placed"),
    pytest.param('load = { x = "0u"', 'buffer = { x = "0u"', "placement.buffer", id="unknown-coil"),
    pytest.param('y = "-550u", angle = 180', 'y = "-550u", angle = 45', "placement.load.angle", id="bad-angle"),
    pytest.param('y = "-550u", angle = 180', 'y = "-550x", angle = 180', "placement.load.y", id="garbled-place"),
    pytest.param('load = { x = "0u", y = "-550u"', 'load = { y = "-550u"', "placement.load.x", id="no-x"),
    pytest.param('y = "-550u", angle = 180', 'y = "-550u", angle = 180, flip = true', "placement.load.flip",
                 id="unknown-place-field"),
    pytest.param('y = "-250u", angle = 180', 'y = "-200u", angle = 180', "placement", id="coils-overlap"),
])
def test_command_refuses_bad_design(tmp_path, old, new, field):
    result = desta(tmp_path, "block", "ftvco", "--spec", bad_design(tmp_path, old, new), "-o", "out")
    print(result.stderr)
    assert result.returncode == 2
    assert f"field '{field}'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()


def test_command_refuses_missing_table(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[tap_c]")
    path = tmp_path / "design.toml"
    path.write_text(text[:start])
    result = desta(tmp_path, "block", "ftvco", "--spec", str(path), "-o", "out")
    print(result.stderr)
    assert result.returncode == 2
    assert "field 'tap_c'" in result.stderr and "missing table" in result.stderr


def test_command_refuses_missing_file(tmp_path):
    result = desta(tmp_path, "block", "ftvco", "--spec", "nofile.toml")
    print(result.stderr)
    assert result.returncode == 2
    assert "design file not found" in result.stderr


def test_command_refuses_unknown_block(tmp_path):
    result = desta(tmp_path, "block", "nokit", "--spec", str(DESIGN))
    print(result.stderr)
    assert result.returncode == 2
    assert "invalid choice" in result.stderr


def test_blocks_registry():
    assert BLOCKS == {"ftvco": FtVco}


def test_operating_point_at_slow(vco, tmp_path):
    print("operating point at slow: tail ratio and headroom")
    corner = read_corners()["slow"]
    deck = (f"* op\n{corner.header()}{vco.spice()}\n"
            "Xdut vdd vddb vss vtune sw ibias out3p out3n t1p t1n ftvco\n"
            "Vdd vdd 0 {vdd}\nVddb vddb 0 {vdd}\nVss vss 0 0\nVtune vtune 0 0\nVsw sw 0 {vdd}\nIbias ibias 0 50u\n"
            ".control\nop\nprint v(xdut.tap) i(vdd)\n.endc\n.end\n")
    output = run(deck, tmp_path, "op")
    values = dict(re.findall(r"^(v\(xdut\.tap\)|i\(vdd\)) = ([-+0-9.eE]+)$", output, re.MULTILINE))
    tap, supply = float(values["v(xdut.tap)"]), -float(values["i(vdd)"])

    # Share ibias between the tail's and the bias mirror's references, and add it and the bias output
    references = vco.tail.reference + vco.bias.reference
    expected = 50e-6 * (1 + (vco.tail.output + vco.bias.output) / references)
    print(f"tap {tap:.3f} V, supply current {supply * 1e3:.3f} mA against {expected * 1e3:.3f} mA by the ratios")
    assert supply == pytest.approx(expected, rel=0.05)
    assert corner.vdd - tap > 0.4


@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_buffer_tail_holds_its_current(vco, tmp_path, name):
    print(f"buffer bias at {name}: its tail mirror's copy and the tail node above ground")
    corner = read_corners()[name]
    deck = (f"* op\n{corner.header()}{vco.spice()}\n"
            "Xdut vdd vddb vss vtune sw ibias out3p out3n t1p t1n ftvco\n"
            "Vdd vdd 0 {vdd}\nVddb vddb 0 {vdd}\nVss vss 0 0\nVtune vtune 0 0\nVsw sw 0 {vdd}\nIbias ibias 0 50u\n"
            ".control\nop\nprint v(xdut.btail) i(vddb)\n.endc\n.end\n")
    output = run(deck, tmp_path, "op")
    values = dict(re.findall(r"^(v\(xdut\.btail\)|i\(vddb\)) = ([-+0-9.eE]+)$", output, re.MULTILINE))
    node, buffer = float(values["v(xdut.btail)"]), -float(values["i(vddb)"])

    # A tail mirror out of saturation would copy far less than its ratio. Both mirrors' outputs sit at a
    # larger drain voltage than their diodes, so channel-length modulation adds up to 14 % at fast.
    copy = 50e-6 * vco.bias.output / (vco.tail.reference + vco.bias.reference)
    expected = copy * vco.buffer_tail.output / vco.buffer_tail.reference
    print(f"tail node {node:.3f} V, buffer current {buffer * 1e3:.3f} mA against {expected * 1e3:.3f} mA")
    assert 0.95 * expected < buffer < 1.2 * expected
    assert node > 0.25


def test_wiring_refuses_missing_port_and_repeated_name(vco):
    print("instances must wire every port once, under names of their own")

    class Loose(FtVco):
        def instances(self):
            parts = super().instances()
            core = parts[0]
            return [dataclasses.replace(core, nets={key: net for key, net in core.nets.items() if key != "sa"}),
                    *parts[1:]]

    class Twice(FtVco):
        def instances(self):
            parts = super().instances()
            return [*parts, parts[-1]]

    fields = {item.name: getattr(vco, item.name) for item in dataclasses.fields(vco)}
    with pytest.raises(DesignError, match="has ports") as caught:
        Loose(**fields).spice()
    assert caught.value.field == "Xcore"
    with pytest.raises(DesignError, match="used twice"):
        Twice(**fields).spice()
