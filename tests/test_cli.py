import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from critra import cli, readback

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ["cell", "diffpair", "--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.13", "--nf", "16",
           "--pattern", "ABBA", "--dummies", "2", "--ring", "ptap"]


def run(arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "critra.cli", *arguments], cwd=cwd, capture_output=True, text=True, timeout=120)


def test_example_writes_both_views_into_the_current_folder(tmp_path):
    result = run(EXAMPLE, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "pair_nmos_w2_l0p13_nf16_ABBA_d2_ptap.gds"
    spice = gds.with_suffix(".spice")
    assert result.stdout.split() == [str(Path(".") / gds.name), str(Path(".") / spice.name)]
    assert readback.units(readback.read_gds(gds))["A"]["fingers"] == 16
    assert spice.read_text().startswith(".subckt pair_nmos_w2_l0p13_nf16_ABBA_d2_ptap ga gb da db sa sb VSS")


def test_capreplica_as_typed_from_an_empty_folder(tmp_path):
    result = run(["cell", "capreplica", "--like", "M1", "--fingers", "16"], cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["cn_nmos_w2p8_l0p13_nf16_tie_w0p5.gds", "cn_nmos_w2p8_l0p13_nf16_tie_w0p5.spice"]
    measured = readback.mosfet(readback.read_gds(tmp_path / written[0]))
    assert (measured["fingers"], measured["w"]) == (16, 2.8)


def test_capreplica_takes_m1_from_the_sizes_file(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[M1]\nw = 1.5\nl = 0.13\nnf = 8\n")
    assert cli.main(["cell", "capreplica", "--like", "M1", "--fingers", "4", "--sizes", str(sizes), "--name", "cn", "-o", str(tmp_path)]) == 0
    measured = readback.mosfet(readback.read_gds(tmp_path / "cn.gds"))
    assert (measured["fingers"], measured["w"]) == (4, 1.5)


@pytest.mark.parametrize("device, ring, ports", [
    ("sg13_lv_nmos", "ptap", "D G S VSS"), ("sg13_lv_nmos", "ntap", "D G S VSS VDD"), ("sg13_lv_nmos", "none", "D G S VSS"),
    ("sg13_lv_pmos", "ntap", "D G S VDD"), ("sg13_lv_pmos", "ptap", "D G S VDD VSS"), ("sg13_lv_pmos", "none", "D G S VDD"),
])
def test_mosfet_bulk_and_ring_ports(tmp_path, device, ring, ports):
    assert cli.main(["cell", "mosfet", "--dev", device, "--w", "1", "--nf", "4", "--ring", ring, "--name", "m", "-o", str(tmp_path)]) == 0
    assert (tmp_path / "m.spice").read_text().splitlines()[0] == f".subckt m {ports}"
    measured = readback.mosfet(readback.read_gds(tmp_path / "m.gds"))
    assert measured["device"] == device


@pytest.mark.parametrize("arguments, what", [
    (["cell", "guardring", "--kind", "ntap", "--box", "0,0,4,3"], "a bare guard ring"),
    (["cell", "viastack", "--bottom", "Metal1", "--top", "Metal4", "--width", "2", "--height", "1"], "a via stack"),
])
def test_cells_without_a_device_are_refused(tmp_path, arguments, what):
    result = run(arguments + ["-o", str(tmp_path / "out")])
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"critra: error: kind: {what} holds no device"), result.stderr
    assert not (tmp_path / "out").exists()


# reading a stored GDS back

def built(tmp_path, name="diffpair"):
    cell_file = ROOT / "cells" / f"{name}.toml"
    assert cli.main(["build", str(cell_file), "-o", str(tmp_path)]) == 0
    return tmp_path / f"{name}.gds", cell_file


def test_check_passes_a_stored_cell(tmp_path):
    gds, cell_file = built(tmp_path)
    result = run(["check", str(gds), str(cell_file)])
    assert result.returncode == 0, result.stderr
    assert "matches" in result.stdout


def test_check_passes_without_instance_properties(tmp_path):
    gds, cell_file = built(tmp_path, "lna_core")
    layout = db.Layout()
    layout.read(str(gds))
    for cell in layout.each_cell():
        for instance in list(cell.each_inst()):
            instance.clear_properties()
    stripped = tmp_path / "stripped.gds"
    layout.write(str(stripped))
    assert not any(instance.has_prop_id() for cell in layout.each_cell() for instance in cell.each_inst())
    result = run(["check", str(stripped), str(cell_file)])
    assert result.returncode == 0, result.stderr


def test_check_reports_the_first_difference_of_an_edited_cell(tmp_path):
    gds, cell_file = built(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    unit = next(instance for instance in top.each_inst() if instance.property(1) == "A")
    unit.transform(db.Trans(db.Vector(5, 0)))
    layout.write(str(gds))
    result = run(["check", str(gds), str(cell_file)])
    assert result.returncode == 2
    assert result.stderr.startswith("critra: error: centroid x:"), result.stderr


def test_check_of_another_cell_names_both(tmp_path):
    gds, _ = built(tmp_path)
    result = run(["check", str(gds), str(ROOT / "cells" / "capreplica.toml")])
    assert result.returncode == 2
    assert result.stderr.startswith("critra: error: fingers: expected 16, measured 36"), result.stderr


def test_check_of_a_renamed_cell_names_both_names(tmp_path):
    gds, cell_file = built(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cells()[0].name = "renamed"
    layout.write(str(gds))
    result = run(["check", str(gds), str(cell_file)])
    assert result.returncode == 2
    assert "its top cell is renamed and the cell file names diffpair" in result.stderr, result.stderr


@pytest.mark.parametrize("broken", ["gds", "params"])
def test_check_of_a_missing_or_garbled_file_fails(tmp_path, broken):
    gds, cell_file = built(tmp_path)
    garbled = tmp_path / "garbled"
    garbled.write_text("kind = [\n")
    arguments = [str(garbled), str(cell_file)] if broken == "gds" else [str(gds), str(garbled)]
    result = run(["check", *arguments])
    assert result.returncode == 2 and "garbled" in result.stderr, result.stderr
    missing = [str(tmp_path / "absent.gds"), str(cell_file)] if broken == "gds" else [str(gds), str(tmp_path / "absent.toml")]
    result = run(["check", *missing])
    assert result.returncode == 2 and "absent" in result.stderr, result.stderr


@pytest.mark.parametrize("kind", ["mosfet", "guardring", "diffpair", "capreplica", "viastack", "core"])
def test_help(kind):
    result = run(["cell", kind, "--help"])
    assert result.returncode == 0
    assert "-o OUTPUT" in result.stdout and "current folder" in result.stdout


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


@pytest.mark.parametrize("text, message", [
    ('kind = "core"\ncn_fingers = 1\npattern = "ABBA"\n[m1]\nw = 0.3\nnf = 2\n',
     "cn_fingers 1: does not split evenly over the 2 units of each device in pattern ABBA"),
    ('kind = "core"\ncn_fingers = 2\n[m1]\nw = 0.3\nnf = 3\n', "m1.nf 3: does not split evenly"),
    ('kind = "core"\ncn_fingers = 2\n[m1]\nw = 0.2\nnf = 2\n', "m1.w 0.2 um"),
    ('kind = "capreplica"\nfingers = 2\nlike = { w = 0.2 }\n', "like.w 0.2 um"),
    ('kind = "guardring"\nring = "ptap"\n[around]\nkind = "mosfet"\nw = 0.2\n', "around.w 0.2 um"),
])
def test_refusal_names_the_table_of_the_parameter(tmp_path, text, message):
    cell_file = tmp_path / "bad.toml"
    cell_file.write_text(text)
    result = run(["build", str(cell_file), "-o", str(tmp_path / "out")])
    assert result.returncode == 2
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "out").exists()


def test_check_finds_its_cell_among_several_top_cells(tmp_path):
    gds, cell_file = built(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("beside")
    layout.write(str(gds))
    assert len(layout.top_cells()) == 2
    result = run(["check", str(gds), str(cell_file)])
    assert result.returncode == 0, result.stderr
