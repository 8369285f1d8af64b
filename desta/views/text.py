# Netlist and description files of a cell

import json
from pathlib import Path


class TextViews:
    """The SPICE and description writers that primitives and blocks share; a subclass gives name,
    spice() and description()."""

    name: str

    def spice(self) -> str:
        raise NotImplementedError

    def description(self) -> dict:
        raise NotImplementedError

    def _target(self, folder, stem: str | None, suffix: str) -> Path:
        path = Path(folder)
        path.mkdir(parents=True, exist_ok=True)
        return path / f"{stem or self.name}{suffix}"

    def write_spice(self, folder=".", stem: str | None = None) -> Path:
        path = self._target(folder, stem, ".spice")
        path.write_text(self.spice())
        return path

    def write_description(self, folder=".", stem: str | None = None) -> Path:
        path = self._target(folder, stem, ".json")
        path.write_text(json.dumps(self.description(), indent=2) + "\n")
        return path
