# Edges bench deck on a stand-in VCO

import math
from pathlib import Path

import pytest

from desta import spice
from desta.measure import edges
from test_edges import figures

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "edges.sp"

# Band ends as the bench runs them: vtune in V, switch on
ENDS = {tag: (vtune, switch) for tag, vtune, switch in edges.SETTINGS}

# Stand-in tones at each end. The tank nodes sit at COMMON with SWING on each side in antiphase, and out3p and
# out3n carry half of the differential output tones each, around OUTPUT.
F0 = {"low": 8e9, "high": 10e9}
COMMON = 0.6
SWING = {"low": 0.5, "high": 0.7}
OUTPUT = 0.4
THIRD = {"low": 0.20, "high": 0.22}
REJECTION = {"low": 18.0, "high": 17.0}

# Core load: R_CORE from vdd to vss, and R_SWITCH from vdd to sw, which carries current only with the switch off
R_CORE = 1.2e3
R_SWITCH = 2.4e3

# Inner nets that the bench writes, each held at 0 V by a resistor
INNER = ("s1p", "s1n", "tap", "tailg", "bpp", "bpn", "bgp", "bgn", "btail", "bref")


def follow(values: dict[str, float]) -> str:
    """An expression in v(vtune) that takes the low value at the low end's vtune and the high one at the high
    end's."""
    (low_vtune, _), (high_vtune, _) = ENDS["low"], ENDS["high"]
    slope = (values["high"] - values["low"]) / (high_vtune - low_vtune)
    return f"({values['low']:.12g}+({slope:.12g})*(v(vtune)-({low_vtune:g})))"


def fundamental(louder: str | None = None) -> dict[str, float]:
    """Differential f0 amplitude at out3 from the hand rejection, doubled at the louder end."""
    return {tag: THIRD[tag] / 10 ** (REJECTION[tag] / 20) * (2 if tag == louder else 1) for tag in F0}


def stand_in(fundamentals: dict[str, float], coil: str = "XL1", inner: tuple[str, ...] = INNER) -> str:
    """The stand-in ftvco with the given f0 amplitude at out3 at each end."""
    phase = f"2*pi*{follow(F0)}*time"
    tank = f"{follow(SWING)}*sin({phase})"
    output = f"0.5*{follow(fundamentals)}*sin({phase}+0.3)+0.5*{follow(THIRD)}*sin(3*{phase}-0.7)"
    holds = "\n".join(f"R{net} {net} vss 1k" for net in inner)
    return f"""* Stand-in ftvco for the edges bench
.subckt standin_coil vss
L1 vss a 1n
L4 a b 1n
R1 b vss 1
.ends standin_coil
.subckt standin_tank vss
{coil} vss standin_coil
.ends standin_tank
.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
Btankp drivep vss V={COMMON}+{tank}
Btankn driven vss V={COMMON}-({tank})
Rtankp drivep t1p 1
Rtankn driven t1n 1
Boutp sourcep vss V={OUTPUT}+{output}
Boutn sourcen vss V={OUTPUT}-({output})
Routp sourcep out3p 0.1
Routn sourcen out3n 0.1
Rcore vdd vss {R_CORE:g}
Rswitch vdd sw {R_SWITCH:g}
Rbias ibias vddb 10k
XMout out3p t1p vss vss sg13_lv_nmos w=0.15u l=0.13u
XVtank t1n t1p t1n vss sg13_lv_nmos w=1u l=0.13u
{holds}
Xtank1 vss standin_tank
Xtank2 vss standin_tank
Xload vss standin_tank
.ends ftvco
"""


def run_bench(folder: Path, cells: str) -> None:
    """The bench's own text at tt on cells.spice in the folder, as signoff runs it."""
    (folder / edges.CELLS).write_text(cells)
    title, _, body = BENCH.read_text().partition("\n")
    header = spice.read_corners()["tt"].header()
    spice.run(f'{title}\n{header}.include "{edges.CELLS}"\n{body}', folder, "edges")
    for tag in F0:
        assert (folder / f"edges_{tag}.txt").is_file()


def post(folder: Path, capsys) -> dict[str, float]:
    status = edges.main([str(folder)])
    captured = capsys.readouterr()
    print(captured.out)
    print(captured.err)
    assert status == 0
    return figures(captured.out)


def hand_stress(tag: str) -> tuple[str, str, float]:
    """The largest of the NMOS's Vgs and the varactor's |Vg - Vsd|.

    XMout's gate-drain and drain-source voltages stay under 1.1 V and 0.6 V, so its Vgs leads on it.
    """
    candidates = [("xmout", "Vgs", COMMON + SWING[tag]), ("xvtank", "Vg-Vsd", 2 * SWING[tag])]
    return max(candidates, key=lambda candidate: candidate[2])


