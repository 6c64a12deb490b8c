"""Matched RF layout primitives for IHP SG13G2, each drawn and netlisted from one parameter set."""

from .capreplica import CapReplica
from .core import LnaCore
from .diffpair import DiffPair
from .guardring import GuardRing
from .mosfet import Mosfet
from .primitive import ParameterError, Placement, Terminal
from .readback import ReadbackError
from .ringed import Ringed
from .viastack import ViaStack

__all__ = ["CapReplica", "DiffPair", "GuardRing", "LnaCore", "Mosfet", "ParameterError", "Placement", "ReadbackError",
           "Ringed", "Terminal", "ViaStack"]
