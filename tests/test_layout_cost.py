# Layout cost of the VCO

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_cost"

loader = importlib.util.spec_from_file_location("layout_cost", ROOT / "doc" / "layout_cost.py")
layout_cost = importlib.util.module_from_spec(loader)
loader.loader.exec_module(layout_cost)

EXTRACTED = (CASES / "extracted.spice").read_text()
SCHEMATIC = (CASES / "schematic.spice").read_text()


def top(text: str = EXTRACTED):
    return layout_cost.read_top(text, "hand netlist")


def changed(old: str, new: str) -> str:
    assert old in EXTRACTED
    return EXTRACTED.replace(old, new)


def ohms(text: str = EXTRACTED) -> dict[str, float]:
    cells, cell = top(text)
    wrapper, start, terminals = layout_cost.resistance(cells, cell, "t1p")
    assert (wrapper, start) == ("Xtank1", "t1p__1")
    return {terminal.device: terminal.ohm for terminal in terminals}


def test_series_and_parallel():
    found = ohms()
    print(f"t1p: X1 {found['X1']:.6f} Ohm against 30 in series, X2 {found['X2']:.6f} Ohm against 20 in parallel")
    assert found == pytest.approx({"X1": 30.0, "X2": 20.0}, rel=1e-12)


@pytest.mark.parametrize("parallel, expected", [((30, 60), "X1"), ((90, 180), "X2")])
def test_largest_resistance_in_both_orders(parallel, expected):
    text = changed("Rw2 t1p__1 t1p__4 30\nRw3 t1p__1 t1p__4 60",
                   f"Rw2 t1p__1 t1p__4 {parallel[0]}\nRw3 t1p__1 t1p__4 {parallel[1]}")
    cells, cell = top(text)
    terminals = layout_cost.resistance(cells, cell, "t1p")[2]
    worst = layout_cost.largest(terminals)
    print(f"parallel {parallel[0]} and {parallel[1]} Ohm: largest {worst.device} {worst.ohm:g} Ohm, "
          f"expected {expected}")
    assert worst.device == expected


def test_capacitance_sums():
    load = layout_cost.capacitance(top()[1], "t1p")
    print(f"t1p: {load.ground * 1e15:g} fF to vss ({load.spiral * 1e15:g} spiral), others "
          f"{ {net: farad * 1e15 for net, farad in load.others.items()} } fF, {load.within * 1e15:g} fF within")
    assert load.ground == pytest.approx(40e-15, rel=1e-12)
    assert load.spiral == pytest.approx(30e-15, rel=1e-12)
    assert load.others == pytest.approx({"t1n": 7e-15, "vtune": 2e-15}, rel=1e-12)
    assert load.within == pytest.approx(1e-15, rel=1e-12)
    assert load.total == pytest.approx(49e-15, rel=1e-12)


@pytest.mark.parametrize("vtune, expected", [("2f", "t1n"), ("9f", "vtune")])
def test_largest_other_net_in_both_orders(vtune, expected):
    load = layout_cost.capacitance(top(changed("Cw2 vtune__1 t1p__4 2f", f"Cw2 vtune__1 t1p__4 {vtune}"))[1], "t1p")
    name, farad = load.largest()
    print(f"vtune {vtune}, t1n 7f: largest other net {name} {farad * 1e15:g} fF, expected {expected}")
    assert name == expected


def test_missing_net_fails():
    cells, cell = top()
    for check in (lambda: layout_cost.capacitance(cell, "s1n"), lambda: layout_cost.resistance(cells, cell, "s1n")):
        with pytest.raises(layout_cost.LayoutError, match="no net s1n") as error:
            check()
        print(f"s1n: {error.value}")


def test_no_path_to_a_device_fails():
    text = changed("Rw2 t1p__1 t1p__4 30\nRw3 t1p__1 t1p__4 60\n", "")
    cells, cell = top(text)
    with pytest.raises(layout_cost.LayoutError, match=r"no Rw path .* to X2 at t1p__4") as error:
        layout_cost.resistance(cells, cell, "t1p")
    print(f"without Rw2 and Rw3: {error.value}")


def test_missing_feed_fails():
    cells, cell = top(changed("Xtank1 t1p__1 tap t1n__1 vss ftvco_xtank1\n", ""))
    with pytest.raises(layout_cost.LayoutError, match="net t1p needs one spiral wrapper") as error:
        layout_cost.resistance(cells, cell, "t1p")
    print(f"without Xtank1: {error.value}")


