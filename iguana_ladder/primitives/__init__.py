from .guard import GuardRing
from .mim import MimArray
from .mos import MosFinger

__all__ = ["GuardRing", "MimArray", "MosFinger"]
