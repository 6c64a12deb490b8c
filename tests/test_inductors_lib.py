import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from critra import inductance
from critra.inductance import Geometry

LIBRARY = Path(__file__).resolve().parent.parent / "models" / "inductors.lib"
FREQUENCIES = {"1g": 1e9, "5g8": 5.8e9}
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

SPIRALS = [
    Geometry.from_inner("octagon", 2, 8.0, 3.0, 100.0),
    Geometry("octagon", 5, 8.0, 3.0, 180.0),
    Geometry("square", 3, 12.0, 4.0, 200.0),
]


class RunError(RuntimeError):
    pass


def sizes(geometry: Geometry, cmodel: int, tapped: bool = False) -> str:
    shape = 1 if geometry.shape == "octagon" else 0
    return (f"w={geometry.w:g}u s={geometry.s:g}u d={inductance.deck_d(geometry, tapped):g}u nr_r={geometry.rings} "
            f"shape={shape} cmodel={cmodel}")


def deck(geometry: Geometry) -> str:
    bare, loaded, tapped = sizes(geometry, 0), sizes(geometry, 1), sizes(geometry, 0, True)
    probes = {"whole": "a1", "three": "a2", "half": "a3", "loaded": "a4"}
    lines = [
        "inductor model check",
        f".include {LIBRARY}",
        "I1 0 a1 dc 0 ac 1",
        "Vb1 b1 0 0",
        f"X1 a1 b1 0 inductor {bare}",
        "I2 0 a2 dc 0 ac 1",
        "Vb2 b2 0 0",
        f"X2 a2 c2 b2 0 inductor3 {tapped}",
        "I3 0 a3 dc 0 ac 1",
        "Vc3 c3 0 0",
        f"X3 a3 c3 b3 0 inductor3 {tapped}",
        "I4 0 a4 dc 0 ac 1",
        "Vb4 b4 0 0",
        f"X4 a4 b4 0 inductor {loaded}",
        ".control",
    ]
    for label, frequency in FREQUENCIES.items():
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for name, node in probes.items():
            lines += [f"let {name}_re_{label} = real(v({node}))", f"let {name}_im_{label} = imag(v({node}))"]
        lines.append("print " + " ".join(f"{name}_{part}_{label}" for name in probes for part in ("re", "im")))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output: str, names: list[str]) -> dict[str, float]:
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"ngspice printed {line.strip()!r}, which is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(folder: Path, text: str) -> str:
    (folder / "deck.sp").write_text(text)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if "error" in line.lower()]
    if done.returncode != 0 or errors:
        raise RunError(f"ngspice exit {done.returncode}: {'; '.join(errors) or 'no message'}")
    return output


def impedances(folder: Path, geometry: Geometry) -> dict[tuple[str, str], complex]:
    names = [f"{probe}_{part}_{label}" for label in FREQUENCIES for probe in ("whole", "three", "half", "loaded")
             for part in ("re", "im")]
    values = parse(run(folder, deck(geometry)), names)
    return {(probe, label): complex(values[f"{probe}_re_{label}"], values[f"{probe}_im_{label}"])
            for label in FREQUENCIES for probe in ("whole", "three", "half", "loaded")}


