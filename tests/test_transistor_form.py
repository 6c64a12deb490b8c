import importlib.util
from pathlib import Path

import pytest

from critra import sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

HAND_SUM = 0.01  # of each part of the impedance
BIAS = 0.005  # of the drain current

# The one rfmode=1 instance carries rgo once in series with the whole gate, the finger form carries
# rgo over the finger count. With 32 fingers the real parts differ by about 0.95 rgo, and swapping
# the two forms makes the difference negative, so three quarters of rgo is a safe floor.
RGO_SHARE = 0.75


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "design" / "lna" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


forms = load("forms")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    device = sizes.device("M1")
    results = forms.measure_all(tmp_path_factory.mktemp("forms"), forms.corner("tt"), device)
    return device, results


def show(device, results):
    print(f"\nM1 {device.nf} x {device.w:g} um, l {device.l:g} um, {forms.CURRENT * 1e3:g} mA, tt")
    print(forms.table(results))


# the three forms at 1.45 mA, tt

def test_every_form_at_its_bias(measured):
    device, results = measured
    show(device, results)
    for (form, pre_layout), entry in results.items():
        want = forms.CURRENT / device.nf if form == "finger" else forms.CURRENT
        assert entry["id"] == pytest.approx(want, rel=BIAS), f"{form} pre_layout={pre_layout}"
        assert entry["z"].imag < 0, f"{form} pre_layout={pre_layout}: the gate is not capacitive"


def test_finger_form_against_hand_sum(measured):
    device, results = measured
    show(device, results)
    hand = forms.hand_sum(results["finger", 0]["z"], device.nf)
    print(f"hand sum of {device.nf} single fingers: {hand:.4g} ohm")
    forms.check_hand_sum(results["fingers", 0]["z"], hand, HAND_SUM)


@pytest.mark.parametrize("pre_layout", [0, 1])
def test_single_rf_instance_carries_rgo_once(measured, pre_layout):
    device, results = measured
    show(device, results)
    resistance = forms.rgo()
    print(f"rgo {resistance:g} ohm, from .model {forms.RF_MODEL} in the kit's sg13g2_moslv_parm.lib")
    forms.check_gate_resistance(results["rf", pre_layout]["z"], results["fingers", pre_layout]["z"],
                                resistance, RGO_SHARE)


# the checks on hand-made figures

def test_hand_sum_limits():
    hand = complex(4.0, -288.0)
    for factor in (1.0099, 0.9901):
        forms.check_hand_sum(complex(4.0 * factor, -288.0), hand, HAND_SUM)
        forms.check_hand_sum(complex(4.0, -288.0 * factor), hand, HAND_SUM)
    for factor in (1.0101, 0.9899):
        with pytest.raises(forms.FormError, match="real part"):
            forms.check_hand_sum(complex(4.0 * factor, -288.0), hand, HAND_SUM)
        with pytest.raises(forms.FormError, match="imaginary part"):
            forms.check_hand_sum(complex(4.0, -288.0 * factor), hand, HAND_SUM)


def test_hand_sum_of_equal_fingers():
    # 32 fingers of 128 - j9216 ohm in parallel give 4 - j288 ohm
    assert forms.hand_sum(complex(128.0, -9216.0), 32) == pytest.approx(complex(4.0, -288.0))


def test_gate_resistance_limits():
    rf, resistance = complex(42.0, -387.0), 40.0
    forms.check_gate_resistance(rf, complex(42.0 - 30.01, -288.0), resistance, RGO_SHARE)
    with pytest.raises(forms.FormError, match="less than 0.75 of rgo"):
        forms.check_gate_resistance(rf, complex(42.0 - 29.99, -288.0), resistance, RGO_SHARE)
    # the two forms swapped
    with pytest.raises(forms.FormError, match="less than 0.75 of rgo"):
        forms.check_gate_resistance(complex(4.3, -288.0), complex(42.0, -387.0), resistance, RGO_SHARE)


def test_gate_voltage_by_interpolation():
    # a quarter of the way from 1 to 2 mA is a quarter of the way from 0.5 to 0.6 V
    assert forms.gate_voltage([0.4, 0.5, 0.6], [0.2e-3, 1e-3, 2e-3], 1.25e-3) == pytest.approx(0.525)
    assert forms.gate_voltage([0.5, 0.6], [1e-3, 2e-3], 1e-3) == pytest.approx(0.5)
    assert forms.gate_voltage([0.5, 0.6], [1e-3, 2e-3], 2e-3) == pytest.approx(0.6)


