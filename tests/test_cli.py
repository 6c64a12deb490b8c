import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from critra import checks, cli, readback, sizes, tech
from critra.spiral import Spiral

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ["cell", "diffpair", "--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.13", "--nf", "16",
           "--pattern", "ABBA", "--dummies", "2", "--ring", "ptap"]

# the worktree's critra, also when the command runs in another folder
ENVIRONMENT = {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}


def run(arguments, cwd=ROOT, prefix=()):
    return subprocess.run([*prefix, sys.executable, "-m", "critra.cli", *arguments], cwd=cwd, capture_output=True, text=True,
                          timeout=180, env=ENVIRONMENT)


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
    finger = sizes.device("M1").w
    stem = f"cn_nmos_w{finger:g}_l0p13_nf16_tie_w0p5".replace(".", "p")
    assert written == [f"{stem}.gds", f"{stem}.spice"]
    measured = readback.mosfet(readback.read_gds(tmp_path / written[0]))
    assert (measured["fingers"], measured["w"]) == (16, finger)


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


def build_refused(tmp_path, text):
    """critra build on one cell file, which must leave no output folder behind."""
    cell_file = tmp_path / "bad.toml"
    cell_file.write_text(text)
    result = run(["build", str(cell_file), "-o", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()
    return result


@pytest.mark.parametrize("text, message", [
    ('kind = "core"\ncn_fingers = 1\npattern = "ABBA"\n[m1]\nw = 0.3\nnf = 2\n',
     "cn_fingers 1: does not split evenly over the 2 units of each device in pattern ABBA"),
    ('kind = "core"\ncn_fingers = 2\n[m1]\nw = 0.3\nnf = 3\n', "m1.nf 3: does not split evenly"),
    ('kind = "core"\ncn_fingers = 2\n[m1]\nw = 0.2\nnf = 2\n', "m1.w 0.2 um"),
    ('kind = "capreplica"\nfingers = 2\nlike = { w = 0.2 }\n', "like.w 0.2 um"),
    ('kind = "guardring"\nring = "ptap"\n[around]\nkind = "mosfet"\nw = 0.2\n', "around.w 0.2 um"),
])
def test_refusal_names_the_table_of_the_parameter(tmp_path, text, message):
    result = build_refused(tmp_path, text)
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


# output folders that cannot take the views

SMALL_SPIRAL = Spiral(turns=1, width=8, space=3, od=150, centertap=False, label="small")


def read_only(folder: Path) -> tuple[str, ...]:
    """Make folder read-only, and return the prefix under which a command must run for the mode to hold.

    root writes through any mode, so as root we run the command in a new user namespace (unshare -U). There
    it still owns the folder but has no capability to override its mode. We probe that first, so a test
    that cannot show the refusal fails rather than passing on a folder that was in fact writable."""
    folder.mkdir(parents=True, exist_ok=True)
    folder.chmod(0o555)
    if os.geteuid() != 0:
        return ()
    unshare = shutil.which("unshare")
    if unshare is None:
        pytest.fail("running as root without unshare, so a read-only folder cannot be shown to stop a write")
    probe = subprocess.run([unshare, "-U", "touch", str(folder / "probe")], capture_output=True, text=True)
    if probe.returncode == 0 or (folder / "probe").exists():
        pytest.fail(f"unshare -U did not stop root from writing into a read-only folder: {probe.stderr}")
    return (unshare, "-U")


def into(command: str, folder: Path, tmp_path: Path) -> list[str]:
    if command == "cell":
        return ["cell", "mosfet", "--w", "1", "--nf", "2", "--name", "m", "-o", str(folder)]
    if command == "build":
        cell_file = tmp_path / "m.toml"
        cell_file.write_text('kind = "mosfet"\nname = "m"\nw = 1.0\nnf = 2\n')
        return ["build", str(cell_file), "-o", str(folder)]
    gds, _ = SMALL_SPIRAL.write(tmp_path / "source")
    return ["model", str(gds), "-o", str(folder)]


def one_line_refusal(result, *parts):
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("critra: error: "), result.stderr
    for part in parts:
        assert part in lines[0], result.stderr


@pytest.mark.parametrize("command", ["cell", "build", "model"])
def test_a_file_in_the_way_of_the_output_folder(tmp_path, command):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    one_line_refusal(run(into(command, taken, tmp_path)), f"output {taken}: a file, not a folder")
    assert taken.read_text() == "kept\n"


@pytest.mark.parametrize("command", ["cell", "build", "model"])
def test_an_output_folder_below_a_file(tmp_path, command):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    folder = taken / "views"
    one_line_refusal(run(into(command, folder, tmp_path)), f"output {folder}: cannot make this folder")
    assert taken.read_text() == "kept\n"


@pytest.mark.parametrize("command", ["cell", "build", "model"])
def test_a_read_only_output_folder(tmp_path, command):
    folder = tmp_path / "locked"
    arguments = into(command, folder, tmp_path)
    try:
        prefix = read_only(folder)
        one_line_refusal(run(arguments, prefix=prefix), f"output {folder}: the folder is not writable")
        assert list(folder.iterdir()) == []
    finally:
        folder.chmod(0o755)


@pytest.mark.parametrize("command, blocked", [("cell", ".gds"), ("cell", ".spice"), ("cell", ".ext.spice"), ("build", ".spice")])
def test_no_view_is_left_when_another_cannot_be_written(tmp_path, command, blocked):
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / f"s{blocked}").mkdir()
    if blocked != ".ext.spice":
        (folder / "s.ext.spice").write_text("* left from an earlier run\n")
    spiral = ["--turns", "1", "--width", "8", "--space", "3", "--od", "150"]
    if command == "cell":
        arguments = ["cell", "spiral", *spiral, "--name", "s", "-o", str(folder)]
    else:
        cell_file = tmp_path / "s.toml"
        cell_file.write_text('kind = "spiral"\nname = "s"\nturns = 1.0\nwidth = 8.0\nspace = 3.0\nod = 150.0\n')
        arguments = ["build", str(cell_file), "-o", str(folder)]
    one_line_refusal(run(arguments), f"output {folder}: cannot write s{blocked}")
    assert [path.name for path in folder.iterdir()] == [f"s{blocked}"]


# inf and nan

@pytest.mark.parametrize("arguments, parameter", [
    (["cell", "spiral", "--turns", "nan", "--width", "8", "--space", "3", "--od", "180"], "turns nan"),
    (["cell", "spiral", "--turns", "2", "--width", "inf", "--space", "3", "--od", "180"], "width inf"),
    (["cell", "spiral", "--turns", "2", "--width", "8", "--space", "nan", "--od", "180"], "space nan"),
    (["cell", "spiral", "--turns", "2", "--width", "8", "--space", "3", "--od=-inf"], "od -inf"),
    (["cell", "mosfet", "--w", "inf", "--nf", "2"], "w inf"),
    (["cell", "mosfet", "--w", "1", "--l", "nan", "--nf", "2"], "l nan"),
    (["cell", "diffpair", "--w", "nan", "--nf", "2"], "w nan"),
    (["cell", "guardring", "--box", "0,0,inf,3"], "box inf"),
    (["cell", "guardring", "--box", "0,0,4,3", "--width", "nan"], "width nan"),
    (["cell", "guardring", "--box", "0,0,4,3", "--gap", "inf"], "gap inf"),
    (["cell", "viastack", "--width", "inf", "--height", "1"], "width inf"),
    (["cell", "viastack", "--width", "1", "--height", "nan"], "height nan"),
])
def test_options_refuse_inf_and_nan(tmp_path, arguments, parameter):
    result = run(arguments + ["-o", str(tmp_path / "out")])
    one_line_refusal(result, f"{parameter}: not a finite number")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, parameter", [
    ('kind = "mosfet"\nw = inf\nnf = 2\n', "w inf"),
    ('kind = "mosfet"\nw = "inf"\nnf = 2\n', "w 'inf'"),
    ('kind = "mosfet"\nw = 1.0\nnf = 2\nring = "ptap"\nwidth = nan\n', "width nan"),
    ('kind = "spiral"\nturns = 2.0\nwidth = 8.0\nspace = 3.0\nod = nan\n', "od nan"),
    ('kind = "guardring"\n[around]\nkind = "mosfet"\nw = 1.0\nl = -inf\nnf = 2\n', "around.l -inf"),
    ('kind = "capreplica"\nfingers = 2\nlike = { w = nan }\n', "like.w nan"),
    ('kind = "core"\n[m1]\nw = inf\nnf = 2\n', "m1.w inf"),
])
def test_cell_files_refuse_inf_and_nan(tmp_path, text, parameter):
    one_line_refusal(build_refused(tmp_path, text), f"{parameter}: not a finite number")


