import klayout.db as db
import pytest

from critra import checks, readback, tech
from critra.core import CLEAR, LnaCore, free_x
from critra.mosfet import Mosfet
from critra.primitive import ParameterError


def test_netlist_crosses_the_replicas():
    text = LnaCore(m1=Mosfet(w=2.8, nf=32), cn_fingers=16).to_spice()
    lines = text.splitlines()
    assert lines[0] == ".subckt lna_core ga gb da db sa sb VSS"
    assert "XCNa db ga db VSS sg13_lv_nmos w=44.8u l=0.13u ng=16" in lines
    assert "XCNb da gb da VSS sg13_lv_nmos w=44.8u l=0.13u ng=16" in lines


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
    replicas = readback.units(cell.layout().cell("lna_core_cn"))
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
    cell.layout().cell("lna_core_cn").name = "renamed"
    with pytest.raises(readback.ReadbackError, match="replica row"):
        checks.check(core, cell)


def test_replica_fingers_must_split_over_the_pattern():
    with pytest.raises(ParameterError, match="^cn_fingers "):
        LnaCore(m1=Mosfet(w=1.0, nf=8), cn_fingers=3).check()


def test_free_x_keeps_clear_of_taken_stubs_either_side():
    assert abs(free_x([5.0], 4.0, 6.0) - 5.0) >= CLEAR
    assert abs(free_x([4.8], 4.0, 7.0) - 4.8) >= CLEAR
    assert abs(free_x([6.2], 4.0, 7.0) - 6.2) >= CLEAR
    with pytest.raises(ParameterError):
        free_x([4.5, 5.5], 4.5, 5.5)