@pytest.mark.parametrize("geometry", SPIRALS, ids=lambda geometry: f"{geometry.shape}{geometry.rings}")
def test_ngspice_matches_the_closed_form(run_folder, geometry):
    found = impedances(run_folder, geometry)
    # The library fixes R at 5.8 GHz, so every frequency is held to that R.
    leads, tapped_leads = inductance.lead_length(geometry, False), inductance.lead_length(geometry, True)
    fixed = inductance.pi_model(geometry, 5.8e9, leads)
    tapped = inductance.pi_model(geometry, 5.8e9, tapped_leads)
    for label, frequency in FREQUENCIES.items():
        model = inductance.pi_model(geometry, frequency, leads)
        omega = 2 * math.pi * frequency
        for probe, inductor, resistor in (("whole", model.l, fixed.r), ("three", model.l, tapped.r),
                                          ("half", model.l_half, tapped.r / 2)):
            impedance = found[probe, label]
            assert impedance.imag / omega == pytest.approx(inductor, rel=0.02), (probe, label)
            assert impedance.real == pytest.approx(resistor, rel=0.02), (probe, label)

    model = inductance.pi_model(geometry, 1e9, leads)
    omega = 2 * math.pi * 1e9
    expected = 1 / (1 / complex(fixed.r, omega * model.l) + 1j * omega * model.c_end)
    rise = found["loaded", "1g"].imag - found["whole", "1g"].imag
    assert rise > 0
    assert rise == pytest.approx(expected.imag - omega * model.l, rel=0.1)


def test_library_is_written_from_the_closed_form():
    assert LIBRARY.read_text() == inductance.library()


def test_library_form():
    text = LIBRARY.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert not [line for line in lines[1:] if line.lstrip().startswith(("*", ";")) or "$" in line]
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert ".subckt inductor LA LB SUB w=8u s=3u d=100u nr_r=2 shape=1 cmodel=1 margin=17u" in lines
    assert ".subckt inductor3 LA LC LB SUB w=8u s=3u d=100u nr_r=2 shape=1 cmodel=1 margin=17u" in lines


def test_parse_without_a_value():
    with pytest.raises(RunError, match="no value for whole_re_1g"):
        parse("Circuit: inductor model check\nNo. of Data Rows : 1\n", ["whole_re_1g"])


def test_parse_of_an_empty_value():
    with pytest.raises(RunError, match="no value for whole_re_1g"):
        parse("whole_re_1g = \n", ["whole_re_1g"])


def test_parse_of_a_garbled_value():
    with pytest.raises(RunError, match="not a number"):
        parse("whole_re_1g = 1.2.3e+00\n", ["whole_re_1g"])


def test_run_with_an_error_fails(run_folder):
    with pytest.raises(RunError, match="ngspice"):
        run(run_folder, f"broken deck\n.include {LIBRARY}\nX1 a 0 0 inductor nr_r=2 w={{nowhere}}\n"
                        ".control\nac lin 1 1e9 1e9\n.endc\n.end\n")


def test_spiral_ct_example_at_5g8(run_folder):
    """L, R and Q of the command-line example LA to LB, tap open, model capacitance off, from both sides."""
    from critra.spiral import Spiral

    spiral = Spiral(turns=2.5, width=8, space=3, od=180, centertap=True)
    values = spiral.deck_values()
    line = (f"X1 a c 0 0 inductor3 w={values['w']:g}u s={values['s']:g}u d={values['d']:g}u nr_r={values['nr_r']} "
            "shape=1 cmodel=0")
    text = "\n".join(["spiral_ct example", f".include {LIBRARY}", "I1 0 a dc 0 ac 1", line, ".control",
                      "ac lin 1 5.8e9 5.8e9", "let zr = real(v(a))", "let zi = imag(v(a))", "print zr zi",
                      ".endc", ".end"]) + "\n"
    found = parse(run(run_folder, text), ["zr", "zi"])
    omega = 2 * math.pi * 5.8e9
    model = inductance.pi_model(spiral.geometry(), 5.8e9, spiral.lead_length)
    inductor, resistor = found["zi"] / omega, found["zr"]
    print(f"spiral_ct at 5.8 GHz: ngspice L {inductor * 1e9:.3f} nH R {resistor:.2f} ohm Q {omega * inductor / resistor:.1f}; "
          f"Python L {model.l * 1e9:.3f} nH R {model.r:.2f} ohm Q {model.q:.1f}")
    assert inductor == pytest.approx(model.l, rel=0.02)
    assert resistor == pytest.approx(model.r, rel=0.02)
