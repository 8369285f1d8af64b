from desta.prim.base import ParameterError, Primitive
from desta.prim.cmim import CmimBank
from desta.prim.dpair import DiffPair
from desta.prim.guard import GuardRing
from desta.prim.inductor import Inductor
from desta.prim.mim import Mim
from desta.prim.mirror import Mirror
from desta.prim.rppd import Rppd
from desta.prim.varactor import Varactor
from desta.prim.xpair import CrossPair

KINDS = {cls.kind: cls for cls in (CrossPair, DiffPair, Mirror, Varactor, CmimBank, Mim, Rppd, GuardRing, Inductor)}

__all__ = ["KINDS", "CmimBank", "CrossPair", "DiffPair", "GuardRing", "Inductor", "Mim", "Mirror",
           "ParameterError", "Primitive", "Rppd", "Varactor"]
