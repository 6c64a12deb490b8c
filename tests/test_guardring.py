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


# gap, width and box limits

@pytest.mark.parametrize("kind, well, least", [("ptap", "filled", 0.33), ("ntap", "filled", 0.31), ("ntap", "band", 0.55)])
def test_gap_at_its_limit_and_one_grid_step_below(kind, well, least):
    assert GuardRing(kind=kind, well=well).least_gap[0] == pytest.approx(least)
    GuardRing(kind=kind, well=well, gap=least).check()
    with pytest.raises(ParameterError, match=rf"^gap {least - tech.rule('grid'):g} um: below the {least:g} um"):
        GuardRing(kind=kind, well=well, gap=round(least - tech.rule("grid"), 6)).check()


@pytest.mark.parametrize("around", [(0.0, 0.0, 0.0, 1.0), (0.0, 0.0, 1.0, 0.0), (2.0, 0.0, 1.0, 1.0)])
def test_empty_box_fails(around):
    with pytest.raises(ParameterError, match="^around .*empty"):
        GuardRing(around=around).check()


@pytest.mark.parametrize("field, value", [("width", 0.502), ("gap", 0.503)])
def test_off_grid_width_or_gap_fails(field, value):
    with pytest.raises(ParameterError, match=rf"^{field} {value:g} um: not on the 0.005 um grid"):
        GuardRing(**{field: value}).check()


def test_unknown_well_fails():
    with pytest.raises(ParameterError, match="^well nokit"):
        GuardRing(kind="ntap", well="nokit").check()


def test_band_well_leaves_the_inside_free():
    ring = GuardRing(around=(0.0, 0.0, 5.0, 3.0), kind="ntap", well="band", gap=0.55)
    well = draw.region(ring.layout(), "NWell")
    hole = db.Region(db.DBox(*ring.around).to_itype(tech.DBU))
    assert (well & hole).is_empty()
    assert readback.ring(ring.layout(), "ntap", ring.around)["closed"]


# contacts along every side

def side_band(ring: GuardRing, side: str) -> tuple[float, float, float, float]:
    ox1, oy1, ox2, oy2 = ring.outer
    ix1, iy1, ix2, iy2 = ring.inner
    return {"left": (ox1, iy1, ix1, iy2), "right": (ix2, iy1, ox2, iy2),
            "bottom": (ix1, oy1, ix2, iy1), "top": (ix1, iy2, ix2, oy2)}[side]


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_side_without_contacts_fails(kind, side):
    ring = GuardRing(around=(0.0, 0.0, 6.0, 4.0), kind=kind)
    cell = ring.layout()
    cut_slot(cell, ["Cont"], side_band(ring, side))
    measured = readback.ring(cell, kind, ring.around, ring.contact_pitch)
    assert not measured["closed"]
    assert measured["reason"] == f"missing: no Cont on the {side} side of the {kind} ring"


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_contacts_in_a_quarter_of_a_side_fail(side):
    ring = GuardRing(around=(0.0, 0.0, 6.0, 4.0), kind="ptap")
    cell = ring.layout()
    x1, y1, x2, y2 = side_band(ring, side)
    if side in ("left", "right"):
        cut_slot(cell, ["Cont"], (x1, y1 + (y2 - y1) / 4, x2, y2))
    else:
        cut_slot(cell, ["Cont"], (x1 + (x2 - x1) / 4, y1, x2, y2))
    measured = readback.ring(cell, "ptap", ring.around, ring.contact_pitch)
    assert measured["reason"].startswith(f"sparse: the {side} side"), measured["reason"]


def test_contact_gap_just_over_twice_the_pitch_fails_and_at_it_passes():
    ring = GuardRing(around=(0.0, 0.0, 6.0, 4.0), kind="ptap")
    pitch = ring.contact_pitch
    cell = ring.layout()
    x1, y1, x2, y2 = side_band(ring, "left")
    centres = sorted({box.center().y for box in (polygon.bbox() for polygon in
                     (draw.region(cell, "Cont") & db.Region(db.DBox(x1, y1, x2, y2).to_itype(tech.DBU))).each())})
    # one missing contact leaves exactly two pitches between its neighbours
    middle = centres[len(centres) // 2] * tech.DBU
    cut_slot(cell, ["Cont"], (x1, middle - 0.1, x2, middle + 0.1))
    assert readback.ring(cell, "ptap", ring.around, pitch)["closed"]
    assert not readback.ring(cell, "ptap", ring.around, pitch - tech.rule("grid"))["closed"]


def test_wide_ring_pitch_follows_the_wider_contact_space():
    assert GuardRing(width=0.5).contact_pitch == pytest.approx(0.34)
    assert GuardRing(width=2.0).contact_pitch == pytest.approx(0.36)


# the devices inside, as placed

@pytest.mark.parametrize("distance", [3.0, 20.0])
def test_device_placed_outside_its_ring_fails(distance):
    inner = Mosfet(w=1.0, nf=4)
    layout = tech.new_layout()
    top = layout.create_cell("moved")
    inner.place(top, (inner.bbox()[2] + distance, 0.0))
    GuardRing(around=inner.bbox(), kind="ptap").place(top)
    measured = readback.ring(top, "ptap")
    assert not measured["closed"]
    assert measured["reason"].startswith("does not enclose")


def test_ring_width_up_to_the_slit_width():
    GuardRing(width=30.0).check()
    with pytest.raises(ParameterError, match=r"^width 30\.005 um: .*needs slits \(Slt\.c\)"):
        GuardRing(width=30.005).check()
