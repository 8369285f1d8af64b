# Tables that ngspice's wrdata writes

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """Bench output that cannot be read as a figure; never read as a zero."""


def read_columns(path: Path, needed: tuple[str, ...]) -> tuple[list[str], np.ndarray]:
    """Names and rows of a wrdata file written with wr_vecnames and wr_singlescale; every value finite."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: ngspice wrote no such file; the run did not reach it")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    names = lines[0].split()
    for wanted in needed:
        if wanted not in names:
            raise MeasureError(f"{path.name}: no column {wanted} in the header {' '.join(names)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path.name}: line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is garbled: {line.strip()!r}")
    data = np.array(rows).reshape(len(rows), len(names))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a value is not finite")
    return names, data


def read_record(path: Path, needed: tuple[str, ...]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and every column of a transient's wrdata file, which must hold the needed ones and at least three
    rows in rising time."""
    names, data = read_columns(path, ("time", *needed))
    if len(data) < 3:
        raise MeasureError(f"{path.name}: {len(data)} rows, too few for a waveform")
    time = data[:, names.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path.name}: time does not increase")
    return time, {name: data[:, index] for index, name in enumerate(names)}
