import klayout.db as db
import pytest

from critra import draw, readback, tech
from critra.guardring import GuardRing
from critra.mosfet import Mosfet
from critra.primitive import ParameterError

BOXES = [(0.0, 0.0, 1.0, 1.0), (-3.0, 2.0, 17.0, 7.5), (0.0, 0.0, 40.0, 0.5)]


def cut_slot(cell: db.Cell, layers: list[str], box: tuple[float, float, float, float]) -> None:
    slot = db.Region(db.DBox(*box).to_itype(tech.DBU))
    for name in layers:
        shapes = cell.shapes(draw.index(cell.layout(), name))
        kept = db.Region(shapes) - slot
        shapes.clear()
        shapes.insert(kept)


def left_slot(ring: GuardRing) -> tuple[float, float, float, float]:
    """A slot one grid step high across the whole left side, well past the implant on both edges."""
    ox1, oy1, _, oy2 = ring.outer
    ix1 = ring.inner[0]
    y = tech.snap((oy1 + oy2) / 2)
    return (ox1 - 1.0, y, ix1 + 1.0, y + tech.rule("grid"))


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("width", [0.3, 0.5, 1.0])
@pytest.mark.parametrize("box", BOXES)
def test_ring_around_box_is_closed(kind, width, box):
    ring = GuardRing(around=box, kind=kind, width=width)
    measured = ring.readback(ring.layout())
    readback.compare({"closed": True, "kind": kind}, measured)


@pytest.mark.parametrize("device, kind", [("sg13_lv_nmos", "ptap"), ("sg13_lv_pmos", "ntap"), ("sg13_lv_nmos", "ntap")])
@pytest.mark.parametrize("w, nf", [(0.3, 1), (1.0, 4), (2.8, 32)])
def test_ring_around_mosfet_is_closed(device, kind, w, nf):
    layout = tech.new_layout()
    top = layout.create_cell("ringed")
    placed = Mosfet(device=device, w=w, nf=nf).place(top, (3.0, -2.0))
    GuardRing(around=placed, kind=kind).place(top)
    measured = readback.ring(top, kind, placed.bbox())
    assert measured["closed"], measured["reason"]


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_one_grid_step_gap_is_open(kind):
    ring = GuardRing(around=(0.0, 0.0, 5.0, 3.0), kind=kind)
    cell = ring.layout()
    cut_slot(cell, ["Activ", "Metal1", "pSD"], left_slot(ring))
    measured = ring.readback(cell)
    assert not measured["closed"]
    assert measured["reason"].startswith("gap")
    with pytest.raises(readback.ReadbackError, match="closed"):
        readback.compare({"closed": True}, measured)


@pytest.mark.parametrize("layers", [["pSD"], ["Metal1"], ["Activ"]])
def test_gap_in_one_layer_is_open(layers):
    ring = GuardRing(around=(0.0, 0.0, 5.0, 3.0), kind="ptap")
    cell = ring.layout()
    cut_slot(cell, layers, left_slot(ring))
    measured = ring.readback(cell)
    assert not measured["closed"]
    assert measured["reason"].startswith("gap")


def test_side_without_contacts_is_open():
    ring = GuardRing(around=(0.0, 0.0, 5.0, 3.0), kind="ptap")
    cell = ring.layout()
    ox1, oy1, _, oy2 = ring.outer
    cut_slot(cell, ["Cont"], (ox1, oy1, ring.inner[0], oy2))
    measured = ring.readback(cell)
    assert not measured["closed"]
    assert "left" in measured["reason"]


@pytest.mark.parametrize("around", [(0.0, 0.0, 8.0, 3.0), (-0.7, -0.7, 5.7, 3.7), (20.0, 20.0, 21.0, 21.0)])
def test_hole_not_holding_the_box_fails(around):
    ring = GuardRing(around=(0.0, 0.0, 5.0, 3.0), kind="ptap", gap=0.5)
    measured = readback.ring(ring.layout(), "ptap", around)
    assert not measured["closed"]
    assert measured["reason"].startswith("does not enclose")


def test_wrong_tie_kind_is_missing():
    ring = GuardRing(around=(0.0, 0.0, 5.0, 3.0), kind="ntap")
    measured = readback.ring(ring.layout(), "ptap", ring.around)
    assert not measured["closed"]
    assert measured["reason"].startswith("missing")


def test_unknown_kind_fails():
    with pytest.raises(ParameterError, match=r"^kind nokit"):
        GuardRing(kind="nokit").check()
    with pytest.raises(readback.ReadbackError, match=r"^kind nokit"):
        readback.ring(GuardRing().layout(), "nokit", (0.0, 0.0, 1.0, 1.0))


@pytest.mark.parametrize("width", [0.295, 0.2])
def test_width_below_contact_fails(width):
    with pytest.raises(ParameterError, match=rf"^width {width:g} um.*0\.3 um"):
        GuardRing(width=width).check()


def test_rings_of_one_size_at_two_places_are_two_cells():
    layout = tech.new_layout()
    top = layout.create_cell("two_rings")
    first = GuardRing(around=(0.0, 0.0, 4.0, 3.0), kind="ptap")
    second = GuardRing(around=(20.0, 0.0, 24.0, 3.0), kind="ptap")
    first.place(top)
    second.place(top)
    assert first.name != second.name
    for ring in (first, second):
        assert readback.ring(top, "ptap", ring.around)["closed"]
