# Edges bench measurement

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from desta.measure import edges, startup, tune
from desta.measure.wrdata import MeasureError
from test_benches import FIGURE

CASES = Path(__file__).resolve().parent / "cases" / "edges"
EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted_vco" / "ftvco.spice"

# Stand-in run of each band end: f0, tank, output tones in V, core current in A
F0 = {"low": 7.9e9, "high": 8.6e9}
COMMON = 0.9
TANK = 0.6
TANK_OFFSET = 0.02
THIRD = {"low": 0.09, "high": 0.075}
REJECTION = {"low": 16.0, "high": 18.0}
CURRENT = {"low": 6e-3, "high": 5e-3}
STOP = 6e-9

# Columns of the stand-in's MOS nets beyond the fixed ones
NETS = ("v(vdd)", "v(vddb)", "v(vss)", "v(vtune)", "v(sw)", "v(ibias)", "v(xdut.s1p)", "v(xdut.s1n)",
        "v(xdut.tap)", "v(xdut.tailg)", "v(xdut.xbuf.xsp.mid)", "v(xdut.xbuf.xsn.mid)")

# Hand stress at each end. The tank's offset lifts t1p's top to 0.9 + 0.01 + 0.3, over t1n's, so the p side
# alone carries the largest value. At low that is the varactor's, over vtune at 0. At high the varactor sees
# at most 0.61 V, and the pair's drain-source on the p side, over s1p at 0.1 V, is the largest.
STRESS = {"low": ("xvaractor_p.xv", "Vg-Vsd", 1.21), "high": ("xcore.xma", "Vds", 1.11)}

# The same at each end on the extracted netlist, where the devices are renumbered and sit on net pieces
EXTRACTED_STRESS = {"low": ("xm5", "Vg-Vsd", 1.21), "high": ("xm1", "Vds", 1.11)}


def grid(stop: float = STOP, seed: int = 7) -> np.ndarray:
    """Uneven steps of 0.4 to 1 ps, as a transient with a 1 ps ceiling takes them."""
    steps = np.random.default_rng(seed).uniform(0.4e-12, 1e-12, int(stop / 0.4e-12) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def record(tag: str, time: np.ndarray | None = None, third: np.ndarray | float | None = None,
           fundamental: np.ndarray | float | None = None, current: float | None = None) -> tuple[np.ndarray, dict]:
    """Every column the bench writes for the stand-in, as the named band end would give them."""
    time = grid() if time is None else time
    third = THIRD[tag] if third is None else third
    fundamental = THIRD[tag] / 10 ** (REJECTION[tag] / 20) if fundamental is None else fundamental
    current = CURRENT[tag] if current is None else current
    theta = 2 * math.pi * F0[tag] * time + 0.4
    tank = TANK * np.sin(theta) + TANK_OFFSET
    output = third * np.cos(3 * theta + 0.3) + fundamental * np.cos(theta - 0.8) + 0.004
    flat = np.ones_like(time)
    vtune = 0.0 if tag == "low" else 1.2
    table = {"time": time, "v(t1p)": COMMON + tank / 2, "v(t1n)": COMMON - tank / 2,
             "v(out3p)": 0.6 + output / 2, "v(out3n)": 0.6 - output / 2,
             "i(vdd)": -current * (1 + 0.5 * np.cos(theta + 1) + 0.2 * np.cos(2 * theta)),
             "v(vdd)": 1.2 * flat, "v(vddb)": 1.2 * flat, "v(vss)": 0 * flat, "v(vtune)": vtune * flat,
             "v(sw)": (1.2 if tag == "low" else 0.0) * flat, "v(ibias)": 0.6 * flat,
             "v(xdut.s1p)": 0.1 * flat, "v(xdut.s1n)": 0.11 * flat, "v(xdut.tap)": COMMON * flat,
             "v(xdut.tailg)": 0.5 * flat, "v(xdut.xbuf.xsp.mid)": 0.6 + 0.45 * np.sin(3 * theta + 0.6),
             "v(xdut.xbuf.xsn.mid)": 0.6 - 0.45 * np.sin(3 * theta + 0.6)}
    return time, table


def write_record(path: Path, table: dict, drop: tuple[str, ...] = ()) -> Path:
    """A wrdata file with wr_singlescale and wr_vecnames, in the bench's column order."""
    names = [name for name in (*edges.FIXED, *NETS) if name not in drop]
    data = np.column_stack([table[name] for name in names])
    lines = [" " + " ".join(f"{name:<16s}" for name in names)]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def stand_in() -> list[edges.Device]:
    return edges.read_devices(CASES)


def figures(text: str) -> dict[str, float]:
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match}


