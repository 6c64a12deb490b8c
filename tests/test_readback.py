import gc

import klayout.db as db
import pytest

from critra import readback, tech
from critra.mosfet import Mosfet
from critra.readback import ReadbackError

GRID = tech.rule("grid")


def composite(pattern: str, unit: Mosfet, dummy: Mosfet | None = None, shift: dict | None = None) -> db.Cell:
    """Units in a row at a 10 um pitch, each instance tagged with its role."""
    layout = tech.new_layout()
    top = layout.create_cell("pair")
    top.owner = layout
    roles = (["dummy"] if dummy else []) + list(pattern) + (["dummy"] if dummy else [])
    for index, role in enumerate(roles):
        device = dummy if role == "dummy" else unit
        dx, dy = (shift or {}).get(index, (0.0, 0.0))
        cell = device.layout(layout)
        instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(10.0 * index + dx, dy)))
        instance.set_property(1, role)
    return top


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


@pytest.mark.parametrize("pattern, fingers", [("AB", 1), ("ABBA", 2), ("ABBAABBA", 4)])
def test_common_centroid_pair_matches(pattern, fingers):
    unit = Mosfet(w=1.0, nf=fingers)
    dummy = Mosfet(w=1.0, nf=1, joined=True)
    mirrored = composite(pattern, unit, dummy) if pattern != "AB" else composite(pattern, unit)
    measured = readback.units(mirrored)
    count = pattern.count("A") * fingers
    readback.compare({"A": {"fingers": count, "w": 1.0, "l": 0.13}, "B": {"fingers": count, "w": 1.0, "l": 0.13},
                      "dummy": {"fingers": 0 if pattern == "AB" else 2}}, measured)
    if pattern != "AB":
        readback.centroid_match(measured)
    else:
        with pytest.raises(ReadbackError, match="^centroid x"):
            readback.centroid_match(measured)


@pytest.mark.parametrize("shift, axis", [((GRID, 0.0), "x"), ((-GRID, 0.0), "x"), ((0.0, GRID), "y"), ((0.0, -GRID), "y")])
def test_unit_moved_one_grid_step_fails(shift, axis):
    # units 0 and 3 are A, so moving unit 3 moves A's centroid by half a grid step
    measured = readback.units(composite("ABBA", Mosfet(w=1.0, nf=2), shift={3: shift}))
    with pytest.raises(ReadbackError, match=rf"^centroid {axis}:"):
        readback.centroid_match(measured)


def test_centroid_lies_at_the_gates():
    measured = readback.units(composite("AB", Mosfet(w=1.0, nf=1)))
    gate = Mosfet(w=1.0, nf=1).gate_x(0) + 0.13 / 2
    assert measured["A"]["centroid"] == pytest.approx((gate, 0.5), abs=1e-9)
    assert measured["B"]["centroid"] == pytest.approx((gate + 10.0, 0.5), abs=1e-9)


# units and fingers


def test_units_count_dummies():
    measured = readback.units(composite("ABBA", Mosfet(w=2.8, nf=4), Mosfet(w=2.8, nf=2, joined=True)))
    assert measured["dummy"]["fingers"] == 4
    assert measured["dummy"]["units"] == 2
    assert measured["A"]["units"] == 2


@pytest.mark.parametrize("pattern", ["AA", "BB"])
def test_pair_without_a_role_fails(pattern):
    with pytest.raises(ReadbackError, match="no unit with role"):
        readback.units(composite(pattern, Mosfet(w=1.0, nf=1)))


def test_unknown_role_fails():
    top = composite("AB", Mosfet(w=1.0, nf=1))
    next(top.each_inst()).set_property(1, "C")
    with pytest.raises(ReadbackError, match="role 'C'"):
        readback.units(top)


@pytest.mark.parametrize("other, figure", [(Mosfet(w=0.8, nf=2), "w"), (Mosfet(w=1.2, nf=2), "w"), (Mosfet(w=1.0, l=0.15, nf=2), "l")])
def test_unequal_fingers_are_reported(other, figure):
    layout = tech.new_layout()
    top = layout.create_cell("mixed")
    Mosfet(w=1.0, nf=2).place(top, (0.0, 0.0))
    other.place(top, (10.0, 0.0))
    with pytest.raises(ReadbackError, match=rf"unequal {figure}"):
        readback.mosfet(top)


def test_unequal_units_of_one_role_are_reported():
    top = composite("AB", Mosfet(w=1.0, nf=1))
    cell = Mosfet(w=0.8, nf=1).layout(top.layout())
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(30.0, 0.0))).set_property(1, "A")
    with pytest.raises(ReadbackError, match="role A: fingers of unequal w"):
        readback.units(top)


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
