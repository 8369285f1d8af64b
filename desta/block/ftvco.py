# Frequency-tripling VCO

import dataclasses
from dataclasses import dataclass

from desta.block import ftvco_draw
from desta.block.base import Block, DesignError, Instance
from desta.block.place import Place, PlaceError, read_place
from desta.prim import CmimBank, CrossPair, DiffPair, Inductor, Mim, Mirror, Rppd, Varactor
from desta.prim.base import spec


@dataclass(frozen=True)
class CoilPlacement:
    """Centre, turn and mirror of each coil in the block, which the coupling study and the layout share."""
    tank1: Place
    tank2: Place
    load: Place

    @classmethod
    def from_design(cls, table: dict, where: str, owner: str) -> "CoilPlacement":
        names = [item.name for item in dataclasses.fields(cls)]
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise DesignError(owner, f"{where}.{unknown[0]}", f"no such coil; the coils are {', '.join(names)}")
        missing = [name for name in names if name not in table]
        if missing:
            raise DesignError(owner, f"{where}.{missing[0]}", "missing; every coil needs its place")
        try:
            return cls(**{name: read_place(table[name], f"{where}.{name}") for name in names})
        except PlaceError as error:
            raise DesignError(owner, error.field, error.problem)

    def coils(self) -> dict[str, Place]:
        return {item.name: getattr(self, item.name) for item in dataclasses.fields(self)}

    def description(self) -> dict:
        return {name: place.description() for name, place in self.coils().items()}


