"""The LNA sizing script's own measurements: NF, the kit-part values, the spiral search and the choice of width."""

import math
import sys
from pathlib import Path

import pytest

from critra import lna
from critra.primitive import ParameterError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design" / "lna"))
import size  # noqa: E402

CORNERS = size.corners()

# matched T pad of 6.02 dB per side in place of the LNA: series 50/3, shunt 200/3 ohm
PAD = """.subckt lna inp inn outp outn VDD VSS
R1 inp m1 16.6667
R2 m1 outp 16.6667
R3 m1 VSS 66.6667
R4 inn m2 16.6667
R5 m2 outn 16.6667
R6 m2 VSS 66.6667
.ends lna
"""


def pad_folder(tmp_path: Path) -> Path:
    (tmp_path / "lna.spice").write_text(PAD)
    (tmp_path / "inductors.lib").write_text("* no spirals\n")
    return tmp_path


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_noise_figure_of_a_matched_pad(tmp_path, corner):
    # IEEE: F = 1 + (L - 1) T / 290 K for a matched attenuator of loss L at temperature T
    temperature = CORNERS[corner]["temp"] + 273.15
    hand = 10 * math.log10(1 + 3 * temperature / 290.0)
    found = size.noise_figure(CORNERS[corner], "", pad_folder(tmp_path), [])
    assert found == pytest.approx(hand, abs=0.02)


def test_noise_figure_refuses_a_quiet_source(tmp_path):
    folder = pad_folder(tmp_path)
    (folder / "lna.spice").write_text(PAD.replace("R1 inp m1 16.6667", "R1 inp m1 16.6667\nVcuta inp 0 0\nVcutb inn 0 0"))
    with pytest.raises(size.SizingError):
        size.noise_figure(CORNERS["tt"], "", folder, [])


def test_noise_figure_refuses_garbled_data(tmp_path, monkeypatch):
    folder = pad_folder(tmp_path)

    def garbled(where, deck, name):
        (where / "noise.data").write_text("5.6e9 one\n")
        return ""

    monkeypatch.setattr(size, "ngspice", garbled)
    with pytest.raises(size.SizingError):
        size.noise_figure(CORNERS["tt"], "", folder, [])


def kit_run(tmp_path: Path, body: str, control: str) -> dict[str, float]:
    deck = f"kit part\n{size.header(CORNERS['tt'])}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n"
    return size.values(size.ngspice(tmp_path, deck, "part.sp"))


def test_rppd_value_against_the_kit_model(tmp_path):
    part = lna.rppd_for(20.0, 10.0)
    line = part.line("R1", "a", "0", "0")
    found = kit_run(tmp_path, f"V1 a 0 dc 0.01\n{line}", "op\nlet r = 0.01 / -i(v1)\nprint r")
    assert found["r"] == pytest.approx(20.0, rel=0.02)
    assert part.value == pytest.approx(20.0, rel=0.01)


def test_cmim_value_against_the_kit_model(tmp_path):
    part = lna.cmim_for(2e-12, side_max=30.0)
    assert part.count > 1
    lines = "\n".join(part.lines("C1", "a", "0"))
    found = kit_run(tmp_path, f"V1 a 0 dc 0 ac 1\n{lines}",
                    "ac lin 1 1e8 1e8\nlet c = imag(-i(v1)) / (2 * pi * 1e8)\nprint c")
    assert found["c"] == pytest.approx(2e-12, rel=0.02, abs=0)


def test_rppd_too_short_refused():
    with pytest.raises(ParameterError, match="under the kit's 0.5 um"):
        lna.rppd_for(5.0, 20.0)


def test_od_for_meets_its_target():
    target = 3e-9
    od = size.od_for("lg", 2.0, target)
    assert size.winding(size.spiral_values("lg", 2.0, od)) == pytest.approx(target, rel=2e-3, abs=0)
    assert size.winding(size.spiral_values("lg", 2.0, od - 5)) < target


def test_od_for_refuses_an_unreachable_target():
    with pytest.raises(size.SizingError, match="cannot reach"):
        size.od_for("ls", 1.0, 50e-9)