# critra model: frequency and both drives

@pytest.fixture(scope="module")
def small_gds(tmp_path_factory):
    gds, _ = SMALL_SPIRAL.write(tmp_path_factory.mktemp("small"))
    return gds


@pytest.mark.parametrize("frequency", ["0", "-1e9", "inf", "nan", "-inf"])
def test_model_refuses_a_frequency_at_or_below_zero_or_not_finite(tmp_path, small_gds, frequency):
    result = run(["model", str(small_gds), f"--frequency={frequency}", "-o", str(tmp_path / "out")])
    one_line_refusal(result, "frequency")
    assert not (tmp_path / "out").exists()


def drives(stdout: str) -> dict[str, str]:
    found = {}
    for line in stdout.splitlines():
        for drive in ("single-ended (LB on SUB)", "differential (LA to LB)"):
            if drive in line:
                found[drive] = line.split(drive, 1)[1].split()
    return found


def test_model_prints_both_drives_labelled(tmp_path, small_gds):
    result = run(["model", str(small_gds), "--frequency", "1e9", "-o", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    rows = drives(result.stdout)
    assert set(rows) == {"single-ended (LB on SUB)", "differential (LA to LB)"}, result.stdout
    for drive, (resonance, inductance, quality) in rows.items():
        assert float(resonance) > 1 and float(inductance) > 0 and float(quality) > 0, result.stdout
    assert "SRF (GHz)" in result.stdout and "L (nH)" in result.stdout


def test_model_above_the_first_self_resonance_prints_no_l_or_q(tmp_path, small_gds):
    result = run(["model", str(small_gds), "--frequency", "150e9", "-o", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    rows = drives(result.stdout)
    assert len(rows) == 2
    for drive, fields in rows.items():
        assert " ".join(fields[1:]) == "above its first self-resonance", result.stdout
        assert float(fields[0]) < 150


def test_model_just_above_zero_hz(tmp_path, small_gds):
    result = run(["model", str(small_gds), "--frequency", "1", "-o", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    assert len(drives(result.stdout)) == 2


# critra check: nothing beside the described cell

def edited(gds: Path, edit) -> Path:
    layout = db.Layout()
    layout.read(str(gds))
    edit(layout, layout.top_cells()[0])
    layout.write(str(gds))
    return gds


def second_spiral(layout, top, shift, wrapped=False):
    spiral = readback.spiral(top)
    drawn = Spiral(turns=spiral["turns"], width=spiral["width"], space=spiral["space"], od=spiral["od"],
                   centertap=spiral["centertap"], label="second")
    second = drawn.layout(layout)
    parent = top
    if wrapped:
        parent = layout.create_cell("wrapper")
        parent.insert(db.DCellInstArray(top.cell_index(), db.DTrans()))
    parent.insert(db.DCellInstArray(second.cell_index(), db.DTrans(shift, 0.0)))


@pytest.fixture(scope="module")
def stored_spiral(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stored")
    cell_file = ROOT / "cells" / "spiral_ct.toml"
    assert cli.main(["build", str(cell_file), "-o", str(folder)]) == 0
    return folder / "spiral_ct.gds", cell_file


@pytest.mark.parametrize("shift, wrapped, message", [
    (0.0, False, "top cell spiral_ct holds more than its parameters draw: cell second placed 1 times, where the parameters place it 0 times"),
    (0.0, True, "top cell wrapper holds more than its parameters draw: cell second placed 1 times"),
    (500.0, False, "top cell spiral_ct holds more than its parameters draw: cell second placed 1 times"),
    (500.0, True, "top cell wrapper holds more than its parameters draw: cell second placed 1 times"),
])
def test_check_refuses_a_second_spiral_in_the_top_cell(tmp_path, stored_spiral, shift, wrapped, message):
    gds, cell_file = stored_spiral
    copy = tmp_path / gds.name
    shutil.copyfile(gds, copy)
    edited(copy, lambda layout, top: second_spiral(layout, top, shift, wrapped))
    result = run(["check", str(copy), str(cell_file)])
    one_line_refusal(result, message)


def test_check_refuses_a_copy_of_the_winding_drawn_flat_over_it(tmp_path, stored_spiral):
    gds, cell_file = stored_spiral

    def copy_over(layout, top):
        layer = layout.layer(*tech.layer("TopMetal2"))
        for shape in list(top.shapes(layer).each()):
            top.shapes(layer).insert(shape)

    copy = edited(Path(shutil.copyfile(gds, tmp_path / gds.name)), copy_over)
    one_line_refusal(run(["check", str(copy), str(cell_file)]), "TopMetal2.drawing:", "shapes where the parameters draw")


@pytest.mark.parametrize("box, message", [
    ((300.0, 300.0, 300.005, 300.005), "Metal1.drawing: 2.5e-05 um2 of shapes that the parameters do not draw"),
    ((-50.0, -50.0, -40.0, -40.0), "Metal1.drawing: 100 um2 of shapes that the parameters do not draw"),
])
def test_check_refuses_a_stray_shape(tmp_path, stored_spiral, box, message):
    gds, cell_file = stored_spiral
    copy = edited(Path(shutil.copyfile(gds, tmp_path / gds.name)),
                  lambda layout, top: top.shapes(layout.layer(*tech.layer("Metal1"))).insert(db.DBox(*box)))
    one_line_refusal(run(["check", str(copy), str(cell_file)]), message)


def test_check_refuses_a_stray_label(tmp_path, stored_spiral):
    gds, cell_file = stored_spiral
    copy = edited(Path(shutil.copyfile(gds, tmp_path / gds.name)),
                  lambda layout, top: top.shapes(layout.layer(*tech.layer("TopMetal2", "text"))).insert(db.DText("LA", 0.0, 0.0)))
    one_line_refusal(run(["check", str(copy), str(cell_file)]), "label LA at (0, 0) um that the parameters do not draw")


def test_check_passes_the_stored_spiral_untouched(stored_spiral):
    gds, cell_file = stored_spiral
    result = run(["check", str(gds), str(cell_file)])
    assert result.returncode == 0, result.stderr


# the comparison behind critra check, in both directions

def first_shape(top, layer, texts=False):
    return next(shape for shape in top.shapes(layer).each() if shape.is_text() == texts)


def add_box(layout, top):
    top.shapes(layout.layer(*tech.layer("Metal1"))).insert(db.DBox(50.0, 50.0, 51.0, 51.0))


def remove_shape(layout, top):
    layer = layout.layer(*tech.layer("Metal1"))
    top.shapes(layer).erase(first_shape(top, layer))


def duplicate_shape(layout, top):
    layer = layout.layer(*tech.layer("Metal1"))
    top.shapes(layer).insert(first_shape(top, layer))


def add_label(layout, top):
    top.shapes(layout.layer(*tech.layer("Metal1", "text"))).insert(db.DText("X", 50.0, 50.0))


def remove_label(layout, top):
    layer = next(index for index in layout.layer_indexes() if any(shape.is_text() for shape in top.shapes(index).each()))
    top.shapes(layer).erase(first_shape(top, layer, texts=True))


def coarser_grid(layout, top):
    layout.dbu = 0.002


@pytest.mark.parametrize("edit, beyond, message", [
    (add_box, True, "Metal1.drawing: 1 um2 of shapes that the parameters do not draw"),
    (duplicate_shape, True, "Metal1.drawing: 2 shapes where the parameters draw 1 over the same area"),
    (add_label, True, "Metal1.text: label X at (50, 50) um that the parameters do not draw"),
    (remove_shape, False, "um2 that the parameters draw is missing"),
    (remove_label, False, "that the parameters draw is missing"),
    (coarser_grid, False, "database unit 0.002 um"),
])
def test_differences_sort_what_is_more_from_what_is_otherwise(tmp_path, edit, beyond, message):
    gds, _ = SMALL_SPIRAL.write(tmp_path)
    assert checks.differences(SMALL_SPIRAL, readback.read_gds(gds)) == ([], [])
    edited(gds, edit)
    surplus, other = checks.differences(SMALL_SPIRAL, readback.read_gds(gds))
    found, empty = (surplus, other) if beyond else (other, surplus)
    assert empty == [] and len(found) == 1 and message in found[0], (surplus, other)
