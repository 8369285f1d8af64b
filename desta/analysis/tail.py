# VCO tail study: stress against the core current, and the tail's noise at the tap

import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from desta.analysis import band
from desta.analysis.margin import sample
from desta.block import FtVco, read_design
from desta.measure import startup, tune
from desta.spice import ROOT, Corner, read_corners, run

DESIGN = ROOT / "spec" / "ftvco.toml"
IBIAS = 50e-6

# Offset of the phase-noise figures, and the ibias step that measures the tap's tuning gain
OFFSET = 1e6
STEP = 0.05

# Setting of the noise and gain runs: mid-band, switch on
VTUNE = 0.6

# Core current over ibias compared. The tail's reference shares ibias with the buffer's bias mirror, so a
# ratio is the tail's output fingers over both references' fingers.
RATIOS = (50, 55, 60)

TOP = """Xdut vdd vddb vss vtune sw ibias out3p out3n t1p t1n ftvco
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vss vss 0 0
Vtune vtune 0 dc {vtune} ac 1
Vsw sw 0 {{vdd}}
Ibias ibias 0 {ibias}
"""


@dataclass(frozen=True)
class Noise:
    total: float
    tail: float


def plain(netlist: str) -> str:
    """The netlist with the tail's low-pass taken out: both tail gates on ibias."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in ("Xfilter_r", "Xfilter_c"):
            continue
        if words and words[0] == "Xtail":
            line = " ".join(word if word != "tailg" else "ibias" for word in words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def tail_noise(netlist: str, corner: Corner, folder: Path) -> Noise:
    """Noise density at the tap at OFFSET in V/sqrt(Hz): in all, and from the tail and its filter alone."""
    deck = (f"* tail noise at the tap\n{corner.header()}{netlist}\n" + TOP.format(vtune=VTUNE, ibias=IBIAS) +
            f""".control
set num_threads=1
* ngspice's noise analysis runs on its default solver only, and the corner header may ask for KLU
option sparse
noise v(xdut.tap) Vtune lin 1 {OFFSET:g} {OFFSET:g} 1
setplot noise1
print all
.endc
.end
""")
    output = run(deck, folder, "noise")
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(onoise_\S.*?)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "onoise_spectrum" not in values:
        raise RuntimeError(f"{folder}: the noise run printed no total")

    # Sum each tail device's total, leaving out its parts (NAME_flicker, NAME_body thermal noise)
    names = [name for name in values if re.search(r"\.x(tail|filter_r|bias)\.", name)]
    totals = [name for name in names if " " not in name
              and not any(name.startswith(other + "_") for other in names if other != name)]
    if not totals:
        raise RuntimeError(f"{folder}: the noise run printed no contribution of the tail")
    return Noise(values["onoise_spectrum"], math.sqrt(sum(values[name] ** 2 for name in totals)))


def filter_corner(netlist: str, corner: Corner, folder: Path) -> float:
    """The -3 dB frequency from the reference gate to the tail's output gate, its gate capacitance included."""
    top = TOP.format(vtune=VTUNE, ibias=IBIAS).replace(f"Ibias ibias 0 {IBIAS}", f"Ibias ibias 0 dc {IBIAS} ac 1e-6")
    deck = f"""* tail filter corner
{corner.header()}{netlist}
{top.replace(f"dc {VTUNE} ac 1", f"dc {VTUNE}")}.control
set num_threads=1
ac dec 100 1k 100meg
let gain = abs(v(xdut.tailg) / v(ibias))
meas ac corner when gain=0.7071067811865476 fall=1
print corner
.endc
.end
"""
    # A gain that never falls 3 dB fails the meas line, which run reports as an ngspice error
    try:
        output = run(deck, folder, "corner")
    except RuntimeError as error:
        log = folder / "corner.log"
        if log.is_file() and "out of interval" in log.read_text():
            raise RuntimeError(f"{folder}: the gain from ibias to tailg does not fall 3 dB between 1 kHz and "
                               "100 MHz") from error
        raise
    match = re.search(r"^corner\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{folder}: the filter's corner was not found")
    return float(match.group(1))


def tuning_gain(low: dict, high: dict) -> float:
    """The tap's tuning gain in Hz/V from two oscillate results."""
    return (high["f0"] - low["f0"]) / (high["tap"] - low["tap"])


def phase_noise(gain: float, density: float, offset: float = OFFSET) -> float:
    """Phase noise in dBc/Hz at offset that a tap noise density in V/sqrt(Hz) implies through gain in Hz/V."""
    return 10 * math.log10((gain * density) ** 2 / (2 * offset ** 2))


