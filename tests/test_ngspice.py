import shutil
from pathlib import Path

import pytest

from critra import ngspice, tech

CASES = Path(__file__).resolve().parent / "cases"


def deck(name: str) -> str:
    return (CASES / name).read_text()


# runs

def test_two_figures_read_back(tmp_path):
    output = ngspice.run(tmp_path, deck("ngspice_figures.sp"))
    assert ngspice.figures(output) == {"gain": pytest.approx(0.75), "current": pytest.approx(3e-4)}
    assert (tmp_path / "deck.sp").is_file() and (tmp_path / ".spiceinit").is_file()
    assert (tmp_path / "run.log").read_text() == output


def test_deck_and_log_names(tmp_path):
    ngspice.run(tmp_path, deck("ngspice_figures.sp"), "sp.sp", log="sp.sp.log")
    assert (tmp_path / "sp.sp").is_file() and (tmp_path / "sp.sp.log").is_file()
    assert not (tmp_path / "run.log").exists()


@pytest.mark.parametrize("case, line", [
    ("ngspice_error_start.sp", "error: the bench refused its bias"),
    ("ngspice_error_inside.sp", "bias check: Error, M1 carries no current"),
])
def test_error_line_fails(tmp_path, case, line):
    with pytest.raises(ngspice.SimulationError, match="ngspice exit 0") as raised:
        ngspice.run(tmp_path, deck(case))
    assert raised.value.lines == [line]


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice exit 3: no message, see run.log"):
        ngspice.run(tmp_path, deck("ngspice_exit.sp"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    assert shutil.which("ngspice") is None
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.run(tmp_path, deck("ngspice_figures.sp"))


def test_time_out_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="did not finish in 1 s"):
        ngspice.run(tmp_path, deck("ngspice_endless.sp"), timeout=1)


# corners and model sections

def test_locked_corners():
    found = ngspice.corners()
    assert [corner["name"] for corner in found] == ["tt", "slow_hot", "fast_cold", "fast_hot"]


@pytest.mark.parametrize("case, message", [
    ("no_such_limits.toml", "no such file"),
    ("ngspice_limits_no_corner.toml", r"no \[\[corner\]\] entries"),
    ("ngspice_limits_no_temp.toml", "corner tt has no temp"),
    ("ngspice_limits_garbled.toml", "ngspice_limits_garbled.toml: "),
])
def test_corners_refused(case, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.corners(CASES / case)


def test_header_takes_typ_without_res_and_cap():
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    assert ngspice.header(corner).splitlines() == [
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".param vdd=1.2",
    ]


def test_header_sections():
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    corner = {"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"}
    assert ngspice.header(corner, ("mos", "res")).splitlines()[:2] == [
        f".lib {models / 'cornerMOSlv.lib'} mos_ss", f".lib {models / 'cornerRES.lib'} res_wcs"]
    assert ngspice.header(corner, ("mos",)).splitlines()[1] == ".temp 85"
    with pytest.raises(ngspice.SimulationError, match="model section 'ind'"):
        ngspice.header(corner, ("mos", "ind"))


# printed figures

def test_figures_keep_the_last_value():
    output = deck("ngspice_output.txt")
    assert ngspice.figures(output) == {"gain": 2.5, "supply": -3e-4, "current": 3e-4}
    assert ngspice.figures(output, every=True) == {"gain": [1.5, 2.5], "supply": [-3e-4], "current": [3e-4]}


@pytest.mark.parametrize("output, last", [("gain = 1.5\ngain = 2.5\n", 2.5), ("gain = 2.5\ngain = 1.5\n", 1.5)])
def test_figures_last_in_either_order(output, last):
    assert ngspice.figures(output) == {"gain": last}


@pytest.mark.parametrize("line", ["gain = abc", "gain = information", "gain = 1.5 dB", "2gain = 1.5"])
def test_word_value_is_not_a_figure(line):
    assert ngspice.figures(f"{line}\nsupply = 1e-3\n") == {"supply": 1e-3}


@pytest.mark.parametrize("line, message", [
    ("gain = 1.5.2", "not a number"),
    ("gain = -", "not a number"),
    ("gain = 1.2e-0x3", "not a number"),
    ("gain = 1.5,2.0", "not a number"),
    ("gain = nan", "not a finite number"),
    ("gain = -inf", "not a finite number"),
    ("gain = 1e999", "not a finite number"),
])
def test_garbled_figure_fails(line, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.figures(f"supply = 1e-3\n{line}\n")
