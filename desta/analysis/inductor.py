# Spiral inductor model

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from desta import kit
from desta.analysis import is_number
from desta.prim.inductor import LEAST_TURNS, MODELS
from desta.units import parse_si
from desta.spice import ROOT

LIMITS = ROOT / "signoff" / "prims.limits.toml"

# Datasheet points (the VCO's f0 and 3f0) and the top of the resistance fit
F_LOW = 8e9
F_HIGH = 24e9
F_TOP = 25e9

# TAU sets the corner of the Rp-Lp ladder that carries the rise of the series
# resistance between F_LOW and F_TOP.
TAU = 7.71e-12

# Mohan current-sheet coefficients for octagons
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

MU0 = 4e-7 * math.pi
TAN8 = math.sqrt(2) - 1

# Calibration against Palace runs of the study in spec/em.toml, printed by
# `python -m desta.analysis.coil_fit` from tests/cases/em/points.csv
CALIBRATION = {
    "l_scale": 0.8748,
    "lead_l": 2.099e-07,
    "via_r": 3.587e-12,
    "sub_eddy": 1.241e-10,
    "end_share": 0.2487,
    "cross_cap": 8.928e-06,
    "side_cap": 4.319e-17,
    "sub_tau": 7.726e-10,
}

# PCell drawing constants: its grid and feed length in m, and its tan(22.5 deg)
GRID = 10e-9
PIN_ROW = 31e-6
VIA_SLOPE = 0.4143

# Nominal temperature of the sheet resistances in degC
T_NOM = 27.0

CORNER_KEYS = ("temp", "rsh_tm1", "rsh_tm2")

DEFAULTS = {
    "inductor2": {"w": 2e-6, "s": 2.1e-6, "d": 15.48e-6, "nr_r": 1},
    "inductor3": {"w": 2e-6, "s": 2.1e-6, "d": 25.84e-6, "nr_r": 2},
}


@dataclass(frozen=True)
class Metal:
    name: str
    tag: str
    sheet: str
    thickness: float
    tc: float


# Temperature coefficients from the SG13G2 process specification, section 2.13;
# thicknesses from the kit's cross-section for EM
METALS = (
    Metal("TopMetal2", "tm2", "rsh_tm2", 3.0e-6, 3800e-6),
    Metal("TopMetal1", "tm1", "rsh_tm1", 2.0e-6, 3700e-6),
)
METAL_NAMES = tuple(metal.name for metal in METALS)


def _length(field: str, value) -> float:
    if not is_number(value):
        raise ValueError(f"{field} must be a finite length in m, got {value!r}")
    if value <= 0:
        raise ValueError(f"{field} must be positive, got {value!r}")
    if value > 1e-3:
        raise ValueError(f"{field} = {value!r} is over 1 mm; give lengths in m")
    return float(value)


@dataclass(frozen=True)
class Geometry:
    model: str
    w: float
    s: float
    d: float
    turns: int

    def __post_init__(self):
        if self.model not in MODELS:
            raise ValueError(f"model {self.model!r} is not a kit inductor; known: {', '.join(MODELS)}")
        for field in ("w", "s", "d"):
            _length(field, getattr(self, field))
        if isinstance(self.turns, bool) or not isinstance(self.turns, int):
            raise ValueError(f"turns must be an integer, got {self.turns!r}")
        least = LEAST_TURNS[self.model]
        if self.turns < least:
            raise ValueError(f"turns must be at least {least} for {self.model}, got {self.turns}")

    @property
    def names(self) -> dict[str, float]:
        return {"w": self.w, "s": self.s, "d": self.d, "nr_r": self.turns}

    def label(self) -> str:
        return (f"{self.model} w={self.w * 1e6:g}u s={self.s * 1e6:g}u d={self.d * 1e6:g}u "
                f"nr_r={self.turns}")


