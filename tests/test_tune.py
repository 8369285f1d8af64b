# Tune bench measurement

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from desta.measure import tune
from desta.measure.tune import MeasureError
from test_benches import FIGURE, ROOT, run_deck, stand_in

FREQUENCY = 8.123e9
AMPLITUDE = 0.3
STEP = 1e-12
STOP = 12e-9
HEADER = ("time", "v(t1p)", "v(t1n)", "v(xdut.tap)")

# Half peak-to-peak of wave(): sin x (1.6 - 0.8 sin^2 x) peaks where sin^2 x = 2 / 3
PEAK = AMPLITUDE * 1.6 * (2 / 3) * math.sqrt(2 / 3)


def ramp(stop: float = STOP, step: float = STEP) -> np.ndarray:
    return np.arange(0, stop + step / 2, step)


def wave(phase: np.ndarray, envelope: np.ndarray | float = AMPLITUDE, harmonic: float = 0.2) -> np.ndarray:
    """A sine with a third harmonic in phase at every zero crossing.

    At 20 % the harmonic dents every peak, so each half cycle has three turning points, while the zero crossings
    stay exactly where the fundamental's are.
    """
    return envelope * (np.sin(phase) + harmonic * np.sin(3 * phase))


def write_record(path: Path, time: np.ndarray, difference: np.ndarray, common: float = 1.2,
                 names: tuple[str, ...] = HEADER) -> Path:
    """A wrdata file as the bench writes it, v(t1p) and v(t1n) split evenly about a common level."""
    columns = {"time": time, "v(t1p)": common + difference / 2, "v(t1n)": common - difference / 2,
               "v(xdut.tap)": np.full_like(time, common)}
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<16s}" for name in names)]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def steady(frequency: float = FREQUENCY, offset: float = 0.7, stop: float = STOP) -> tuple[np.ndarray, np.ndarray]:
    time = ramp(stop)
    return time, wave(2 * math.pi * frequency * time + offset)


def threshold(signal: np.ndarray) -> float:
    return tune.HYSTERESIS * (signal.max() - signal.min()) / 2


# Frequency of a known waveform

def test_reads_known_frequency_with_harmonic():
    time, signal = steady()
    print(f"synthetic {FREQUENCY / 1e9} GHz with 20 % third harmonic")

    # Check that the harmonic does make extra turning points
    turns = np.count_nonzero(np.diff(np.sign(np.diff(signal))) != 0)
    cycles = FREQUENCY * STOP
    assert turns > 5 * cycles

    result = tune.oscillation("known", time, signal)
    print(f"read {result.frequency / 1e9:.6f} GHz, amplitude {result.amplitude:.4f} V")
    assert abs(result.frequency / FREQUENCY - 1) < 5e-4

    # Rule out a reading at twice or half f0
    assert abs(result.frequency / (2 * FREQUENCY) - 1) > 0.1
    assert abs(result.frequency / (FREQUENCY / 2) - 1) > 0.1
    assert result.amplitude == pytest.approx(PEAK, rel=1e-3)


def test_rising_crossings_are_those_of_t1p_minus_t1n():
    offset = 0.7
    time, signal = steady(offset=offset)
    period = 1 / FREQUENCY
    crossings = tune.rising_crossings(time, signal, threshold(signal))

    # Rise through zero where the phase is a whole turn, after the first trough arms it
    turns = np.arange(1, int(FREQUENCY * STOP + offset / (2 * math.pi)) + 1)
    rising = (2 * math.pi * turns - offset) / (2 * math.pi * FREQUENCY)
    rising = rising[rising < time[-1]]
    print(f"{len(crossings)} rising crossings, {len(rising)} expected")
    assert len(crossings) == len(rising)
    assert np.max(np.abs(crossings - rising)) < 1e-14

    # Expect the negated record to rise where this one falls, half a period away
    falling = (2 * math.pi * (np.arange(len(rising) + 1) + 0.5) - offset) / (2 * math.pi * FREQUENCY)
    falling = falling[falling < time[-1]]
    negated = tune.rising_crossings(time, -signal, threshold(signal))
    assert len(negated) == len(falling)
    assert np.max(np.abs(negated - falling)) < 1e-14
    distance = np.min(np.abs(crossings[:, None] - negated[None, :]), axis=1)
    assert np.all(distance > 0.45 * period)