# DFT of the output

def two_tones(time: np.ndarray, frequency: float) -> np.ndarray:
    """20 mV at f0 and 0.4 rad, 60 mV at 3f0 and -1.1 rad, over 50 mV of offset."""
    phase = 2 * math.pi * frequency * time
    return 0.02 * np.cos(phase + 0.4) + 0.06 * np.cos(3 * phase - 1.1) + 0.05


def test_tone_reads_two_tones_on_uneven_grid():
    time = grid(4e-9)
    frequency = 8.1e9
    signal = two_tones(time, frequency)

    # Start the window between samples, so both ends are interpolated
    start = 0.3712e-9
    stop = start + 16 / frequency
    assert not np.any(np.isin([start, stop], time))
    for harmonic, amplitude, phase in ((1, 0.02, 0.4), (3, 0.06, -1.1)):
        reading = edges.tone(time, signal, start, stop, harmonic * frequency)
        print(f"{harmonic} f0: {abs(reading) * 1e3:.4f} mV at {np.angle(reading):+.5f} rad, "
              f"{amplitude * 1e3:g} mV at {phase:+g} rad made")
        assert abs(reading) == pytest.approx(amplitude, rel=5e-3)
        assert np.angle(reading) == pytest.approx(phase, abs=5e-3)

    # Expect nothing at 2f0, where neither tone nor the offset sits
    stray = abs(edges.tone(time, signal, start, stop, 2 * frequency))
    print(f"2 f0: {stray * 1e6:.3f} uV")
    assert stray < 1e-4 * 0.06


@pytest.mark.parametrize("extra, refused", [(0.25, True), (1.1e-6, True), (-1.1e-6, True), (0.9e-6, False),
                                            (-0.9e-6, False)])
def test_tone_needs_whole_cycles(extra, refused):
    time = grid(4e-9)
    frequency = 8.1e9
    signal = two_tones(time, frequency)
    start = 0.3712e-9
    stop = start + (16 + extra) / frequency
    if refused:
        with pytest.raises(MeasureError, match="not a whole number") as caught:
            edges.tone(time, signal, start, stop, frequency)
        print(f"16 {extra:+g} cycles: {caught.value}")
    else:
        reading = abs(edges.tone(time, signal, start, stop, frequency))
        print(f"16 {extra:+g} cycles: {reading * 1e3:.4f} mV")
        assert reading == pytest.approx(0.02, rel=5e-3)


def test_tone_needs_a_cycle():
    time = grid(1e-9)
    with pytest.raises(MeasureError, match="not a whole number") as caught:
        edges.tone(time, two_tones(time, 8e9), 0.1e-9, 0.1e-9 + 0.4 / 8e9, 8e9)
    print(f"0.4 cycles: {caught.value}")


@pytest.mark.parametrize("share, refused", [(0.99, False), (1.01, True)])
def test_tone_step_limit(share, refused):
    # Space the samples evenly at just under or over the largest step
    frequency = 24e9
    step = share * edges.STEP_SHARE / frequency
    time = np.arange(0, 2e-9, step)
    signal = 0.06 * np.cos(2 * math.pi * frequency * time)
    start, stop = time[3] + step / 3, time[3] + step / 3 + 16 / frequency
    if refused:
        with pytest.raises(MeasureError, match="step") as caught:
            edges.tone(time, signal, start, stop, frequency)
        print(f"step {step * 1e12:.4f} ps: {caught.value}")
    else:
        reading = abs(edges.tone(time, signal, start, stop, frequency))
        print(f"step {step * 1e12:.4f} ps: {reading * 1e3:.4f} mV")
        assert reading == pytest.approx(0.06, rel=5e-3)


@pytest.mark.parametrize("start, stop", [(-0.1e-9, 16 / 8e9 - 0.1e-9), (2e-9 - 16 / 8e9 + 0.1e-9, 2e-9 + 0.1e-9)])
def test_tone_window_inside_record(start, stop):
    time = grid(2.01e-9)
    time = time[time <= 2e-9]
    with pytest.raises(MeasureError, match="not inside the record") as caught:
        edges.tone(time, two_tones(time, 8e9), start, stop, 8e9)
    print(caught.value)


# Figures of one band end