def _corner_names(corner: dict) -> dict[str, float]:
    """The corner as formula names; a missing, non-numeric or non-positive entry raises ValueError."""
    where = f"corner {corner['name']}" if isinstance(corner, dict) and "name" in corner else "corner"
    if not isinstance(corner, dict):
        raise ValueError(f"{where} must be a table, got {corner!r}")
    values = {}
    for key in CORNER_KEYS:
        if key not in corner:
            raise ValueError(f"{where} has no {key}")
        value = corner[key]
        if not is_number(value):
            raise ValueError(f"{where}: {key} is not a finite number: {value!r}")
        values[key] = float(value)
    for metal in METALS:
        if values[metal.sheet] <= 0:
            raise ValueError(f"{where}: {metal.sheet} must be positive, got {values[metal.sheet]!r}")
    return {"temper": values["temp"], "rsh_tm1": values["rsh_tm1"], "rsh_tm2": values["rsh_tm2"]}


# Formula sheet
#
# Every quantity is one row of text that both Python and ngspice evaluate, so
# the library and this module share one source. The rows use only + - * /,
# sqrt, exp, ln, sin, cos, floor, max and min.

def num(value: float) -> str:
    return repr(float(value))


def _calibration_rows(cal: dict) -> list[tuple[str, str]]:
    return [(name, num(value)) for name, value in cal.items()]


def _geometry_rows(model: str, cal: dict) -> list[tuple[str, str]]:
    tapped = model == "inductor3"
    start = "s + w/2" if tapped else "s/2"
    rows = _calibration_rows(cal) + [
        # Mohan inductance from the drawn diameters
        ("dout", f"d + 2*nr_r*w + 2*(nr_r - 1)*(s + {num(GRID)})"),
        ("davg", "(dout + d)/2"),
        ("fill", "(dout - d)/(dout + d)"),
        ("lmohan", f"{num(MU0 * C1 / 2)}*nr_r*nr_r*davg*(ln({num(C2)}/fill) + {num(C3)}*fill "
                   f"+ {num(C4)}*fill*fill)"),

        # Half gap of the crossings and counts that depend on nr_r
        ("xvia", f"w*{num(math.sqrt(0.5))} + s/2 + {num(VIA_SLOPE)}*s + {num(2 * GRID)}"),
        ("evens", "floor((nr_r + 1)/2)"),
        ("odds", "nr_r - 2*floor(nr_r/2)"),
        ("two_or_less", "min(max(3 - nr_r, 0), 1)"),
        ("one_turn", "min(max(2 - nr_r, 0), 1)"),

        # Centre lines of the turns, open at the crossings and the feed
        ("start", f"two_or_less*({start}) + (1 - two_or_less)*(xvia + s + w)"),
        ("spiral", f"{num(8 * TAN8)}*(nr_r*d + (s + w + {num(GRID)})*nr_r*(nr_r - 1) + nr_r*w) "
                   "- 2*nr_r*xvia - 2*(start + (nr_r - 1)*xvia)"),
        ("cross", f"2*xvia + {num(TAN8)}*(w + s)"),
        ("feed", f"{num(PIN_ROW)} + nr_r*w + (nr_r - 1)*s"),
    ]

    # One TopMetal2 joint closes the outer turn (bottom bar or top bridge)
    if tapped:
        rows += [
            ("crossings", "2*evens - 1"),
            ("len_tm2", "spiral + crossings*cross + 2*xvia"),
            ("len_tm1", "crossings*(cross + 2*w) + 2*feed"),
            ("tap", num(PIN_ROW)),
            ("transitions", "2*crossings + 2"),
            ("leads", "2*feed"),
        ]
    else:
        rows += [
            ("crossings", "2*evens - 1 - odds"),
            ("len_tm2", f"spiral + crossings*cross + 2*xvia + one_turn*{num(2 * PIN_ROW)}"),
            ("len_tm1", "crossings*(cross + 2*w) + (1 - one_turn)*2*feed"),
            ("tap", "0"),
            ("transitions", "2*crossings + (1 - one_turn)*2"),
            ("leads", f"(1 - one_turn)*2*feed + one_turn*{num(2 * PIN_ROW)}"),
        ]

    # Spiral and the two feed leads to the pin row
    rows.append(("lind", "l_scale*lmohan + lead_l*leads"))

    # TopVia2 arrays where the path changes metal, each about w by w
    rows.append(("rvia", "via_r*transitions/(w*w)"))
    return rows


