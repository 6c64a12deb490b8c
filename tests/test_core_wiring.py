import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from critra.core import LnaCore

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORE = CASES / "wiring_core.spice"
RF_CONFIG = CASES / "core_rf.toml"

# The schematic and the extraction hold the same kit device at the same sizes, one per finger
# with rfmode=1 and pre_layout=0, so only the wiring can set them apart. 2 % is below the largest
# single wiring capacitor on a gate (7.4 fF on ga to VSS, 5 % of the gate) and far below the 13 %
# that the whole wiring adds.
TOLERANCE = 0.02
BIAS = 0.01  # of the drain current per side


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "design" / "lna" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wiring = load("wiring")
forms = load("forms")


# reading an extraction

def test_read_capacitors():
    found = wiring.read(CORE.read_text())
    want = [("Cw0", "VSS", "ga", 7.5e-15), ("Cw1", "da", "ga", 3.25e-15), ("Cw2", "db", "ga", 2.5e-15),
            ("Cw3", "ga", "gb", 4e-15), ("Cw4", "sa", "sb", 1.5e-15)]
    assert [entry[:3] for entry in found] == [entry[:3] for entry in want]
    assert [entry[3] for entry in found] == pytest.approx([entry[3] for entry in want])
    # 7.5 + 3.25 + 2.5 + 4 fF on ga
    assert wiring.totals(found)["ga"] == pytest.approx(17.25e-15)


def test_include_on_the_lna_nets():
    text = wiring.include(wiring.read(CORE.read_text()))
    elements = [line for line in text.splitlines() if not line.startswith("*")]
    assert elements == ["Cwiring_Cw0 0 xdut.ga 7.5f", "Cwiring_Cw1 xdut.da xdut.ga 3.25f",
                        "Cwiring_Cw2 xdut.db xdut.ga 2.5f", "Cwiring_Cw3 xdut.ga xdut.gb 4f",
                        "Cwiring_Cw4 xdut.sa xdut.sb 1.5f"]


def test_nets_follow_the_core_ports():
    mapping = wiring.nets("xlna")
    assert set(mapping) == set(LnaCore.ports)
    assert mapping["VSS"] == "0"
    assert mapping["gb"] == "xlna.gb"


@pytest.mark.parametrize("text, value", [("2.96063e-15", 2.96063e-15), ("1.2f", 1.2e-15), ("1.2fF", 1.2e-15),
                                         ("0.5p", 0.5e-12), ("3meg", 3e6), (".5e-15", 0.5e-15)])
def test_number(text, value):
    assert wiring.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["2.9x-15", "f", "", "1e999", "nan"])
def test_number_refused(text):
    with pytest.raises(wiring.WiringError, match="not a"):
        wiring.number(text)


@pytest.mark.parametrize("old, new, says", [
    ("Cw4 sa sb 1.5e-15", "Cw4 sa a_12_340# 1.5e-15", "a_12_340#, which is no port of the core"),
    ("Cw4 sa sb 1.5e-15", "Cw4 sa sb 1.5x-15", "not a number"),
    ("Cw4 sa sb 1.5e-15", "Cw4 sa sb -1.5e-15", "not a positive capacitance"),
    ("Cw4 sa sb 1.5e-15", "Cw4 sa sb 1.5e-15 m=2", "cannot read the capacitor"),
    ("Cw4 sa sb 1.5e-15", "R0 sa sb 12.5", "neither a device nor a capacitor"),
    (".ends lna_core", "", "has no .ends"),
    (".subckt lna_core ga gb da db sa sb VSS", ".subckt lna_core ga gb db da sa sb VSS", "not the core's"),
    (".subckt lna_core", ".subckt lna_pair", "no .subckt lna_core"),
])
def test_read_refused(old, new, says):
    text = CORE.read_text()
    assert old in text
    with pytest.raises(wiring.WiringError, match=says):
        wiring.read(text.replace(old, new))


def test_read_refuses_a_core_without_capacitors():
    text = "\n".join(line for line in CORE.read_text().splitlines() if not line.startswith(("C", "+ ga")))
    with pytest.raises(wiring.WiringError, match="holds no capacitor"):
        wiring.read(text)


