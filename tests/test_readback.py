import gc

import klayout.db as db
import pytest

from critra import checks, diffpair, draw, readback, tech
from critra.diffpair import DiffPair
from critra.mosfet import Mosfet
from critra.readback import ReadbackError

GRID = tech.rule("grid")


def pair(pattern: str = "ABBA", nf: int = 4, dummies: int = 1, **fields) -> tuple[DiffPair, db.Cell]:
    primitive = DiffPair(w=1.0, nf=nf, pattern=pattern, dummies=dummies, **fields)
    return primitive, primitive.layout(tech.new_layout())


def units_by_role(cell: db.Cell, role: str) -> list[db.Instance]:
    return sorted((instance for instance in cell.each_inst() if instance.property(1) == role), key=lambda instance: instance.dbbox().left)


def relabel(cell: db.Cell, names: dict[str, str]) -> None:
    """Rename port labels of the top cell, as if the tracks had been wired the other way round."""
    for metal in ("Metal1", "Metal2", "Metal4"):
        shapes = cell.shapes(draw.index(cell.layout(), metal, "text"))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string in names:
                shape.text_string = names[shape.text_string]


# compare


@pytest.mark.parametrize("expected, measured", [
    ({"w": 1.0}, {"w": 1.0 - GRID}),
    ({"w": 1.0}, {"w": 1.0 + GRID}),
    ({"l": 0.13}, {"l": 0.13 + GRID}),
    ({"fingers": 4}, {"fingers": 3}),
    ({"fingers": 4}, {"fingers": 5}),
    ({"device": "sg13_lv_nmos"}, {"device": "sg13_lv_pmos"}),
    ({"A": {"fingers": 16}}, {"A": {"fingers": 15}}),
])
def test_compare_unequal_fails(expected, measured):
    with pytest.raises(ReadbackError) as error:
        readback.compare(expected, measured)
    figure = next(iter(expected))
    assert figure in str(error.value)
    assert "expected" in str(error.value) and "measured" in str(error.value)


def test_compare_names_both_values():
    with pytest.raises(ReadbackError, match=r"^w: expected 1 um, measured 0\.995 um"):
        readback.compare({"w": 1.0}, {"w": 0.995})
    with pytest.raises(ReadbackError, match=r"^A\.fingers: expected 16, measured 15"):
        readback.compare({"A": {"fingers": 16}}, {"A": {"fingers": 15}})


def test_compare_equal_passes():
    readback.compare({"fingers": 32, "w": 2.8, "l": 0.13, "A": {"centroid": (1.0, 2.0)}},
                     {"fingers": 32, "w": 2.8000000001, "l": 0.13, "A": {"centroid": (1.0, 2.0)}, "extra": 1})


def test_compare_counts_exactly():
    with pytest.raises(ReadbackError, match="fingers"):
        readback.compare({"fingers": 4}, {"fingers": 4.0})


def test_compare_missing_figure_fails():
    with pytest.raises(ReadbackError, match="l: expected 0.13, not measured"):
        readback.compare({"w": 1.0, "l": 0.13}, {"w": 1.0})


@pytest.mark.parametrize("tolerance", [GRID, 2 * GRID, -0.001])
def test_tolerance_of_a_grid_step_is_refused(tolerance):
    with pytest.raises(ReadbackError, match="tolerance"):
        readback.compare({"w": 1.0}, {"w": 1.0}, tolerance)


# centroids


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_centroid_off_by_one_grid_step_fails(axis, sign):
    moved = [3.0, 1.5]
    moved[axis] += sign * GRID
    measured = {"A": {"centroid": (3.0, 1.5)}, "B": {"centroid": tuple(moved)}}
    with pytest.raises(ReadbackError, match=rf"^centroid {'xy'[axis]}:"):
        readback.centroid_match(measured)


def test_centroid_missing_fails():
    with pytest.raises(ReadbackError, match="centroid"):
        readback.centroid_match({"A": {"centroid": (0.0, 0.0)}, "B": {"fingers": 4}})


@pytest.mark.parametrize("pattern, nf, dummies", [("AB", 1, 0), ("ABBA", 4, 1), ("ABBAABBA", 8, 2), ("BAAB", 4, 3)])
def test_pair_row_reads_back_from_its_wiring(pattern, nf, dummies):
    primitive, cell = pair(pattern, nf, dummies)
    measured = readback.units(cell)
    readback.compare({"kind": "pair", "pattern": pattern, "A": {"fingers": nf, "w": 1.0, "l": 0.13, "device": "sg13_lv_nmos"},
                      "B": {"fingers": nf, "w": 1.0, "l": 0.13}, "dummy": {"fingers": 2 * dummies, "left": dummies, "right": dummies}},
                     measured)
    readback.centroid_match(measured, offset=primitive.centroid_offset())
    if pattern == "AB":
        with pytest.raises(ReadbackError, match="^centroid x"):
            readback.centroid_match(measured)


