import subprocess
import sys
from pathlib import Path

import pytest

from critra import cli, readback

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ["cell", "diffpair", "--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.13", "--nf", "16",
           "--pattern", "ABBA", "--dummies", "2", "--ring", "ptap"]


def run(arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "critra.cli", *arguments], cwd=cwd, capture_output=True, text=True, timeout=120)


def test_example_writes_both_views(tmp_path):
    result = run(EXAMPLE + ["-o", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "pair_nmos_w2_l0p13_nf16_ABBA_d2_ptap.gds"
    spice = gds.with_suffix(".spice")
    assert gds.is_file() and spice.is_file()
    assert readback.units(readback.read_gds(gds))["A"]["fingers"] == 16
    assert spice.read_text().startswith(".subckt pair_nmos_w2_l0p13_nf16_ABBA_d2_ptap ga gb da db sa sb VSS")


def test_capreplica_takes_m1_from_the_sizes_file(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[M1]\nw = 1.5\nl = 0.13\nnf = 8\n")
    assert cli.main(["cell", "capreplica", "--like", "M1", "--fingers", "4", "--sizes", str(sizes), "--name", "cn", "-o", str(tmp_path)]) == 0
    measured = readback.mosfet(readback.read_gds(tmp_path / "cn.gds"))
    assert (measured["fingers"], measured["w"]) == (4, 1.5)


def test_mosfet_and_guardring_commands(tmp_path):
    assert cli.main(["cell", "mosfet", "--w", "1", "--nf", "4", "--ring", "ptap", "--name", "m", "-o", str(tmp_path)]) == 0
    assert cli.main(["cell", "guardring", "--kind", "ntap", "--box", "0,0,4,3", "--name", "r", "-o", str(tmp_path)]) == 0
    found = readback.ring(readback.read_gds(tmp_path / "r.gds"), "ntap", (0, 0, 4, 3))
    assert found["closed"], found["reason"]


def test_viastack_command(tmp_path):
    assert cli.main(["cell", "viastack", "--bottom", "Metal1", "--top", "Metal4", "--width", "2", "--height", "1", "--name", "v", "-o", str(tmp_path)]) == 0
    assert readback.stack(readback.read_gds(tmp_path / "v.gds"))["layers"] == ("Metal1", "Metal2", "Metal3", "Metal4")
    result = run(["cell", "viastack", "--bottom", "Metal3", "--top", "Metal1", "--width", "2", "--height", "1", "-o", str(tmp_path / "out")])
    assert result.returncode != 0 and not (tmp_path / "out").exists()


@pytest.mark.parametrize("kind", ["mosfet", "guardring", "diffpair", "capreplica", "viastack", "core"])
def test_help(kind):
    result = run(["cell", kind, "--help"])
    assert result.returncode == 0
    assert "-o OUTPUT" in result.stdout


@pytest.mark.parametrize("change, parameter", [
    (("--pattern", "ABA"), "pattern ABA"),
    (("--nf", "0"), "nf 0"),
    (("--w", "0.1"), "w 0.1 um: below the kit's least finger width of 0.15 um"),
    (("--dev", "nokit_nmos"), "device nokit_nmos"),
    (("--ring", "nokit"), "ring nokit"),
])
def test_bad_input_is_one_line_and_writes_nothing(tmp_path, change, parameter):
    arguments = list(EXAMPLE)
    index = arguments.index(change[0])
    arguments[index + 1] = change[1]
    result = run(arguments + ["-o", str(tmp_path / "out")])
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and parameter in lines[0], result.stderr
    assert not (tmp_path / "out").exists()


def test_unknown_transistor_in_the_sizes_file(tmp_path):
    result = run(["cell", "capreplica", "--like", "M9", "--fingers", "4", "-o", str(tmp_path / "out")])
    assert result.returncode != 0 and "like M9" in result.stderr
    assert not (tmp_path / "out").exists()


def test_build_refuses_a_garbled_cell_file_before_writing(tmp_path):
    good = ROOT / "cells" / "diffpair.toml"
    bad = tmp_path / "bad.toml"
    bad.write_text("kind = \"diffpair\"\nw = [\n")
    result = run(["build", str(good), str(bad), "-o", str(tmp_path / "out")])
    assert result.returncode != 0 and "bad.toml" in result.stderr
    assert not (tmp_path / "out").exists()


def test_build_refuses_a_missing_parameter(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("kind = \"diffpair\"\nw = 1.0\n")
    result = run(["build", str(bad), "-o", str(tmp_path / "out")])
    assert result.returncode != 0 and "nf: a diffpair needs this parameter" in result.stderr
