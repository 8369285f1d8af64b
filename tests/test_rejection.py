# Rejection study: one setting of the edges bench

import re

import pytest

from desta.analysis import rejection
from desta.spice import read_corners

NETLIST = ".subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n\n.ends ftvco\n"


@pytest.fixture(scope="module")
def slow():
    return read_corners()["slow"]


@pytest.mark.parametrize("vtune, switch, level", [(0.4, True, 1.14), (1.2, False, 0.0)])
def test_deck_sets_one_setting(slow, vtune, switch, level):
    text = rejection.deck(NETLIST, slow, vtune, switch)
    print(f"vtune {vtune} V, switch {'on' if switch else 'off'}")
    assert re.findall(r"(?m)^Vtune .*$", text) == [f"Vtune vtune 0 {vtune:g}"]
    assert re.findall(r"(?m)^Vsw .*$", text) == [f"Vsw sw 0 {level:g}"]

    # Keep one run and the bench's columns, the coupling and the supply at the corner's
    assert len(re.findall(r"(?m)^tran ", text)) == 1
    assert "alter" not in text and "reset" not in text
    assert re.search(r"(?m)^wrdata edges_run\.txt v\(t1p\) v\(t1n\) v\(out3p\) v\(out3n\) i\(vdd\)", text)
    assert re.search(r"(?m)^K_tank1_load_11 ", text)
    assert "Vdd vdd 0 1.14" in text and "{vdd}" not in text
    assert "set num_threads=1" in text


def test_deck_refuses_a_bench_without_its_sources(slow, tmp_path):
    bench = tmp_path / "edges.sp"
    bench.write_text(rejection.EDGES.read_text().replace("Vtune vtune 0 0", "Vtune vtune 0 dc 0"))
    with pytest.raises(RuntimeError, match="one Vtune") as caught:
        rejection.deck(NETLIST, slow, 0.0, True, bench)
    print(caught.value)


def test_deck_refuses_a_bench_without_control(slow, tmp_path):
    bench = tmp_path / "edges.sp"
    bench.write_text(rejection.EDGES.read_text().split(".control")[0])
    with pytest.raises(RuntimeError, match="no .control") as caught:
        rejection.deck(NETLIST, slow, 0.0, True, bench)
    print(caught.value)


@pytest.mark.parametrize("combination, label", [((), "none"), ((1, -1, 1), "+-+"), ((-1, -1, -1), "---")])
def test_sign_labels(combination, label):
    print(f"{combination} reads {label}")
    assert rejection.label(combination) == label


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit) as caught:
        rejection.main(["--corners", "tt,nokit"])
    assert caught.value.code == 2
    message = capsys.readouterr().err
    print(message)
    assert "unknown corner nokit" in message