def test_swing_is_peak_to_peak():
    time, table = record("low", third=0.1)
    end = edges.band_end("low", time, table, stand_in())
    print(f"3f0 of 0.1 V amplitude: {end.swing_mvpp:.3f} mVpp")
    assert end.third == pytest.approx(0.1, rel=5e-3)
    assert end.swing_mvpp == pytest.approx(200, rel=5e-3)
    assert abs(end.swing_mvpp - 100) > 50 and abs(end.swing_mvpp - 400) > 50


@pytest.mark.parametrize("rejection", [14.9, 15.1])
def test_rejection_near_limit(rejection):
    time, table = record("high", third=0.08, fundamental=0.08 / 10 ** (rejection / 20))
    end = edges.band_end("high", time, table, stand_in())
    print(f"A3/A1 for {rejection} dB: read {end.rejection_db:.4f} dB")
    assert end.rejection_db == pytest.approx(rejection, abs=0.01)
    assert (end.rejection_db > 15) == (rejection > 15)


@pytest.mark.parametrize("swing", [99.8, 100.2])
def test_swing_near_limit(swing):
    time, table = record("low", third=swing / 2e3)
    end = edges.band_end("low", time, table, stand_in())
    print(f"{swing} mVpp made: read {end.swing_mvpp:.4f} mVpp")
    assert end.swing_mvpp == pytest.approx(swing, abs=0.05)
    assert (end.swing_mvpp > 100) == (swing > 100)


def test_f0_from_later_window():
    time, table = record("high")
    end = edges.band_end("high", time, table, stand_in())
    print(f"f0 {end.frequency / 1e9:.6f} GHz read, {F0['high'] / 1e9} GHz made")
    assert end.frequency == pytest.approx(F0["high"], rel=5e-4)


# Core current

def test_core_current_averages_ripple():
    # Ripple of half the mean at f0 and a fifth at 2f0
    time, table = record("low", current=6e-3)
    end = edges.band_end("low", time, table, stand_in())
    print(f"core current {end.current * 1e3:.5f} mA read, 6 mA made with 3 mA ripple at f0")
    assert end.current == pytest.approx(6e-3, rel=1e-4)

    # Show that the ripple would pull a window a quarter cycle off
    window = tune.oscillation("low", time, table["v(t1p)"] - table["v(t1n)"]).windows[1]
    off = edges.mean(time, -table["i(vdd)"], window.start, window.stop + 0.25 / window.frequency)
    print(f"over 16.25 cycles: {off * 1e3:.5f} mA")
    assert abs(off / 6e-3 - 1) > 5e-4


@pytest.mark.parametrize("current, refused", [(1e-6, False), (-1e-6, True), (-6e-3, True)])
def test_core_current_must_be_supplied(current, refused):
    time, table = record("low", current=current)
    if refused:
        with pytest.raises(MeasureError, match="sinks current") as caught:
            edges.band_end("low", time, table, stand_in())
        print(f"mean {current * 1e3:g} mA out of vdd: {caught.value}")
    else:
        end = edges.band_end("low", time, table, stand_in())
        print(f"mean {current * 1e3:g} mA out of vdd: read {end.current * 1e6:.4f} uA")
        assert end.current == pytest.approx(current, rel=1e-3)


def test_mean_by_hand():
    # Take a ramp's mean over 2 to 4 ns on an uneven grid, which the trapezoidal rule gives exactly
    time = grid(5e-9)
    value = edges.mean(time, 3 + 1e9 * time, 2.0004e-9, 4.0007e-9)
    print(f"mean of 3 + t/ns over 2.0004-4.0007 ns: {value:.9f}")
    assert value == pytest.approx(3 + (2.0004 + 4.0007) / 2, rel=1e-12)


# Settle of the output

def stepped(quantity: str, early: float) -> tuple[np.ndarray, dict]:
    """A low-end record whose output tone before the later window is early times that in it."""
    time, table = record("low")
    boundary = tune.oscillation("low", time, table["v(t1p)"] - table["v(t1n)"]).windows[1].start
    scale = np.where(time < boundary, early, 1.0)
    third, fundamental = THIRD["low"], THIRD["low"] / 10 ** (REJECTION["low"] / 20)
    if quantity == "3f0":
        return record("low", time, third=third * scale)
    return record("low", time, fundamental=fundamental * scale)


@pytest.mark.parametrize("quantity", ["3f0", "f0"])
@pytest.mark.parametrize("early", [1 - 0.009, 1 + 0.009])
def test_settle_passes_under_limit(quantity, early):
    end = edges.band_end("low", *stepped(quantity, early), stand_in())
    print(f"{quantity} {early:g} times as large in the first window: passes, rejection {end.rejection_db:.3f} dB")


