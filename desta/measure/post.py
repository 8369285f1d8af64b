# Command line of a bench's post script

import argparse
import math
import os
import sys
from pathlib import Path
from typing import Callable

from desta.measure.wrdata import MeasureError


def run(bench: str, description: str, contents: str, measure: Callable[[Path], list[tuple[str, float]]],
        argv: list[str] | None = None) -> int:
    """Measure a run folder (the argument, else $SIGNOFF_DIR) and print 'name = number' lines; on a failed or
    non-finite measurement print none and return 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", type=Path, default=None,
                        help=f"run folder with {contents} (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        print(f"{bench}: error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1

    # Check every figure before printing any, so a failed run leaves none behind
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{bench}: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
