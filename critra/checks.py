"""Own checks of a drawn primitive against the parameters it was drawn from."""

import klayout.db as db

from . import readback
from .capreplica import CapReplica
from .core import LnaCore
from .diffpair import DiffPair, row_offset
from .guardring import GuardRing
from .mosfet import Mosfet
from .ringed import Ringed
from .spiral import Spiral
from .viastack import ViaStack


def _device_figures(device: Mosfet) -> dict:
    return {"fingers": device.nf, "w": device.w, "l": device.l, "device": device.device}


def _row(measured: dict, kind: str, pattern: str, fingers: int, device: str, w: float, l: float, dummies: int,
         offset: float) -> None:
    """One row as its parameters ask: its kind, the order of A and B by wiring, the devices, the dummies at each end, and the centroids."""
    figures = {"fingers": fingers, "w": w, "l": l, "device": device}
    expected = {"kind": kind, "pattern": pattern, "A": figures, "B": figures,
                "dummy": {"fingers": 2 * dummies, "left": dummies, "right": dummies}}
    if dummies:
        expected["dummy"]["device"] = device
    readback.compare(expected, measured)
    readback.centroid_match(measured, offset=offset)


def _ring(cell: db.Cell, kind: str, width: float = 0.5, around=None) -> None:
    pitch = GuardRing(kind=kind, width=width).contact_pitch
    found = readback.ring(cell, kind, around, pitch)
    if not found["closed"]:
        raise readback.ReadbackError(f"ring: {found['reason']}")


def _spiral(spiral: Spiral, cell: db.Cell) -> None:
    windows = [(box.left, box.bottom, box.right, box.top) for box in spiral.windows()]
    measured = readback.spiral(cell, windows)
    if measured["turns"] != spiral.turns:
        raise readback.ReadbackError(f"turns: expected {spiral.turns:g} per half ({round(2 * spiral.turns)} rings), "
                                     f"measured {measured['turns']:g} ({int(2 * measured['turns'])} rings)")
    space = spiral.space if spiral.rings > 1 or spiral.collar else None
    readback.compare({"width": spiral.width, "space": space, "od": spiral.od, "shape": spiral.shape,
                      "centertap": spiral.centertap, "collar": spiral.collar, "nr_r": spiral.rings}, measured)
    if not measured["mirrored"] or measured["uneven_um2"] > 0:
        raise readback.ReadbackError(f"symmetry: the two halves differ by {measured['uneven_um2']:g} um2 of metal and cuts "
                                     "outside the crossover windows")


def check(primitive, cell: db.Cell) -> None:
    """Read the cell back and raise ReadbackError naming the first figure that differs."""
    if isinstance(primitive, Ringed):
        check(primitive.inner, cell)
        if primitive.kind:
            _ring(cell, primitive.kind, primitive.width)
    elif isinstance(primitive, CapReplica):
        readback.compare(_device_figures(primitive.device), readback.mosfet(cell))
    elif isinstance(primitive, Mosfet):
        readback.compare(_device_figures(primitive), readback.mosfet(cell))
    elif isinstance(primitive, DiffPair):
        rows = readback.rows(cell)
        if len(rows) != 1:
            raise readback.ReadbackError(f"rows: expected the pair's one row, measured {len(rows)}")
        _row(rows[0], "pair", primitive.pattern, primitive.nf, primitive.device, primitive.w, primitive.l, primitive.dummies,
             primitive.centroid_offset())
        if primitive.ring:
            _ring(cell, primitive.ring)
    elif isinstance(primitive, LnaCore):
        rows = readback.rows(cell)
        if [row["kind"] for row in rows] != ["pair", "replica"]:
            raise readback.ReadbackError(f"rows: expected the pair below the replicas, measured {[row['kind'] for row in rows]}")
        pair, replicas = rows
        m1 = primitive.m1
        _row(pair, "pair", primitive.pattern, m1.nf, m1.device, m1.w, m1.l, primitive.dummies, primitive.pair.centroid_offset())
        offset = row_offset(primitive.replica_unit, primitive.pattern)
        _row(replicas, "replica", primitive.pattern, primitive.cn_fingers, m1.device, m1.w, m1.l, primitive.dummies, offset)
        _ring(cell, "ptap")
    elif isinstance(primitive, ViaStack):
        measured = readback.stack(cell)
        readback.compare({"layers": tuple(primitive.layers)}, measured)
        empty = [cut for cut in primitive.cuts if not measured["cuts"].get(cut)]
        if empty:
            raise readback.ReadbackError(f"cuts: no {', '.join(empty)} between the stack's metals")
    elif isinstance(primitive, Spiral):
        _spiral(primitive, cell)
    elif isinstance(primitive, GuardRing):
        _ring(cell, primitive.kind, primitive.width, primitive.around)
    else:
        raise readback.ReadbackError(f"{type(primitive).__name__}: no read-back check for this primitive")