def test_waveform_file_reads_t1p_minus_t1n(tmp_path):
    time, signal = steady()
    path = write_record(tmp_path / "tune_v0_on.txt", time, signal)
    read_time, difference = tune.read_waveform(path)
    print(f"read {len(read_time)} rows from {path.name}")
    assert np.allclose(read_time, time, rtol=0, atol=1e-18)
    assert np.allclose(difference, signal, rtol=0, atol=2e-9)

    # Start each window on a rising crossing of v(t1p) - v(t1n)
    result = tune.oscillation("file", read_time, difference)
    for window in result.windows:
        for edge in (window.start, window.stop):
            turns = (2 * math.pi * FREQUENCY * edge + 0.7) / (2 * math.pi)
            assert abs(turns - round(turns)) < 1e-3


def test_hysteresis_ignores_ripple_at_zero():
    offset = 0.7
    time = ramp()
    phase = 2 * math.pi * FREQUENCY * time + offset

    # Reverse the slope at every zero with a ninth harmonic, so the record rises through zero three times a cycle
    signal = wave(phase) - 0.25 * AMPLITUDE * np.sin(9 * phase)
    raw = np.count_nonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    cycles = FREQUENCY * STOP
    print(f"{raw} raw rising crossings over {cycles:.1f} cycles")
    assert raw > 2.5 * cycles

    crossings = tune.rising_crossings(time, signal, threshold(signal))
    assert len(crossings) == pytest.approx(cycles, abs=1)
    result = tune.oscillation("ripple", time, signal)
    assert result.frequency == pytest.approx(FREQUENCY, rel=5e-4)


# Settle check

def two_windows(quantity: str, early: float) -> tuple[np.ndarray, np.ndarray]:
    """A record whose f0 or amplitude before its last 16 cycles is early times that in them.

    The step falls on the rising crossing that closes the first window, so each window holds one value.
    """
    time = ramp()
    end = time[-1]
    last = end - 0.25 / FREQUENCY
    middle = last - tune.CYCLES / FREQUENCY
    frequency = FREQUENCY * (np.where(time < middle, early, 1.0) if quantity == "f0" else 1.0)
    envelope = AMPLITUDE * (np.where(time < middle, early, 1.0) if quantity == "amplitude" else 1.0)
    phase = 2 * math.pi * frequency * (time - middle)
    return time, wave(phase, envelope)


@pytest.mark.parametrize("quantity", ["f0", "amplitude"])
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_settle_passes_under_limit(quantity, direction):
    # Make the change, |late - early| / late, 0.9 %
    early = 1 - 0.009 if direction == "rising" else 1 + 0.009
    time, signal = two_windows(quantity, early)
    result = tune.oscillation(f"{quantity} {direction}", time, signal)
    first, last = result.windows
    values = (first.frequency, last.frequency) if quantity == "f0" else (first.amplitude, last.amplitude)
    change = abs(values[1] - values[0]) / values[1]
    print(f"{quantity} {direction} by {100 * change:.3f} %: passes")
    assert change == pytest.approx(0.009, abs=2e-4)


@pytest.mark.parametrize("quantity", ["f0", "amplitude"])
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_settle_fails_over_limit(quantity, direction):
    early = 1 - 0.011 if direction == "rising" else 1 + 0.011
    time, signal = two_windows(quantity, early)
    with pytest.raises(MeasureError, match=f"not settled: {quantity} differs by 1.1") as caught:
        tune.oscillation(f"{quantity} {direction}", time, signal)
    print(f"{quantity} {direction} by 1.1 %: {caught.value}")


def test_growing_envelope_fails():
    # Grow 3 % a window, as a tank still starting up
    time = ramp()
    growth = math.log(1.03) * FREQUENCY / tune.CYCLES
    signal = wave(2 * math.pi * FREQUENCY * time, AMPLITUDE * np.exp(growth * (time - time[-1])))
    with pytest.raises(MeasureError, match="not settled: amplitude") as caught:
        tune.oscillation("growing", time, signal)
    print(f"growing envelope: {caught.value}")


def test_ring_down_fails():
    # Decay as a tank of Q 30 with no gain
    time = ramp()
    decay = math.pi * FREQUENCY / 30
    signal = wave(2 * math.pi * FREQUENCY * time, AMPLITUDE * np.exp(-decay * time))
    with pytest.raises(MeasureError, match="not settled: amplitude") as caught:
        tune.oscillation("ring-down", time, signal)
    print(f"ring-down: {caught.value}")