@pytest.mark.parametrize("shift, axis", [((5, 0), "x"), ((-5, 0), "x"), ((0, 5), "y"), ((0, -5), "y")])
def test_unit_moved_one_grid_step_fails(shift, axis):
    # the last A unit of ABBA moves, so A's centroid moves by half a grid step
    _, cell = pair("ABBA", 4, 0)
    units_by_role(cell, "A")[-1].transform(db.Trans(db.Vector(*shift)))
    with pytest.raises(ReadbackError, match=rf"^centroid {axis}:"):
        readback.centroid_match(readback.units(cell))


def test_centroid_lies_at_the_gates():
    primitive, cell = pair("AB", 1, 0)
    measured = readback.units(cell)
    unit = primitive.unit
    gate = unit.gate_x(0) + unit.l / 2 - unit.bbox()[0]
    pitch = unit.bbox()[2] - unit.bbox()[0] + 1.0
    assert measured["A"]["centroid"] == pytest.approx((gate, 0.5), abs=1e-9)
    assert measured["B"]["centroid"] == pytest.approx((gate + pitch, 0.5), abs=1e-9)


# roles from the wiring


def test_roles_hold_without_instance_properties():
    _, cell = pair("ABBA", 4, 2)
    with_properties = readback.units(cell)
    for instance in list(cell.each_inst()):
        instance.clear_properties()
    assert not any(instance.has_prop_id() for instance in cell.each_inst())
    assert readback.units(cell) == with_properties


def test_gates_and_drains_swapped_give_the_other_pattern():
    primitive, cell = pair("ABBA", 4, 1)
    for instance in list(cell.each_inst()):
        instance.clear_properties()
    assert not any(instance.has_prop_id() for instance in cell.each_inst())
    relabel(cell, {"ga": "gb", "gb": "ga", "da": "db", "db": "da", "sa": "sb", "sb": "sa"})
    measured = readback.units(cell)
    assert measured["pattern"] == "BAAB"
    with pytest.raises(ReadbackError, match="pattern: expected 'ABBA', measured 'BAAB'"):
        checks.check(primitive, cell)


def test_property_that_disagrees_with_the_wiring_fails():
    _, cell = pair("ABBA", 4, 1)
    units_by_role(cell, "A")[0].set_property(1, "B")
    with pytest.raises(ReadbackError, match="marked B in its GDS property but wired as A"):
        readback.units(cell)


def test_unknown_role_property_fails():
    _, cell = pair("AB", 1, 0)
    next(instance for instance in cell.each_inst() if instance.property(1) == "A").set_property(1, "C")
    with pytest.raises(ReadbackError, match="marked C in its GDS property but wired as A"):
        readback.units(cell)


def test_gate_on_the_wrong_track_fails():
    _, cell = pair("ABBA", 4, 0)
    relabel(cell, {"ga": "gb", "gb": "ga"})
    with pytest.raises(ReadbackError, match=r"gate on gb, but its sources and drains reach da, sa"):
        readback.units(cell)


def test_unlabelled_gate_fails():
    _, cell = pair("ABBA", 4, 0)
    relabel(cell, {"ga": "x_unused"})
    with pytest.raises(ReadbackError, match="its gate is on x_unused, not on ga, gb or a bulk net"):
        readback.units(cell)


def test_shorted_gate_tracks_fail():
    primitive, cell = pair("ABBA", 4, 0)
    x1, y1, x2, y2 = primitive.terminals()["ga"].box
    draw.label(cell, "Metal2", "gb", x2 - 0.1, (y1 + y2) / 2)
    with pytest.raises(ReadbackError, match="its gate is on ga,gb"):
        readback.units(cell)


def test_unwired_transistor_fails():
    _, cell = pair("AB", 1, 0)
    Mosfet(w=1.0, nf=1).place(cell, (40.0, 0.0))
    with pytest.raises(ReadbackError, match="not one labelled port"):
        readback.units(cell)


# units and fingers


def test_units_count_dummies_at_each_end():
    _, cell = pair("ABBA", 4, 2)
    measured = readback.units(cell)
    assert (measured["dummy"]["fingers"], measured["dummy"]["units"]) == (4, 2)
    assert (measured["dummy"]["left"], measured["dummy"]["right"]) == (2, 2)
    assert measured["A"]["units"] == 2


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummies_at_one_end_are_counted_there(monkeypatch, end):
    def one_end(pattern, dummies):
        ends = ["dummy", "dummy"] if dummies else []
        return ends + list(pattern) if end == "left" else list(pattern) + ends

    monkeypatch.setattr(diffpair, "row_order", one_end)
    primitive, cell = pair("ABBA", 4, 2)
    measured = readback.units(cell)
    other = "right" if end == "left" else "left"
    assert (measured["dummy"][end], measured["dummy"][other]) == (4, 0)
    with pytest.raises(ReadbackError, match=rf"dummy\.{other}: expected 2, measured 0"):
        checks.check(primitive, cell)