def _metal_rows() -> list[tuple[str, str]]:
    rows = []
    for metal in METALS:
        rows.append((f"rt_{metal.tag}", f"{metal.sheet}*(1 + {num(metal.tc)}*(temper - {num(T_NOM)}))"))
        rows.append((f"rdc_{metal.tag}", f"rt_{metal.tag}*len_{metal.tag}/w"))


    return rows


def _frequency_rows(tag: str, frequency: float, cal: dict) -> list[tuple[str, str]]:
    """Series resistance at one frequency: skin effect in a slab fed on both faces, and the eddy
    loss in the substrate under the spiral, which rises with the square of frequency and with the
    cube of the spiral's size."""
    rows = []
    for metal in METALS:
        half = num(metal.thickness / 2)
        scale = num(math.pi * frequency * MU0 / metal.thickness)
        u, k = f"u_{metal.tag}_{tag}", f"k_{metal.tag}_{tag}"
        rows.append((u, f"{half}*sqrt({scale}/rt_{metal.tag})"))
        rows.append((k, f"{u}*((exp(2*{u}) - exp(-2*{u}))/2 + sin(2*{u}))"
                        f"/((exp(2*{u}) + exp(-2*{u}))/2 - cos(2*{u}))"))
    terms = " + ".join(f"rdc_{metal.tag}*k_{metal.tag}_{tag}" for metal in METALS)
    rows.append((f"rskin_{tag}", terms))
    rows.append((f"eddy_{tag}", f"sub_eddy*{num(frequency ** 2)}*nr_r*nr_r*davg*davg*davg"))
    rows.append((f"rphys_{tag}", f"rskin_{tag} + eddy_{tag} + rvia"))
    return rows


def _fit_rows() -> list[tuple[str, str]]:
    low = 2 * math.pi * F_LOW
    high = 2 * math.pi * F_TOP
    x_low = (low * TAU) ** 2
    x_high = (high * TAU) ** 2
    g_low = x_low / (1 + x_low)
    g_high = x_high / (1 + x_high)
    return [
        ("rlow", "rphys_low"),
        ("rhigh", "rphys_high"),
        ("rpar", f"(rhigh - rlow)/{num(g_high - g_low)}"),
        ("rser", f"rlow - {num(g_low)}*rpar"),
        ("lser", f"lind - {num(TAU / (1 + x_low))}*rpar"),
        ("lpar", f"{num(TAU)}*rpar"),
    ]


def _cap_rows(cal: dict) -> list[tuple[str, str]]:
    terms = []
    for metal, length in (("TopMetal2", "(len_tm2 + tap)"), ("TopMetal1", "len_tm1")):
        area, edge = kit.magic_substrate_cap(metal)
        terms.append(f"({num(area * 1e-6)}*w + {num(2 * edge * 1e-12)})*{length}")
    return [
        ("csub", " + ".join(terms)),

        # Shares of csub at each end and at the middle, which sum to csub
        ("cend", "end_share*csub"),
        ("cmid", "(1 - 2*end_share)*csub"),

        # End to end: the underpass over the turns, the side walls of neighbouring turns, and the
        # path through the metal's oxide
        # capacitance and the substrate, whose resistance falls as the spiral's area grows
        ("ccross", "cross_cap*crossings*w*w + side_cap*spiral*(nr_r - 1)/nr_r/s"),
        ("rsubx", "sub_tau/csub"),
    ]


def _rows(model: str, cap: bool = False, cal: dict | None = None) -> list[tuple[str, str]]:
    cal = CALIBRATION if cal is None else cal
    rows = _geometry_rows(model, cal) + _metal_rows()
    rows += _frequency_rows("low", F_LOW, cal) + _frequency_rows("high", F_TOP, cal) + _fit_rows()
    if cap:
        rows += _cap_rows(cal)
    return rows


FUNCTIONS = {"__builtins__": {}, "sqrt": math.sqrt, "exp": math.exp, "ln": math.log, "sin": math.sin,
             "cos": math.cos, "floor": math.floor, "max": max, "min": min}
