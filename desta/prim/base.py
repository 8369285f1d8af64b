# Shared primitive interface

import dataclasses
import math
import types
import typing
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path
from typing import ClassVar

import klayout.db as db

from desta import kit
from desta.units import um
from desta.views import lef
from desta.views.draw import Canvas
from desta.views.text import TextViews

GUARDS = ("ring", "none")

# Largest size in m: a die, so that a size given in um by mistake is caught
LARGEST = 10e-3


def plain(hint):
    """The type of a field, without the None of an optional one (float | None gives float)."""
    options = [option for option in typing.get_args(hint) if option is not type(None)]
    return options[0] if typing.get_origin(hint) in (typing.Union, types.UnionType) and len(options) == 1 else hint


class ParameterError(ValueError):
    """A primitive field that the kit cannot draw or that is not a value at all."""

    def __init__(self, owner: str, field: str, problem: str):
        self.owner = owner
        self.field = field
        super().__init__(f"{owner}: field '{field}': {problem}")


def spec(help: str, **kwargs):
    """A dataclass field with its help text for the command line."""
    return dataclasses.field(metadata={"help": help}, **kwargs)


@dataclass(frozen=True)
class Primitive(TextViews):
    kind: ClassVar[str]
    ports: ClassVar[tuple[str, ...]]

    def __post_init__(self):
        self._check_types()
        self.check()

    # Validation helpers

    def _check_types(self) -> None:
        hints = typing.get_type_hints(type(self))
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if value is None and item.default is None:
                continue
            wanted = plain(hints[item.name])
            if wanted is float:
                ok = isinstance(value, (int, float)) and not isinstance(value, bool)
                if ok and not math.isfinite(value):
                    self.fail(item.name, f"must be a finite number, got {value!r}")
            elif wanted is int:
                ok = isinstance(value, int) and not isinstance(value, bool)
            else:
                ok = isinstance(value, wanted)
            if not ok:
                self.fail(item.name, f"expected {wanted.__name__}, got {value!r}")

    def fail(self, field: str, problem: str) -> typing.NoReturn:
        raise ParameterError(self.kind, field, problem)

    def require_positive(self, field: str) -> None:
        value = getattr(self, field)
        if not value > 0:
            self.fail(field, f"must be positive, got {value!r}")
        if isinstance(value, float) and value > LARGEST:
            self.fail(field, f"{value!r} m is larger than a die; sizes are in m (24e-6 or '24u')")

    def require_count(self, field: str, least: int = 1, multiple: int = 1) -> None:
        value = getattr(self, field)
        if value < least:
            self.fail(field, f"must be at least {least}, got {value}")
        if value % multiple:
            self.fail(field, f"must be a multiple of {multiple}, got {value}")

    def require_choice(self, field: str, choices: tuple[str, ...]) -> None:
        value = getattr(self, field)
        if value not in choices:
            self.fail(field, f"unknown option {value!r}; choose one of {', '.join(choices)}")

    def require_ring(self) -> None:
        """Refuse guard 'none' where the ring is the cell's only metal on its body port."""
        self.require_choice("guard", GUARDS)
        if self.guard == "none":
            self.fail("guard", "'none' would leave port vss with no drawn shape, because the ring is this "
                               "cell's only vss metal; use ring")

    def require_finger(self, field: str, width: float) -> None:
        """A finger width the kit's MOS PCells draw: 0.3 um up to the kit's most, on the 10 nm grid."""
        nm = width * 1e9
        if nm < 300 - 1e-6:
            self.fail(field, f"finger width {um(width)} um is under 0.3 um")
        most = mos_limit("maxW")
        if width > most + 1e-12:
            self.fail(field, f"finger width {um(width)} um is over the kit's {um(most)} um; use more fingers")
        if abs(nm - 10 * round(nm / 10)) > 1e-3:
            self.fail(field, f"finger width {nm:.3f} nm is off the 10 nm grid")

    def require_gate_length(self, field: str) -> None:
        """A MOS gate length from the kit's least to its most, on the 5 nm grid."""
        self.require_length(field, mos_limit("minL"))
        most = mos_limit("maxL")
        if getattr(self, field) > most + 1e-12:
            self.fail(field, f"gate length {um(getattr(self, field))} um is over the kit's {um(most)} um")

    def require_gates(self, field: str, count: int) -> None:
        """Gates of one kit MOS PCell, at most the kit's most."""
        most = round(mos_limit("maxNG"))
        if count > most:
            self.fail(field, f"{count} gates in one device row, over the kit's {most}")

    def require_length(self, field: str, least: float) -> None:
        value = getattr(self, field)
        self.require_positive(field)
        if value < least - 1e-12:
            self.fail(field, f"must be at least {um(least)} um, got {um(value)} um")
        nm = value * 1e9
        if abs(nm - 5 * round(nm / 5)) > 1e-3:
            self.fail(field, f"{nm:.3f} nm is off the 5 nm grid")

    # Subclass interface

    def check(self) -> None:
        pass

    def name_parts(self) -> list[str]:
        raise NotImplementedError

    def devices(self) -> list[str]:
        """SPICE instance lines of kit devices, in terms of the ports and inner nets."""
        raise NotImplementedError

    def draw(self, canvas: Canvas) -> None:
        raise NotImplementedError

    # Derived views

    @property
    def untied(self) -> bool:
        """True for a cell with no substrate tie of its own, complete only inside a block's ring."""
        return getattr(self, "guard", "ring") == "none"

    @property
    def name(self) -> str:
        return "_".join([self.kind, *self.name_parts()])

    def description(self) -> dict:
        params = {}
        for item in dataclasses.fields(self):
            params[item.name] = getattr(self, item.name)
        return {
            "class": type(self).__name__,
            "kind": self.kind,
            "cell": self.name,
            "ports": list(self.ports),
            "checked": "inside a block" if self.untied else "alone",
            "params": params,
        }

    @cached_property
    def drawing(self) -> Canvas:
        layout = kit.new_layout()
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        self.draw(canvas)

        # Move the cell to the origin
        box = cell.bbox()
        cell.transform(db.Trans(-box.left, -box.bottom))
        for pin in canvas.pins:
            pin.box = pin.box.moved(-box.left, -box.bottom)
        return canvas

    def spice(self) -> str:
        lines = [f"* {self.name}: generated by desta from {type(self).__name__}"]
        if self.untied:
            lines.append("* no substrate tie of its own: complete only inside a block whose ring ties it")
        lines += [
            f".subckt {self.name} {' '.join(self.ports)}",
            *self.devices(),
            f".ends {self.name}",
            "",
        ]
        return "\n".join(lines)

    def write_gds(self, folder=".", stem: str | None = None) -> Path:
        path = self._target(folder, stem, ".gds")
        canvas = self.drawing
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        canvas.layout.write(str(path), options)
        return path

    def write_lef(self, folder=".", stem: str | None = None) -> Path:
        path = self._target(folder, stem, ".lef")
        canvas = self.drawing
        lef.write(path, canvas.layout, canvas.cell, self.ports, canvas.pins)
        return path

    def write_all(self, folder=".", stem: str | None = None) -> list[Path]:
        return [
            self.write_spice(folder, stem),
            self.write_gds(folder, stem),
            self.write_lef(folder, stem),
            self.write_description(folder, stem),
        ]


def mos_limit(name: str) -> float:
    """The tighter of the kit's nmos and pmos values of one size limit (minL, maxL, maxW, maxNG)."""
    values = [kit.quantity(f"{model}_{name}") for model in ("nmos", "pmos")]
    return max(values) if name.startswith("min") else min(values)


def mos(name: str, drain: str, gate: str, source: str, body: str, width: float, length: float,
        fingers: int, model: str = "sg13_lv_nmos") -> str:
    return (f"{name} {drain} {gate} {source} {body} {model} "
            f"w={um(width)}u l={um(length)}u ng={fingers} m=1")

