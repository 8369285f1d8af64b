# Output spectrum, core current and device stress from the edges bench

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from desta.measure import post, startup, tune
from desta.measure.wrdata import MeasureError, read_record

# Band ends in the order the bench runs them: file tag, vtune, switch on
SETTINGS = (("low", 0.0, True), ("high", 1.2, False))

CELLS = "cells.spice"
SUPPLY = "i(vdd)"
FIXED = ("time", "v(t1p)", "v(t1n)", "v(out3p)", "v(out3n)", SUPPLY)

# Largest distance of a DFT window from a whole number of cycles. A window from the tank's crossings holds its
# own f0 and 3f0 to within float rounding (about 1e-13 of a cycle), and a window off by 1e-6 cycles moves a
# tone's reading by about 1e-6 of the strongest component, DC included, so the limit sits far from both.
WHOLE_CYCLES = 1e-6

# Largest time step inside a DFT window, as a share of the period asked for. On an uneven grid the trapezoidal
# rule's error on one step is bounded by (2 pi h / T)^2 / 12 of the tone, 0.8 % at 1/20, and most of it cancels
# over a window. The bench's 1 ps step is 1/30 of the period at 33 GHz.
STEP_SHARE = 1 / 20

# Largest distance of a record's vtune from its setting, in V
SETTING_TOLERANCE = 0.01

THICK_OXIDE = re.compile(r"(?i)sg13_hv_")


@dataclass(frozen=True)
class Device:
    """A MOS leaf by its flattened name: drain, gate and source nets, and the wrdata column of each."""
    name: str
    nets: tuple[str, str, str]
    columns: tuple[str, str, str]

    @property
    def varactor(self) -> bool:
        """Drain and source on one net, or on two pieces of one extracted net."""
        return self.columns[0] == self.columns[2]


@dataclass(frozen=True)
class Stress:
    device: str
    kind: str
    value: float


@dataclass(frozen=True)
class BandEnd:
    tag: str
    frequency: float
    fundamental: float
    third: float
    current: float
    stress: Stress

    @property
    def rejection_db(self) -> float:
        return 20 * math.log10(self.third / self.fundamental)

    @property
    def swing_mvpp(self) -> float:
        return 2 * self.third * 1e3


# Netlist

def column(net: str, shared: set[str]) -> str:
    """The wrdata column of a flattened net, or "" for ground."""
    # Read a piece NET__k of an extracted net at NET, the piece that the bench writes. This leaves out the IR
    # drop along the wire, millivolts at these currents.
    net = startup.whole_net(net.lower())
    if net == "0":
        return ""
    if net in startup.PORTS or net in shared:
        return f"v({net})"
    return f"v(xdut.{net})"


def devices(flat: startup.Flat) -> list[Device]:
    """Every MOS leaf of the flattened cell; a thick-oxide leaf is refused."""
    ports = tuple(port.lower() for port in flat.ports)
    if ports != startup.PORTS:
        raise MeasureError(f"{startup.TOP} has ports {' '.join(flat.ports)}, not the {' '.join(startup.PORTS)} "
                           f"that the bench connects in that order")
    shared = {net.lower() for line in flat.lines if line.lower().startswith(".global")
              for net in startup.words(line)[1:]}

    found = []
    for leaf in flat.cards:
        if THICK_OXIDE.match(leaf.model):
            raise MeasureError(f"{leaf.name.lower()} is a thick-oxide {leaf.model}, which the stress row does "
                               f"not rate; it rates thin oxide only")
        if not startup.is_mos(leaf):
            continue
        if len(leaf.nodes) != 4:
            raise MeasureError(f"{leaf.name.lower()} ({leaf.model}) has {len(leaf.nodes)} nodes, not drain, gate, "
                               f"source and body")
        nets = tuple(node.lower() for node in leaf.nodes[:3])
        found.append(Device(leaf.name.lower(), nets, tuple(column(net, shared) for net in nets)))
    if not found:
        raise MeasureError(f"{startup.TOP} has no MOS device, so there is no stress to read")
    return found


def read_devices(folder: Path) -> list[Device]:
    return devices(startup.read_flat(folder / CELLS))


# Waveforms

