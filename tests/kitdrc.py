"""The kit's KLayout DRC deck run once over a row of test layouts, with a control that must be flagged."""

import os
import signal
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from critra import draw, tech
from critra.guardring import GuardRing

PITCH = 30.0  # um between cases, past the reach of every rule but latch-up
TIME_OUT = 300  # s, against some 20 s for one run


def run_in_group(command: list[str], time_out: float) -> str:
    """Run command in its own process group, so a time-out also ends the klayout it starts."""
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        return process.communicate(timeout=time_out)[0]
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail(f"the kit's DRC run did not finish within {time_out} s")


def items(path: Path, top: str, run_dir: Path) -> list[tuple[str, str, db.DBox]]:
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's DRC deck cannot be found"
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    assert deck.is_file(), f"the kit's DRC runner {deck} is missing"
    # --density_thr sets the thread count of every deck the runner starts, not only density's
    command = [sys.executable, str(deck), f"--path={path}", f"--topcell={top}", f"--run_dir={run_dir}",
               "--no_density", "--mp=1", "--density_thr=1"]
    output = run_in_group(command, TIME_OUT)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    assert len(reports) == 1, f"no merged DRC report in {run_dir}:\n{output[-3000:]}"

    report = rdb.ReportDatabase("drc")
    report.load(str(reports[0]))
    assert sum(1 for _ in report.each_category()) > 0, "the DRC report holds no rule categories"
    found = []
    for item in report.each_item():
        box = db.DBox()
        for value in item.each_value():
            for kind in ("box", "polygon", "edge_pair", "edge"):
                if getattr(value, f"is_{kind}")():
                    box += getattr(value, kind)().bbox()
        found.append((report.category_by_id(item.category_id()).name(), report.cell_by_id(item.cell_id()).name(), box))
    return found


class Run:
    """Cases side by side, each in a cell of its own, and a Metal1 strip one grid step under M1.a after them."""

    def __init__(self, name: str, cases: list, folder: Path):
        layout = tech.new_layout()
        top = layout.create_cell(name)
        x = 0.0
        for index, (primitive, ring) in enumerate(cases):
            case = layout.create_cell(f"case_{index}")
            placed = primitive.place(case)
            if ring:
                GuardRing(around=placed, kind=ring).place(case)
            left = case.dbbox().left
            top.insert(db.DCellInstArray(case.cell_index(), db.DTrans(x - left, 0.0)))
            x += case.dbbox().width() + PITCH
        self.control = (x, 0.0, x + tech.rule("M1_a") - tech.rule("grid"), 2.0)
        draw.rect(top, "Metal1", *self.control)
        gds = folder / f"{name}.gds"
        layout.write(str(gds))
        self.items = items(gds, name, folder / "run")

    def in_control(self, item) -> bool:
        return item[0] == "M1.a" and item[2].inside(db.DBox(*self.control).enlarged(tech.rule("grid")))

    def assert_control_flagged(self) -> None:
        assert any(self.in_control(item) for item in self.items), \
            "the kit's deck did not flag the narrow Metal1 control, so it did not check this layout"

    def assert_clean(self) -> None:
        violations = [item for item in self.items if not self.in_control(item)]
        assert not violations, "DRC violations: " + "; ".join(f"{rule} in {cell} at {box}" for rule, cell, box in violations)
