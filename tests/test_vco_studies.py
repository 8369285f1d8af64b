# VCO study functions on stand-in circuits

import math
import re
import tomllib
from pathlib import Path

import pytest

from desta import spice
from desta.analysis import band, margin, tail
from desta.block import FtVco, read_design
from desta.measure import startup
from desta.spice import read_corners, spice_options

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "spec" / "ftvco.toml"
LIMITS = ROOT / "signoff" / "ftvco.limits.toml"

# Boltzmann's constant as ngspice has it, and the tt corner's 27 C
BOLTZMANN = 1.38064852e-23
KELVIN = 300.15

# Stand-in tap: the tail's 10 kOhm to ground and its 30 kOhm on tailg, the filter's 20 kOhm from the tap
# to tailg, and 40 kOhm of other load on the tap
R_TAIL = 10e3
R_GATE = 30e3
R_FILTER = 20e3
R_OTHER = 40e3

# Stand-in low-pass: 100 kOhm and 10 pF, corner 159.15 kHz
R_LOW_PASS = 100e3
C_LOW_PASS = 10e-12

# Ports that the deck's sources leave floating, each given 1 kOhm to ground
LOADED = ("vtune", "out3p", "out3n", "t1p", "t1n")


def ftvco(body: str, cells: str = "") -> str:
    """A stand-in ftvco with the block's ports, ibias on 1 kOhm to vdd and every other port loaded."""
    loads = "\n".join(f"Rload_{port} {port} 0 1k" for port in LOADED)
    return f"""* stand-in ftvco
{cells}.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
Rref ibias vdd 1k
{loads}
{body}.ends ftvco
"""


def noise_standin(tail_named: bool = True) -> str:
    """Resistors on the tap in Xtail and Xfilter_r, and in Xother; without tail_named, all in Xother."""
    cells = f""".subckt standin_tail ibias out gate vdd
R1 out 0 {R_TAIL:g}
R2 gate 0 {R_GATE:g}
.ends standin_tail
.subckt standin_filter a b vss
R1 a b {R_FILTER:g}
.ends standin_filter
.subckt standin_other tap
R1 tap 0 {R_OTHER:g}
.ends standin_other
"""
    tail_name, filter_name = ("Xtail", "Xfilter_r") if tail_named else ("Xother_tail", "Xother_filter")
    body = f"""{tail_name} ibias tap tailg vdd standin_tail
{filter_name} tap tailg vss standin_filter
Xother tap standin_other
"""
    return ftvco(body, cells)


def low_pass_standin(capacitance: float) -> str:
    capacitor = f"Cfilter tailg vdd {capacitance:g}\n" if capacitance else ""
    return ftvco(f"Rfilter ibias tailg {R_LOW_PASS:g}\n{capacitor}Rtap tap 0 1k\n")


@pytest.fixture(scope="module")
def tt():
    return read_corners(LIMITS)["tt"]


@pytest.fixture(scope="module")
def vco():
    return read_design(FtVco, DESIGN)


@pytest.fixture(scope="module")
def schematic(vco):
    return vco.spice()


# Tail noise

def test_tail_noise_by_hand(tt, tmp_path):
    four_kt = 4 * BOLTZMANN * KELVIN

    # Sum the tap's loads: tail, filter in series with the gate's resistor, other
    series = R_FILTER + R_GATE
    impedance = 1 / (1 / R_TAIL + 1 / series + 1 / R_OTHER)
    total = math.sqrt(four_kt * impedance)
    from_tail = math.sqrt(four_kt * (1 / R_TAIL + 1 / series)) * impedance
    print(f"by hand: tap impedance {impedance:.1f} Ohm, {total * 1e9:.4f} nV/rtHz in all, "
          f"{from_tail * 1e9:.4f} nV/rtHz from the tail")

    noise = tail.tail_noise(noise_standin(), tt, tmp_path)
    print(f"tail_noise: {noise.total * 1e9:.4f} nV/rtHz in all, {noise.tail * 1e9:.4f} nV/rtHz from the tail")
    assert noise.total == pytest.approx(total, rel=0.01)
    assert noise.tail == pytest.approx(from_tail, rel=0.01)


def test_tail_noise_needs_tail_contribution(tt, tmp_path):
    with pytest.raises(RuntimeError, match="no contribution of the tail") as caught:
        tail.tail_noise(noise_standin(tail_named=False), tt, tmp_path)
    print(f"no Xtail or Xfilter_r: {caught.value}")


# Filter corner

def test_filter_corner_by_hand(tt, tmp_path):
    expected = 1 / (2 * math.pi * R_LOW_PASS * C_LOW_PASS)
    frequency = tail.filter_corner(low_pass_standin(C_LOW_PASS), tt, tmp_path)
    print(f"{R_LOW_PASS / 1e3:g} kOhm, {C_LOW_PASS * 1e12:g} pF: read {frequency / 1e3:.3f} kHz, "
          f"by hand {expected / 1e3:.3f} kHz")
    assert frequency == pytest.approx(expected, rel=0.02)


