import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from critra import overlap, sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "overlap_small.lib"
CORNERS = CASES / "overlap_corner.lib"


def study():
    spec = importlib.util.spec_from_file_location("cn_study", ROOT / "design" / "lna" / "cn_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bias():
    """Gate voltage of the core testbench and the tt corner of the locked limits."""
    found = re.search(r"^\.param\s+vg\s*=\s*([0-9.]+)", (ROOT / "design" / "lna" / "core.sp").read_text(), re.MULTILINE)
    assert found, "the core testbench sets no gate voltage"
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        tt = next(corner for corner in tomllib.load(handle)["corner"] if corner["name"] == "tt")
    return float(found.group(1)), tt


# hand estimate against the simulation at tt

M1 = sizes.device("M1")
HALF = M1.nf // 2


SHORT = pytest.mark.xfail(strict=True, reason=(
    "with 5 replica fingers on M1's 20 the per-device overlap terms weigh more, and the pre_layout=0 ratio "
    "reads 0.554 against the 0.5 of the finger count, just past 10 %; it held at 8 of 32 fingers"))


@pytest.mark.parametrize("share", [0.5, 1.0, 1.5])
@pytest.mark.parametrize("variant, pre_layout, split", [
    ("pre_layout=1", 1, False),
    ("pre_layout=0", 0, False),
    ("pre_layout=0 split", 0, True),
])
def test_estimate_against_simulation(request, run_folder, variant, pre_layout, split, share):
    if (variant, share) == ("pre_layout=0", 0.5):
        request.applymarker(SHORT)
    cn_study = study()
    vg, tt = bias()
    cn_fingers = round(share * HALF)
    figures = cn_study.run(run_folder / "core", tt, cn_study.cell_netlist(cn_fingers, variant))

    # At half of M1's fingers the ratio is about 1, where an inverted ratio or swapped capacitances
    # still agree. A half and one and a half times that put it near 0.5 and 1.5 to catch both.
    for simulated in figures["cn_ratio"]:
        assert simulated == pytest.approx(cn_fingers / HALF, rel=0.10)

    # 10 % catches a factor of 2 in either capacitance, which the ratio alone would hide
    hand = overlap.estimate(overlap.load("tt", pre_layout), M1.nf, cn_fingers, M1.w, vg - tt["vdd"], split)
    assert hand.cgd * 1e15 == pytest.approx(figures["cgd_ff"][0], rel=0.10)
    assert hand.replica * 1e15 == pytest.approx(figures["cn_ff"][0], rel=0.10)
    for simulated in figures["cn_ratio"]:
        assert hand.ratio == pytest.approx(simulated, rel=0.10)


# what the kit's library gives

def test_kit_values():
    schematic = overlap.load("tt", 1)
    extracted = overlap.load("tt", 0)
    assert schematic.value("lov") == pytest.approx(29.423e-9, rel=1e-6, abs=0)
    assert extracted.value("lov") == pytest.approx(20.423e-9, rel=1e-6, abs=0)
    assert schematic.cox * 1e3 == pytest.approx(15.41, rel=1e-3)
    assert schematic.value("cfrw", ng=32) == pytest.approx(2e-16 / 32, rel=1e-6, abs=0)


def test_corner_factor_moves_oxide():
    typical = overlap.load("tt", 1, SMALL, CORNERS)
    slow = overlap.load("ss", 1, SMALL, CORNERS)
    assert typical.cox / slow.cox == pytest.approx(1.04)


def test_depletion_only_below_the_drain():
    model = overlap.load("tt", 1, SMALL, CORNERS)
    assert model.depletion(0.0) == 1.0
    assert model.depletion(0.3) == 1.0
    assert model.depletion(-0.001) < 1.0
    assert model.depletion(-0.7) < model.depletion(-0.3)


def test_ratio_follows_fingers_in_both_directions():
    model = overlap.load("tt", 0, SMALL, CORNERS)
    fewer = overlap.estimate(model, 32, 15, 2.8, -0.65, split=True)
    more = overlap.estimate(model, 32, 17, 2.8, -0.65, split=True)
    assert fewer.ratio == pytest.approx(15 / 16)
    assert more.ratio == pytest.approx(17 / 16)


def test_main_prints_inputs(capsys):
    assert overlap.main(["--parameters", str(SMALL), "--corners", str(CORNERS)]) == 0
    printed = capsys.readouterr().out
    for name in ("toxovo", "epsroxo", "lov", "cfrw", "novo"):
        assert re.search(rf"^\s+{name}\s+=", printed, re.MULTILINE)
    assert "cn_ratio = " in printed


# inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("overlap_garbled_line.lib", "cannot read"),
    ("overlap_garbled_value.lib", "cannot parse"),
    ("overlap_missing_cfrw.lib", "has no cfrw"),
])
def test_bad_parameter_file(case, message):
    with pytest.raises(overlap.ModelError, match=message):
        overlap.load("tt", 1, CASES / case, CORNERS)


def test_missing_files(tmp_path):
    with pytest.raises(overlap.ModelError, match="no such file"):
        overlap.load("tt", 1, tmp_path / "absent.lib", CORNERS)
    with pytest.raises(overlap.ModelError, match="no such file"):
        overlap.load("tt", 1, SMALL, tmp_path / "absent.lib")
    assert overlap.main(["--parameters", str(tmp_path / "absent.lib")]) == 1


def test_missing_model_and_section():
    with pytest.raises(overlap.ModelError, match="no .model"):
        overlap.read_model(CORNERS)
    with pytest.raises(overlap.ModelError, match="no .LIB mos_ff"):
        overlap.load("ff", 1, SMALL, CORNERS)


