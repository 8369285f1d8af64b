# Bench decks on stand-in circuits

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(text: str, folder: Path, warnings: bool = True) -> dict[str, float]:
    """Run a deck in ngspice batch mode and read its 'name = number' lines.

    With warnings=False a warning anywhere in the output fails the run too.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    deck = folder / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    refused = "error" if warnings else "error|warning"
    if result.returncode != 0 or re.search(refused, result.stderr if warnings else output, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed:\n{output}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def stand_in(deck: str, replacements: dict[str, str]) -> str:
    """Swap each DUT instance line for a stand-in circuit of known value."""
    lines = []
    for line in deck.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in replacements:
            lines.append(replacements.pop(name))
        else:
            lines.append(line)
    if replacements:
        raise KeyError(f"no instance line for {', '.join(replacements)}")
    return "\n".join(lines) + "\n"


def pair_deck(da_ohm: float, db_ohm: float) -> str:
    deck = (ROOT / "benches" / "pair.sp").read_text()
    return stand_in(deck, {"Xdut": f"Rda da 0 {da_ohm}\nRdb db 0 {db_ohm}"})


@pytest.mark.parametrize("da_ohm, db_ohm", [(240, 280), (280, 240)])
def test_pair_reads_the_larger_side(tmp_path, da_ohm, db_ohm):
    print(f"pair bench with {da_ohm} and {db_ohm} ohm")
    figures = run_deck(pair_deck(da_ohm, db_ohm), tmp_path)
    assert figures["vgs_v"] == pytest.approx(2.5e-3 * 280, rel=1e-6)


def test_pair_equal_sides(tmp_path):
    figures = run_deck(pair_deck(288, 288), tmp_path)
    assert figures["vgs_v"] == pytest.approx(0.72, rel=1e-6)


def varactor_deck(parts: dict[str, tuple[float, float]]) -> str:
    """Each DUT as a parallel C and R from gate to control."""
    nodes = {"Xon": ("gon", "con"), "Xoff": ("goff", "coff"), "Xlow": ("glow", "clow")}
    replacements = {}
    for name, (capacitance, resistance) in parts.items():
        gate, control = nodes[name]
        replacements[name] = f"C{name} {gate} {control} {capacitance}\nR{name} {gate} {control} {resistance}"
    return stand_in((ROOT / "benches" / "varactor.sp").read_text(), replacements)


def test_varactor_reads_known_rc(tmp_path):
    # Hand values: C in fF, G = 1 / R in mS
    parts = {"Xon": (200e-15, 5e3), "Xoff": (80e-15, 100e3), "Xlow": (75e-15, 50e3)}
    print("varactor bench on parallel RC stand-ins")
    figures = run_deck(varactor_deck(parts), tmp_path)
    assert figures["c_on_ff"] == pytest.approx(200, rel=1e-4)
    assert figures["g_on_ms"] == pytest.approx(0.2, rel=1e-4)
    assert figures["c_off_ff"] == pytest.approx(80, rel=1e-4)
    assert figures["g_off_ms"] == pytest.approx(0.01, rel=1e-4)
    assert figures["c_low_ff"] == pytest.approx(75, rel=1e-4)
    assert figures["c_ratio"] == pytest.approx(200 / 75, rel=1e-4)


def test_varactor_ratio_follows_order(tmp_path):
    # Swap the on and low capacitances, so the ratio falls under one
    parts = {"Xon": (75e-15, 5e3), "Xoff": (80e-15, 100e3), "Xlow": (200e-15, 50e3)}
    figures = run_deck(varactor_deck(parts), tmp_path)
    assert figures["c_ratio"] == pytest.approx(75 / 200, rel=1e-4)


def test_stand_in_refuses_missing_instance():
    with pytest.raises(KeyError):
        stand_in("* title\nR1 a 0 1\n.end\n", {"Xdut": "R2 a 0 1"})


def test_garbled_deck_fails(tmp_path):
    deck = pair_deck(240, 280).replace("v(db)", "v(dx)")
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


def test_missing_figure_fails(tmp_path):
    deck = pair_deck(240, 280).replace("print vgs_v", "")
    with pytest.raises(KeyError):
        run_deck(deck, tmp_path)["vgs_v"]


def coil_deck(tank1: tuple[float, float], tank2: tuple[float, float]) -> str:
    """Each coil as a series R and L between its ends."""
    replacements = {}
    for name, (ends, (inductance, resistance)) in {"Xt1": (("a1", "b1"), tank1),
                                                  "Xt2": (("a2", "b2"), tank2)}.items():
        first, second = ends
        replacements[name] = (f"R{name} {first} m{name} {resistance}\n"
                              f"L{name} m{name} {second} {inductance}")
    return stand_in((ROOT / "benches" / "coil.sp").read_text(), replacements)


def test_coil_reads_known_rl(tmp_path):
    # Hand values: L in nH, Q = 2 pi f L / R at 8 GHz for tank 1 and 24 GHz for tank 2
    print("coil bench on series RL stand-ins")
    figures = run_deck(coil_deck((1.6e-9, 4.0), (0.5e-9, 3.0)), tmp_path)
    assert figures["tank1_l8_nh"] == pytest.approx(1.6, rel=1e-4)
    assert figures["tank1_q8"] == pytest.approx(2 * 3.14159265 * 8e9 * 1.6e-9 / 4.0, rel=1e-4)
    assert figures["tank2_l24_nh"] == pytest.approx(0.5, rel=1e-4)
    assert figures["tank2_q24"] == pytest.approx(2 * 3.14159265 * 24e9 * 0.5e-9 / 3.0, rel=1e-4)