# Band and tuning range

def frequencies(on: tuple[float, float], off: tuple[float, float]) -> dict[str, float]:
    """f0 by setting tag from the (vtune 0, vtune 1.2) pair of each switch state, in GHz."""
    return {"v0_on": on[0], "v1_on": on[1], "v0_off": off[0], "v1_off": off[1]}


BANDS = [
    pytest.param((7.5, 8.5), (8.0, 9.2), (7.5, 9.2), id="overlap-on-below"),
    pytest.param((8.5, 7.5), (9.2, 8.0), (7.5, 9.2), id="overlap-vtune0-high"),
    pytest.param((8.0, 9.2), (7.5, 8.5), (7.5, 9.2), id="overlap-on-above"),
    pytest.param((9.2, 8.0), (8.5, 7.5), (7.5, 9.2), id="overlap-on-above-vtune0-high"),
    pytest.param((7.8, 8.2), (7.5, 9.0), (7.5, 9.0), id="on-inside-off"),
    pytest.param((7.5, 8.0), (8.0, 8.6), (7.5, 8.6), id="touching"),
    pytest.param((7.5, 8.0), (8.001, 8.7), (8.001, 8.7), id="apart-off-wider"),
    pytest.param((8.0, 7.5), (8.7, 8.001), (8.001, 8.7), id="apart-off-wider-vtune0-high"),
    pytest.param((8.001, 8.7), (7.5, 8.0), (8.001, 8.7), id="apart-on-wider-above"),
    pytest.param((7.0, 8.0), (8.001, 8.5), (7.0, 8.0), id="apart-on-wider-below"),
    pytest.param((8.5, 8.001), (8.0, 7.0), (7.0, 8.0), id="apart-off-wider-below-vtune0-high"),
]


@pytest.mark.parametrize("on, off, expected", BANDS)
def test_band(on, off, expected):
    low, high = tune.band(frequencies(on, off))
    print(f"on {on}, off {off}: band {low}-{high} GHz")
    assert (low, high) == expected


def test_apart_band_is_wider_by_tuning_range():
    # Give the off band more GHz but the on band more per cent, as the figure is a percentage
    on, off = (7.0, 7.6), (9.0, 9.65)
    assert off[1] - off[0] > on[1] - on[0]
    print(f"on {on} GHz, off {off} GHz, apart: {tune.band(frequencies(on, off))} GHz")
    assert tune.band(frequencies(on, off)) == (7.0, 7.6)


def test_band_needs_every_setting():
    partial = frequencies((7.5, 8.5), (8.0, 9.2))
    del partial["v1_off"]
    with pytest.raises(MeasureError, match="no f0 for v1_off") as caught:
        tune.band(partial)
    print(f"band without v1_off: {caught.value}")


def test_tuning_range_by_hand():
    # Take (9.2 - 7.5) / 8.35 by hand
    print(f"7.5 to 9.2 GHz: {tune.tuning_range(7.5, 9.2):.6f} %")
    assert tune.tuning_range(7.5, 9.2) == pytest.approx(100 * 1.7 / 8.35, rel=1e-12)
    assert tune.tuning_range(7.5, 9.2) == pytest.approx(20.359281437, rel=1e-9)
    assert tune.tuning_range(8.0, 8.0) == 0


# Whole measurement and its refusals

# f0 of each good record over FREQUENCY: the on band, 1 to 1.1, overlaps the off band, 1.05 to 1.15
SCALES = {"v0_on": 1.0, "v1_on": 1.1, "v1_off": 1.15, "v0_off": 1.05}


@pytest.fixture(scope="module")
def records(tmp_path_factory) -> Path:
    """Four settled records at distinct frequencies, as a finished bench leaves them."""
    folder = tmp_path_factory.mktemp("records")
    for tag, scale in SCALES.items():
        time, signal = steady(FREQUENCY * scale)
        write_record(folder / f"tune_{tag}.txt", time, signal)
    return folder


def good_folder(records: Path, folder: Path) -> Path:
    for path in records.iterdir():
        shutil.copy(path, folder / path.name)
    return folder


def figures(text: str) -> dict[str, float]:
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match}


