# Kit corners and ngspice runs

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from desta import kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ftvco.limits.toml"
CONFIG = ROOT / "signoff" / "ftvco.toml"
MODELS = ROOT / "models" / "inductors.lib"

# Kit PSP, resistor and varactor models that the corner libraries call
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Longest run before it counts as hung, in s
RUN_LIMIT = 1800

# Output lines that void a run
PROBLEMS = re.compile(
    r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|singular matrix|is not a valid .* line|undefined parameter|unable to open|"
    r"unknown model type|unknown subckt|could not find|too (few|many) parameters|cannot open|"
    r"^warning from checkvalid|^warning: (upper|lower) limit|^warning : ic on non-existent node")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    params: dict

    def header(self, seed: int | None = None) -> str:
        """Kit libraries, temperature, supply and metal parameters, as signoff writes them for a run;
        with a seed, the libraries' mismatch sections."""
        models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
        end = "_mismatch" if seed else ""
        sample = f", sample {seed}" if seed else ""
        lines = [f"* corner {self.name}{sample}: {self.process}, {self.vdd:g} V, {self.temp:g} C, "
                 f"res {self.res}, cap {self.cap}",
                 f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}{end}",
                 f".lib {models / 'cornerMOShv.lib'} mos_{self.process}{end}",
                 f".lib {models / 'cornerRES.lib'} res_{self.res}{end}",
                 f".lib {models / 'cornerCAP.lib'} cap_{self.cap}{end}",
                 f".lib {models / 'cornerHBT.lib'} hbt_typ{end}",
                 f".lib {models / 'cornerDIO.lib'} dio_{self.process}",
                 f".include {models / 'sg13g2_bondpad.lib'}",
                 f".option seed={seed or 1} {spice_options()}".rstrip(),
                 f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in self.params.items()]
        lines.append(f'.include "{MODELS}"')
        return "\n".join(lines) + "\n"


def spice_options(path: Path = CONFIG) -> str:
    """The [spice] options of the VCO's signoff configuration, which signoff adds to every run's .option line."""
    if not path.is_file():
        raise ValueError(f"signoff configuration missing: {path}")
    options = tomllib.loads(path.read_text()).get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise ValueError(f"{path}: [spice] options must be a string, got {options!r}")
    return options


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    """Every [[corner]] of a limits file, with the kit's typical passives where it names none."""
    if not path.is_file():
        raise ValueError(f"limits file missing: {path}")
    tables = tomllib.loads(path.read_text()).get("corner") or []
    corners = {}
    for table in tables:
        name = table.get("name")
        try:
            corners[name] = Corner(name, table["process"], float(table["vdd"]), float(table["temp"]),
                                   table.get("res", "typ"), table.get("cap", "typ"), dict(table.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner {name!r} is incomplete: {error}")
    if not corners:
        raise ValueError(f"{path}: no [[corner]] table")
    return corners


def spiceinit() -> str:
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = kit.pdk_root() / "libs.tech" / "ngspice" / "osdi" / name
        if not path.is_file():
            raise kit.KitError(f"kit model missing: {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def environment(folder: Path) -> dict[str, str]:
    """The environment for ngspice: signoff's start-up file where it gives one, else the kit's models here."""
    found = dict(os.environ)
    if found.get("SPICE_USERINIT_DIR"):
        return found
    (folder / ".spiceinit").write_text(spiceinit())
    found["SPICE_USERINIT_DIR"] = str(folder)
    return found


def run(deck: str, folder: Path, name: str = "run", limit: int = RUN_LIMIT) -> str:
    """Run one deck in ngspice batch mode in its own folder; an error line or a nonzero exit raises."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=limit, env=environment(folder))
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran over {limit} s on {path}")
    output = result.stdout + result.stderr
    log.write_text(output)
    problems = [line.strip() for line in output.splitlines() if PROBLEMS.search(line)]
    if problems:
        raise RuntimeError(f"ngspice failed on {path.name}: {problems[0][:200]}; see {log}")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {path.name}; see {log}")
    return output