_COMPILED: dict[str, object] = {}


def _evaluate(rows: list[tuple[str, str]], names: dict[str, float]) -> dict[str, float]:
    values = dict(names)
    for name, text in rows:
        code = _COMPILED.get(text)
        if code is None:
            code = _COMPILED[text] = compile(text, name, "eval")
        values[name] = float(eval(code, FUNCTIONS, values))
    return values


def _geometry(g: Geometry) -> dict[str, float]:
    return _evaluate(_geometry_rows(g.model, CALIBRATION), g.names)


def _electrical(g: Geometry, corner: dict, extra: list[tuple[str, str]] = (), cal: dict | None = None,
                cap: bool = False) -> dict[str, float]:
    return _evaluate(_rows(g.model, cap, cal) + list(extra), {**g.names, **_corner_names(corner)})


# Python interface

def inductance(g: Geometry) -> float:
    """Differential inductance LA to LB in H: the calibrated current sheet and the feed leads."""
    return _geometry(g)["lind"]


def mohan(g: Geometry) -> float:
    """Mohan's current-sheet inductance of the octagon in H, before calibration."""
    return _geometry(g)["lmohan"]


def via_resistance(g: Geometry) -> float:
    """Resistance of the TopVia2 arrays on the path LA to LB in ohm."""
    return _geometry(g)["rvia"]


def lengths(g: Geometry) -> dict[str, float]:
    """Centre-line length in m of each metal on the path LA to LB (the tap lead of inductor3 left out)."""
    values = _geometry(g)
    return {metal.name: values[f"len_{metal.tag}"] for metal in METALS}


def tap_length(g: Geometry) -> float:
    """TopMetal2 lead of the centre tap LC in m (0 for inductor2); carries no differential current."""
    return _geometry(g)["tap"]


def dc_resistance(g: Geometry, corner: dict, metal: str | None = None) -> float:
    values = _electrical(g, corner)
    if metal is None:
        return sum(values[f"rdc_{item.tag}"] for item in METALS)
    for item in METALS:
        if item.name == metal:
            return values[f"rdc_{item.tag}"]
    raise ValueError(f"metal {metal!r} is not in the inductor; known: {', '.join(METAL_NAMES)}")


def physical_resistance(g: Geometry, corner: dict, f: float) -> float:
    """Series resistance at f in Hz that the ladder is fitted to at F_LOW and F_TOP."""
    if not is_number(f) or f <= 0:
        raise ValueError(f"frequency must be positive and finite, got {f!r}")
    return _electrical(g, corner, _frequency_rows("at", f, CALIBRATION))["rphys_at"]


def fit(g: Geometry, corner: dict, cal: dict | None = None) -> tuple[float, float, float, float]:
    """Series branch elements (R0, Rp, Lp, L0) at the corner."""
    values = _electrical(g, corner, cal=cal)
    return values["rser"], values["rpar"], values["lpar"], values["lser"]


def _series(values: dict, omega: float) -> complex:
    rp, lp = values["rpar"], values["lpar"]
    parallel = rp * 1j * omega * lp / (rp + 1j * omega * lp) if rp > 0 else 0
    return values["rser"] + 1j * omega * values["lser"] + parallel


def impedance(g: Geometry, corner: dict, f: float) -> complex:
    """Series branch R0 + jwL0 + (Rp || jwLp) at f in Hz, every capacitance left out."""
    return _series(_electrical(g, corner), 2 * math.pi * f)


def shunt_values(g: Geometry, cal: dict | None = None) -> dict[str, float]:
    """Capacitances in F and the substrate resistance in ohm of the model's shunt network."""
    cal = CALIBRATION if cal is None else cal
    values = _evaluate(_geometry_rows(g.model, cal) + _cap_rows(cal), g.names)
    return {name: values[name] for name in ("csub", "cend", "cmid", "ccross", "rsubx")}


