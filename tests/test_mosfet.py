import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from critra import draw, readback, tech
from critra.guardring import GuardRing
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


# Kit DRC on small devices, each in its own ring, in one run

DRC_CASES = [
    (Mosfet(device="sg13_lv_nmos", w=0.3, nf=1), "ptap"),
    (Mosfet(device="sg13_lv_nmos", w=1.0, nf=4), "ptap"),
    (Mosfet(device="sg13_lv_nmos", w=2.8, nf=4), "ptap"),
    (Mosfet(device="sg13_lv_pmos", w=0.3, nf=1), "ntap"),
    (Mosfet(device="sg13_lv_pmos", w=1.0, nf=4), "ntap"),
]
PITCH = 30.0


def control_box() -> tuple[float, float, float, float]:
    """A Metal1 strip one grid step narrower than M1.a, past the last case."""
    x = PITCH * len(DRC_CASES)
    return (x, 0.0, x + tech.rule("M1_a") - tech.rule("grid"), 2.0)


def drc_items(path: Path, top: str, run_dir: Path) -> list[tuple[str, str, db.DBox]]:
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    assert deck.is_file(), f"the kit's DRC runner {deck} is missing"
    command = [sys.executable, str(deck), f"--path={path}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density", "--mp=1"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    assert len(reports) == 1, f"no merged DRC report in {run_dir}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"

    report = rdb.ReportDatabase("drc")
    report.load(str(reports[0]))
    assert sum(1 for _ in report.each_category()) > 0, "the DRC report holds no rule categories"
    items = []
    for item in report.each_item():
        category = report.category_by_id(item.category_id()).name()
        cell = report.cell_by_id(item.cell_id()).name()
        box = db.DBox()
        for value in item.each_value():
            for kind in ("box", "polygon", "edge_pair", "edge"):
                if getattr(value, f"is_{kind}")():
                    box += getattr(value, kind)().bbox()
        items.append((category, cell, box))
    return items


@pytest.fixture(scope="module")
def drc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mosfet_drc")
    layout = tech.new_layout()
    top = layout.create_cell("mosfet_drc")
    for index, (device, kind) in enumerate(DRC_CASES):
        case = layout.create_cell(f"case_{index}")
        placed = device.place(case)
        GuardRing(around=placed, kind=kind).place(case)
        top.insert(db.DCellInstArray(case.cell_index(), db.DTrans(PITCH * index, 0.0)))
    draw.rect(top, "Metal1", *control_box())
    gds = folder / "mosfet_drc.gds"
    layout.write(str(gds))
    return drc_items(gds, top.name, folder / "run")


def test_drc_flags_the_control(drc_run):
    control = db.DBox(*control_box()).enlarged(tech.rule("grid"))
    flagged = [item for item in drc_run if item[0] == "M1.a" and item[2].inside(control)]
    assert flagged, "the kit's deck did not flag the narrow Metal1 control, so it did not check this layout"


def test_drc_clean(drc_run):
    control = db.DBox(*control_box()).enlarged(tech.rule("grid"))
    violations = [item for item in drc_run if not (item[0] == "M1.a" and item[2].inside(control))]
    assert not violations, "DRC violations: " + "; ".join(f"{rule} in {cell} at {box}" for rule, cell, box in violations)