def test_a_second_row_is_reported():
    primitive, cell = pair("AB", 1, 0)
    unit = next(instance for instance in cell.each_inst() if instance.property(1) == "A")
    unit.transform(db.Trans(db.Vector(0, 20000)))
    with pytest.raises(ReadbackError):
        checks.check(primitive, cell)


@pytest.mark.parametrize("other, figure", [(Mosfet(w=0.8, nf=2), "w"), (Mosfet(w=1.2, nf=2), "w"), (Mosfet(w=1.0, l=0.15, nf=2), "l")])
def test_unequal_fingers_are_reported(other, figure):
    layout = tech.new_layout()
    top = layout.create_cell("mixed")
    Mosfet(w=1.0, nf=2).place(top, (0.0, 0.0))
    other.place(top, (10.0, 0.0))
    with pytest.raises(ReadbackError, match=rf"unequal {figure}"):
        readback.mosfet(top)


def test_mixed_n_and_p_fails():
    layout = tech.new_layout()
    top = layout.create_cell("mixed")
    Mosfet(w=1.0, nf=2).place(top, (0.0, 0.0))
    Mosfet(device="sg13_lv_pmos", w=1.0, nf=2).place(top, (10.0, 0.0))
    with pytest.raises(ReadbackError, match="mixes n and p"):
        readback.mosfet(top)


def test_cell_without_gates_fails():
    layout = tech.new_layout()
    with pytest.raises(ReadbackError, match="no gate"):
        readback.mosfet(layout.create_cell("empty"))


# files


def test_read_back_from_file(tmp_path):
    path, _ = Mosfet(w=2.8, nf=4).write(tmp_path)
    cell = readback.read_gds(path)
    gc.collect()
    readback.compare({"fingers": 4, "w": 2.8, "l": 0.13}, readback.mosfet(cell))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ReadbackError, match="no such GDS file"):
        readback.read_gds(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"\x00\x06\x00\x02\x02\x58garbled" * 7, b"not a layout\n", b""])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(ReadbackError, match="garbled.gds"):
        readback.read_gds(path)


def test_two_top_cells_fail(tmp_path):
    layout = tech.new_layout()
    Mosfet(w=1.0).layout(layout)
    Mosfet(w=2.8).layout(layout)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(ReadbackError, match="2 top cells"):
        readback.read_gds(path)
    assert readback.read_gds(path, Mosfet(w=2.8).name).name == Mosfet(w=2.8).name
    with pytest.raises(ReadbackError, match="no cell named nokit"):
        readback.read_gds(path, "nokit")


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    tech.new_layout().write(str(path))
    with pytest.raises(ReadbackError, match="0 top cells"):
        readback.read_gds(path)


@pytest.mark.parametrize("offset", [-3.0, 3.0])
def test_centroid_at_the_pattern_offset(offset):
    measured = {"A": {"centroid": (10.0 + offset, 1.5)}, "B": {"centroid": (10.0, 1.5)}}
    readback.centroid_match(measured, offset=offset)
    with pytest.raises(ReadbackError, match="^centroid x:"):
        readback.centroid_match(measured, offset=-offset)
    with pytest.raises(ReadbackError, match="^centroid x:"):
        readback.centroid_match(measured, offset=offset + GRID)


class FakeWiring:
    """Nets by layer alone, to put one unit's gate and diffusion on chosen nets."""

    def __init__(self, gate, diffusion):
        self.nets = {"GatPoly": gate, "sd": diffusion}

    def net(self, layer, x, y):
        return self.nets[layer]


@pytest.mark.parametrize("gate, diffusion, found", [
    ("VSS", "VSS", ("dummy", "dummy")), ("VDD", "VDD", ("dummy", "dummy")),
    ("ga", "db", ("A", "replica")), ("gb", "da", ("B", "replica")),
])
def test_role_of_one_unit(gate, diffusion, found):
    assert readback._role(FakeWiring(gate, diffusion), [db.Box(0, 0, 130, 1000)], "unit") == found


@pytest.mark.parametrize("gate, diffusion, message", [
    ("VSS", "sa", "a dummy with its gate on VSS, but its diffusion reaches sa"),
    ("VDD", "VSS", "a dummy with its gate on VDD, but its diffusion reaches VSS"),
    ("ga", "da", "gate on ga, but its sources and drains reach da"),
    ("ga", None, "a source or drain reaches no labelled port"),
    (None, "VSS", "its gates reach None, not one labelled port"),
])
def test_role_of_a_miswired_unit_fails(gate, diffusion, message):
    with pytest.raises(ReadbackError, match=message):
        readback._role(FakeWiring(gate, diffusion), [db.Box(0, 0, 130, 1000)], "unit")