@dataclass(frozen=True)
class FtVco(Block):
    name = "ftvco"
    ports = ("vdd", "vddb", "vss", "vtune", "sw", "ibias", "out3p", "out3n", "t1p", "t1n")
    directions = {"vdd": "supply", "vddb": "supply", "vss": "ground", "vtune": "input", "sw": "input",
                  "ibias": "input", "out3p": "output", "out3n": "output", "t1p": "output", "t1n": "output"}

    core: CrossPair = spec("cross-coupled pair between the tank-1 nodes, sources on tank 2")
    tank1: Inductor = spec("tank-1 coil between the drains, its centre tap fed by the tail")
    varactor: Varactor = spec("varactor on each tank-1 node, control on vtune")
    bank: CmimBank = spec("switched MIM bank on each tank-1 node, switch on sw")
    bleed: Rppd = spec("resistor from each bank's bottom plates to vss, their DC path while the switch is off")
    fixed: Mim = spec("fixed MIM from each tank-1 node to vss, which centres the band")
    tank2: Inductor = spec("tank-2 coil between the pair's sources, its centre tap on vss")
    cs: Mim = spec("source capacitor Cs from each pair source to vss")
    tail: Mirror = spec("PMOS tail mirror from ibias to the tank-1 centre tap, output gate on its own port")
    filter_r: Rppd = spec("resistor of the tail's RC low-pass, from the reference gate to the output gate")
    filter_c: Mim = spec("capacitor of the tail's RC low-pass, from the output gate to vdd")
    tap_c: Mim = spec("capacitor from the tank-1 centre tap to vss")
    bias: Mirror = spec("PMOS mirror whose reference shares ibias with the tail's, feeding the buffer tail's "
                        "reference")
    buffer: DiffPair = spec("NMOS 3f0 buffer pair, drains on out3p and out3n")
    buffer_tail: Mirror = spec("NMOS tail mirror of the buffer pair")
    coupling: Mim = spec("capacitor from each tank-2 node to its buffer gate")
    gate_bias: Rppd = spec("resistor from vddb to each buffer gate")
    load: Inductor = spec("buffer load coil between out3p and out3n, its centre tap on vddb")
    load_r: Rppd = spec("resistor across each half of the load coil, which lowers its Q to hold 3f0 over the band")
    placement: CoilPlacement = spec("centre, turn and mirror of each coil, from which the coupling is computed")

    def check(self) -> None:
        for field in ("tank1", "tank2", "load"):
            if getattr(self, field).model != "inductor3":
                self.fail(field, f"{getattr(self, field).model} has no centre tap; the VCO needs inductor3")
        if self.tail.polarity != "pmos":
            self.fail("tail", "the core is top-biased, so the tail must be a pmos mirror")
        if self.tail.gates != "split":
            self.fail("tail", "the output gate must be on its own port (gates split) for the RC low-pass")
        for field in ("bias", "buffer_tail"):
            if getattr(self, field).gates != "joined" or getattr(self, field).cascode != "none":
                self.fail(field, "a simple mirror with joined gates is expected here")
        if self.bias.polarity != "pmos":
            self.fail("bias", "the buffer's reference is copied from vdd, so bias must be a pmos mirror")
        if self.buffer.polarity != "nmos" or self.buffer_tail.polarity != "nmos":
            self.fail("buffer" if self.buffer.polarity != "nmos" else "buffer_tail",
                      "the 3f0 buffer is an nmos pair on an nmos tail")
        boxes = {name: place.box(getattr(self, name)) for name, place in self.placement.coils().items()}
        names = list(boxes)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                (left, bottom, right, top), (left2, bottom2, right2, top2) = boxes[first], boxes[second]
                if left < right2 and left2 < right and bottom < top2 and bottom2 < top:
                    self.fail("placement", f"the cells of {first} and {second} overlap as placed")
        if self.bank.bottom != "port":
            self.fail("bank", "the bottom plates need their port (bottom port) for the bleed resistor")

    def draw(self, board) -> None:
        try:
            ftvco_draw.draw(self, board)
        except ValueError as error:
            raise DesignError(self.name, "layout", str(error)) from None

    def instances(self) -> list[Instance]:
        parts = [
            Instance("Xcore", self.core, {"da": "t1p", "db": "t1n", "sa": "s1p", "sb": "s1n", "vss": "vss"}),
            Instance("Xtank1", self.tank1, {"la": "t1p", "lc": "tap", "lb": "t1n", "vss": "vss"}),
            Instance("Xtank2", self.tank2, {"la": "s1p", "lc": "vss", "lb": "s1n", "vss": "vss"}),
            Instance("Xtail", self.tail, {"ref": "ibias", "out": "tap", "gate": "tailg", "vdd": "vdd"}),
            Instance("Xfilter_r", self.filter_r, {"a": "ibias", "b": "tailg", "vss": "vss"}),
            Instance("Xfilter_c", self.filter_c, {"top": "tailg", "bottom": "vdd"}),
            Instance("Xtap_c", self.tap_c, {"top": "tap", "bottom": "vss"}),
            Instance("Xbias", self.bias, {"ref": "ibias", "out": "bref", "vdd": "vdd"}),
            Instance("Xbuffer", self.buffer, {"da": "out3p", "db": "out3n", "ga": "bgn", "gb": "bgp",
                                              "tail": "btail", "vss": "vss"}),
            Instance("Xbuffer_tail", self.buffer_tail, {"ref": "bref", "out": "btail", "vss": "vss"}),
            Instance("Xload", self.load, {"la": "out3p", "lc": "vddb", "lb": "out3n", "vss": "vss"}),
        ]

        # Add the parts that each tank node and each source carries
        for side in ("p", "n"):
            tank = f"t1{side}"
            plate = f"bp{side}"
            parts += [
                Instance(f"Xvaractor_{side}", self.varactor, {"g": tank, "c": "vtune", "vss": "vss"}),
                Instance(f"Xbank_{side}", self.bank, {"top": tank, "bottom": plate, "sw": "sw", "vss": "vss"}),
                Instance(f"Xbleed_{side}", self.bleed, {"a": plate, "b": "vss", "vss": "vss"}),
                Instance(f"Xfixed_{side}", self.fixed, {"top": tank, "bottom": "vss"}),
                Instance(f"Xcs_{side}", self.cs, {"top": f"s1{side}", "bottom": "vss"}),
                Instance(f"Xcoupling_{side}", self.coupling, {"top": f"bg{side}", "bottom": f"s1{side}"}),
                Instance(f"Xgate_bias_{side}", self.gate_bias, {"a": "vddb", "b": f"bg{side}", "vss": "vss"}),
                Instance(f"Xload_r_{side}", self.load_r, {"a": f"out3{side}", "b": "vddb", "vss": "vss"}),
            ]
        return parts
