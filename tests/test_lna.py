"""The LNA cell's netlist writer, its sizes file, and the op bench's power against the bias's branch currents."""

import re
import sys
from pathlib import Path

import pytest

from critra import bias as biasing
from critra import lna
from critra.primitive import ParameterError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "lna_sizes.toml"
SIZES = ROOT / "design" / "lna" / "sizes.toml"
sys.path.insert(0, str(ROOT / "design" / "lna"))
import bias_study  # noqa: E402
import size  # noqa: E402


def device_lines(text: str) -> list[str]:
    body = text.strip().splitlines()
    assert body[0].startswith(".subckt lna ") and body[-1] == ".ends lna"
    return body[1:-1]


def test_ports_in_order():
    text = lna.netlist(lna.load(CASE))
    assert text.splitlines()[0] == ".subckt lna inp inn outp outn VDD VSS"


def test_one_instance_per_finger_crossed_replicas():
    design = lna.load(CASE)
    lines = device_lines(lna.netlist(design))
    for name, count, nets in (("M1a", 20, "da ga sa"), ("M1b", 20, "db gb sb"), ("CNa", 10, "db ga db"),
                              ("CNb", 10, "da gb da")):
        found = [line for line in lines if line.startswith(f"X{name}[")]
        assert len(found) == count
        assert all(f" {nets} VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0" in line for line in found)
    assert lines[0].startswith("XM1a[19] ")


def test_no_ideal_element_and_no_multiplier_on_our_spirals():
    for design in (lna.load(CASE), lna.load(SIZES)):
        for line in device_lines(lna.netlist(design)):
            assert line.startswith("X"), line
            if re.search(r"\binductor3?\b", line):
                assert " m=" not in line
            else:
                assert re.search(r"\bm=1\b", line), line


def test_spirals_written_as_the_deck_measures_them():
    design = lna.load(CASE)
    text = lna.netlist(design)
    expected = design.spiral("ls").instance_line({"LA": "sa", "LC": "stap", "LB": "sb", "SUB": "VSS"}, "XLs")
    assert expected in text.splitlines()
    assert "XLga ina ga VSS inductor " in text and "XLgb inb gb VSS inductor " in text


def test_sizes_round_trip_with_and_without_bias(tmp_path):
    for source in (CASE, SIZES):
        design = lna.load(source)
        copy = tmp_path / "sizes.toml"
        copy.write_text(lna.dump(design, "written by a test"))
        assert lna.load(copy) == design
        assert lna.netlist(lna.load(copy)) == lna.netlist(design)


def test_committed_sizes_carry_the_bias():
    design = lna.load(SIZES)
    assert isinstance(design.bias, biasing.Bias)
    assert any(line.startswith("XMbm0 vbias vbias") for line in lna.netlist(design).splitlines())


@pytest.mark.parametrize("old, new, message", [
    ("nf = 20", "", "no nf"),
    ("cout = { w = 14.09, l = 14.09 }", "", "no cout"),
    ("w = 2.5", 'w = "wide"', "could not convert|wide"),
])
def test_sizes_refused(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    broken = tmp_path / "sizes.toml"
    broken.write_text(text.replace(old, new, 1))
    with pytest.raises(ParameterError, match=message):
        lna.load(broken)


def test_missing_sizes_file_refused(tmp_path):
    with pytest.raises(ParameterError, match="not found"):
        lna.load(tmp_path / "none.toml")


def test_op_bench_power_against_the_bias_branches(tmp_path):
    """power_mw of the op bench on the whole cell against VDD times the study's sum of its branches at tt."""
    design = lna.load(SIZES)
    corner = size.corners()["tt"]
    study = bias_study.currents(design.bias, design.fingers, design.finger_w, runs=tmp_path / "study")["tt"]
    # every branch that draws from VDD: both sides, the three p devices of the loop (reference, sense and
    # amplifier currents), the output device that feeds the mirror and trim, and the start-up pull-up
    hand_ma = 1e3 * (study["side_a"] + study["side_b"] + study["reference"] + study["sense"] + study["amp"]
                     + study["output"] + study["start"])

    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "inductors.lib").write_text(size.library(design))
    (folder / "lna.spice").write_text(lna.netlist(design))
    title, _, body = (ROOT / "design" / "lna" / "op.sp").read_text().partition("\n")
    deck = f"{title}\n{size.header(corner)}\n.include inductors.lib\n.include lna.spice\n{body}"
    found = size.values(size.ngspice(folder, deck, "op.sp"))
    assert found["power_mw"] == pytest.approx(corner["vdd"] * found["supply_ma"], rel=1e-5)
    assert found["supply_ma"] == pytest.approx(hand_ma, rel=0.03)


def test_bent_rppd_refused():
    with pytest.raises(ParameterError, match="drawn straight"):
        lna.Res(1.0, 10.0, 1)
    assert lna.Res(1.0, 10.0, 0).line("R1", "a", "b").startswith("XR1 a b VSS rppd w=1e-6 l=10e-6 ")
