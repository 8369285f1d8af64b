# xschem symbol of a block

import math

# Side and xschem dir of each port direction, as the port tables name them
SIDES = {
    "input": ("left", "in"),
    "output": ("right", "out"),
    "supply": ("top", "inout"),
    "ground": ("bottom", "inout"),
}

VERSION = "v {xschem version=3.4.7 file_version=1.2}"

# Grid of the drawing in xschem units
PITCH = 20
STUB = 20
TOP_PITCH = 60


class SymbolError(ValueError):
    """A port list or direction table that can't be drawn, named by the port."""

    def __init__(self, cell: str, port: str, problem: str):
        self.cell = cell
        self.port = port
        self.problem = problem
        super().__init__(f"{cell}: port '{port}' {problem}")


def number(value: float) -> str:
    return f"{value:g}"


def sides(cell: str, ports: tuple[str, ...] | list[str], directions: dict[str, str]) -> dict[str, list[str]]:
    """The ports on each side, each side in subcircuit order."""
    placed = {side: [] for side, _ in SIDES.values()}
    seen = set()
    for port in ports:
        if port in seen:
            raise SymbolError(cell, port, "is listed twice")
        seen.add(port)
        if port not in directions:
            raise SymbolError(cell, port, "has no direction")
        direction = directions[port]
        if direction not in SIDES:
            raise SymbolError(cell, port, f"has direction {direction!r}, which can't be placed; use one of "
                                          f"{', '.join(SIDES)}")
        placed[SIDES[direction][0]].append(port)
    unknown = [port for port in directions if port not in seen]
    if unknown:
        raise SymbolError(cell, unknown[0], "has a direction but is not a port of the subcircuit")
    return placed


def symbol(cell: str, ports: tuple[str, ...] | list[str], directions: dict[str, str], generator: str) -> str:
    placed = sides(cell, ports, directions)

    # Size the box to the longer side and the longest label
    rows = max(len(placed["left"]), len(placed["right"]), 1)
    longest = max(len(port) for port in ports) if ports else 1
    half = PITCH * math.ceil((60 + 10 * longest) / PITCH)
    across = max(len(placed["top"]), len(placed["bottom"]), 1)
    half = max(half, TOP_PITCH * across // 2 + PITCH)
    top = -PITCH * (rows // 2 + 2)
    bottom = top + PITCH * (rows + 3)

    # Place each pin at the end of its stub
    where = {}
    for row, port in enumerate(placed["left"]):
        where[port] = (-half - STUB, top + 2 * PITCH + row * PITCH)
    for row, port in enumerate(placed["right"]):
        where[port] = (half + STUB, top + 2 * PITCH + row * PITCH)
    for side, y in (("top", top - STUB), ("bottom", bottom + STUB)):
        count = len(placed[side])
        for column, port in enumerate(placed[side]):
            where[port] = ((column - (count - 1) / 2) * TOP_PITCH, y)

    # Give xschem a SPICE comment as the definition, because without one it netlists an empty .subckt of
    # the cell that clashes with the real one. The generator goes in a property, since symbols hold no comments.
    lines = [
        VERSION,
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def="* {cell}: subcircuit in {cell}.spice"',
        f'generator="{generator}"}}',
        "V {}",
        "S {}",
        "E {}",
    ]

    # Draw the box
    corners = [(-half, top), (half, top), (half, bottom), (-half, bottom)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{}}")

    # Draw pins in subcircuit order, because xschem's @pinlist follows the order of the pin boxes
    side_of = {port: SIDES[directions[port]] for port in ports}
    for port in ports:
        x, y = where[port]
        side, kind = side_of[port]
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                     f"{{name={port} dir={kind}}}")
        if side == "left":
            lines.append(f"L 4 {number(x)} {number(y)} {number(x + STUB)} {number(y)} {{}}")
            lines.append(f"T {{{port}}} {number(x + STUB + 5)} {number(y - 6)} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"L 4 {number(x - STUB)} {number(y)} {number(x)} {number(y)} {{}}")
            lines.append(f"T {{{port}}} {number(x - STUB - 5)} {number(y - 6)} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            lines.append(f"L 4 {number(x)} {number(y)} {number(x)} {number(y + STUB)} {{}}")
            lines.append(f"T {{{port}}} {number(x)} {number(y + STUB + 4)} 0 0 0.2 0.2 {{hcenter=true}}")
        else:
            lines.append(f"L 4 {number(x)} {number(y - STUB)} {number(x)} {number(y)} {{}}")
            lines.append(f"T {{{port}}} {number(x)} {number(y - STUB - 16)} 0 0 0.2 0.2 {{hcenter=true}}")

    # Name the cell and the instance
    middle = (top + bottom) // 2
    lines.append(f"T {{@symname}} 0 {number(middle)} 0 0 0.3 0.3 {{hcenter=true vcenter=true}}")
    lines.append(f"T {{@name}} {number(-half)} {number(top - 24)} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"