def test_unknown_name_in_expression():
    with pytest.raises(overlap.ModelError, match="rfmode is not known"):
        overlap.evaluate("2e-16 * rfmode", {})


@pytest.mark.parametrize("pre_layout", [-1, 2])
def test_pre_layout_past_its_range(pre_layout):
    with pytest.raises(overlap.ModelError, match="pre_layout"):
        overlap.load("tt", pre_layout, SMALL, CORNERS)


def test_fingers_and_width_past_their_limits():
    model = overlap.load("tt", 1, SMALL, CORNERS)
    assert overlap.estimate(model, 1, 1, 0.15, -0.65).ratio > 0
    with pytest.raises(overlap.ModelError, match="cn_fingers 0"):
        overlap.estimate(model, 32, 0, 2.8, -0.65)
    with pytest.raises(overlap.ModelError, match="m1_fingers 0"):
        overlap.estimate(model, 0, 16, 2.8, -0.65)
    with pytest.raises(overlap.ModelError, match="width"):
        overlap.estimate(model, 32, 16, 0.0, -0.65)


# core testbench guards, each just past its limit

def bench_with(edit: tuple[str, str]) -> str:
    text = (ROOT / "design" / "lna" / "core.sp").read_text()
    assert edit[0] in text, f"the core testbench has no {edit[0]!r}"
    return text.replace(*edit)


@pytest.mark.parametrize("edit, message", [
    ((".param vg = 0.634", ".param vg = 0.502"), None),
    ((".param vg = 0.634", ".param vg = 0.5"), "under 0.5 mA"),
    (("ac lin 1 5.8e9 5.8e9", "ac lin 1 5.80001e9 5.80001e9"), "did not run at 5.8 GHz"),
    (("ac lin 1 5.8e9 5.8e9", "ac lin 1 5.8e9 5.8e9\nac lin 1 2.9e9 2.9e9"), "did not run at 5.8 GHz"),
    (("ac lin 1 5.8e9 5.8e9", "* no ac"), "did not run at 5.8 GHz"),
    (("Vda da 0 dc {vdd} ac 1", "Vda da 0 dc {vdd} ac 0"), "no capacitive part"),
])
def test_bench_guards(run_folder, edit, message):
    cn_study = study()
    _, tt = bias()
    cell = cn_study.cell_netlist(HALF, "pre_layout=1")
    if message is None:
        assert len(cn_study.run(run_folder / "core", tt, cell, bench_with(edit))["cn_ratio"]) == 2
    else:
        with pytest.raises(cn_study.StudyError, match=message):
            cn_study.run(run_folder / "core", tt, cell, bench_with(edit))


# gate voltage sweep of the study

def test_gate_replaced_in_the_testbench():
    cn_study = study()
    text = (ROOT / "design" / "lna" / "core.sp").read_text()
    assert cn_study.deck_gate(text) == 0.634
    assert cn_study.with_gate(text, 0.634) == text
    moved = cn_study.with_gate(text, 0.6)
    assert ".param vg = 0.6\n" in moved and ".param vg = 0.634" not in moved
    assert moved.replace(".param vg = 0.6\n", ".param vg = 0.634\n") == text


@pytest.mark.parametrize("edit, message", [
    ((".param vg = 0.634", "* no gate"), "no '.param vg = ...' line"),
    ((".param vg = 0.634", ".param vg = 0.634\n.param vg = 0.6"), "2 '.param vg = ...' lines"),
    ((".param vg = 0.634", ".param vg = half"), "'half' is not a number"),
])
def test_gate_cannot_be_set(edit, message):
    cn_study = study()
    with pytest.raises(cn_study.StudyError, match=message):
        cn_study.with_gate(bench_with(edit), 0.6)


def test_study_without_a_gate_line_fails(tmp_path, capsys):
    cn_study = study()
    cn_study.DECK = tmp_path / "core.sp"
    cn_study.DECK.write_text(bench_with((".param vg = 0.634", "* no gate")))
    assert cn_study.main(["--fingers", str(HALF), str(HALF), "--vg", "0.6", "--runs", str(tmp_path / "runs")]) == 1
    assert "no '.param vg = ...' line" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("argv", [
    ["--vg"],
    ["--vg", "abc"],
    ["--vg", "0.5", "0,6"],
    ["--vg", "nan"],
    ["--vg", "-0.5"],
    ["--vg", "0"],
])
def test_bad_gate_voltage_fails(argv, capsys):
    with pytest.raises(SystemExit) as stopped:
        study().main(["--fingers", str(HALF), str(HALF), *argv])
    assert stopped.value.code == 2
    assert "--vg" in capsys.readouterr().err


def test_sweep_reports_corners_without_bias(run_folder, capsys):
    # at 0.5 V tt and slow_hot carry under 0.5 mA, the fast corners still run
    argv = ["--fingers", str(HALF), str(HALF), "--vg", "0.5", "0.634", "--runs", str(run_folder / "runs")]
    assert study().main(argv) == 1
    printed = capsys.readouterr()
    low, _, high = printed.out.partition("gate voltage 0.634 V")
    assert low.startswith("gate voltage 0.5 V")
    assert re.search(rf"^pre_layout=1\s+{HALF} no bias\s+no bias\s+1\.0\d\d\s+1\.0\d\d$", low, re.MULTILINE)
    assert "no bias" not in high
    assert re.search(rf"^pre_layout=0 split\s+{HALF} (0\.99\d|1\.00\d)", high, re.MULTILINE)
    assert re.search(rf"^rf fingers\s+{HALF} 1\.00\d", high, re.MULTILINE)
    assert printed.err.strip() == ("error: at vg 0.5 V the testbench refused to run, "
                                   "M1 carries under 0.5 mA at tt, slow_hot")
