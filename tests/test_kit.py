# Kit access and layer numbers

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from desta import kit


def kit_layer_map() -> dict[str, tuple[int, int]]:
    """Layer.purpose to (layer, datatype) from the kit's own KLayout layer properties."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    print(f"reading {path}")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.match(r"^(\d+)/(\d+)", source.strip())
        assert match, f"{name}: source {source!r} is not LAYER/DATATYPE"
        table[name] = (int(match[1]), int(match[2]))
    assert table, f"{path} holds no layer entries"
    return table


@pytest.fixture
def fresh_rules():
    kit.rules.cache_clear()
    yield
    kit.rules.cache_clear()


def test_layers_match_kit_map():
    table = kit_layer_map()
    wrong = []
    for name, numbers in kit.LAYERS.items():
        entry = "prBoundary.boundary" if name == "prBoundary" else f"{name}.drawing"
        if table.get(entry) != numbers:
            wrong.append(f"{name}: desta {numbers}, kit {entry} {table.get(entry)}")
    assert not wrong, "; ".join(wrong)


def test_pin_and_text_datatypes_match_kit_map():
    table = kit_layer_map()
    assert table["Metal1.pin"] == (8, kit.PIN_DATATYPE)
    assert table["Metal1.text"] == (8, kit.TEXT_DATATYPE)
    for metal in kit.METALS:
        number = kit.LAYERS[metal][0]
        assert table[f"{metal}.pin"] == (number, kit.PIN_DATATYPE), metal
        assert table[f"{metal}.text"] == (number, kit.TEXT_DATATYPE), metal


def test_vias_join_listed_metals():
    for lower, cut in kit.VIAS.items():
        assert lower in kit.METALS
        assert cut in kit.LAYERS


def test_rules_known_values():
    table = kit.rules()
    assert table["M1_b"] == pytest.approx(0.18)
    assert table["Cnt_a"] == pytest.approx(0.16)
    assert kit.rule("M1_b") == pytest.approx(0.18)


def test_unknown_rule():
    with pytest.raises(kit.KitError, match="nokit_rule"):
        kit.rule("nokit_rule")


def test_deck_rules():
    print(f"MIM.gR {kit.deck_rule('Mim_gR')} um2, MIM.b {kit.deck_rule('Mim_b')} um")
    assert kit.deck_rule("Mim_gR") == pytest.approx(174800)
    assert kit.deck_rule("Mim_b") == pytest.approx(kit.rule("Mim_b"))
    with pytest.raises(kit.KitError, match="nokit_rule"):
        kit.deck_rule("nokit_rule")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=f"no ihp-sg13g2 kit under PDK_ROOT={re.escape(str(tmp_path))}"):
        kit.pdk_root()


def test_unknown_kit_name(monkeypatch):
    monkeypatch.setattr(kit, "KIT", "nokit")
    with pytest.raises(kit.KitError, match="no nokit kit under PDK_ROOT"):
        kit.layer_map_file()


def test_rules_without_kit(monkeypatch, tmp_path, fresh_rules):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 kit"):
        kit.rules()


def test_rules_table_missing(monkeypatch, tmp_path, fresh_rules):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit rule table missing"):
        kit.rules()


def test_load_library_without_kit(tmp_path):
    # Run in a new interpreter, because a loaded library stays registered
    print("loading the library with an empty PDK_ROOT")
    env = {**os.environ, "PDK_ROOT": str(tmp_path)}
    code = "from desta import kit\ntry:\n    kit.load_library()\nexcept kit.KitError as error:\n    print(error)\n    raise SystemExit(3)\n"
    result = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 3, result.stderr
    assert "no ihp-sg13g2 kit" in result.stdout


def test_load_library_registers_nmos():
    print("loading SG13_dev")
    library = kit.load_library()
    assert library.name() == "SG13_dev"
    assert db.Library.library_by_name("SG13_dev") is not None
    assert library.layout().pcell_declaration("nmos") is not None


def test_unknown_pcell():
    with pytest.raises(kit.KitError, match="nokit_cell"):
        kit.pcell(kit.new_layout(), "nokit_cell")


def test_new_layout():
    layout = kit.new_layout()
    assert layout.dbu == pytest.approx(kit.DBU)
    assert layout.technology_name == kit.TECHNOLOGY


LOAD_AND_WATCH = """
import os, sys, tempfile
shared = tempfile.gettempdir()
removed = []
remove = os.remove
def watched(path, *args, **kwargs):
    removed.append(str(path))
    return remove(path, *args, **kwargs)
os.remove = watched
from desta import kit
kit.load_library()
inside = [path for path in removed if os.path.dirname(path) == shared]
print(len(removed), "removed,", len(inside), "in the shared temporary folder:", inside)
sys.exit(1 if inside or not removed else 0)
"""


def test_kit_load_keeps_out_of_shared_tmp(tmp_path):
    """The kit removes its preprocessed modules by fixed name; two loads at once
    (parallel fault builds) must not share that name."""
    env = dict(os.environ, TMPDIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-c", LOAD_AND_WATCH], env=env,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr[-2000:])
    assert result.returncode == 0, result.stdout


# Device values of the PCell table

def test_quantity_reads_si_suffix():
    assert kit.quantity("cmim_caspec") == pytest.approx(1.5e-3)
    assert kit.quantity("cmim_cpspec") == pytest.approx(40e-12)
    assert kit.quantity("Mim_a") == pytest.approx(1.14)


def test_quantity_unknown():
    with pytest.raises(kit.KitError, match="nokit_value"):
        kit.quantity("nokit_value")


def test_quantity_garbled(monkeypatch):
    monkeypatch.setattr(kit, "tech_params", lambda: {"garbled_caspec": "1.5 fF"})
    kit.quantity.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="garbled_caspec = '1.5 fF' is not a number"):
            kit.quantity("garbled_caspec")
    finally:
        kit.quantity.cache_clear()
