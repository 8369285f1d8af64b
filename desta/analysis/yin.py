# Input admittance of the cross-pair half-circuit

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from desta import kit
from desta.analysis import is_number
from desta.spice import ROOT, spiceinit

DECK = ROOT / "benches" / "yin_half.sp"
LIMITS = ROOT / "signoff" / "prims.limits.toml"

# Bench comparison bounds
GM_BOUND = 0.1
CROSSING_TOLERANCE = 0.03

# Bench sweep, 0.1 GHz steps
SWEEP_START = 1e9
SWEEP_STOP = 40e9
SWEEP_POINTS = 391

# Example of Section II of the letter. It gives no gm, so 20 mS is this study's own choice.
LETTER_LS = 70e-12
LETTER_CS = 50e-15
LETTER_CGS = 30e-15
LETTER_GM = 20e-3

# Planned tank 2 of one side. Ls is half of the 0.4538 nH differential coil, and Cs is all the
# capacitance from a source to ground outside the transistor, chosen so that Ls resonates with
# Cs and the device's own source capacitance (Cgs + Csb at tt, 2.5 mA) at 24 GHz.
PLANNED_LS = 226.9e-12
PLANNED_CS = 141e-15
TANK2_TARGET = 24e9

# Operating-point values that the bench prints
OP_NAMES = ("ids", "gm", "gmb", "gds", "cgs", "cgsol", "cjs", "csb", "cgd", "cgdol", "cjd", "cdb")
PARAM_LINE = re.compile(r"^\.param ls_half=\S+ cs_half=\S+$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def _value(name: str, value, positive: bool = False) -> float:
    if not is_number(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value < 0 or (positive and value == 0):
        raise ValueError(f"{name} must be {'positive' if positive else 'zero or more'}, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class Device:
    """Small-signal values of one side of the pair, in S and F."""
    gm: float
    gds: float
    cgs: float
    gmb: float = 0.0
    csb: float = 0.0
    cgd: float = 0.0
    cdb: float = 0.0

    def __post_init__(self):
        _value("gm", self.gm, positive=True)
        for name in ("gds", "cgs", "gmb", "csb", "cgd", "cdb"):
            _value(name, getattr(self, name))


def _frequency(frequency) -> np.ndarray:
    values = np.atleast_1d(np.asarray(frequency, dtype=float))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequencies must be finite and positive")
    return values


def admittance(frequency, device: Device, ls: float, cs: float) -> np.ndarray:
    """Yin into the drain with the gate driven in antiphase and tank 2 (Ls parallel Cs) in the source."""
    _value("ls", ls, positive=True)
    _value("cs", cs)
    omega = 2 * math.pi * _frequency(frequency)
    g = device.gm + device.gmb + device.gds

    # Yin = N / (A + j w Ls G), N real
    numerator = ((device.gds - device.gm) * (1 - omega**2 * ls * (cs + device.csb))
                 - omega**2 * ls * device.cgs * (2 * device.gds + device.gmb))
    a = 1 - omega**2 * ls * (cs + device.csb + device.cgs)

    # The antiphase gate doubles Cgd at the drain
    drain = 1j * omega * (2 * device.cgd + device.cdb)
    return numerator / (a + 1j * omega * ls * g) + drain


def without_tank2(frequency, device: Device) -> np.ndarray:
    """Yin with the source at ground."""
    omega = 2 * math.pi * _frequency(frequency)
    return device.gds - device.gm + 1j * omega * (2 * device.cgd + device.cdb)


def printed_re_yin(omega, gm: float, cgs: float, ls: float, cs: float) -> np.ndarray:
    """Equation (1) of the letter exactly as printed, ω in rad/s."""
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    omega1 = 1 / (2 * math.pi * math.sqrt(ls * cs))
    omega2 = 1 / (2 * math.pi * math.sqrt(ls * cgs))
    a = 1 - (omega / omega1) ** 2 - (omega / omega2) ** 2
    denominator = a**2 + ((1j * omega * ls * gm) ** 2).real
    return -2 * gm * (1 - (omega / omega1) ** 2) / denominator * a


def resonance(ls: float, capacitance: float) -> float:
    return 1 / (2 * math.pi * math.sqrt(ls * capacitance))


# Start-up rule

def startup_margin(re_yin: float, g_loss: float) -> float:
    """-Re{Yin} over the tank-1 loss at the same port, 2 / Rp for a differential parallel resistance Rp, at f0."""
    _value("g_loss", g_loss, positive=True)
    if not is_number(re_yin):
        raise ValueError(f"Re{{Yin}} must be a finite number, got {re_yin!r}")
    return -float(re_yin) / g_loss


def starts(re_yin: float, g_loss: float) -> bool:
    """The letter's rule, |Re{Yin}| above the loss, with Re{Yin} negative."""
    return startup_margin(re_yin, g_loss) > 1


# Comparison

def zero_crossings(frequency, values) -> list[float]:
    """Frequencies where the values change sign, interpolated linearly."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.ndim != 1:
        raise ValueError("frequency and values must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ValueError("frequency and values must be finite")
    found = []
    for index in range(len(values) - 1):
        here, after = values[index], values[index + 1]
        if here == 0 and 0 < index and values[index - 1] * after < 0:
            found.append(float(frequency[index]))
        elif here * after < 0:
            step = frequency[index + 1] - frequency[index]
            found.append(float(frequency[index] - here * step / (after - here)))
    return found


def crossing_problems(found, expected, tolerance: float = CROSSING_TOLERANCE) -> list[str]:
    """Crossings paired in order, each within tolerance of its expected frequency."""
    found, expected = list(found), list(expected)
    for value in found + expected:
        _value("crossing frequency", value, positive=True)
    if len(found) != len(expected):
        return [f"{len(found)} zero crossings where {len(expected)} are expected"]
    problems = []
    for mine, theirs in zip(found, expected):
        if abs(mine - theirs) > tolerance * theirs:
            problems.append(f"crossing at {mine / 1e9:.2f} GHz is {abs(mine / theirs - 1):.1%} from "
                            f"{theirs / 1e9:.2f} GHz, over {tolerance:.0%}")
    return problems


@dataclass(frozen=True)
class Comparison:
    worst: float
    worst_at: float
    hand_crossings: tuple[float, ...]
    bench_crossings: tuple[float, ...]
    problems: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.problems

    def report(self) -> str:
        hand = ", ".join(f"{value / 1e9:.2f}" for value in self.hand_crossings) or "none"
        bench = ", ".join(f"{value / 1e9:.2f}" for value in self.bench_crossings) or "none"
        lines = [f"worst |hand - bench| {self.worst:.3f} gm at {self.worst_at / 1e9:.1f} GHz",
                 f"zero crossings (GHz): hand {hand}; bench {bench}"]
        lines += [f"FAIL {problem}" for problem in self.problems]
        return "\n".join(lines)


def compare(frequency, hand, bench, gm: float, bound: float = GM_BOUND,
            tolerance: float = CROSSING_TOLERANCE) -> Comparison:
    """One part of Yin, hand form against bench: difference within bound x gm, crossings within tolerance."""
    _value("gm", gm, positive=True)
    frequency = np.asarray(frequency, dtype=float)
    hand = np.asarray(hand, dtype=float)
    bench = np.asarray(bench, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or hand.shape != frequency.shape or bench.shape != frequency.shape:
        raise ValueError("frequency, hand and bench must be equal one-dimensional arrays of two points or more")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("frequencies must rise")
    if not (np.all(np.isfinite(hand)) and np.all(np.isfinite(bench))):
        raise ValueError("hand and bench values must be finite")

    # Difference in units of gm
    deviation = np.abs(hand - bench) / gm
    index = int(np.argmax(deviation))
    problems = []
    if deviation[index] > bound:
        problems.append(f"difference {deviation[index]:.3f} gm at {frequency[index] / 1e9:.2f} GHz "
                        f"is over {bound} gm")

    # Zero crossings, paired in order
    hand_zeros = zero_crossings(frequency, hand)
    bench_zeros = zero_crossings(frequency, bench)
    problems += crossing_problems(hand_zeros, bench_zeros, tolerance)
    return Comparison(float(deviation[index]), float(frequency[index]), tuple(hand_zeros), tuple(bench_zeros),
                      tuple(problems))


# Half-circuit bench

@dataclass(frozen=True)
class Bench:
    corner: str
    ids: float
    point: dict[str, float]
    device: Device
    frequency: np.ndarray
    admittance: np.ndarray


def read_corner(name: str, path: Path = LIMITS) -> dict:
    """MOS process and temperature of a [[corner]] of a limits file."""
    if not path.is_file():
        raise ValueError(f"limits file missing: {path}")
    with path.open("rb") as handle:
        tables = tomllib.load(handle).get("corner") or []
    for table in tables:
        if table.get("name") == name:
            process, temp = table.get("process"), table.get("temp")
            if not isinstance(process, str) or not re.fullmatch(r"[a-z]{2}", process):
                raise ValueError(f"{path}: corner {name} has no MOS process")
            return {"name": name, "process": process, "temp": _temperature(name, temp)}
    raise ValueError(f"{path}: no corner named {name}")


def _temperature(name: str, temp) -> float:
    if not is_number(temp):
        raise ValueError(f"corner {name} has no temperature")
    return float(temp)


def bench_deck(ls: float, cs: float, corner: dict, deck: Path = DECK) -> str:
    """The half-circuit deck with tank 2 set and the kit corner under the title."""
    _value("ls", ls, positive=True)
    _value("cs", cs)
    text = deck.read_text()
    if len(PARAM_LINE.findall(text)) != 1:
        raise ValueError(f"{deck}: needs exactly one '.param ls_half=... cs_half=...' line")
    text = PARAM_LINE.sub(f".param ls_half={ls!r} cs_half={cs!r}", text)
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    title, _, body = text.partition("\n")
    header = (f"* kit corner {corner['name']}, added by desta.analysis.yin\n"
              f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}\n"
              f".temp {corner['temp']}\n")
    return f"{title}\n{header}{body}"


def read_operating_point(text: str) -> dict[str, float]:
    """Every OP_NAMES value from 'name = number' lines; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in OP_NAMES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"operating point value {match.group(1)} is garbled: {match.group(2)!r}")
    missing = [name for name in OP_NAMES if name not in found]
    if missing:
        raise ValueError(f"operating point lacks {', '.join(missing)}")
    for name, value in found.items():
        _value(name, value, positive=name in ("ids", "gm", "cgs", "cgsol", "cgdol"))
    return found


def device_from(point: dict[str, float]) -> Device:
    """Gate capacitances take the intrinsic and overlap parts, bulk capacitances the intrinsic and junction parts."""
    return Device(gm=point["gm"], gds=point["gds"], cgs=point["cgs"] + point["cgsol"],
                  gmb=point["gmb"], csb=point["cjs"] + point["csb"],
                  cgd=point["cgd"] + point["cgdol"], cdb=point["cjd"] + point["cdb"])


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and Yin from the bench's wrdata file."""
    if not path.is_file():
        raise ValueError(f"sweep file missing: {path}")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"sweep file garbled: {path}: {error}")
    if rows.shape != (SWEEP_POINTS, 4) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: expected {SWEEP_POINTS} finite rows of 4 columns, got shape {rows.shape}")
    if not np.array_equal(rows[:, 0], rows[:, 2]):
        raise ValueError(f"{path}: real and imaginary parts are on different frequencies")
    if not np.allclose(rows[[0, -1], 0], [SWEEP_START, SWEEP_STOP], rtol=1e-9):
        raise ValueError(f"{path}: sweep runs from {rows[0, 0]:g} to {rows[-1, 0]:g} Hz, "
                         f"not {SWEEP_START:g} to {SWEEP_STOP:g}")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 3]