def oscillate(netlist: str, corner: Corner, ibias: float, folder: Path, settings=None) -> dict:
    """f0 and the mean tap voltage of one vtune setting (switch on), settled as the tune bench requires."""
    body = TOP.format(vtune=VTUNE, ibias=ibias) + """Ikick t1n t1p pulse(0 2m 20p 10p 10p 100p 1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p 12n 0 1p
wrdata wave.txt v(t1p) v(t1n) v(xdut.tap)
.endc
.end
"""
    run(f"* tap gain\n{corner.header()}{netlist}\n{body}", folder, "tran")
    time, signal = tune.read_waveform(folder / "wave.txt")
    result = tune.oscillation(f"ibias {ibias * 1e6:g} uA", time, signal)
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    start, stop = result.windows[0].start, result.windows[1].stop
    inside = (data[:, 0] >= start) & (data[:, 0] <= stop)
    return {"f0": result.frequency, "tap": float(data[inside, 3].mean()), "amplitude": result.amplitude}


def stress(netlist: str, corner: Corner, ibias: float, folder: Path) -> list[tuple[str, float]]:
    """The tune bench at one corner and ibias: its figures, peak tank voltages included."""
    run(band.deck(netlist, corner, ibias=ibias), folder, "tune")
    return tune.measure(folder)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Peak tank voltage at fast with 10 % more ibias and start-up "
                                                 "margin at slow (RF card) for three tail ratios, and the tail's noise at "
                                                 "the tap with and without its low-pass, at tt.")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build" / "study" / "tail")
    args = parser.parse_args(argv)
    vco = read_design(FtVco, args.design)
    varactors = startup.Varactors.of(vco)
    corners = read_corners()
    filtered = vco.spice()
    netlists = {"filtered": filtered, "plain": plain(filtered)}

    # Run the tune bench at fast with 10 % more ibias, and the startup bench at slow, for each ratio
    print(f"tail ratios {', '.join(map(str, RATIOS))}: tune bench at fast with ibias {1.1 * IBIAS * 1e6:g} uA, "
          "startup bench at slow", flush=True)
    jobs = {}
    references = vco.tail.reference + vco.bias.reference
    with ThreadPoolExecutor(6) as pool:
        for ratio in RATIOS:
            tail = dataclasses.replace(vco.tail, output=ratio * references)
            text = dataclasses.replace(vco, tail=tail).spice()
            jobs[("stress", ratio)] = pool.submit(stress, text, corners["fast"], 1.1 * IBIAS,
                                                  args.out / f"stress_{ratio}")
            jobs[("margin", ratio)] = pool.submit(sample, text, corners["slow"], args.out / f"margin_{ratio}",
                                                  "rf varactors and pair", varactors)
        for step in (-STEP, STEP):
            ibias = IBIAS * (1 + step)
            jobs[("gain", step)] = pool.submit(oscillate, filtered, corners["tt"], ibias,
                                               args.out / f"gain_{ibias * 1e6:g}u")
        noise = {name: tail_noise(text, corners["tt"], args.out / f"noise_{name}")
                 for name, text in netlists.items()}
        frequency = filter_corner(filtered, corners["tt"], args.out / "corner")
        results = {key: job.result() for key, job in jobs.items()}

    print("ratio  core current (mA)  peak tank voltage at fast, ibias +10 % (V)  margin at slow, RF card")
    for ratio in RATIOS:
        peak = dict(results[("stress", ratio)])["peak_tank_v"]
        margin = startup.worst(results[("margin", ratio)]).margin
        marker = "  (design)" if ratio * references == vco.tail.output else ""
        print(f"{ratio:5d}  {ratio * IBIAS * 1e3:17.2f}  {peak:42.3f}  {margin:14.2f}{marker}")

    print(f"tail low-pass at tt: {vco.filter_r.resistance / 1e3:.0f} kOhm, {vco.filter_c.capacitance * 1e12:.2f} pF "
          f"of MIM plus the tail's gate capacitance, corner {frequency / 1e3:.1f} kHz")
    low, high = results[("gain", -STEP)], results[("gain", STEP)]
    gain = tuning_gain(low, high)
    print(f"tap tuning gain at tt, vtune {VTUNE} V, switch on: f0 {low['f0'] / 1e9:.4f} -> {high['f0'] / 1e9:.4f} GHz "
          f"for tap {low['tap']:.4f} -> {high['tap']:.4f} V, {gain / 1e9:.3f} GHz/V")
    for name, result in noise.items():
        phase = phase_noise(gain, result.tail)
        print(f"{name}: tap noise at 1 MHz {result.total * 1e9:.2f} nV/rtHz in all, {result.tail * 1e9:.2f} "
              f"nV/rtHz from the tail, which gives {phase:.1f} dBc/Hz of f0 phase noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