@pytest.mark.parametrize("target", [2.0001e-3, 0.9999e-3])
def test_gate_voltage_outside_the_sweep(target):
    with pytest.raises(forms.FormError, match="outside the sweep"):
        forms.gate_voltage([0.5, 0.6], [1e-3, 2e-3], target)


@pytest.mark.parametrize("voltages, currents", [
    ([0.5, 0.6, 0.7], [1e-3, 2e-3, 2e-3]),
    ([0.5, 0.6, 0.7], [1e-3, 2.5e-3, 2e-3]),
    ([0.7, 0.6, 0.5], [1e-3, 2e-3, 3e-3]),
])
def test_gate_voltage_refuses_a_sweep_that_does_not_rise(voltages, currents):
    with pytest.raises(forms.FormError, match="must rise"):
        forms.gate_voltage(voltages, currents, 1.5e-3)


@pytest.mark.parametrize("voltages, currents, says", [
    ([0.5, 0.6], [1e-3, float("nan")], "not a finite number"),
    ([0.5, 0.6], [1e-3], "two or more points"),
    ([0.5], [1e-3], "two or more points"),
])
def test_gate_voltage_refuses_a_garbled_sweep(voltages, currents, says):
    with pytest.raises(forms.FormError, match=says):
        forms.gate_voltage(voltages, currents, 1e-3)


# reading the kit and ngspice's output

def test_rgo_from_the_kit():
    # the kit's RF card writes rgo = 'rfmode * 40.0'
    assert forms.rgo() == 40.0
    assert forms.rgo(CASES / "forms_rgo_small.lib") == 25.0


@pytest.mark.parametrize("case, says", [
    ("forms_rgo_missing.lib", "has no rgo"),
    ("forms_rgo_garbled.lib", "forty is not known"),
    ("forms_rgo_zero.lib", "gives 0 ohm"),
    ("forms_plain_only.lib", "no .model sg13g2_lv_nmos_psp_rf"),
    ("no_such_file.lib", "no such file"),
])
def test_rgo_refused(case, says):
    with pytest.raises(forms.FormError, match=says):
        forms.rgo(CASES / case)


def test_figures_from_output():
    output = "Circuit: x\nid = 1.45e-03\nzr = 4.344\nzi = -2.882e+02\nother = 7\n"
    assert forms.figures(output, ["id", "zr", "zi"]) == {"id": 1.45e-3, "zr": 4.344, "zi": -288.2}


@pytest.mark.parametrize("output, says", [
    ("id = 1.45e-03\nzr = 4.344\n", "no value for zi"),
    ("id = 1.45e-03\nzr = 4.344\nzi = -2.88e+0x2\n", "not a number"),
    ("id = 1.45e-03\nzr = nan\nzi = -288\n", "not a finite number"),
])
def test_figures_refused(output, says):
    with pytest.raises(forms.FormError, match=says):
        forms.figures(output, ["id", "zr", "zi"])


def test_device_lines_in_each_form():
    device = sizes.device("M1").__class__(w=2.8, l=0.13, nf=3)
    nets = ("d", "g", "0", "0")
    assert forms.device_lines("plain", device, 0, nets) == [
        "XM1 d g 0 0 sg13_lv_nmos w=8.4u l=0.13u ng=3 m=1 rfmode=0 pre_layout=0"]
    assert forms.device_lines("rf", device, 1, nets) == [
        "XM1 d g 0 0 sg13_lv_nmos w=8.4u l=0.13u ng=3 m=1 rfmode=1 pre_layout=1"]
    assert forms.device_lines("fingers", device, 0, nets) == [
        f"XM1[{index}] d g 0 0 sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0" for index in range(3)]


@pytest.mark.parametrize("form, pre_layout, says", [("split", 0, "one of plain"), ("rf", 2, "0 or 1")])
def test_device_lines_refused(form, pre_layout, says):
    device = sizes.device("M1")
    with pytest.raises(forms.FormError, match=says):
        forms.device_lines(form, device, pre_layout, ("d", "g", "0", "0"))


def test_unknown_corner_refused():
    with pytest.raises(forms.FormError, match="no corner named nokit"):
        forms.corner("nokit")