def span(time: np.ndarray, signal: np.ndarray, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """The samples inside start..stop, with the two ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.4f}-{stop * 1e9:.4f} ns is not inside the record, "
                           f"{time[0] * 1e9:.4f}-{time[-1] * 1e9:.4f} ns")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], signal[inside], ends[1:])))


def trapezoid(time: np.ndarray, values: np.ndarray) -> complex:
    return np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2)


def mean(time: np.ndarray, signal: np.ndarray, start: float, stop: float) -> float:
    """Time-weighted mean over start..stop."""
    points, values = span(time, signal, start, stop)
    return float(trapezoid(points, values).real / (stop - start))


def tone(time: np.ndarray, signal: np.ndarray, start: float, stop: float, frequency: float) -> complex:
    """Peak amplitude and phase of one frequency over a window of whole cycles of it.

    A cos(2 pi f t + phi) reads A exp(j phi), with t the record's own time.
    """
    cycles = frequency * (stop - start)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_CYCLES:
        raise MeasureError(f"window {start * 1e9:.4f}-{stop * 1e9:.4f} ns holds {cycles:.9f} cycles of "
                           f"{frequency / 1e9:.4f} GHz, not a whole number")
    points, values = span(time, signal, start, stop)
    step = np.max(np.diff(points))
    if step > STEP_SHARE / frequency:
        raise MeasureError(f"a {step * 1e12:.3f} ps step in window {start * 1e9:.4f}-{stop * 1e9:.4f} ns is over "
                           f"{STEP_SHARE:g} of the {1e12 / frequency:.2f} ps period at {frequency / 1e9:.4f} GHz")
    product = values * np.exp(-2j * math.pi * frequency * points)
    return complex(2 * trapezoid(points, product) / (stop - start))


# Stress

# Voltages read, as pairs of drain, gate and source indices
KINDS = {"Vgs": (1, 2), "Vgd": (1, 0), "Vds": (0, 2)}
VARACTOR = {"Vg-Vsd": (1, 0)}


def stress(name: str, devices: list[Device], time: np.ndarray, table: dict[str, np.ndarray], start: float,
           stop: float) -> Stress:
    """The largest terminal voltage of any device over start..stop; a varactor's is |Vg - Vsd|."""
    missing = [f"{device.name} {terminal} net {net} (no {wanted})" for device in devices
               for terminal, net, wanted in zip(("drain", "gate", "source"), device.nets, device.columns)
               if wanted and wanted not in table]
    if missing:
        raise MeasureError(f"{name}: no column for {'; '.join(missing)}")

    inside = (time >= start) & (time <= stop)
    zero = np.zeros(np.count_nonzero(inside))
    worst = None
    for device in devices:
        nodes = [table[column][inside] if column else zero for column in device.columns]
        for kind, (first, second) in (VARACTOR if device.varactor else KINDS).items():
            value = float(np.max(np.abs(nodes[first] - nodes[second])))
            if worst is None or value > worst.value:
                worst = Stress(device.name, kind, value)
    if worst is None:
        raise MeasureError(f"{name}: no device to read the stress of")
    return worst


# One band end

def settled(name: str, label: str, early: float, late: float, windows: tuple[tune.Window, tune.Window]) -> None:
    """Refuse an output tone that differs between the windows by more than tune's limit."""
    if not late > 0:
        raise MeasureError(f"{name}: the output has no {label} component in the later window")
    change = abs(late - early) / late
    if change > tune.SETTLE_LIMIT:
        first, last = windows
        raise MeasureError(f"{name}: not settled: the output's {label} amplitude differs by {100 * change:.2f} % "
                           f"between the windows {first.start * 1e9:.3f}-{first.stop * 1e9:.3f} ns and "
                           f"{last.start * 1e9:.3f}-{last.stop * 1e9:.3f} ns, over the "
                           f"{100 * tune.SETTLE_LIMIT:g} % limit; run it longer")


def band_end(name: str, time: np.ndarray, table: dict[str, np.ndarray], devices: list[Device]) -> BandEnd:
    """Figures of one run from its later window, and its stress over both windows."""
    # Take the windows from the tank
    windows = tune.oscillation(name, time, table["v(t1p)"] - table["v(t1n)"]).windows
    output = table["v(out3p)"] - table["v(out3n)"]

    # Read f0 and 3f0 at the output in each window
    tones = []
    for window in windows:
        tones.append([abs(tone(time, output, window.start, window.stop, harmonic * window.frequency))
                      for harmonic in (1, 3)])
    (first_f0, first_3f0), (last_f0, last_3f0) = tones
    settled(name, "3f0", first_3f0, last_3f0, windows)
    settled(name, "f0", first_f0, last_f0, windows)

    # Average the core supply current over the later window
    last = windows[1]
    current = mean(time, -table[SUPPLY], last.start, last.stop)
    if not current > 0:
        raise MeasureError(f"{name}: vdd supplies a mean of {current * 1e3:.4g} mA over the later window, so it "
                           f"sinks current instead of supplying the core")

    peak = stress(name, devices, time, table, windows[0].start, last.stop)
    return BandEnd(name, last.frequency, last_f0, last_3f0, current, peak)


def worst(ends: list[BandEnd]) -> list[tuple[str, float]]:
    """Each locked figure at the worse band end."""
    if not ends:
        raise MeasureError("no band end measured")
    return [("rejection_db", min(end.rejection_db for end in ends)),
            ("swing_3f0_mvpp", min(end.swing_mvpp for end in ends)),
            ("core_current_ma", max(end.current * 1e3 for end in ends)),
            ("stress_v", max(end.stress.value for end in ends))]


def check_setting(name: str, table: dict[str, np.ndarray], vtune: float, switch: bool) -> None:
    """Refuse a record whose vtune or switch is not the setting it is read as."""
    missing = [column for column in ("v(vtune)", "v(sw)", "v(vdd)") if column not in table]
    if missing:
        raise MeasureError(f"{name}: no column {missing[0]}, so the setting of the run can't be read")
    control = float(np.median(table["v(vtune)"]))
    level = float(np.median(table["v(sw)"])) / float(np.median(table["v(vdd)"]))
    if abs(control - vtune) > SETTING_TOLERANCE or (level > 0.5) != switch:
        raise MeasureError(f"{name}: the record ran at vtune {control:.3f} V with the switch "
                           f"{'on' if level > 0.5 else 'off'}, not at vtune {vtune:g} V with the switch "
                           f"{'on' if switch else 'off'}")


def measure(folder: Path) -> list[tuple[str, float]]:
    """Every figure of the bench, as (name, value) in the order printed."""
    parts = read_devices(folder)
    joined = sum(part.varactor for part in parts)
    print(f"edges: {len(parts)} MOS devices in {CELLS}, {joined} of them with drain and source joined (varactors, "
          f"and dummies, which read 0 V)")
    figures = []
    ends = []
    for tag, vtune, switch in SETTINGS:
        time, table = read_record(folder / f"edges_{tag}.txt", FIXED)
        check_setting(tag, table, vtune, switch)
        end = band_end(tag, time, table, parts)
        ends.append(end)
        state = "on" if switch else "off"
        print(f"{tag} end, vtune {vtune:g} V, switch {state}: f0 {end.frequency / 1e9:.4f} GHz, output 3f0 "
              f"{end.third * 1e3:.2f} mV and f0 {end.fundamental * 1e3:.2f} mV in amplitude, core "
              f"{end.current * 1e3:.3f} mA, settled within {tune.SETTLE_LIMIT:.0%}")
        print(f"stress at {tag}: {end.stress.device} {end.stress.kind} {end.stress.value:.3f} V")
        figures += [(f"rejection_{tag}_db", end.rejection_db), (f"swing_3f0_{tag}_mvpp", end.swing_mvpp),
                    (f"f0_{tag}_ghz", end.frequency / 1e9), (f"core_current_{tag}_ma", end.current * 1e3),
                    (f"stress_{tag}_v", end.stress.value)]
    return figures + worst(ends)


def main(argv: list[str] | None = None) -> int:
    return post.run("edges", "Read f0 rejection, 3f0 swing, core current and device stress from the edges bench's waveforms.", f"edges_*.txt and {CELLS}", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
