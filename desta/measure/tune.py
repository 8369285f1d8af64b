# Oscillation frequency and band from the tune bench

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from desta.measure import post
from desta.measure.wrdata import MeasureError, read_record

# Settings of the bench, in the order it runs them: file tag, vtune, switch on
SETTINGS = (("v0_on", 0.0, True), ("v1_on", 1.2, True), ("v1_off", 1.2, False), ("v0_off", 0.0, False))

# Whole cycles in each of the two windows at the end of a run
CYCLES = 16

# Largest difference of f0 or amplitude between the two windows
SETTLE_LIMIT = 0.01

# A rising crossing counts only after the signal has been under this share of the amplitude below zero
HYSTERESIS = 0.25


@dataclass(frozen=True)
class Window:
    start: float
    stop: float
    cycles: int
    amplitude: float

    @property
    def frequency(self) -> float:
        return self.cycles / (self.stop - self.start)


@dataclass(frozen=True)
class Oscillation:
    name: str
    frequency: float
    amplitude: float
    peak: float
    windows: tuple[Window, Window]


def read_waveform(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Time and v(t1p) - v(t1n) from the bench's wrdata file."""
    time, table = read_record(path, ("v(t1p)", "v(t1n)"))
    return time, table["v(t1p)"] - table["v(t1n)"]


def rising_crossings(time: np.ndarray, signal: np.ndarray, threshold: float) -> np.ndarray:
    """Interpolated times where the signal rises through zero, each after it fell under -threshold."""
    armed = False
    found = []
    for index in range(len(signal) - 1):
        if signal[index] < -threshold:
            armed = True
        if armed and signal[index] < 0 <= signal[index + 1]:
            share = -signal[index] / (signal[index + 1] - signal[index])
            found.append(time[index] + share * (time[index + 1] - time[index]))
            armed = False
    return np.array(found)


def oscillation(name: str, time: np.ndarray, signal: np.ndarray, cycles: int = CYCLES) -> Oscillation:
    """f0 and amplitude in two adjacent windows of whole cycles at the end of the run; refuse an unsettled run."""
    tail = signal[time >= time[-1] - (time[-1] - time[0]) / 4]
    threshold = HYSTERESIS * (tail.max() - tail.min()) / 2
    if threshold <= 0:
        raise MeasureError(f"{name}: the tank voltage is flat at the end of the run; it did not oscillate")
    crossings = rising_crossings(time, signal, threshold)
    if len(crossings) < 2 * cycles + 1:
        raise MeasureError(f"{name}: {len(crossings)} rising crossings, fewer than the {2 * cycles + 1} that two "
                           f"windows of {cycles} cycles need; it did not oscillate or the run is too short")
    edges = crossings[-(2 * cycles + 1)::cycles]

    # Read each window's amplitude as half its peak-to-peak
    windows = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = signal[(time >= start) & (time <= stop)]
        windows.append(Window(start, stop, cycles, (inside.max() - inside.min()) / 2))
    first, last = windows

    # Refuse a run whose windows differ
    for label, early, late in (("f0", first.frequency, last.frequency), ("amplitude", first.amplitude,
                                                                        last.amplitude)):
        change = abs(late - early) / late
        if change > SETTLE_LIMIT:
            raise MeasureError(f"{name}: not settled: {label} differs by {100 * change:.2f} % between the windows "
                               f"{first.start * 1e9:.3f}-{first.stop * 1e9:.3f} ns and "
                               f"{last.start * 1e9:.3f}-{last.stop * 1e9:.3f} ns, over the {100 * SETTLE_LIMIT:g} % "
                               "limit; run it longer or start it more gently")
    inside = np.abs(signal[(time >= edges[0]) & (time <= edges[-1])])
    frequency = 2 * cycles / (edges[-1] - edges[0])
    return Oscillation(name, frequency, (first.amplitude + last.amplitude) / 2, float(inside.max()), (first, last))


def band(frequencies: dict[str, float]) -> tuple[float, float]:
    """Lowest and highest f0 of the continuous band: both switch states where they overlap, else the wider."""
    missing = [tag for tag, _, _ in SETTINGS if tag not in frequencies]
    if missing:
        raise MeasureError(f"no f0 for {', '.join(missing)}")
    states = []
    for state in ("on", "off"):
        pair = (frequencies[f"v0_{state}"], frequencies[f"v1_{state}"])
        states.append((min(pair), max(pair)))
    (low_a, high_a), (low_b, high_b) = states
    if low_a <= high_b and low_b <= high_a:
        return min(low_a, low_b), max(high_a, high_b)
    return max(states, key=lambda ends: (ends[1] - ends[0]) / (ends[1] + ends[0]))


def tuning_range(low: float, high: float) -> float:
    """(fmax - fmin) over their mean, in percent."""
    return 100 * (high - low) / ((high + low) / 2)


def measure(folder: Path) -> list[tuple[str, float]]:
    """Every figure of the bench, as (name, value) in the order printed."""
    figures = []
    frequencies = {}
    peaks = []
    for tag, vtune, switch in SETTINGS:
        time, signal = read_waveform(folder / f"tune_{tag}.txt")
        result = oscillation(tag, time, signal)
        frequencies[tag] = result.frequency
        peaks.append(result.peak)
        state = "on" if switch else "off"
        print(f"vtune {vtune:g} V, switch {state}: f0 {result.frequency / 1e9:.4f} GHz, tank amplitude "
              f"{result.amplitude:.3f} V, settled within {SETTLE_LIMIT:.0%}")
        figures += [(f"f0_{tag}_ghz", result.frequency / 1e9), (f"peak_{tag}_v", result.peak)]
    low, high = band(frequencies)
    figures += [("f0_min_ghz", low / 1e9), ("f0_max_ghz", high / 1e9),
                ("tuning_range_pct", tuning_range(low, high)), ("peak_tank_v", max(peaks))]
    return figures


def main(argv: list[str] | None = None) -> int:
    return post.run("tune", "Read f0, the band and the peak tank voltage from the tune bench's waveforms.", "tune_*.txt", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
