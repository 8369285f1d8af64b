# Frequency-tripling VCO

from dataclasses import dataclass

from desta.block.base import Block, Instance
from desta.prim import CmimBank, CrossPair, Inductor, Mim, Mirror, Rppd, Varactor
from desta.prim.base import spec


@dataclass(frozen=True)
class FtVco(Block):
    name = "ftvco"
    ports = ("vdd", "vddb", "vss", "vtune", "sw", "ibias", "out3p", "out3n", "t1p", "t1n")
    waiting = (("vddb", "out3p", "out3n"), "the 3f0 buffer is not built yet")
    unbuilt = ("GDS", "LEF", "extracted netlist (the layout is a later step)")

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

    def check(self) -> None:
        for field in ("tank1", "tank2"):
            if getattr(self, field).model != "inductor3":
                self.fail(field, f"{getattr(self, field).model} has no centre tap; the VCO needs inductor3")
        if self.tail.polarity != "pmos":
            self.fail("tail", "the core is top-biased, so the tail must be a pmos mirror")
        if self.tail.gates != "split":
            self.fail("tail", "the output gate must be on its own port (gates split) for the RC low-pass")
        if self.bank.bottom != "port":
            self.fail("bank", "the bottom plates need their port (bottom port) for the bleed resistor")

    def instances(self) -> list[Instance]:
        parts = [
            Instance("Xcore", self.core, {"da": "t1p", "db": "t1n", "sa": "s1p", "sb": "s1n", "vss": "vss"}),
            Instance("Xtank1", self.tank1, {"la": "t1p", "lc": "tap", "lb": "t1n", "vss": "vss"}),
            Instance("Xtank2", self.tank2, {"la": "s1p", "lc": "vss", "lb": "s1n", "vss": "vss"}),
            Instance("Xtail", self.tail, {"ref": "ibias", "out": "tap", "gate": "tailg", "vdd": "vdd"}),
            Instance("Xfilter_r", self.filter_r, {"a": "ibias", "b": "tailg", "vss": "vss"}),
            Instance("Xfilter_c", self.filter_c, {"top": "tailg", "bottom": "vdd"}),
            Instance("Xtap_c", self.tap_c, {"top": "tap", "bottom": "vss"}),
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
            ]
        return parts