@pytest.mark.parametrize("quantity", ["3f0", "f0"])
@pytest.mark.parametrize("early", [1 - 0.011, 1 + 0.011])
def test_settle_fails_over_limit(quantity, early):
    with pytest.raises(MeasureError, match=f"not settled: the output's {quantity} amplitude differs by") as caught:
        edges.band_end("low", *stepped(quantity, early), stand_in())
    print(f"{quantity} {early:g} times as large in the first window: {caught.value}")
    change = float(re.search(r"differs by ([0-9.]+) %", str(caught.value))[1])
    assert change == pytest.approx(1.1, abs=0.02)


def growing(time: np.ndarray) -> np.ndarray:
    """The low end's 3f0 growing 3 % a window towards its value at the end."""
    rate = math.log(1.03) * F0["low"] / tune.CYCLES
    return THIRD["low"] * np.exp(rate * (time - time[-1]))


def test_growing_third_fails():
    time = grid()
    with pytest.raises(MeasureError, match="not settled: the output's 3f0") as caught:
        edges.band_end("low", *record("low", time, third=growing(time)), stand_in())
    print(f"3f0 growing 3 % a window: {caught.value}")


# Stress

def hand_devices() -> list[edges.Device]:
    return [edges.Device("m1", ("d", "g", "s"), ("v(xdut.d)", "v(xdut.g)", "v(xdut.s)")),
            edges.Device("v1", ("c", "vg", "c"), ("v(xdut.c)", "v(xdut.vg)", "v(xdut.c)"))]


def nodes(case: str) -> tuple[np.ndarray, dict]:
    """Eight samples a cycle over four cycles, so every sine's peaks fall on samples."""
    time = np.arange(33) / (8 * 8e9)
    sine = np.sin(2 * math.pi * 8e9 * time)
    one = np.ones_like(time)
    values = {
        # Vgs 1.4, Vgd 0.6, Vds 0.8; varactor 0.7
        "Vgs": {"d": 0.5 + 0.3 * sine, "g": 0.5 + 0.9 * sine, "s": 0 * one, "vg": 0.4 * sine, "c": 0.3 * one},
        # Vgd -1.3 at the gate's trough, Vgs 0.4, Vds 1.1; varactor 0.7
        "Vgd": {"d": 1.1 + 0 * one, "g": 0.1 - 0.3 * sine, "s": 0 * one, "vg": 0.4 * sine, "c": 0.3 * one},
        # Vds -1.4 with the source on top, Vgs 0.8, Vgd 0.8; varactor 0.7
        "Vds": {"d": 0.7 - 0.7 * sine, "g": 0.6 * one, "s": 1.4 * one, "vg": 0.4 * sine, "c": 0.3 * one},
        # Varactor 1.5, the MOS 0.5
        "Vg-Vsd": {"d": 0.5 * one, "g": 0.5 * one, "s": 0 * one, "vg": 0.8 + 0.8 * sine, "c": 0.1 * one},
    }[case]
    return time, {f"v(xdut.{net})": wave for net, wave in values.items()}


@pytest.mark.parametrize("case, device, value", [("Vgs", "m1", 1.4), ("Vgd", "m1", 1.3), ("Vds", "m1", 1.4),
                                                 ("Vg-Vsd", "v1", 1.5)])
def test_stress_kind(case, device, value):
    time, table = nodes(case)
    found = edges.stress(case, hand_devices(), time, table, time[0], time[-1])
    print(f"{case} largest: read {found.device} {found.kind} {found.value:.6f} V, {value} V by hand")
    assert (found.device, found.kind) == (device, case)
    assert found.value == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stress_larger_device_in_either_order(order):
    time, table = nodes("Vgs")
    table["v(xdut.g2)"] = table["v(xdut.g)"] * 0.9
    pair = [edges.Device("m1", ("d", "g", "s"), ("v(xdut.d)", "v(xdut.g)", "v(xdut.s)")),
            edges.Device("m2", ("d", "g2", "s"), ("v(xdut.d)", "v(xdut.g2)", "v(xdut.s)"))]
    found = edges.stress("order", [pair[index] for index in order], time, table, time[0], time[-1])
    print(f"devices in order {[pair[index].name for index in order]}: {found}")
    assert (found.device, found.kind) == ("m1", "Vgs")
    assert found.value == pytest.approx(1.4, abs=1e-12)