def run_bench(ls: float = PLANNED_LS, cs: float = PLANNED_CS, corner: str = "tt",
              folder: Path | None = None, deck: Path = DECK) -> Bench:
    """Run the half-circuit deck in ngspice and read its operating point and sweep."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    where = read_corner(corner)
    text = bench_deck(ls, cs, where, deck)
    with tempfile.TemporaryDirectory(prefix="yin_") as scratch:
        run = Path(folder) if folder is not None else Path(scratch)
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(spiceinit())
        (run / "yin_half.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "yin_half.sp"], cwd=run, capture_output=True,
                                text=True, timeout=120)
        output = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"error|warning", output, re.IGNORECASE):
            raise RuntimeError(f"ngspice failed on the half-circuit bench:\n{output}")
        point = read_operating_point(result.stdout)
        frequency, values = read_sweep(run / "yin_sweep.txt")
    return Bench(corner, point["ids"], point, device_from(point), frequency, values)


def check_bench(bench: Bench, ls: float = PLANNED_LS, cs: float = PLANNED_CS) -> tuple[Comparison, Comparison]:
    """Real and imaginary parts of the hand form against the bench."""
    hand = admittance(bench.frequency, bench.device, ls, cs)
    return (compare(bench.frequency, hand.real, bench.admittance.real, bench.device.gm),
            compare(bench.frequency, hand.imag, bench.admittance.imag, bench.device.gm))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m desta.analysis.yin",
                                     description="Re{Yin} of the cross-pair half-circuit against ngspice")
    parser.add_argument("--corner", action="append", help="corner of signoff/prims.limits.toml (default tt)")
    parser.add_argument("--ls", type=float, default=PLANNED_LS, help="tank-2 inductance of one side in H")
    parser.add_argument("--cs", type=float, default=PLANNED_CS, help="tank-2 capacitance of one side in F")
    args = parser.parse_args(argv)

    status = 0
    for corner in args.corner or ["tt"]:
        print(f"half-circuit bench at {corner}, Ls {args.ls * 1e12:.1f} pH, Cs {args.cs * 1e15:.1f} fF")
        bench = run_bench(args.ls, args.cs, corner)
        device = bench.device
        print(f"  ids {bench.ids * 1e3:.3f} mA, gm {device.gm * 1e3:.3f} mS, gmb {device.gmb * 1e3:.3f} mS, "
              f"gds {device.gds * 1e3:.3f} mS, Cgs {device.cgs * 1e15:.2f} fF, Csb {device.csb * 1e15:.2f} fF, "
              f"Cgd {device.cgd * 1e15:.2f} fF, Cdb {device.cdb * 1e15:.2f} fF")
        print(f"  Ls with Cs + Csb + Cgs resonates at "
              f"{resonance(args.ls, args.cs + device.csb + device.cgs) / 1e9:.2f} GHz")
        real, imaginary = check_bench(bench, args.ls, args.cs)
        print("  Re{Yin}: " + real.report().replace("\n", "\n  "))
        print("  Im{Yin}: " + imaginary.report().replace("\n", "\n  "))
        status |= not (real.passed and imaginary.passed)
    return status


if __name__ == "__main__":
    sys.exit(main())