def test_resistor_between_nets_fails():
    cells, cell = top(changed("Rw1 t1p__2 t1p__3 20", "Rw1 t1p__2 t1n__1 20"))
    with pytest.raises(layout_cost.LayoutError, match="Rw1 joins t1p__2 and t1n__1") as error:
        layout_cost.resistance(cells, cell, "t1p")
    print(f"Rw1 to t1n: {error.value}")


@pytest.mark.parametrize("old, new, name", [
    ("Cw0 t1p__2 vss 10f", "Cw0 t1p__2 vss", "Cw0"),
    ("Cw0 t1p__2 vss 10f", "Cw0 t1p__2 vss ten", "Cw0"),
    ("Cw0 t1p__2 vss 10f", "Cw0 t1p__2 vss -10f", "Cw0"),
    ("Rw1 t1p__2 t1p__3 20", "Rw1 t1p__2 t1p__3 twenty", "Rw1"),
    ("Rw1 t1p__2 t1p__3 20", "Rw1 t1p__2 t1p__3 20 5", "Rw1"),
    ("Rw1 t1p__2 t1p__3 20", "Rw1 t1p__2 t1p__3 0", "Rw1"),
])
def test_garbled_line_fails(old, new, name):
    cells, cell = top(changed(old, new))
    for check in (lambda: layout_cost.capacitance(cell, "t1p"), lambda: layout_cost.resistance(cells, cell, "t1p")):
        with pytest.raises(layout_cost.LayoutError, match=f"{name}: garbled line") as error:
            check()
        print(f"'{new}': {error.value}")


def test_parts_named_from_the_schematic():
    cells, cell = top()
    terminals = layout_cost.resistance(cells, cell, "t1p")[2]
    found = dict(zip((terminal.device for terminal in terminals),
                     layout_cost.labels(layout_cost.schematic_leaves(SCHEMATIC), cell, "t1p", terminals)))
    print(f"t1p parts: {found}")
    assert found == {"X1": "core drain", "X2": "varactor_p gate"}


def test_device_missing_from_the_schematic_fails():
    text = changed("X2 vtune__1 t1p__4 vtune__1 vss sg13_lv_nmos", "X2 vtune__1 t1p__4 vtune__1 vss sg13_lv_pmos")
    cells, cell = top(text)
    terminals = layout_cost.resistance(cells, cell, "t1p")[2]
    with pytest.raises(layout_cost.LayoutError, match="X2 .* matches no device") as error:
        layout_cost.labels(layout_cost.schematic_leaves(SCHEMATIC), cell, "t1p", terminals)
    print(f"X2 as PMOS: {error.value}")


def test_timed_deck_is_the_first_tune_run():
    corner = layout_cost.read_corners()["tt"]
    deck = layout_cost.first_tran(".subckt ftvco\n.ends ftvco\n", corner)
    control = deck.partition(".control")[2]
    runs = [line for line in control.splitlines() if line.startswith(("tran ", "alter ", "wrdata ", "reset"))]
    print(f"control of the timed deck: {runs}")
    assert runs == ["tran 1p 12n 0 1p", "wrdata tune_v0_on.txt v(t1p) v(t1n) v(xdut.tap)"]
    assert "rusage all" in control and "set num_threads=1" in control


def test_missing_statistic_fails():
    output = "\n".join(f"{label} = 1" for label in layout_cost.STATISTICS.values())
    assert layout_cost.statistics(output)["equations"] == 1
    with pytest.raises(layout_cost.LayoutError, match="'Circuit Equations' 0 times") as error:
        layout_cost.statistics(output.replace("Circuit Equations = 1", ""))
    print(f"without equations: {error.value}")


def test_limits_of_the_rows():
    found = {figure: layout_cost.limit(figure) for figure in ("tune.tuning_range_pct", "startup.margin_qs")}
    print(f"limits: {found}")
    assert found == {"tune.tuning_range_pct": "min 12", "startup.margin_qs": "none"}

    # The configuration's own rows count too: the corners row of the margin holds the same bound
    assert layout_cost.limit("startup.margin") == "min 2"


def test_missing_build_fails(tmp_path, capsys):
    code = layout_cost.main(["--build", str(tmp_path), "-o", str(tmp_path / "cost.rst")])
    message = capsys.readouterr().err
    print(f"empty build folder: exit {code}, {message.strip()}")
    assert code == 1 and f"netlist missing: {tmp_path / 'ftvco.spice'}" in message
    assert not (tmp_path / "cost.rst").exists()
