import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from critra import inductance
from critra.inductance import Geometry
from critra.netlist import NetlistError, drop_multiplier

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "inductor_pins.sch"
LIBRARY = ROOT / "models" / "inductors.lib"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def xschem_netlist(folder: Path) -> str:
    """Netlist the case schematic with the kit's xschemrc, as the LNA's schematic is netlisted."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder), str(CASE)],
                          env={**os.environ, "HOME": str(home), "PDK": "ihp-sg13g2"}, capture_output=True, text=True,
                          timeout=120)
    netlist = folder / "inductor_pins.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist.read_text()


def test_kit_symbols_netlist_and_simulate_with_our_subcircuits(run_folder):
    text = xschem_netlist(run_folder)
    assert re.search(r"^XL1 a1 b1 sub inductor .* m=1$", text, re.MULTILINE)
    assert re.search(r"^XL2 a2 c2 b2 sub inductor3 .* m=1$", text, re.MULTILINE)
    body = [line for line in drop_multiplier(text).splitlines() if line.startswith("XL")]
    assert not [line for line in body if "m=" in line]

    deck = ["inductor pin order", f".include {LIBRARY}", *body, "Vsub sub 0 0",
            "I1 0 a1 dc 0 ac 1", "Vb1 b1 0 0", "I2 0 a2 dc 0 ac 1", "Vc2 c2 0 0",
            ".control", "ac lin 1 1e9 1e9",
            "let one = imag(v(a1))", "let three = imag(v(a2))", "print one three", ".endc", ".end"]
    (run_folder / "pins.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=run_folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "error" not in output.lower(), output
    values = {match.group(1): float(match.group(2)) for match in map(VALUE.match, output.splitlines()) if match}
    omega = 2 * math.pi * 1e9

    # LA driven against LB, and LA driven against a grounded centre tap
    whole = Geometry.from_inner("octagon", 4, 8.0, 3.0, 158.0)
    tapped = Geometry.from_inner("octagon", 5, 8.0, 3.0, 98.0 - 2 * 11.0)
    assert values["one"] / omega == pytest.approx(inductance.total_inductance(whole), rel=0.05)
    assert values["three"] / omega == pytest.approx(inductance.halves(tapped)[0], rel=0.05)


def test_drop_multiplier_keeps_other_lines():
    text = "XL1 a b sub inductor w=8e-6 s=3e-6 d=1e-4 nr_r=2 m=1\nXM1 d g s b sg13_lv_nmos w=1u l=0.13u m=1\n"
    assert drop_multiplier(text) == ("XL1 a b sub inductor w=8e-6 s=3e-6 d=1e-4 nr_r=2\n"
                                     "XM1 d g s b sg13_lv_nmos w=1u l=0.13u m=1\n")


@pytest.mark.parametrize("multiplier", ["2", "0.5", "{m}"])
def test_drop_multiplier_refuses_any_other_m(multiplier):
    with pytest.raises(NetlistError, match="repeat the instance"):
        drop_multiplier(f"XL1 a c b sub inductor3 w=8e-6 s=3e-6 d=1e-4 nr_r=2 m={multiplier}\n")
