# Views-time benchmark

import gc
import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from desta import kit

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "views_time.py"

loader = importlib.util.spec_from_file_location("views_time", SCRIPT)
views_time = importlib.util.module_from_spec(loader)
loader.loader.exec_module(views_time)

# A transistor of sizes that no other test draws, so no live layout holds its variant
ODD_NMOS = {"w": "1.37u", "l": "0.17u", "ng": 1}


def printed(text: str) -> dict[str, float]:
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)", text)}


def test_benchmark_on_the_vco(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--repeat", "1", "--folder", str(tmp_path / "views"),
                           "--json", str(tmp_path / "times.json")], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["views_s"] > 0 and figures["klayout_s"] > 0 and figures["ratio"] > 0
    result = json.loads((tmp_path / "times.json").read_text())
    assert result["writer"] == "FtVco.write_all"
    assert result["ratio"] == pytest.approx(result["views_s"] / result["klayout_s"], rel=1e-12)
    for name in ("views_s", "klayout_s", "ratio"):
        assert figures[name] == pytest.approx(result[name], abs=1e-3)

    # Count the PCells of the written layout with KLayout's own recursive walk
    kit.load_library()
    layout = kit.new_layout()
    layout.read(str(tmp_path / "views" / "repeat1" / "ftvco.gds"))
    walk = layout.cell("ftvco").begin_instances_rec()
    uses = 0
    while not walk.at_end():
        uses += walk.current_inst_element().inst().is_pcell()
        walk.next()
    variants = sum(cell.is_pcell_variant() for cell in layout.each_cell())
    print(f"ftvco.gds: {uses} PCell uses of {variants} variants, {result['pcell_uses']} and "
          f"{result['pcell_variants']} in the benchmark")
    assert uses > 0
    assert (result["pcell_uses"], result["pcell_variants"]) == (uses, variants)


def test_no_repeat_refused(tmp_path, capsys):
    status = views_time.main(["--repeat", "0", "--folder", str(tmp_path)])
    error = capsys.readouterr().err
    print(f"0 repeats: status {status}, {error.strip()}")
    assert status == 1 and "at least 1 is needed" in error


@pytest.mark.parametrize("text, message", [(None, "design file not found"), ("[core\nw = ", "not valid TOML")])
def test_bad_design_file_fails(tmp_path, capsys, text, message):
    spec = tmp_path / "ftvco.toml"
    if text is not None:
        spec.write_text(text)
    status = views_time.main(["--spec", str(spec), "--repeat", "1", "--folder", str(tmp_path / "views")])
    error = capsys.readouterr().err
    print(f"status {status}, {error.strip()}")
    assert status == 1 and message in error


def test_missing_block_writer_fails(tmp_path, monkeypatch):
    class Unbuilt:
        name = "ftvco"

    monkeypatch.setattr(views_time, "FtVco", Unbuilt)
    with pytest.raises(views_time.BenchmarkError, match="no write_all") as caught:
        views_time.measure(views_time.SPEC, tmp_path, 1)
    print(caught.value)


def layout_file(path: Path, pcell: bool) -> Path:
    layout = kit.new_layout()
    top = layout.create_cell("ftvco")
    top.shapes(kit.layer(layout, "Metal1")).insert(db.Box(0, 0, 1000, 1000))
    if pcell:
        top.insert(db.CellInstArray(kit.pcell(layout, "nmos", **ODD_NMOS).cell_index(), db.Trans()))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case, message", [("missing", "layout missing"), ("garbled", "can't be read"),
                                           ("other-top", "no cell ftvco"), ("no-pcell", "no kit PCell")])
def test_bad_layout_fails(tmp_path, case, message):
    path = tmp_path / "ftvco.gds"
    top = "ftvco"
    if case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    elif case == "other-top":
        layout_file(path, pcell=True)
        top = "ftvco_old"
    elif case == "no-pcell":
        layout_file(path, pcell=False)
    with pytest.raises(views_time.BenchmarkError, match=message) as caught:
        views_time.pcell_uses(path, top)
    print(f"{case}: {caught.value}")


def test_pcell_uses_of_a_small_layout(tmp_path):
    uses = views_time.pcell_uses(layout_file(tmp_path / "ftvco.gds", pcell=True), "ftvco")
    print(f"{len(uses)} use: {uses[0].name} w={uses[0].params['w']} l={uses[0].params['l']}")
    assert [(use.name, use.params["w"], use.params["l"]) for use in uses] == [("nmos", "1.37u", "0.17u")]


def test_variant_held_elsewhere_fails():
    # Free the layouts that earlier tests' tracebacks still hold in cycles
    gc.collect()
    kit.load_library()
    uses = [views_time.Use("nmos", dict(ODD_NMOS), db.ICplxTrans(db.Trans(x, 0))) for x in (0, 5000, 10000)]

    # Expect one variant for three uses, built by the kit
    seconds, held, built = views_time.place_pcells(uses)
    print(f"alone: {seconds * 1e3:.1f} ms, {held} variant held, {built} built")
    assert held == 1 and built >= 1
    views_time.require_built("alone", built, held)

    # Keep a layout with the same variant alive, so the kit hands it over unbuilt
    holder = kit.new_layout()
    kit.pcell(holder, "nmos", **ODD_NMOS)
    seconds, held, built = views_time.place_pcells(uses)
    print(f"held elsewhere: {seconds * 1e3:.1f} ms, {held} variant held, {built} built")
    with pytest.raises(views_time.BenchmarkError, match="built 0 of the 1") as caught:
        views_time.require_built("held elsewhere", built, held)
    print(caught.value)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_of_repeats_in_either_order(order):
    views, klayout = (0.9, 0.6), (0.25, 0.2)
    result = views_time.summary([views[index] for index in order], [klayout[index] for index in order])
    print(f"repeats in order {order}: {result}")
    assert (result["views_s"], result["klayout_s"]) == (0.6, 0.2)
    assert result["ratio"] == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("views, klayout, message", [([], [0.2], "no repeat"), ([0.5], [0.0], "no ratio")])
def test_summary_refused(views, klayout, message):
    with pytest.raises(views_time.BenchmarkError, match=message) as caught:
        views_time.summary(views, klayout)
    print(caught.value)
