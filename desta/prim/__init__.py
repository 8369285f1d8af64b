from desta.prim.base import ParameterError, Primitive
from desta.prim.guard import GuardRing
from desta.prim.varactor import Varactor
from desta.prim.xpair import CrossPair

KINDS = {cls.kind: cls for cls in (CrossPair, Varactor, GuardRing)}

__all__ = ["KINDS", "CrossPair", "GuardRing", "ParameterError", "Primitive", "Varactor"]
