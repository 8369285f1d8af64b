# Placement of a part in a block

import dataclasses
from dataclasses import dataclass

import numpy as np

from desta.analysis import is_number
from desta.prim.inductor import Inductor, spiral_centre
from desta.units import parse_si, um

# Turns that a coil may take, in degrees
ANGLES = (0, 90, 180, 270)


class PlaceError(ValueError):
    """A placement field that is not a legal value, named by field."""

    def __init__(self, field: str, problem: str):
        self.field = field
        self.problem = problem
        super().__init__(f"Place {field}: {problem}")


@dataclass(frozen=True)
class Place:
    x: float
    y: float
    angle: float = 0
    mirror: bool = False

    def __post_init__(self):
        for field in ("x", "y"):
            value = getattr(self, field)
            if not is_number(value):
                raise PlaceError(field, f"must be a finite number in m, got {value!r}")
            if abs(value) > 1e-2:
                raise PlaceError(field, f"{value!r} m is over 1 cm; give lengths in m")
        if not is_number(self.angle) or self.angle not in ANGLES:
            raise PlaceError("angle", f"{self.angle!r} degrees; a coil is turned by 0, 90, 180 or 270 only")
        if not isinstance(self.mirror, bool):
            raise PlaceError("mirror", f"must be true or false, got {self.mirror!r}")

    def apply(self, points: np.ndarray) -> np.ndarray:
        """Points (..., 3) of the coil's frame in the block's: mirror about x, turn, then move."""
        x, y = points[..., 0], points[..., 1]
        if self.mirror:
            y = -y
        cos, sin = ((1, 0), (0, 1), (-1, 0), (0, -1))[int(self.angle) // 90]
        return np.stack([x * cos - y * sin + self.x, x * sin + y * cos + self.y, points[..., 2]], axis=-1)

    def description(self) -> dict:
        return {"x_um": um(self.x), "y_um": um(self.y), "angle": self.angle, "mirror": self.mirror}

    def box(self, inductor: Inductor) -> tuple[float, float, float, float]:
        """Left, bottom, right and top in m of the coil's cell, ring included, as placed."""
        cell = inductor.drawing.cell.bbox()
        centre = spiral_centre(inductor)
        corners = np.array([[(x - centre.x) * 1e-9, (y - centre.y) * 1e-9, 0.0]
                            for x in (cell.left, cell.right) for y in (cell.bottom, cell.top)])
        placed = self.apply(corners)
        return (placed[:, 0].min(), placed[:, 1].min(), placed[:, 0].max(), placed[:, 1].max())


def read_place(table, where: str) -> Place:
    """A Place from its design-file table of x and y (SI strings or numbers in m), angle and mirror;
    a PlaceError names the field as where.field."""
    if not isinstance(table, dict):
        raise PlaceError(where, f"expected a table {{x = ..., y = ...}}, got {table!r}")
    known = [item.name for item in dataclasses.fields(Place)]
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise PlaceError(f"{where}.{unknown[0]}", f"unknown field; the fields are {', '.join(known)}")
    values = {}
    for key, value in table.items():
        if key in ("x", "y") and isinstance(value, str):
            try:
                value = parse_si(value)
            except ValueError:
                raise PlaceError(f"{where}.{key}", f"{value!r} is not a length")
        values[key] = value
    for key in ("x", "y"):
        if key not in values:
            raise PlaceError(f"{where}.{key}", "missing")
    try:
        return Place(**values)
    except PlaceError as error:
        raise PlaceError(f"{where}.{error.field}", error.problem)