@pytest.mark.parametrize("edge, counted", [("before", False), ("at", True)])
def test_stress_window_edges(edge, counted):
    # Put a 3 V spike on the gate at sample 5 and start the window there or just after it
    time, table = nodes("Vgs")
    table["v(xdut.g)"] = table["v(xdut.g)"].copy()
    table["v(xdut.g)"][5] = 3.0
    start = time[5] if edge == "at" else (time[5] + time[6]) / 2
    found = edges.stress(edge, hand_devices(), time, table, start, time[-1])
    print(f"spike {edge} the window start: {found}")
    assert found.value == pytest.approx(3.0 if counted else 1.4, abs=1e-12)


def test_ground_needs_no_column():
    time, table = nodes("Vgs")
    grounded = [edges.Device("m0", ("d", "g", "0"), ("v(xdut.d)", "v(xdut.g)", ""))]
    found = edges.stress("ground", grounded, time, table, time[0], time[-1])
    print(f"source on ground: {found}")
    assert found.kind == "Vgs"
    assert found.value == pytest.approx(1.4, abs=1e-12)


def test_stress_refuses_missing_column():
    time, table = nodes("Vgs")
    del table["v(xdut.vg)"]
    with pytest.raises(MeasureError, match=r"v1 gate net vg \(no v\(xdut.vg\)\)") as caught:
        edges.stress("missing", hand_devices(), time, table, time[0], time[-1])
    print(caught.value)


def test_stress_refuses_no_device():
    time, table = nodes("Vgs")
    with pytest.raises(MeasureError, match="no device") as caught:
        edges.stress("empty", [], time, table, time[0], time[-1])
    print(caught.value)


# Netlist to columns

MAPPING = """\
* Nets at every level
.global vref
.subckt leg d g s b
XM1 d g mid b sg13_lv_nmos w=1u l=0.13u
XM2 mid vref s b sg13_lv_nmos w=1u l=0.13u
.ends leg
.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
Xleg t1p inner 0 vss leg
XMtop inner t1n vss vss sg13_lv_pmos w=1u l=0.13u
MN1 tap ibias vss vss ideal_nmos
Rload vdd inner 1k
.ends ftvco
"""


def test_columns_of_every_kind_of_net():
    found = edges.devices(startup.flatten(startup.read_cells(MAPPING)))
    for device in found:
        print(f"{device.name}: {' '.join(device.nets)} -> {' '.join(device.columns)}")
    assert [(device.name, device.columns) for device in found] == [
        ("xleg.xm1", ("v(t1p)", "v(xdut.inner)", "v(xdut.xleg.mid)")),
        ("xleg.xm2", ("v(xdut.xleg.mid)", "v(vref)", "")),
        ("xmtop", ("v(xdut.inner)", "v(t1n)", "v(vss)")),
        ("mn1", ("v(xdut.tap)", "v(ibias)", "v(vss)"))]


def test_stand_in_devices():
    found = stand_in()
    print(f"{len(found)} devices: {', '.join(device.name for device in found)}")
    assert [device.name for device in found] == [
        "xcore.xma", "xcore.xmb", "xvaractor_p.xv", "xvaractor_n.xv", "xmtail", "xbuf.xsp.xmn", "xbuf.xsp.xmp",
        "xbuf.xsp.xmo", "xbuf.xsn.xmn", "xbuf.xsn.xmp", "xbuf.xsn.xmo"]
    assert [device.name for device in found if device.varactor] == ["xvaractor_p.xv", "xvaractor_n.xv"]
    used = {column for device in found for column in device.columns}
    assert used <= set(edges.FIXED) | set(NETS)
    assert {device.columns for device in found if device.name == "xbuf.xsn.xmo"} == {
        ("v(out3n)", "v(xdut.xbuf.xsn.mid)", "v(vss)")}


@pytest.mark.parametrize("net, expected", [("t1p__2", "v(t1p)"), ("S1P__12", "v(xdut.s1p)"), ("vss__1", "v(vss)"),
                                           ("tap", "v(xdut.tap)"), ("t1p__x", "v(xdut.t1p__x)"),
                                           ("t1p__2__3", "v(xdut.t1p__2)"), ("0", "")])
def test_piece_reads_its_net(net, expected):
    found = edges.column(net, set())
    print(f"{net} -> {found or 'ground'}")
    assert found == expected