def hand_figures(fundamentals: dict[str, float], vdd: float) -> dict[str, float]:
    expected = {}
    for tag, (_, switch) in ENDS.items():
        current = vdd / R_CORE + (0 if switch else vdd / R_SWITCH)
        expected |= {f"rejection_{tag}_db": 20 * math.log10(THIRD[tag] / fundamentals[tag]),
                     f"swing_3f0_{tag}_mvpp": 2 * THIRD[tag] * 1e3,
                     f"f0_{tag}_ghz": F0[tag] / 1e9,
                     f"core_current_{tag}_ma": current * 1e3,
                     f"stress_{tag}_v": hand_stress(tag)[2]}
    expected |= {"rejection_db": min(expected[f"rejection_{tag}_db"] for tag in F0),
                 "swing_3f0_mvpp": min(expected[f"swing_3f0_{tag}_mvpp"] for tag in F0),
                 "core_current_ma": max(expected[f"core_current_{tag}_ma"] for tag in F0),
                 "stress_v": max(expected[f"stress_{tag}_v"] for tag in F0)}
    return expected


# Tolerance of each figure by its name's start: relative or absolute
TOLERANCES = {"f0": ("rel", 1e-3), "rejection": ("abs", 0.1), "swing": ("rel", 5e-3), "core": ("rel", 5e-3),
              "stress": ("abs", 0.01)}


def compare(read: dict[str, float], expected: dict[str, float]) -> None:
    assert set(read) == set(expected)
    for name, value in expected.items():
        kind, tolerance = TOLERANCES[name.split("_")[0]]
        print(f"{name}: {read[name]:.6g} read, {value:.6g} by hand, {kind} {tolerance:g}")
        assert read[name] == pytest.approx(value, **{kind: tolerance})


# The stand-in drives the tank and output through 1 Ohm and 0.1 Ohm. The kick's 2 mA moves the tank by 2 mV
# only before 130 ps, and the 50 fF loads and the NMOS drain current (tens of uA) move the output by microvolts.
# Every coil carries no current, so the deck's K lines are exercised for syntax and naming only.

def test_bench_reads_stand_in(tmp_path, capsys):
    assert "* coil coupling: begin" in BENCH.read_text()
    tt = spice.read_corners()["tt"]
    fundamentals = fundamental()
    print(f"edges bench at tt on a stand-in: f0 {F0}, out3 f0 {fundamentals}, 3f0 {THIRD}")
    run_bench(tmp_path, stand_in(fundamentals))
    read = post(tmp_path, capsys)

    # Compare every printed figure with its hand value
    compare(read, hand_figures(fundamentals, tt.vdd))

    # Check that the worst of each figure comes from the end the hand values put it at
    assert read["rejection_db"] == pytest.approx(read["rejection_high_db"])
    assert read["swing_3f0_mvpp"] == pytest.approx(read["swing_3f0_low_mvpp"])
    assert read["core_current_ma"] == pytest.approx(read["core_current_high_ma"])
    assert read["stress_v"] == pytest.approx(read["stress_high_v"])

    # Check the device and kind of each end's stress
    devices = edges.read_devices(tmp_path)
    for tag in F0:
        time, table = edges.read_record(tmp_path / f"edges_{tag}.txt", edges.FIXED)
        end = edges.band_end(tag, time, table, devices)
        device, kind, value = hand_stress(tag)
        print(f"stress at {tag}: {end.stress.device} {end.stress.kind} read, {device} {kind} by hand")
        assert (end.stress.device, end.stress.kind) == (device, kind)


@pytest.mark.parametrize("louder", ["low", "high"])
def test_louder_f0_sets_worst_rejection(tmp_path, capsys, louder):
    tt = spice.read_corners()["tt"]
    fundamentals = fundamental(louder)
    print(f"out3 f0 6 dB up at {louder}: {fundamentals}")
    run_bench(tmp_path, stand_in(fundamentals))
    read = post(tmp_path, capsys)
    compare(read, hand_figures(fundamentals, tt.vdd))

    # Expect the louder end's rejection 6.02 dB under its base value, and as the worst
    expected = REJECTION[louder] - 20 * math.log10(2)
    print(f"rejection: {read['rejection_db']:.4f} dB read, {expected:.4f} dB at {louder} by hand")
    assert read["rejection_db"] == pytest.approx(read[f"rejection_{louder}_db"])
    assert read["rejection_db"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("case, message", [("coil", "non-existent inductor"), ("inner", "no such vector")])
def test_bench_refuses_mismatched_stand_in(tmp_path, case, message):
    # Misname the coils' cell, or leave out one inner net that the bench writes
    cells = stand_in(fundamental(), coil="XL2") if case == "coil" else stand_in(fundamental(), inner=INNER[1:])
    with pytest.raises(RuntimeError, match="ngspice failed") as caught:
        run_bench(tmp_path, cells)
    print(f"{case}: {caught.value}")
    assert message in (tmp_path / "edges.log").read_text()