def test_main_refuses_a_garbled_netlist(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CORE.read_text().replace("Cw3 ga gb 4e-15", "Cw3 ga gb four"))
    output = tmp_path / "wiring.spice"
    assert wiring.main(["--netlist", str(garbled), "-o", str(output)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not output.exists()


def test_core_is_built_when_missing_or_stale(tmp_path, capsys):
    gds = wiring.ensure_core(tmp_path)
    assert gds.is_file() and "building" in capsys.readouterr().out
    netlist = tmp_path / "lna_core.spice"
    fingers = LnaCore.from_sizes().m1.nf
    netlist.write_text(netlist.read_text().replace(f"ng={fingers}", f"ng={fingers - 2}"))
    wiring.ensure_core(tmp_path)
    assert "building" in capsys.readouterr().out
    assert netlist.read_text() == LnaCore.from_sizes().to_spice()
    wiring.ensure_core(tmp_path)
    assert "building" not in capsys.readouterr().out


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="signoff is not on PATH"):
        wiring.extract(tmp_path)


# gate capacitance of the schematic with the include against the extracted core

BENCH = """\
.subckt bench_core inp inn outp outn VSS
Vga inp ga 0
Vgb inn gb 0
Vda outp da 0
Vdb outn db 0
Vsa sa VSS 0
Vsb sb VSS 0
Xcore ga gb da db sa sb VSS lna_core
.ends bench_core
xdut inp inn outp outn 0 bench_core
Vinp inp 0 dc {vg} ac 1
Vinn inn 0 dc {vg} ac 0
Voutp outp 0 dc {vdd}
Voutn outn 0 dc {vdd}
.control
set num_threads=1
op
let ida = -i(voutp)
let idb = -i(voutn)
echo "ida = $&ida"
echo "idb = $&idb"
ac lin 1 5.8e9 5.8e9
let cga = imag(-i(vinp))/(2*pi*real(frequency))
echo "cga = $&cga"
alter vinp acmag=0
alter vinn acmag=1
ac lin 1 5.8e9 5.8e9
let cgb = imag(-i(vinn))/(2*pi*real(frequency))
let hz = real(frequency)
echo "cgb = $&cgb"
echo "hz = $&hz"
.endc
.end
"""


def gate_capacitance(folder, corner, vg, core, wired):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.spice").write_text(core)
    includes = ".include core.spice\n" + (f".include {wired}\n" if wired else "")
    deck = (f"gate capacitance of the core at 5.8 GHz\n{forms.header(corner)}.param vg={vg:.9g}\n"
            + includes + BENCH)
    found = forms.figures(forms.run(folder, deck), ["ida", "idb", "cga", "cgb", "hz"])
    assert found["hz"] == pytest.approx(5.8e9, rel=1e-9)
    return found


def test_gate_capacitance_with_wiring_against_extraction(run_folder):
    core = LnaCore.from_sizes()
    corner = forms.corner("tt")

    wired = run_folder / "core_wiring.spice"
    assert wiring.main(["-o", str(wired)]) == 0

    # signoff gives every extracted finger rfmode=1 when its gate net carries an rfmode=1 device in the
    # schematic, so the core is extracted here against its schematic in the LNA's form
    schematic = run_folder / "lna_core_rf.spice"
    schematic.write_text(forms.core_netlist(core, 0))
    done = subprocess.run(["signoff", "extract", str(RF_CONFIG.relative_to(ROOT)), "lna_core",
                           "-D", f"schematic={schematic}", "--to", str(run_folder / "extracted"),
                           "--out", str(run_folder / "signoff")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600, env={**os.environ, "PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = (run_folder / "extracted" / "lna_core.spice").read_text()
    devices = [line for line in extracted.splitlines() if line.startswith("X") and line.split()[2] == "ga"]
    assert len(devices) == core.m1.nf + core.cn_fingers
    assert all("rfmode=1" in line and "pre_layout=0" in line for line in devices)

    vg = forms.bias(run_folder / "bias", corner, forms.device_lines("fingers", core.m1, 0, ("d", "g", "0", "0")),
                    forms.CURRENT)
    variants = {
        "schematic with wiring": (forms.core_netlist(core, 0), wired),
        "extracted": (extracted, None),
        "schematic": (forms.core_netlist(core, 0), None),
        "pre_layout=1": (forms.core_netlist(core, 1), None),
        # printed only, the core as signoff/primitives.toml simulates it
        "extracted, plain form": (wiring.EXTRACTED.read_text(), None),
    }
    found = {name: gate_capacitance(run_folder / name.replace(",", "").replace(" ", "_").replace("=", ""), corner, vg, *variant)
             for name, variant in variants.items()}

    print(f"\ncore {core.m1.nf} x {core.m1.w:g} um, CN {core.cn_fingers}, tt, vg {vg:.4f} V, 5.8 GHz")
    print(f"{'netlist':22s} {'id a (mA)':>9s} {'id b (mA)':>9s} {'Cg a (fF)':>9s} {'Cg b (fF)':>9s}  against extracted")
    for name, entry in found.items():
        shift = [entry[side] / found["extracted"][side] - 1 for side in ("cga", "cgb")]
        print(f"{name:22s} {entry['ida'] * 1e3:9.4f} {entry['idb'] * 1e3:9.4f} {entry['cga'] * 1e15:9.2f} "
              f"{entry['cgb'] * 1e15:9.2f}  {shift[0]:+.1%} {shift[1]:+.1%}")

    for name in ("schematic with wiring", "extracted"):
        for side in ("ida", "idb"):
            assert found[name][side] == pytest.approx(forms.CURRENT, rel=BIAS), f"{name} {side}"
    for side in ("cga", "cgb"):
        reference = found["extracted"][side]
        assert found["schematic with wiring"][side] == pytest.approx(reference, rel=TOLERANCE), side
        for name in ("schematic", "pre_layout=1"):
            assert abs(found[name][side] / reference - 1) > TOLERANCE, f"{name} {side} agrees without the wiring"
