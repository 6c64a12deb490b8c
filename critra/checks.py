"""Own checks of a drawn primitive against the parameters it was drawn from."""

import klayout.db as db

from . import readback
from .capreplica import CapReplica
from .core import LnaCore
from .diffpair import DiffPair, row_offset
from .guardring import GuardRing
from .mosfet import Mosfet
from .ringed import Ringed
from .viastack import ViaStack


def _device_figures(device: Mosfet) -> dict:
    return {"fingers": device.nf, "w": device.w, "l": device.l, "device": device.device}


def _pair(measured: dict, fingers: int, w: float, l: float, dummy_fingers: int, offset: float) -> None:
    """Devices as drawn, and A's centroid where the pattern puts it relative to B's (on it, for a common centroid)."""
    expected = {"A": {"fingers": fingers, "w": w, "l": l}, "B": {"fingers": fingers, "w": w, "l": l},
                "dummy": {"fingers": dummy_fingers}}
    readback.compare(expected, measured)
    readback.centroid_match(measured, offset=offset)


def _ring(cell: db.Cell, kind: str, around) -> None:
    found = readback.ring(cell, kind, around)
    if not found["closed"]:
        raise readback.ReadbackError(f"ring: {found['reason']}")


def check(primitive, cell: db.Cell) -> None:
    """Read the cell back and raise ReadbackError naming the first figure that differs."""
    if isinstance(primitive, Ringed):
        inner = cell.layout().cell(primitive.inner.name)
        check(primitive.inner, inner)
        _ring(cell, primitive.kind, primitive.inner.bbox())
    elif isinstance(primitive, CapReplica):
        readback.compare(_device_figures(primitive.device), readback.mosfet(cell))
    elif isinstance(primitive, Mosfet):
        readback.compare(_device_figures(primitive), readback.mosfet(cell))
    elif isinstance(primitive, DiffPair):
        _pair(readback.units(cell), primitive.nf, primitive.w, primitive.l, 2 * primitive.dummies, primitive.centroid_offset())
        if primitive.ring:
            _ring(cell, primitive.ring, _units_box(cell))
    elif isinstance(primitive, LnaCore):
        m1 = primitive.m1
        _pair(readback.units(cell), m1.nf, m1.w, m1.l, 2 * primitive.dummies, primitive.pair.centroid_offset())
        replicas = cell.layout().cell(f"{primitive.name}_cn")
        if replicas is None:
            raise readback.ReadbackError(f"{primitive.name}: the replica row {primitive.name}_cn is missing")
        offset = row_offset(primitive.replica_unit, primitive.pattern)
        _pair(readback.units(replicas), primitive.cn_fingers, m1.w, m1.l, 2 * primitive.dummies, offset)
        _ring(cell, "ptap", _units_box(cell))
    elif isinstance(primitive, ViaStack):
        measured = readback.stack(cell)
        readback.compare({"layers": tuple(primitive.layers)}, measured)
        empty = [cut for cut in primitive.cuts if not measured["cuts"].get(cut)]
        if empty:
            raise readback.ReadbackError(f"cuts: no {', '.join(empty)} between the stack's metals")
    elif isinstance(primitive, GuardRing):
        _ring(cell, primitive.kind, primitive.around)
    else:
        raise readback.ReadbackError(f"{type(primitive).__name__}: no read-back check for this primitive")


def _units_box(cell: db.Cell) -> tuple[float, float, float, float]:
    """Box around every device unit below the cell: what its ring must enclose."""
    box = db.DBox()
    for instance in cell.each_inst():
        if instance.property(readback.ROLE_KEY) is not None or instance.cell.name.endswith("_cn"):
            box += instance.dbbox()
    return (box.left, box.bottom, box.right, box.top)
