# SI values in SPICE notation

import math
import re

SUFFIXES = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?$")


def parse_si(text: str) -> float:
    """Read '24u', '0.13u', '5k' or '2e-6' as a float; raise ValueError otherwise."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number with an SI suffix: {text!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def to_nm(value: float) -> int:
    return round(value * 1e9)


def um(value: float) -> str:
    """A length in um for SPICE and cell names, without float noise."""
    text = f"{value * 1e6:.4f}".rstrip("0").rstrip(".")
    return text


def name_part(value: float) -> str:
    return um(value).replace(".", "p")