def test_filter_corner_needs_roll_off(tt, tmp_path):
    with pytest.raises(RuntimeError, match="does not fall 3 dB") as caught:
        tail.filter_corner(low_pass_standin(0), tt, tmp_path)
    print(f"no capacitor: {caught.value}")


# Plain tail

def test_plain_takes_out_filter_only(schematic):
    before = schematic.splitlines()
    after = tail.plain(schematic).splitlines()
    removed = [line for line in before if line.split()[:1] in (["Xfilter_r"], ["Xfilter_c"])]
    print(f"removed {[line.split()[0] for line in removed]}, {len(before)} lines -> {len(after)}")
    assert len(removed) == 2
    assert len(after) == len(before) - 2

    # Compare line by line with the filter's lines left out
    kept = [line for line in before if line not in removed]
    changed = [(old, new) for old, new in zip(kept, after) if old != new]
    print(f"changed: {changed}")
    assert len(changed) == 1
    old, new = changed[0]
    assert old.split()[0] == "Xtail"
    assert old.split()[3] == "tailg"
    assert new.split() == old.split()[:3] + ["ibias"] + old.split()[4:]
    assert "tailg" not in tail.plain(schematic)


# Models of the margin study

@pytest.mark.parametrize("model, expected", [
    ("quasi-static", []),
    ("rf varactors", ["Xvaractor_p.XV", "Xvaractor_n.XV"]),
    ("rf varactors and pair", ["Xcore.XMA", "Xcore.XMB", "Xvaractor_p.XV", "Xvaractor_n.XV"]),
])
def test_margin_rewrite_of_each_model(tmp_path, vco, model, expected):
    assert model in margin.MODELS
    vco.write_spice(tmp_path)
    flat = startup.read_flat(tmp_path / "ftvco.spice")
    rewrite = margin.rewrite(model, startup.Varactors(vco.varactor.nf, vco.varactor.w))
    assert (rewrite is None) == (model == "quasi-static")
    after = flat if rewrite is None else rewrite(flat)
    changed = [new for old, new in zip(flat.cards, after.cards) if old != new]
    print(f"{model}: {[leaf.text() for leaf in changed]}")
    assert [leaf.name for leaf in changed] == expected
    assert [leaf.name for leaf in after.cards] == [leaf.name for leaf in flat.cards]

    # Check each rewritten device as single fingers of the same total width in the RF model
    for leaf in changed:
        values = startup.parameters(leaf)
        assert values["ng"] == "1" and values["rfmode"] == "1"
    varactors = [startup.parameters(leaf) for leaf in changed if leaf.name.startswith("Xvaractor")]
    assert [(value["w"], value["m"]) for value in varactors] == [("5e-06", str(vco.varactor.nf))] * len(varactors)


def test_margin_rewrite_refuses_unknown_model(vco):
    assert margin.MODELS == ("quasi-static", "rf varactors", "rf varactors and pair")
    with pytest.raises(ValueError, match="no model 'rf pair'; the models are quasi-static, rf varactors") as caught:
        margin.rewrite("rf pair", startup.Varactors(vco.varactor.nf, vco.varactor.w))
    print(f"unknown model: {caught.value}")


# Band deck

def test_band_deck_adds_wiring_after_ibias(tt):
    bare = band.deck("* netlist\n", tt, 0.0)
    wired = band.deck("* netlist\n", tt, 25e-15)
    print(f"0 fF: {bare.count('Cwire')} capacitor lines; 25 fF: {wired.count('Cwire')}")
    assert "Cwire" not in bare

    # Find exactly two capacitors, right after the Ibias line
    lines = wired.splitlines()
    capacitors = [line for line in lines if line.startswith("Cwire")]
    ibias = [number for number, line in enumerate(lines) if line.startswith("Ibias ibias 0 ")]
    print(f"after {lines[ibias[0]]!r}: {lines[ibias[0] + 1:ibias[0] + 3]}")
    assert capacitors == ["Cwire_p t1p 0 2.5e-14", "Cwire_n t1n 0 2.5e-14"]
    assert len(ibias) == 1
    assert lines[ibias[0] + 1:ibias[0] + 3] == capacitors

    # Leave the rest as the 0 fF deck has it
    assert [line for line in lines if not line.startswith("Cwire")] == bare.splitlines()
    assert "{vdd}" not in bare and f"Vdd vdd 0 {tt.vdd:g}" in bare


def test_band_deck_needs_ibias_line(tt, tmp_path):
    bench = tmp_path / "tune.sp"
    bench.write_text(re.sub(r"^Ibias ibias 0 \S+\n", "", band.TUNE.read_text(), flags=re.MULTILINE))
    with pytest.raises(RuntimeError, match="expected one 'Ibias ibias 0") as caught:
        band.deck("* netlist\n", tt, 25e-15, bench=bench)
    print(f"bench without Ibias: {caught.value}")


# Corners

