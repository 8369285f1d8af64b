from desta.prim.base import ParameterError, Primitive
from desta.prim.guard import GuardRing
from desta.prim.inductor import Inductor
from desta.prim.mirror import Mirror
from desta.prim.varactor import Varactor
from desta.prim.xpair import CrossPair

KINDS = {cls.kind: cls for cls in (CrossPair, Varactor, GuardRing, Inductor, Mirror)}

__all__ = ["KINDS", "CrossPair", "GuardRing", "Inductor", "Mirror", "ParameterError", "Primitive", "Varactor"]
