import re

import pytest

from critra import readback, tech
from critra.mosfet import Mosfet
from critra.primitive import ParameterError

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = [(0.3, 1), (0.3, 32), (1.0, 4), (2.8, 1), (2.8, 4), (2.8, 32)]


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("w, nf", SIZES)
def test_readback_equals_parameters(device, w, nf):
    mosfet = Mosfet(device=device, w=w, l=0.13, nf=nf)
    measured = readback.mosfet(mosfet.layout())
    readback.compare({"fingers": nf, "w": w, "l": 0.13, "device": device}, measured)
    assert measured["fingers"] == nf


@pytest.mark.parametrize("l", [0.13, 0.2, 0.5])
def test_readback_of_length(l):
    measured = readback.mosfet(Mosfet(w=1.0, l=l, nf=4).layout())
    readback.compare({"fingers": 4, "w": 1.0, "l": l}, measured)


def test_readback_of_placed_instances():
    layout = tech.new_layout()
    top = layout.create_cell("two_devices")
    wide = Mosfet(w=2.8, nf=4)
    narrow = Mosfet(device="sg13_lv_pmos", w=0.3, nf=1)
    first = wide.place(top, (0.0, 0.0))
    second = narrow.place(top, (20.0, 5.0), mirror=True)

    readback.compare({"fingers": 4, "w": 2.8, "l": 0.13, "device": "sg13_lv_nmos"}, readback.mosfet(first.instance))
    readback.compare({"fingers": 1, "w": 0.3, "l": 0.13, "device": "sg13_lv_pmos"}, readback.mosfet(second.instance))


@pytest.mark.parametrize("w, nf", [(0.3, 1), (1.0, 4), (2.8, 32)])
def test_spice_carries_total_width_length_and_fingers(w, nf):
    text = Mosfet(w=w, l=0.13, nf=nf).to_spice()
    line = next(line for line in text.splitlines() if line.startswith("X"))
    values = dict(re.findall(r"(\w+)=([0-9.]+)u?", line))
    assert float(values["w"]) == pytest.approx(w * nf)
    assert float(values["l"]) == pytest.approx(0.13)
    assert int(values["ng"]) == nf


@pytest.mark.parametrize("fields, parameter", [
    ({"nf": 0}, "nf"),
    ({"w": 0.1}, "w"),
    ({"w": 0.25}, "w"),
    ({"w": 0.295}, "w"),
    ({"l": 0.12}, "l"),
    ({"l": 0.125}, "l"),
    ({"device": "nokit_nmos"}, "device"),
    ({"w": 1.002}, "w"),
])
def test_bad_input_names_the_parameter(fields, parameter):
    with pytest.raises(ParameterError, match=rf"^{parameter} "):
        Mosfet(**fields).check()


def test_contact_width_is_named():
    with pytest.raises(ParameterError, match=r"0\.3 um"):
        Mosfet(w=0.25).check()


def test_drain_strap_up_to_the_slit_width():
    # the strap grows in steps of one contact pitch: 29.84 um tall up to w = 30.215 um, 30.18 um from 30.22 um
    Mosfet(w=30.215, nf=64).check()
    Mosfet(w=32.5, nf=60).check()
    for wider in (Mosfet(w=30.22, nf=64), Mosfet(w=32.5, nf=61)):
        with pytest.raises(ParameterError, match=r"^w .* fingers in one unit: its Metal2 drain strap .* \(Slt\.c\)"):
            wider.check()


# every vertex on the drawing grid, also where l is an odd number of grid steps

def off_grid(cell) -> list:
    layout = cell.layout()
    step = round(tech.rule("grid") / layout.dbu)
    found = []
    for index in layout.layer_indexes():
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                continue
            polygon = shape.shape().polygon.transformed(shape.trans())
            found += [(layout.get_info(index).to_s(), point) for point in polygon.each_point_hull() if point.x % step or point.y % step]
    return found


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("l, nf", [(0.135, 1), (0.135, 3), (0.255, 2), (1.995, 1), (0.13, 4)])
def test_every_vertex_lies_on_the_grid(device, l, nf):
    from critra.capreplica import CapReplica
    from critra.diffpair import DiffPair
    from critra.ringed import Ringed

    for primitive in (Ringed(inner=Mosfet(device=device, w=0.3, l=l, nf=nf), kind="ptap"),
                      Ringed(inner=CapReplica(like=Mosfet(device=device, w=0.5, l=l), fingers=nf), kind=""),
                      DiffPair(device=device, w=0.3, l=l, nf=nf, pattern="AB", dummies=1, ring="ntap")):
        cell = primitive.layout(tech.new_layout())
        assert off_grid(cell) == [], primitive.name


def test_odd_length_contact_sits_on_the_grid_below_the_middle():
    device = Mosfet(w=0.3, l=0.135, nf=1)
    assert device.gate_x(0) + device.l / 2 == pytest.approx(device.gate_centre(0) + 0.0025)
    assert Mosfet(w=0.3, l=0.14, nf=1).gate_centre(0) == pytest.approx(Mosfet(w=0.3, l=0.14, nf=1).gate_x(0) + 0.07)