def test_read_corners_refuses_missing_file(tmp_path):
    with pytest.raises(ValueError, match="limits file missing") as caught:
        read_corners(tmp_path / "none.limits.toml")
    print(f"missing file: {caught.value}")


def test_read_corners_refuses_incomplete_corner(tmp_path):
    path = tmp_path / "short.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(ValueError, match="corner 'tt' is incomplete") as caught:
        read_corners(path)
    print(f"corner without vdd: {caught.value}")


@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_header_holds_corner(name):
    table = next(table for table in tomllib.loads(LIMITS.read_text())["corner"] if table["name"] == name)
    header = read_corners(LIMITS)[name].header()
    print(header)
    assert f"mos_{table['process']}\n" in header
    assert f"res_{table.get('res', 'typ')}\n" in header and f"cap_{table.get('cap', 'typ')}\n" in header
    assert f".temp {table['temp']:g}\n" in header
    assert f".param vdd={table['vdd']:g}\n" in header
    assert f".option seed=1 {spice_options()}\n" in header and "_mismatch" not in header
    for param, value in table["params"].items():
        assert f".param {param}={value:g}\n" in header

    # Check that every library section exists in its kit file
    for path, section in re.findall(r"^\.lib (\S+) (\S+)$", header, re.MULTILINE):
        assert re.search(rf"^\.LIB {section}\s*$", Path(path).read_text(), re.IGNORECASE | re.MULTILINE), section


def test_header_with_seed_takes_mismatch():
    header = read_corners(LIMITS)["slow"].header(seed=7)
    sections = re.findall(r"^\.lib \S+ (\S+)$", header, re.MULTILINE)
    print(f"seed 7: {sections}")
    assert f".option seed=7 {spice_options()}\n" in header
    assert sections == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch",
                        "hbt_typ_mismatch", "dio_ss"]
    for path, section in re.findall(r"^\.lib (\S+) (\S+)$", header, re.MULTILINE):
        assert re.search(rf"^\.LIB {section}\s*$", Path(path).read_text(), re.IGNORECASE | re.MULTILINE), section


def test_header_takes_signoff_options(tmp_path):
    print(f"options of signoff/ftvco.toml: {spice_options()!r}")
    assert "noopiter" in spice_options()
    config = tmp_path / "config.toml"
    config.write_text('[spice]\noptions = "reltol=1e-4"\n')
    assert spice_options(config) == "reltol=1e-4"
    config.write_text("[spice]\n")
    assert spice_options(config) == ""
    config.write_text("[spice]\noptions = 3\n")
    with pytest.raises(ValueError, match="must be a string"):
        spice_options(config)
    with pytest.raises(ValueError, match="missing"):
        spice_options(tmp_path / "none.toml")


def test_run_reads_clean_deck(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = spice.run(deck, tmp_path)
    print(re.search(r"^v\(b\).*$", output, re.MULTILINE)[0])
    assert re.search(r"^v\(b\)\s*=\s*7\.5", output, re.MULTILINE)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_run_raises_on_unknown_model(tmp_path):
    deck = "* unknown model\nV1 a 0 1\nD1 a 0 nosuch_diode\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed") as caught:
        spice.run(deck, tmp_path)
    print(f"unknown model: {caught.value}")
    assert "nosuch_diode" in (tmp_path / "run.log").read_text()


# Tuning gain and phase noise

@pytest.mark.parametrize("low, high, expected", [
    ({"f0": 8.10e9, "tap": 0.50}, {"f0": 8.16e9, "tap": 0.52}, 3e9),
    ({"f0": 8.16e9, "tap": 0.52}, {"f0": 8.10e9, "tap": 0.50}, 3e9),
    ({"f0": 8.16e9, "tap": 0.50}, {"f0": 8.10e9, "tap": 0.52}, -3e9),
    ({"f0": 8.10e9, "tap": 0.52}, {"f0": 8.16e9, "tap": 0.50}, -3e9),
])
def test_tuning_gain(low, high, expected):
    gain = tail.tuning_gain(low, high)
    print(f"f0 {low['f0'] / 1e9} -> {high['f0'] / 1e9} GHz, tap {low['tap']} -> {high['tap']} V: "
          f"{gain / 1e9:.4f} GHz/V")
    assert gain == pytest.approx(expected, rel=1e-9)


def test_phase_noise_by_hand():
    # (1 GHz/V x 1 nV/rtHz)^2 / (2 x (1 MHz)^2) is 5e-13, which is -123.01 dBc/Hz
    phase = tail.phase_noise(1e9, 1e-9, 1e6)
    print(f"1 GHz/V, 1 nV/rtHz, 1 MHz: {phase:.3f} dBc/Hz")
    assert phase == pytest.approx(-123.0103, abs=0.01)
    assert tail.phase_noise(-1e9, 1e-9) == pytest.approx(phase, abs=1e-9)
    assert tail.phase_noise(2e9, 1e-9) - phase == pytest.approx(6.0206, abs=0.01)