def test_main_prints_every_figure(records, tmp_path, capsys):
    status = tune.main([str(good_folder(records, tmp_path))])
    captured = capsys.readouterr()
    print(captured.out)
    assert status == 0
    read = figures(captured.out)
    for tag, scale in SCALES.items():
        assert read[f"f0_{tag}_ghz"] == pytest.approx(FREQUENCY / 1e9 * scale, rel=5e-4)
        assert read[f"peak_{tag}_v"] == pytest.approx(PEAK, rel=1e-3)
    assert read["f0_min_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=5e-4)
    assert read["f0_max_ghz"] == pytest.approx(FREQUENCY / 1e9 * 1.15, rel=5e-4)
    assert read["tuning_range_pct"] == pytest.approx(tune.tuning_range(read["f0_min_ghz"], read["f0_max_ghz"]),
                                                     rel=1e-5)
    assert read["peak_tank_v"] == pytest.approx(max(read[f"peak_{tag}_v"] for tag, _, _ in tune.SETTINGS))


def test_main_reads_signoff_dir(records, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_folder(records, tmp_path)))
    assert tune.main([]) == 0
    read = figures(capsys.readouterr().out)
    print(f"from SIGNOFF_DIR: band {read['f0_min_ghz']}-{read['f0_max_ghz']} GHz")
    assert read["f0_min_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=5e-4)


def test_main_needs_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tune.main([]) != 0
    error = capsys.readouterr().err
    print(f"no folder: {error.strip()}")
    assert error.startswith("tune: error:")


def test_main_prints_nothing_for_a_non_finite_figure(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(tune, "measure", lambda folder: [("f0_min_ghz", 8.0), ("tuning_range_pct", math.nan)])
    status = tune.main([str(tmp_path)])
    captured = capsys.readouterr()
    print(f"status {status}, {captured.err.strip()}")
    assert status != 0
    assert captured.err.startswith("tune: error: tuning_range_pct")
    assert figures(captured.out) == {}


def rows(path: Path) -> list[str]:
    return path.read_text().splitlines()


def spoil(path: Path, case: str) -> None:
    """Damage one record the way a failed or cut-short run would."""
    if case == "missing":
        path.unlink()
    elif case == "empty":
        path.write_text("")
    elif case == "header-only":
        path.write_text(rows(path)[0] + "\n")
    elif case == "no-t1n":
        time, signal = steady()
        write_record(path, time, signal, names=("time", "v(t1p)", "v(xdut.tap)"))
    elif case == "no-time":
        time, signal = steady()
        write_record(path, time, signal, names=("v(t1p)", "v(t1n)", "v(xdut.tap)"))
    elif case == "truncated":
        text = path.read_text()
        path.write_text(text[:len(text) - 30])
    elif case == "garbled":
        lines = rows(path)
        lines[5000] = lines[5000].replace("e-09", "e-0x9", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "nan":
        lines = rows(path)
        words = lines[5000].split()
        words[1] = "nan"
        lines[5000] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    elif case == "time-repeats":
        lines = rows(path)
        lines.insert(5000, lines[5000])
        path.write_text("\n".join(lines) + "\n")
    elif case == "time-falls":
        lines = rows(path)
        lines[5000], lines[5001] = lines[5001], lines[5000]
        path.write_text("\n".join(lines) + "\n")
    elif case == "flat":
        time = ramp()
        write_record(path, time, np.zeros_like(time))
    elif case == "flat-offset":
        # Leave t1p 2 mV over t1n, as a latched pair would
        time = ramp()
        write_record(path, time, np.full_like(time, 2e-3))
    elif case == "dead-tank":
        # Ring down from the kick with a Q of 10 into the print resolution
        time = ramp()
        write_record(path, time, wave(2 * math.pi * FREQUENCY * time, AMPLITUDE * np.exp(-math.pi * FREQUENCY
                                                                                         * time / 10)))
    elif case == "short":
        time, signal = steady(stop=3e-9)
        write_record(path, time, signal)
    else:
        raise ValueError(case)


REFUSALS = {
    "missing": "wrote no such file",
    "empty": "empty",
    "header-only": "too few",
    "no-t1n": r"no column v\(t1n\)",
    "no-time": "no column time",
    "truncated": "has 3 values for 4 columns",
    "garbled": "garbled",
    "nan": "not finite",
    "time-repeats": "time does not increase",
    "time-falls": "time does not increase",
    "flat": "flat",
    "flat-offset": "flat",
    "dead-tank": "flat|not settled|did not oscillate",
    "short": "fewer than the 33",
}


@pytest.mark.parametrize("tag", ["v0_on", "v1_off"])
@pytest.mark.parametrize("case", list(REFUSALS))
def test_bad_record_fails(records, tmp_path, capsys, case, tag):
    path = good_folder(records, tmp_path) / f"tune_{tag}.txt"
    spoil(path, case)

    # Refuse it in the reader or the measurement
    with pytest.raises(MeasureError, match=REFUSALS[case]) as caught:
        tune.oscillation(tag, *tune.read_waveform(path))
    assert path.name in str(caught.value) or tag in str(caught.value)

    status = tune.main([str(tmp_path)])
    captured = capsys.readouterr()
    print(f"{case} in {path.name}: status {status}, {captured.err.strip()}")
    assert status != 0
    assert captured.err.startswith("tune: error: ")
    assert not {"f0_min_ghz", "f0_max_ghz", "tuning_range_pct", "peak_tank_v"} & set(figures(captured.out))


# Bench deck through ngspice

INDUCTANCE = 1e-9
FIXED = 0.30e-12
TUNED = 0.10e-12
SWITCHED = 0.05e-12

# Ideal LC tank with switched capacitors, a tanh negative conductance and grounding resistors for the operating
# point. The two halves of L meet at tap.
STAND_IN = f"""\
.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
La t1p tap {INDUCTANCE / 2}
Lb tap t1n {INDUCTANCE / 2}
Cfixed t1p t1n {FIXED}
Stuned t1p mtuned vtune vss closed
Ctuned mtuned t1n {TUNED}
Sswitched t1p mswitched sw vss closed
Cswitched mswitched t1n {SWITCHED}
Rloss t1p t1n 500
Rp t1p vss 10k
Rn t1n vss 10k
Bgain t1p t1n I=-0.6m*tanh(v(t1p,t1n)/0.2)
Rbias ibias vss 10k
Rout3p out3p vss 10k
Rout3n out3n vss 10k
.model closed sw vt=0.6 vh=0 ron=1m roff=1e12
.ends
"""


def resonance(capacitance: float) -> float:
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


def test_bench_reads_ideal_tank(tmp_path, capsys):
    deck = (ROOT / "benches" / "tune.sp").read_text()
    assert "set num_threads=1" in deck
    instance = next(line for line in deck.splitlines() if line.startswith("Xdut "))
    text = "* tune bench on an ideal LC stand-in\n.param vdd=1.2\n" + stand_in(deck, {"Xdut": STAND_IN + instance})
    run_deck(text, tmp_path)
    for tag, _, _ in tune.SETTINGS:
        assert (tmp_path / f"tune_{tag}.txt").is_file()

    status = tune.main([str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out)
    assert status == 0
    read = figures(captured.out)

    # Add the tuned capacitor at vtune 1.2 V and the switched one with the switch on. The reading comes out about
    # 0.04 % low, mostly the trapezoidal rule's phase error at the 1 ps step, which is far inside the tolerance.
    expected = {}
    for tag, vtune, switch in tune.SETTINGS:
        capacitance = FIXED + (TUNED if vtune > 0.6 else 0) + (SWITCHED if switch else 0)
        expected[tag] = resonance(capacitance) / 1e9
        print(f"{tag}: {read[f'f0_{tag}_ghz']:.4f} GHz read, {expected[tag]:.4f} GHz by hand")
        assert read[f"f0_{tag}_ghz"] == pytest.approx(expected[tag], rel=5e-3)

    # Expect the on band, 0.35 to 0.45 pF, to overlap the off band, 0.30 to 0.40 pF
    low, high = expected["v1_on"], expected["v0_off"]
    assert read["f0_min_ghz"] == pytest.approx(low, rel=5e-3)
    assert read["f0_max_ghz"] == pytest.approx(high, rel=5e-3)
    assert read["f0_min_ghz"] == pytest.approx(read["f0_v1_on_ghz"], rel=1e-5)
    assert read["f0_max_ghz"] == pytest.approx(read["f0_v0_off_ghz"], rel=1e-5)
    assert read["tuning_range_pct"] == pytest.approx(100 * (high - low) / ((high + low) / 2), abs=0.2)
    assert read["tuning_range_pct"] == pytest.approx(tune.tuning_range(read["f0_min_ghz"], read["f0_max_ghz"]),
                                                     rel=1e-4)
    peaks = [read[f"peak_{tag}_v"] for tag, _, _ in tune.SETTINGS]
    assert min(peaks) > 0.1
    assert read["peak_tank_v"] == pytest.approx(max(peaks))
