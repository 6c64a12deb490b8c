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