def differential(g: Geometry, corner: dict, frequencies, shunt: bool = True, cal: dict | None = None):
    """Impedance from LA to LB of the whole subcircuit, driven by a balanced current with B grounded.

    By symmetry the middle node stays at B, so cmid carries nothing, both end capacitors lie in
    series across the coil, and the underpass and substrate branches lie across it as well.
    """
    values = _electrical(g, corner, cal=cal, cap=True)
    found = []
    for f in np.atleast_1d(frequencies):
        omega = 2 * math.pi * f
        admittance = 1 / _series(values, omega) + 1j * omega * (values["ccross"] + shunt * values["cend"] / 2)
        if values["rsubx"] > 0:
            admittance += 1 / (values["rsubx"] + 1 / (1j * omega * values["csub"]))
        found.append(1 / admittance)
    return np.array(found) if np.ndim(frequencies) else found[0]


def quality(g: Geometry, corner: dict, f: float) -> float:
    """Q of the series branch alone. A coil's Q with its own capacitance comes from differential."""
    z = impedance(g, corner, f)
    return z.imag / z.real


def inductance_at(g: Geometry, corner: dict, f: float) -> float:
    """L in H of the series branch alone. A coil's L with its own capacitance comes from differential."""
    return impedance(g, corner, f).imag / (2 * math.pi * f)


def substrate_cap(g: Geometry) -> float:
    """Capacitance of all drawn top metal to substrate in F, from Magic's nominal coefficients."""
    return shunt_values(g)["csub"]


def corners(path: Path = LIMITS) -> list[dict]:
    """The [[corner]] tables of a limits file as {name, temp, rsh_tm1, rsh_tm2}."""
    if not path.is_file():
        raise ValueError(f"limits file missing: {path}")
    with path.open("rb") as handle:
        tables = tomllib.load(handle).get("corner")
    if not tables:
        raise ValueError(f"{path}: no [[corner]] tables")
    found = []
    for table in tables:
        name = table.get("name")
        if not name:
            raise ValueError(f"{path}: a [[corner]] table has no name")
        params = table.get("params", {})
        if not isinstance(params, dict):
            raise ValueError(f"{path}: corner {name} params is not a table")
        corner = {"name": name, "temp": table.get("temp")}
        for metal in METALS:
            corner[metal.sheet] = params.get(metal.sheet)
        for key in CORNER_KEYS:
            if corner[key] is None:
                raise ValueError(f"{path}: corner {name} has no {key}")
        _corner_names(corner)
        found.append(corner)
    return found


# ngspice library

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
GLOBALS = {"temper", "rsh_tm1", "rsh_tm2"}


def _hot(rows: list[tuple[str, str]]) -> set[str]:
    """Rows that depend on the corner, which go into model cards."""
    hot = set()
    for name, text in rows:
        if set(NAME.findall(text)) & (GLOBALS | hot):
            hot.add(name)
    return hot


def _inline(name: str, table: dict[str, str], hot: set[str]) -> str:
    def expand(match):
        word = match.group(0)
        return f"({_inline(word, table, hot)})" if word in hot else word
    return NAME.sub(expand, table[name])


def _subckt(model: str) -> list[str]:
    rows = _rows(model, cap=True)
    hot = _hot(rows)
    table = dict(rows)
    defaults = " ".join(f"{key}={value:g}" for key, value in DEFAULTS[model].items())
    tapped = model == "inductor3"
    pins = "LA LC LB B" if tapped else "LA LB B"
    lines = [f".subckt {model} {pins} {defaults} shunt=1"]

    # Geometry
    lines += [f".param {name} = {{{text}}}" for name, text in rows if name not in hot]

    # Put temper in model cards, never in element values. ngspice turns an R
    # or L whose value holds temper into a behavioural source, which has no
    # thermal noise and which K cannot couple.
    cards = (("r", "rser", "rseries", "/2"), ("r", "rpar", "rparallel", "/2"),
             ("l", "lser", "lseries", "/3"), ("l", "lpar", "lparallel", "/2"))
    for kind, row, card, scale in cards:
        key = "r" if kind == "r" else "ind"
        lines.append(f".model {card} {kind}({key}={{({_inline(row, table, hot)}){scale}}})")

    # Two equal halves about the middle node, the centre tap LC of inductor3.
    # The halves are coupled by 0.5, an assumption: only the differential
    # inductance is computed. Two halves of L0/3 then give L0 from LA to LB.
    middle = "LC" if tapped else "m"
    lines += [
        "R1 LA a1 rseries",
        "L1 a1 a2 lseries",
        f"R2 a2 {middle} rparallel",
        f"L2 a2 {middle} lparallel",
        f"R3 {middle} b2 rparallel",
        f"L3 {middle} b2 lparallel",
        "L4 b2 b1 lseries",
        "R4 b1 LB rseries",
        "K1 L1 L4 0.5",
    ]

    # Shunt network: shunt=0 drops only the end capacitors, which the extraction writes
    lines += [
        "C1 LA B c={cend*shunt}",
        "C2 LB B c={cend*shunt}",
        f"C3 {middle} B c={{cmid}}",
        "C4 LA LB c={ccross}",
    ]
    if CALIBRATION["sub_tau"] > 0:
        lines += ["C5 LA x1 c={csub}", "R5 x1 LB r={rsubx}"]
    lines.append(f".ends {model}")
    return lines


