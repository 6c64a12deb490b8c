import dataclasses
import functools
import importlib.util
import shutil
from pathlib import Path

import numpy
import pytest

import spice
from critra import bias, tech
from critra.primitive import ParameterError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@functools.cache
def study():
    spec = importlib.util.spec_from_file_location("bias_study", ROOT / "design" / "lna" / "bias_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def locked(name):
    return next(corner for corner in study().corners() if corner["name"] == name)


# sizes table

def test_sizes_table_reads_back(tmp_path):
    sizes = tmp_path / "sizes.toml"
    shutil.copyfile(CASES / "bias_sizes.toml", sizes)
    read = bias.load(sizes)
    assert (read.ref_r_l, read.out_fingers, read.trim_l) == (55.5, 15, 1.1)

    # writing the table again leaves the other tables and their comments as they were
    before = (CASES / "bias_sizes.toml").read_text()
    bias.save(dataclasses.replace(read, out_fingers=16), sizes)
    bias.save(dataclasses.replace(read, out_fingers=17), sizes)
    after = sizes.read_text()
    assert after.split(bias.MARK)[0] == before.split(bias.MARK)[0]
    assert after.count("[bias]") == 1 and after.count(bias.MARK) == 1
    assert bias.load(sizes) == dataclasses.replace(read, out_fingers=17)


@pytest.mark.parametrize("case, message", [
    ("bias_missing_key.toml", "has no trim_l"),
    ("bias_garbled_value.toml", "ref_r_l = '55.5 um': not a number"),
    ("bias_fractional_fingers.toml", "out_fingers = 15.5: a finger count must be a whole number"),
    ("bias_zero_size.toml", "feed_l = 0.0: must be above zero"),
    ("bias_negative_fingers.toml", "out_fingers = -15: must be above zero"),
    ("bias_unknown_key.toml", "unknown key(s) trim_width"),
    ("bias_no_table.toml", "no [bias] table"),
    ("bias_broken.toml", "sizes file"),
])
def test_sizes_table_refuses(case, message):
    with pytest.raises(ParameterError, match=message.replace("(", r"\(").replace(")", r"\)").replace("[", r"\[")
                       .replace("]", r"\]")):
        bias.load(CASES / case)


def test_least_size_is_accepted():
    # the table's own limit is above zero, so the smallest positive size passes it
    read = bias.load(CASES / "bias_sizes.toml")
    assert dataclasses.replace(read, trim_w=1e-9).trim_w == 1e-9
    with pytest.raises(ParameterError, match="must be above zero"):
        dataclasses.replace(read, trim_w=0.0)


# the block's netlist

def test_rppd_against_ngspice(run_folder):
    # a second method: a lone rppd of each size in ngspice
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    sizes = [(0.5, 0.5), (0.5, 55.5), (5.0, 3.0), (20.0, 1.2)]
    lines = ["rppd against the formula", f".lib {models / 'cornerRES.lib'} res_typ", ".temp 27"]
    for index, (w, l) in enumerate(sizes):
        lines += [f"V{index} n{index} 0 0.1", f"XR{index} n{index} 0 0 rppd w={w}e-6 l={l}e-6 m=1 b=0"]
    lines += [".control", "op"] + [f"let r{index} = -0.1/i(v{index})" for index in range(len(sizes))]
    lines += [f"print r{index}" for index in range(len(sizes))] + [".endc", ".end"]
    found = spice.parse(spice.run(run_folder, "\n".join(lines) + "\n"), [f"r{index}" for index in range(len(sizes))])

    # hand: 35 ohm um at each contact, 260 ohm a square, the width grown by 0.006 um twice
    for index, (w, l) in enumerate(sizes):
        hand = 2 * 35 / w + 260 * l / (w + 0.012)
        assert bias.rppd().ohms(w, l) == pytest.approx(hand, rel=1e-9)
        assert found[f"r{index}"] == pytest.approx(hand, rel=0.002)


def test_mirror_resistor_follows_the_ratio():
    read = bias.load(CASES / "bias_sizes.toml")
    line = next(line for line in bias.netlist(read, 20, 2.5) if line.startswith("XRbm "))
    length = float(line.split("l=")[1].split("e-6")[0])
    # 20 fingers over 1, each side sees twice the 20 ohm tap and its 1 ohm half spiral
    assert 2 * 35 / 0.5 + 260 * length / 0.512 == pytest.approx(20 * (2 * 20 + 1), rel=1e-4)


@pytest.mark.parametrize("changes, m1_fingers, message", [
    ({"feed_w": 0.49}, 20, "XRfa: rppd of w 0.49 um"),
    ({"ref_r_l": 0.49}, 20, "XRbr: rppd of w 0.5 um and l 0.49 um"),
    ({"mirror_fingers": 2}, 2, "XRbm: rppd"),
    ({"mirror_fingers": 21}, 20, "more than M1's 20 fingers"),
])
def test_netlist_refuses(changes, m1_fingers, message):
    read = dataclasses.replace(bias.load(CASES / "bias_sizes.toml"), **changes)
    with pytest.raises(ParameterError, match=message):
        bias.netlist(read, m1_fingers, 2.5)


def test_netlist_holds_kit_devices_only():
    lines = bias.netlist(bias.load(), 20, 2.5)
    models = {next(field for field in line.split() if field in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")) for line in lines}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}
    assert all(" m=1" in line and line.startswith("X") for line in lines)
    assert [line.split()[0] for line in lines if line.startswith("XRf")] == ["XRfa", "XRfb"]
    assert all(line.split()[0].startswith(("XMb", "XRb", "XRf")) for line in lines)


# the study's figures at tt

def test_reference_current_against_hand(run_folder):
    read = bias.load()
    figures = study().operating_point(run_folder / "op", locked("tt"), bias.netlist(read, 20, 2.5), 20, 2.5)

    # Hand: the loop holds the sense device's gate-source voltage across the resistor, I = Vgs(I) / R. R from
    # 35 ohm um at each contact and 260 ohm a square over the width grown by 0.012 um. Vgs(I) from a lone device
    # swept with its drain on its gate, where the loop's amplifier holds it within about 10 mV.
    resistor = 2 * 35 / read.ref_r_w + 260 * read.ref_r_l / (read.ref_r_w + 0.012)
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    deck = "\n".join([
        "lone sense device", f".lib {models / 'cornerMOSlv.lib'} mos_tt", ".temp 27",
        "Vg g 0 0.4",
        f"X1 g g 0 0 sg13_lv_nmos w={read.ref_w * read.ref_fingers}u l={read.ref_l}u ng={read.ref_fingers} m=1",
        ".control", "set num_threads=1", "dc vg 0.2 0.8 0.001", "wrdata sweep.txt -i(vg)", ".endc", ".end"]) + "\n"
    spice.run(run_folder, deck)
    sweep = numpy.loadtxt(run_folder / "sweep.txt")
    gate, drain = sweep[:, 0], sweep[:, 1]
    crossing = numpy.nonzero(drain > gate / resistor)[0][0]
    hand = gate[crossing] / resistor

    # 10 % holds the loop's own offsets and catches a factor of 2 in the resistor or the device
    assert 10e-6 < hand < 30e-6
    assert figures["reference"] == pytest.approx(hand, rel=0.10)


def test_power_against_branch_sum(run_folder):
    figures = study().operating_point(run_folder / "op", locked("tt"), bias.netlist(bias.load(), 20, 2.5), 20, 2.5)

    # Every DC path from VDD: both sides through the drain tap, the three p devices of the reference (each
    # carrying what its n partner does), the output device and the start-up pull-up. The trim and the
    # compensation device draw no DC current from VDD.
    branches = ("side_a", "side_b", "sense", "amp", "reference", "output", "start")
    hand = 1.2 * sum(figures[name] for name in branches)
    assert figures["power"] == pytest.approx(hand, rel=0.01)
    assert figures["power"] == pytest.approx(1.2 * figures["supply"], rel=1e-6)
    assert 3e-3 < hand < 6e-3


# start-up at ss, -40 C, 1.08 V

def test_start_up_reaches_the_operating_point(run_folder):
    check = study().start_up(bias.netlist(bias.load(), 20, 2.5), runs=run_folder)
    assert check.zero["supply"][0] < 0.01 * check.op["supply"]
    assert check.reached(check.ramp) and check.reached(check.zero)
    assert check.passed


def test_start_up_fails_without_its_path(run_folder):
    block = [line for line in bias.netlist(bias.load(), 20, 2.5) if not line.startswith("XMbs")]
    assert len(block) == len(bias.netlist(bias.load(), 20, 2.5)) - 3
    check = study().start_up(block, runs=run_folder)

    # the reference stays in its zero state, with M1 off
    assert abs(check.zero["side_a"][-1]) < 1e-6 and abs(check.zero["supply"][-1]) < 1e-6
    assert not check.reached(check.zero)
    assert not check.passed



# the start-up check on made-up waveforms

OPERATING = {"side_a": 2e-3, "side_b": 2e-3, "supply": 4.2e-3, "vbias_v": 0.8}


def waveform(off_until=1e-6, off=("side_a", "side_b", "supply"), vbias_end=0.8, initial=0.0):
    """Currents at half their .op value until off_until, then on it; the supply from initial at t = 0."""
    time = numpy.linspace(0, 5e-6, 5001)
    run = {"time": time}
    for name in ("side_a", "side_b", "supply"):
        run[name] = numpy.where((time < off_until) & (name in off), 0.5, 1.0) * OPERATING[name]
    run["supply"][0] = initial
    run["vbias_v"] = numpy.full(len(time), 0.8)
    run["vbias_v"][-1] = vbias_end
    return run


def checked(ramp=None, zero=None, op=OPERATING):
    return study().StartUp(corner={}, op=op, ramp=ramp or waveform(), zero=zero or waveform())


@pytest.mark.parametrize("off_until, reached", [(2.49e-6, True), (2.51e-6, False)])
def test_start_up_must_hold_from_half_way(off_until, reached):
    check = checked()
    assert check.reached(waveform(off_until)) is reached


@pytest.mark.parametrize("off", [("side_a",), ("side_b",), ("supply",)])
def test_start_up_watches_each_current(off):
    check = checked()
    assert not check.reached(waveform(3e-6, off))


@pytest.mark.parametrize("vbias_end, reached", [(0.8019, True), (0.8021, False), (0.7979, False)])
def test_start_up_holds_vbias(vbias_end, reached):
    assert checked().reached(waveform(vbias_end=vbias_end)) is reached


@pytest.mark.parametrize("side, reached", [(0.51e-3, True), (0.49e-3, False)])
def test_start_up_needs_a_running_operating_point(side, reached):
    op = {**OPERATING, "side_a": side}
    run = waveform()
    run["side_a"] = numpy.full(len(run["time"]), side)
    assert checked(op=op).reached(run) is reached


@pytest.mark.parametrize("initial, passed", [(0.009 * 4.2e-3, True), (0.011 * 4.2e-3, False)])
def test_zero_state_must_start_without_current(initial, passed):
    assert checked(zero=waveform(initial=initial)).passed is passed


@pytest.mark.parametrize("case, message", [
    ("bias_wave_garbled.txt", "could not convert"),
    ("bias_wave_columns.txt", "expected four waveforms"),
    ("bias_wave_missing.txt", "not found"),
])
def test_waveform_file_refused(case, message):
    with pytest.raises(study().StudyError, match=message):
        study().waves(CASES / case)


def test_run_refuses_a_missing_figure(run_folder):
    with pytest.raises(study().StudyError, match="printed no side_a"):
        study().run(run_folder, "no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet other = 1\nprint other\n.endc\n.end\n",
                    ("side_a",))


def test_run_refuses_an_ngspice_error(run_folder):
    with pytest.raises(study().StudyError, match="ngspice exit"):
        study().run(run_folder, "broken\nV1 a 0 1\nX1 a 0 nokit_resistor\n.control\nop\n.endc\n.end\n", ())


# comparison helpers

def results(powers, gms):
    return {name: {"side_a": 1e-3, "side_b": 1e-3, "gm_a": gm, "gm_b": gm, "power": power}
            for name, power, gm in zip(("tt", "slow_hot"), powers, gms)}


@pytest.mark.parametrize("powers, gms, highest, spread", [
    ((4e-3, 5e-3), (15e-3, 12e-3), "5.00 mW at slow_hot", "1.250"),
    ((5e-3, 4e-3), (12e-3, 15e-3), "5.00 mW at tt", "1.250"),
])
def test_summary_picks_the_highest_power_and_the_spread(powers, gms, highest, spread):
    line = study().summary("label", results(powers, gms))
    assert f"highest power {highest}" in line and f"gm spread {spread}" in line


def test_matched_finds_the_length(monkeypatch, tmp_path):
    module = study()
    monkeypatch.setattr(module, "operating_point", lambda folder, corner, block, fingers, width: {"supply": 1 / block})
    length = module.matched(lambda length: length, "fast_hot", module.supply, 1 / 37.0, tmp_path, 20, 2.5)
    assert length == pytest.approx(37.0, rel=1e-3)
    with pytest.raises(module.StudyError, match="no resistor length"):
        module.matched(lambda length: length, "fast_hot", module.supply, 1 / 2000.0, tmp_path, 20, 2.5)
    with pytest.raises(module.StudyError, match="no resistor length"):
        module.matched(lambda length: length, "fast_hot", module.supply, 1 / 0.4, tmp_path, 20, 2.5)