def test_extracted_devices():
    found = edges.devices(startup.read_flat(EXTRACTED))
    for device in found:
        print(f"{device.name}: {' '.join(device.nets)} -> {' '.join(device.columns)}")
    assert [device.name for device in found] == [f"xm{number}" for number in range(1, 10)]
    nets = {device.name: device.nets for device in found}
    columns = {device.name: device.columns for device in found}
    assert nets["xm1"] == ("t1p__1", "t1n__2", "s1p__1")
    assert columns["xm1"] == ("v(t1p)", "v(t1n)", "v(xdut.s1p)")
    assert columns["xm4"] == ("v(t1n)", "v(t1p)", "v(xdut.s1n)")
    assert columns["xm7"] == ("v(xdut.tap)", "v(xdut.tailg)", "v(vdd)")

    # Expect a varactor with its drain and source on two pieces of vtune to count as joined
    assert [device.name for device in found if device.varactor] == ["xm5", "xm6", "xm8"]
    assert {column for device in found for column in device.columns} <= set(edges.FIXED) | set(NETS)


# Worst of both ends

def end(tag: str, rejection: float = 16.0, swing: float = 150.0, current: float = 6.0,
        stress: float = 1.2) -> edges.BandEnd:
    third = swing / 2e3
    return edges.BandEnd(tag, 8e9, third / 10 ** (rejection / 20), third, current / 1e3,
                         edges.Stress("xcore.xma", "Vds", stress))


WORST = [("rejection_db", {"rejection": (15.2, 17.0)}, 15.2),
         ("swing_3f0_mvpp", {"swing": (140.0, 120.0)}, 120.0),
         ("core_current_ma", {"current": (6.5, 7.1)}, 7.1),
         ("stress_v", {"stress": (1.44, 1.31)}, 1.44)]


@pytest.mark.parametrize("name, values, expected", WORST)
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_either_order(name, values, expected, order):
    (key, pair), = values.items()
    ends = [end(tag, **{key: pair[index]}) for tag, index in zip(("low", "high"), order)]
    read = dict(edges.worst(ends))
    print(f"{name} of {[pair[index] for index in order]}: {read[name]:.6g}")
    assert read[name] == pytest.approx(expected, rel=1e-12)


def test_worst_needs_an_end():
    with pytest.raises(MeasureError, match="no band end") as caught:
        edges.worst([])
    print(caught.value)


# Whole measurement and its refusals

@pytest.fixture(scope="module")
def records(tmp_path_factory) -> Path:
    """The stand-in's netlist and both records, as a finished bench run leaves them."""
    folder = tmp_path_factory.mktemp("records")
    shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    for tag, _, _ in edges.SETTINGS:
        write_record(folder / f"edges_{tag}.txt", record(tag)[1])
    return folder


def good_folder(records: Path, folder: Path) -> Path:
    for path in records.iterdir():
        shutil.copy(path, folder / path.name)
    return folder


def test_main_prints_every_figure(records, tmp_path, capsys):
    status = edges.main([str(good_folder(records, tmp_path))])
    captured = capsys.readouterr()
    print(captured.out)
    assert status == 0
    read = figures(captured.out)
    for tag, _, _ in edges.SETTINGS:
        assert read[f"f0_{tag}_ghz"] == pytest.approx(F0[tag] / 1e9, rel=5e-4)
        assert read[f"rejection_{tag}_db"] == pytest.approx(REJECTION[tag], abs=0.01)
        assert read[f"swing_3f0_{tag}_mvpp"] == pytest.approx(2e3 * THIRD[tag], rel=5e-3)
        assert read[f"core_current_{tag}_ma"] == pytest.approx(CURRENT[tag] * 1e3, rel=1e-4)
        device, kind, value = STRESS[tag]
        assert read[f"stress_{tag}_v"] == pytest.approx(value, abs=2e-4)
        line = re.search(rf"^stress at {tag}: {re.escape(device)} {kind} ([0-9.]+) V$", captured.out, re.M)
        assert line and float(line[1]) == pytest.approx(value, abs=1e-3)
    assert read["rejection_db"] == pytest.approx(REJECTION["low"], abs=0.01)
    assert read["swing_3f0_mvpp"] == pytest.approx(2e3 * THIRD["high"], rel=5e-3)
    assert read["core_current_ma"] == pytest.approx(CURRENT["low"] * 1e3, rel=1e-4)
    assert read["stress_v"] == pytest.approx(STRESS["low"][2], abs=2e-4)
    assert len(read) == 5 * len(edges.SETTINGS) + 4