def lib_text() -> str:
    lines = [
        "* Spiral inductor models for the kit's inductor2 and inductor3 PCells",
        "* Generated by `make models` from desta.analysis.inductor; do not edit.",
        "* Needs the global parameters rsh_tm1 and rsh_tm2 (ohm per square) of the corner;",
        "* the temperature comes from ngspice's temper.",
        "* Instance parameters are the PCell's w, s, d in m and nr_r; shunt=0 drops the",
        "* capacitors from the ends to substrate, which extracted netlists hold as wiring.",
    ]
    for model in MODELS:
        lines += [""] + _subckt(model)
    return "\n".join(lines) + "\n"


# Command line

def _table(geometries: list[Geometry], found: list[dict]) -> str:
    lines = []
    for g in geometries:
        lines.append(f"{g.label()}: L {inductance(g) * 1e12:.1f} pH, C_sub {substrate_cap(g) * 1e15:.1f} fF")
        lines.append("| Corner | R_dc (ohm) | L 8 GHz (pH) | R 8 GHz (ohm) | Q 8 GHz "
                     "| L 24 GHz (pH) | R 24 GHz (ohm) | Q 24 GHz |")
        lines.append("|---|---|---|---|---|---|---|---|")
        for corner in found:
            row = [corner["name"], f"{dc_resistance(g, corner):.3f}"]
            for f in (F_LOW, F_HIGH):
                z = impedance(g, corner, f)
                row += [f"{z.imag / (2 * math.pi * f) * 1e12:.1f}", f"{z.real:.3f}", f"{z.imag / z.real:.2f}"]
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.analysis.inductor",
                                     description="Lumped model of the kit's spiral inductors")
    parser.add_argument("--write", type=Path, metavar="PATH", help="write the ngspice library")
    parser.add_argument("--table", action="store_true", help="print L, R and Q at every corner")
    parser.add_argument("--model", action="append", default=[], choices=MODELS)
    parser.add_argument("--w", action="append", default=[], help="track width, e.g. 6u")
    parser.add_argument("--s", action="append", default=[], help="space, e.g. 2.1u")
    parser.add_argument("--d", action="append", default=[], help="inner diameter, e.g. 61u")
    parser.add_argument("--turns", action="append", default=[], type=int)
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the corners")
    args = parser.parse_args(argv)
    if not args.write and not args.table:
        parser.error("give --write PATH, --table or both")

    if args.write:
        args.write.parent.mkdir(parents=True, exist_ok=True)
        args.write.write_text(lib_text())
        print(f"wrote {args.write}")

    if args.table:
        counts = {len(args.model), len(args.w), len(args.s), len(args.d), len(args.turns)}
        if counts == {0} or len(counts) != 1:
            parser.error("--table needs --model, --w, --s, --d and --turns once per geometry")
        try:
            geometries = [Geometry(model, parse_si(w), parse_si(s), parse_si(d), turns)
                          for model, w, s, d, turns in zip(args.model, args.w, args.s, args.d, args.turns)]
            print(_table(geometries, corners(args.limits)))
        except ValueError as error:
            parser.error(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
