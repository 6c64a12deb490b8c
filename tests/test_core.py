import klayout.db as db
import pytest

from critra import checks, draw, readback, tech
from critra.core import CLEAR, LnaCore, free_x
from critra.mosfet import Mosfet
from critra.primitive import ParameterError


def test_netlist_crosses_the_replicas():
    text = LnaCore(m1=Mosfet(w=2.8, nf=32), cn_fingers=16).to_spice()
    lines = text.splitlines()
    assert lines[0] == ".subckt lna_core ga gb da db sa sb VSS"
    assert "XCNa db ga db VSS sg13_lv_nmos w=44.8u l=0.13u ng=16 rfmode=1" in lines
    assert "XCNb da gb da VSS sg13_lv_nmos w=44.8u l=0.13u ng=16 rfmode=1" in lines


def test_sizes_file_sets_the_core(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text('[M1]\nw = 1.0\nl = 0.13\nnf = 8\n[CN]\nfingers = 4\n[core]\npattern = "ABBA"\ndummies = 1\n')
    core = LnaCore.from_sizes(sizes)
    assert (core.m1.nf, core.m1.w, core.cn_fingers, core.dummies) == (8, 1.0, 4, 1)


@pytest.mark.parametrize("m1, fingers, dummies", [(Mosfet(w=0.3, nf=2), 2, 0), (Mosfet(w=1.0, nf=8), 4, 1), (Mosfet(w=2.8, nf=32), 16, 2)])
def test_readback_of_both_rows(m1, fingers, dummies):
    core = LnaCore(m1=m1, cn_fingers=fingers, dummies=dummies)
    cell = core.layout(tech.new_layout())
    checks.check(core, cell)
    pair, replicas = readback.rows(cell)
    assert (pair["kind"], replicas["kind"]) == ("pair", "replica")
    assert replicas["A"]["fingers"] == fingers


def test_replica_row_moved_off_centre_fails():
    core = LnaCore(m1=Mosfet(w=1.0, nf=8), cn_fingers=4, dummies=1)
    cell = core.layout(tech.new_layout())
    row = cell.layout().cell("lna_core_cn")
    unit = next(instance for instance in row.each_inst() if instance.property(1) == "B")
    unit.transform(db.Trans(db.Vector(-5, 0)))
    with pytest.raises(readback.ReadbackError, match="centroid x"):
        checks.check(core, cell)


def test_missing_replica_row_fails():
    core = LnaCore(m1=Mosfet(w=1.0, nf=8), cn_fingers=4, dummies=1)
    cell = core.layout(tech.new_layout())
    row = cell.layout().cell("lna_core_cn")
    next(instance for instance in cell.each_inst() if instance.cell_index == row.cell_index()).delete()
    with pytest.raises(readback.ReadbackError, match="expected the pair below the replicas"):
        checks.check(core, cell)


def test_replica_plates_on_their_own_side_fail():
    core = LnaCore(m1=Mosfet(w=1.0, nf=8), cn_fingers=4, dummies=1)
    cell = core.layout(tech.new_layout())
    for metal in ("Metal4",):
        shapes = cell.shapes(draw.index(cell.layout(), metal, "text"))
        for shape in list(shapes.each()):
            shape.text_string = {"da": "db", "db": "da"}.get(shape.text_string, shape.text_string)
    with pytest.raises(readback.ReadbackError, match="sources and drains reach"):
        checks.check(core, cell)


def test_core_refuses_a_p_device():
    with pytest.raises(ParameterError, match="^m1.device sg13_lv_pmos"):
        LnaCore(m1=Mosfet(device="sg13_lv_pmos", w=1.0, nf=8), cn_fingers=4).check()


def test_replica_fingers_must_split_over_the_pattern():
    with pytest.raises(ParameterError, match="^cn_fingers "):
        LnaCore(m1=Mosfet(w=1.0, nf=8), cn_fingers=3).check()


def test_free_x_keeps_clear_of_taken_stubs_either_side():
    assert round(abs(free_x([5.0], 4.0, 6.0) - 5.0), 6) >= CLEAR
    assert round(abs(free_x([4.8], 4.0, 7.0) - 4.8), 6) >= CLEAR
    assert round(abs(free_x([6.2], 4.0, 7.0) - 6.2), 6) >= CLEAR
    with pytest.raises(ParameterError):
        free_x([4.5, 5.5], 4.5, 5.5)


# free_x: nearest the middle, not just clear

@pytest.mark.parametrize("taken, expected", [
    # middle 5.5 blocked from 4.7 to 5.9: 5.9 is 0.4 off the middle, 4.7 is 0.8
    ([5.3], 5.9),
    ([5.7], 5.1),
])
def test_free_x_takes_the_nearer_side(taken, expected):
    assert free_x(taken, 4.0, 7.0) == expected


@pytest.mark.parametrize("taken, low, high, expected", [
    ([], 4.0, 7.0, 5.5),
    ([4.6, 6.4], 4.0, 7.0, 5.5),
    ([], 4.03, 5.03, 4.53),
    ([], 4.0, 6.1, 5.05),
])
def test_free_x_keeps_a_free_middle(taken, low, high, expected):
    assert free_x(taken, low, high) == expected


# Candidates are searched from low upwards and sorted by distance with a stable sort,
# so of two points equally far from the middle the lower x is returned.
@pytest.mark.parametrize("taken, expected", [
    # blocked from 4.6 to 6.4: both ends are 0.9 off the middle
    ([5.2, 5.8], 4.6),
    # blocked from 4.9 to 6.1: both ends are exactly CLEAR from the stub and 0.6 off the middle
    ([5.5], 4.9),
])
def test_free_x_breaks_a_tie_to_the_left(taken, expected):
    assert free_x(taken, 4.0, 7.0) == expected


def test_core_reach_is_taken_to_its_own_ring():
    # a tall M1 needs no tie strip in the core, whose ptap ring holds both rows
    LnaCore(m1=Mosfet(w=20.0, nf=8), cn_fingers=4, dummies=1).check()
    LnaCore(m1=Mosfet(w=36.0, nf=8), cn_fingers=4, dummies=1).check()
    with pytest.raises(ParameterError, match=r"^w 36 um: the middle of the diffusion lies .* from the ptap ring"):
        LnaCore(m1=Mosfet(w=36.0, nf=128), cn_fingers=64, pattern="ABBAABBA", dummies=1).check()


@pytest.mark.parametrize("nf", [0, -2])
def test_core_finger_count_is_named(nf):
    with pytest.raises(ParameterError, match=rf"^m1.nf {nf}: "):
        LnaCore(m1=Mosfet(w=1.0, nf=nf), cn_fingers=4).check()
