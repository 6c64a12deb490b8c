import klayout.db as db
import pytest

import critra
from critra import readback, tech


def test_a_designer_places_primitives_from_the_package():
    layout = tech.new_layout()
    top = layout.create_cell("top")
    pair = critra.DiffPair(w=1.0, nf=4, pattern="ABBA", dummies=1, ring="").place(top, (10.0, 5.0))
    assert pair.bbox()[0] == pytest.approx(10.0 + critra.DiffPair(w=1.0, nf=4, pattern="ABBA", dummies=1, ring="").bbox()[0])

    inner = layout.create_cell("inner")
    critra.Mosfet(w=1.0, nf=2).place(inner)
    critra.GuardRing(around=inner, kind="ptap").place(top)
    box = inner.dbbox()
    assert readback.ring(top, "ptap", (box.left, box.bottom, box.right, box.top))["closed"]


def test_mirror_flips_about_the_origin():
    layout = tech.new_layout()
    top = layout.create_cell("top")
    device = critra.Mosfet(w=1.0, nf=2)
    x1, _, x2, _ = device.bbox()
    left, _, right, _ = device.place(top, (40.0, 0.0), mirror=True).bbox()
    assert (left, right) == (pytest.approx(40.0 - x2), pytest.approx(40.0 - x1))
    gate = device.place(top, (40.0, 0.0), mirror=True).terminal("G")
    assert gate.box[2] == pytest.approx(40.0 - device.terminals()["G"].box[0])
