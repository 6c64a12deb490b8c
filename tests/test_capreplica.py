import pytest

from critra import checks, readback, tech
from critra.capreplica import CapReplica
from critra.mosfet import Mosfet
from critra.primitive import ParameterError
from critra.ringed import Ringed

M1 = Mosfet(w=2.8, l=0.13, nf=32)


@pytest.mark.parametrize("like, fingers", [(Mosfet(w=0.3, nf=1), 1), (M1, 16), (Mosfet(w=1.0, l=0.2, nf=8), 3)])
def test_finger_geometry_follows_the_original(like, fingers):
    replica = CapReplica(like=like, fingers=fingers)
    measured = readback.mosfet(replica.layout(tech.new_layout()))
    original = readback.mosfet(like.layout(tech.new_layout()))
    assert measured["fingers"] == fingers
    assert (measured["w"], measured["l"]) == (original["w"], original["l"])


def test_drain_and_source_are_one_net_in_the_netlist():
    text = CapReplica(like=M1, fingers=16).to_spice()
    assert "XM1 D G D B sg13_lv_nmos w=44.8u l=0.13u ng=16" in text


def test_ringed_replica_takes_the_ring_as_bulk():
    cell = Ringed(inner=CapReplica(like=M1, fingers=16), label="capreplica")
    assert cell.ports == ("D", "G", "VSS")
    assert "XCN D G D VSS sg13_lv_nmos w=44.8u" in cell.to_spice()
    checks.check(cell, cell.layout(tech.new_layout()))


def test_wrong_finger_count_fails_readback():
    drawn = CapReplica(like=M1, fingers=15)
    with pytest.raises(readback.ReadbackError, match="fingers: expected 16, measured 15"):
        checks.check(CapReplica(like=M1, fingers=16), drawn.layout(tech.new_layout()))


@pytest.mark.parametrize("fingers", [0, -2, 1.5])
def test_bad_finger_count(fingers):
    with pytest.raises(ParameterError, match="^fingers "):
        CapReplica(like=M1, fingers=fingers).check()


def test_ringed_cell_with_a_cut_ring_fails():
    import klayout.db as db

    from critra import draw

    cell_def = Ringed(inner=Mosfet(w=1.0, nf=4), label="ring_mosfet")
    cell = cell_def.layout(tech.new_layout())
    x1, y1, x2, y2 = readback.ring(cell, "ptap")["outer"]
    slot = db.Region(db.DBox(x2 - 1.0, (y1 + y2) / 2, x2 + 1.0, (y1 + y2) / 2 + tech.rule("grid")).to_itype(tech.DBU))
    flat = cell.layout().create_cell("flat")
    flat.copy_tree(cell)
    flat.flatten(True)
    for name in ("Activ", "Metal1", "pSD"):
        layer = draw.index(flat.layout(), name)
        region = db.Region(flat.shapes(layer)) - slot
        flat.shapes(layer).clear()
        flat.shapes(layer).insert(region)
    flat.name = "cut"
    with pytest.raises(readback.ReadbackError, match="ring: gap"):
        checks.check(Ringed(inner=Mosfet(w=1.0, nf=4), label="cut"), flat)


@pytest.mark.parametrize("device, widest", [("sg13_lv_pmos", 18.44), ("sg13_lv_nmos", 18.75)])
def test_lone_device_on_a_strip_stops_at_the_latch_up_reach(device, widest):
    for inner in (Mosfet(device=device, w=widest, nf=2), CapReplica(like=Mosfet(device=device, w=widest), fingers=2)):
        Ringed(inner=inner, kind="").check()
    wider = round(widest + tech.rule("grid"), 6)
    for inner in (Mosfet(device=device, w=wider, nf=2), CapReplica(like=Mosfet(device=device, w=wider), fingers=2)):
        with pytest.raises(ParameterError, match=rf"^w {wider:g} um: .*use w of at most {widest:g} um"):
            Ringed(inner=inner, kind="").check()