def point(width, gain_hot, s11=-15.0, nf=3.0):
    return {"width": width, "results": [size.Result("tt", s11, gain_hot + 1, -40, -10, 3e-3, nf),
                                        size.Result("slow_hot", s11, gain_hot, -40, -10, 3e-3, nf)]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_takes_the_most_gain_at_slow_hot(order):
    points = [point(50, 12.0), point(70, 11.0)]
    chosen = size.choose([points[index] for index in order])
    assert chosen["width"] == 50


def test_choose_skips_a_width_just_past_s11_or_nf():
    points = [point(50, 13.0, s11=-9.99), point(60, 12.5, nf=4.51), point(70, 11.0)]
    assert size.choose(points)["width"] == 70


def test_choose_refuses_when_nothing_meets():
    with pytest.raises(size.SizingError, match="no width"):
        size.choose([point(50, 13.0, s11=-9.99)])


def test_cost_rewards_gain_and_punishes_s11():
    better = [size.Result("tt", -14, 13, -40, -11, 0, None), size.Result("slow_hot", -14, 12, -40, -11, 0, None)]
    worse = [size.Result("tt", -14, 13, -40, -11, 0, None), size.Result("slow_hot", -12, 12, -40, -11, 0, None)]
    assert size.cost(better) == pytest.approx(-12.0)
    assert size.cost(worse) > size.cost(better)


def test_wiring_scaled_to_the_finger_count(tmp_path, monkeypatch):
    source = tmp_path / "core_wiring.spice"
    source.write_text("* wiring\nCwiring_Cw0 0 xdut.da 2.5f\nCwiring_Cw1 xdut.ga xdut.db 1f\n")
    monkeypatch.setattr(size, "WIRING", source)
    text = size.scaled_wiring(30, 20, tmp_path / "out" / "scaled.spice").read_text()
    assert "Cwiring_Cw0 0 xdut.da 3.75f" in text and "Cwiring_Cw1 xdut.ga xdut.db 1.5f" in text


def test_wiring_with_a_garbled_line_refused(tmp_path, monkeypatch):
    source = tmp_path / "core_wiring.spice"
    source.write_text("Cwiring_Cw0 0 xdut.da 2.5p\n")
    monkeypatch.setattr(size, "WIRING", source)
    with pytest.raises(size.SizingError, match="cannot read"):
        size.scaled_wiring(30, 20, tmp_path / "scaled.spice")


def study(fast_hot_supply: float) -> dict:
    figures = {"side_a": 1.9e-3, "gm_a": 15e-3, "supply": 3.9e-3, "power": 4.7e-3}
    return {"tt": figures, "slow_hot": figures, "fast_cold": figures,
            "fast_hot": {**figures, "supply": fast_hot_supply}}


def test_bias_just_inside_the_power_margin_passes(capsys):
    allowed = size.POWER_MW / CORNERS["fast_hot"]["vdd"] * (1 - size.POWER_MARGIN) * 1e-3
    size.print_bias(study(allowed * 0.999))
    assert "allows 4.545 mA" in capsys.readouterr().out


def test_bias_just_past_the_power_margin_is_refused():
    allowed = size.POWER_MW / CORNERS["fast_hot"]["vdd"] * (1 - size.POWER_MARGIN) * 1e-3
    with pytest.raises(size.SizingError, match="above the"):
        size.print_bias(study(allowed * 1.001))


def test_core_gm_against_the_device_operating_point(tmp_path):
    """gm from the core's 5.8 GHz .ac against the sum of the fingers' gm op-variables in the bias study's .op,
    at the current that study gives per side at tt."""
    import bias_study

    design = lna.load()
    found = bias_study.currents(design.bias, design.fingers, design.finger_w, runs=tmp_path / "study")["tt"]
    small = size.core_figures(design.fingers, design.replica_fingers, CORNERS["tt"], found["side_a"], tmp_path / "core")
    assert small["gm"] == pytest.approx(found["gm_a"], rel=0.05)
    assert 0 < small["cgd"] < small["cgg"]
