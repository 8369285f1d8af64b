# SG13G2 kit access

import json
import os
import sys
import tempfile
from functools import cache
from pathlib import Path

import klayout.db as db

from desta.units import parse_si

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001

# Drawing grid in nm: every vertex of every layer lies on it
GRID = 5

# GDS layer and datatype of every layer the generators draw
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "IND": (27, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# GDS property of a placed primitive's instance that holds its schematic instance name
INSTANCE_KEY = 1

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no {KIT} kit under PDK_ROOT={root}")
    return path


def klayout_tech() -> Path:
    return pdk_root() / "libs.tech" / "klayout"


def layer_map_file() -> Path:
    return klayout_tech() / "tech" / "sg13g2.lyp"


def tech_params() -> dict:
    """Every entry of the kit PCell library's parameter table, numbers and strings."""
    path = klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"kit rule table missing: {path}")
    return json.loads(path.read_text())["techParams"]


@cache
def rules() -> dict:
    """Design-rule values in um, as the kit's PCell library states them."""
    params = tech_params()
    return {key: value for key, value in params.items() if isinstance(value, (int, float))}


@cache
def quantity(name: str) -> float:
    """A device value of the PCell table in SI units, such as cmim_caspec = '1.5m' (F/m2)."""
    value = tech_params().get(name)
    if value is None:
        raise KitError(f"kit value {name} not found in the PCell parameter table")
    try:
        return parse_si(value) if isinstance(value, str) else float(value)
    except ValueError:
        raise KitError(f"kit value {name} = {value!r} is not a number")


def rule(name: str) -> float:
    table = rules()
    if name not in table:
        raise KitError(f"kit rule {name} not found in the PCell rule table")
    return float(table[name])


@cache
def deck_rules() -> dict:
    """Rule values of the kit's KLayout DRC deck, which also holds rules that the PCell table lacks (Mim_gR)."""
    path = klayout_tech() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"kit DRC rule table missing: {path}")
    return json.loads(path.read_text())["drc_rules"]


def deck_rule(name: str) -> float:
    table = deck_rules()
    if name not in table:
        raise KitError(f"kit rule {name} not found in the DRC deck's rule table")
    return float(table[name])


@cache
def load_library() -> db.Library:
    """Register the kit's SG13_dev PCell library with klayout.db."""
    lib = db.Library.library_by_name(LIBRARY)
    if lib is not None:
        return lib
    python = klayout_tech() / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError(f"kit PCell code missing: {path}")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # The kit's PCell code imports pya; the standalone module provides it
    import pya  # noqa: F401

    # The kit writes each preprocessed PCell module to a fixed name in the
    # temporary folder and removes it after import, so two processes that
    # load the kit at once remove each other's files. Give each its own.
    shared_tmp = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="desta-kit-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared_tmp

    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise KitError(f"the kit's Python code did not register {LIBRARY}")
    return lib


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout: db.Layout, name: str, datatype: int | None = None) -> int:
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def pcell(layout: db.Layout, name: str, **params) -> db.Cell:
    """A variant of a kit PCell; counts go in as integers, the rest as the strings the kit expects."""
    load_library()
    values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise KitError(f"kit PCell {name} not found in {LIBRARY}")
    return cell


# Magic's layer names for the top metals
MAGIC_METALS = {"TopMetal1": "metal6", "TopMetal2": "metal7"}


def magic_extract_file() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


@cache
def magic_substrate_cap(metal: str) -> tuple[float, float]:
    """Magic's nominal capacitance of a metal to substrate: aF/um2 of area and aF/um of edge."""
    if metal not in MAGIC_METALS:
        raise KitError(f"no Magic capacitance for {metal}; known: {', '.join(MAGIC_METALS)}")
    name = MAGIC_METALS[metal]
    path = magic_extract_file()
    if not path.is_file():
        raise KitError(f"Magic extraction rules missing: {path}")

    # Read only the nominal block, which starts at 'variants ()'
    found = {}
    nominal = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            nominal = words[1:] == ["()"]
            continue
        if nominal and len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter") \
                and words[2] == name:
            found[words[0]] = float(words[3])
    if set(found) != {"defaultareacap", "defaultperimeter"}:
        raise KitError(f"{path}: no nominal defaultareacap and defaultperimeter for {name} ({metal})")
    return found["defaultareacap"], found["defaultperimeter"]