def test_main_reads_signoff_dir(records, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_folder(records, tmp_path)))
    assert edges.main([]) == 0
    read = figures(capsys.readouterr().out)
    print(f"from SIGNOFF_DIR: rejection {read['rejection_db']} dB, stress {read['stress_v']} V")
    assert read["rejection_db"] == pytest.approx(REJECTION["low"], abs=0.01)


def test_main_needs_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert edges.main([]) != 0
    error = capsys.readouterr().err
    print(f"no folder: {error.strip()}")
    assert error.startswith("edges: error:")


def test_main_prints_nothing_for_a_non_finite_figure(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(edges, "measure", lambda folder: [("rejection_db", 16.0), ("stress_v", math.nan)])
    status = edges.main([str(tmp_path)])
    captured = capsys.readouterr()
    print(f"status {status}, {captured.err.strip()}")
    assert status == 1
    assert captured.err.startswith("edges: error: stress_v")
    assert figures(captured.out) == {}


def edit_cells(folder: Path, pattern: str, replacement: str) -> None:
    path = folder / "cells.spice"
    text, count = re.subn(pattern, replacement, path.read_text(), flags=re.M)
    assert count, pattern
    path.write_text(text)


def spoil(folder: Path, case: str) -> None:
    """Damage the run folder the way a failed, cut-short or mis-wired run would."""
    path = folder / "edges_high.txt"
    if case == "missing-record":
        path.unlink()
    elif case == "no-supply-column":
        write_record(path, record("high")[1], drop=("i(vdd)",))
    elif case == "no-net-column":
        write_record(path, record("high")[1], drop=("v(xdut.tap)",))
    elif case == "garbled":
        lines = path.read_text().splitlines()
        lines[3000] = lines[3000].replace("e-0", "e-0x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "truncated":
        text = path.read_text()
        path.write_text(text[:len(text) - 40])
    elif case == "cut-short":
        write_record(path, record("high", grid(3e-9))[1])
    elif case == "sinking":
        write_record(path, record("high", current=-5e-3)[1])
    elif case == "unsettled":
        time = grid()
        write_record(folder / "edges_low.txt", record("low", time, third=growing(time))[1])
    elif case == "missing-cells":
        (folder / "cells.spice").unlink()
    elif case == "empty-cells":
        (folder / "cells.spice").write_text("")
    elif case == "no-ftvco":
        edit_cells(folder, r"^(\.subckt|\.ends) ftvco", r"\1 ftvco_old")
    elif case == "thick-oxide":
        edit_cells(folder, r"^(XMtail .*)sg13_lv_pmos", r"\1sg13_hv_pmos")
    elif case == "ports-swapped":
        edit_cells(folder, r"out3p out3n t1p t1n$", "out3p out3n t1n t1p")
    elif case == "three-node-mos":
        edit_cells(folder, r"^XMtail tap tailg vdd vdd", "XMtail tap tailg vdd")
    elif case == "records-swapped":
        low = folder / "edges_low.txt"
        text = low.read_text()
        low.write_text(path.read_text())
        path.write_text(text)
    elif case == "no-vtune-column":
        write_record(path, record("high")[1], drop=("v(vtune)",))
    elif case == "no-mos":
        (folder / "cells.spice").write_text("* No devices\n.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n "
                                            "t1p t1n\nRtank t1p t1n 500\n.ends ftvco\n")
    else:
        raise ValueError(case)


REFUSALS = {
    "missing-record": "edges_high.txt: ngspice wrote no such file",
    "no-supply-column": r"no column i\(vdd\)",
    "no-net-column": r"xmtail drain net tap \(no v\(xdut.tap\)\)",
    "garbled": "line 3001 is garbled",
    "truncated": "values for 18 columns",
    "cut-short": "fewer than the 33",
    "sinking": "sinks current",
    "unsettled": "low: not settled: the output's 3f0",
    "missing-cells": "netlist missing",
    "empty-cells": "no .subckt ftvco",
    "no-ftvco": "no .subckt ftvco",
    "thick-oxide": "xmtail is a thick-oxide sg13_hv_pmos",
    "ports-swapped": "has ports .* t1n t1p, not",
    "three-node-mos": "xmtail .* has 3 nodes",
    "no-mos": "no MOS device",
    "records-swapped": "low: the record ran at vtune 1.200 V with the switch off, not at vtune 0 V with the switch on",
    "no-vtune-column": r"no column v\(vtune\)",
}


@pytest.mark.parametrize("case", list(REFUSALS))
def test_bad_folder_fails(records, tmp_path, capsys, case):
    folder = good_folder(records, tmp_path)
    spoil(folder, case)
    status = edges.main([str(folder)])
    captured = capsys.readouterr()
    print(f"{case}: status {status}, {captured.err.strip()}")
    assert status == 1
    assert captured.err.startswith("edges: error: ")
    assert re.search(REFUSALS[case], captured.err, re.IGNORECASE)
    assert figures(captured.out) == {}


# Extracted netlist in place of the schematic's

def extracted_folder(records: Path, folder: Path, pattern: str = "", replacement: str = "") -> Path:
    good_folder(records, folder)
    shutil.copy(EXTRACTED, folder / "cells.spice")
    if pattern:
        edit_cells(folder, pattern, replacement)
    return folder


def test_main_on_extracted_netlist(records, tmp_path, capsys):
    status = edges.main([str(extracted_folder(records, tmp_path))])
    captured = capsys.readouterr()
    print(captured.out)
    assert status == 0, captured.err
    assert "edges: 9 MOS devices in cells.spice, 3 of them with drain and source joined" in captured.out
    read = figures(captured.out)
    for tag, _, _ in edges.SETTINGS:
        device, kind, value = EXTRACTED_STRESS[tag]
        assert read[f"stress_{tag}_v"] == pytest.approx(value, abs=2e-4)
        line = re.search(rf"^stress at {tag}: {device} {kind} ([0-9.]+) V$", captured.out, re.M)
        assert line and float(line[1]) == pytest.approx(value, abs=1e-3)
        assert read[f"rejection_{tag}_db"] == pytest.approx(REJECTION[tag], abs=0.01)


EXTRACTED_REFUSALS = {
    "piece-of-unwritten-net": (r"^XM8 vss vss vss vss", "XM8 bpp__1 sw vss vss",
                               r"xm8 drain net bpp__1 \(no v\(xdut.bpp\)\)"),
    "unwritten-net": (r"^XM8 vss vss vss vss", "XM8 a_n120_340_ sw vss vss",
                      r"xm8 drain net a_n120_340_ \(no v\(xdut.a_n120_340_\)\)"),
    "not-a-piece": (r"^XM7 tap__1 ", "XM7 tap__a ", r"xm7 drain net tap__a \(no v\(xdut.tap__a\)\)"),
    "cut-short": (r"^(XM3 \S+ \S+ \S+ vss) sg13_lv_nmos.*", r"\1", "names its net vss as its cell"),
    "three-node-mos": (r"^XM7 tap__1 tailg vdd vdd", "XM7 tap__1 tailg vdd", "xm7 .* has 3 nodes"),
    "unbalanced": (r"^(XM2 .*)w=32u", r"\1w={32u", "unbalanced braces"),
    "wrapper-short": (r"^Xtank1 t1p tap t1n vss", "Xtank1 t1p tap t1n", "gives 3 nodes to ftvco_xtank1"),
}


@pytest.mark.parametrize("case", list(EXTRACTED_REFUSALS))
def test_bad_extracted_netlist_fails(records, tmp_path, capsys, case):
    pattern, replacement, message = EXTRACTED_REFUSALS[case]
    status = edges.main([str(extracted_folder(records, tmp_path, pattern, replacement))])
    captured = capsys.readouterr()
    print(f"{case}: status {status}, {captured.err.strip()}")
    assert status == 1
    assert re.search(message, captured.err, re.IGNORECASE)
    assert figures(captured.out) == {}


def test_small_f0_beside_large_third_on_even_steps():
    # Take ngspice's plain 1 ps steps, with a 3f0 tone 45 times the f0 one and a fifth harmonic
    frequency = 8.818e9
    time = np.arange(0, 8e-9, 1e-12)
    phase = 2 * math.pi * frequency * time
    signal = 0.007 * np.cos(phase + 0.3) + 0.318 * np.cos(3 * phase - 0.9) + 0.03 * np.cos(5 * phase + 1.2)

    # Slide the window start over a dozen cycles and against the grid
    readings = []
    for index in range(12):
        start = 1e-9 + index / frequency + 0.37e-12 * index
        readings.append(abs(edges.tone(time, signal, start, start + 16 / frequency, frequency)))
    print(f"f0 read from {min(readings) * 1e3:.5f} to {max(readings) * 1e3:.5f} mV, 7 mV made")
    assert min(readings) == pytest.approx(0.007, rel=1e-3)
    assert max(readings) == pytest.approx(0.007, rel=1e-3)
