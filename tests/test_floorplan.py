import dataclasses
import math
import time
import types
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from critra import coupling, floorplan, spiralmodel, tech
from critra.coupling import Pair
from critra.floorplan import FloorplanError, Site, Spacing
from critra.primitive import ParameterError
from critra.spiral import Spiral
from spice import parse, run

CASES = Path(__file__).resolve().parent / "cases"

GATE = {"turns": 2.0, "width": 8.0, "space": 3.0, "od": 240.0, "centertap": False}
SOURCE = {"turns": 1.5, "width": 10.0, "space": 3.0, "od": 200.0, "centertap": True}
DRAIN = {"turns": 1.5, "width": 8.0, "space": 3.0, "od": 220.0, "centertap": True}
EXAMPLE = {"Lga": GATE, "Lgb": GATE, "Ls": SOURCE, "Ld": DRAIN}


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floorplan")
    start = time.perf_counter()
    plan, pairs = floorplan.build(EXAMPLE, folder, folder / "floorplan.toml", folder / "couplings.spice")
    return types.SimpleNamespace(plan=plan, pairs=pairs, folder=folder, seconds=time.perf_counter() - start)


def pair_of(pairs, first, second):
    wanted = {floorplan.instance(first), floorplan.instance(second)}
    [found] = [pair for pair in pairs if {pair.first.name, pair.second.name} == wanted]
    return found


def by_hand(gate_x=200.0, source=(0.0, -280.0), drain=(0.0, 250.0), ring=(-360.0, -420.0, 360.0, 400.0),
            core=(-30.0, -20.0, 30.0, 20.0)):
    """A floorplan placed by hand: the gate spirals at +-gate_x with their ports down, Ls turned by a half
    turn, Ld upright."""
    found = floorplan.spirals_of(EXAMPLE)
    sites = (Site("Lga", found["Lga"], (-gate_x, 0.0)), Site("Lgb", found["Lgb"], (gate_x, 0.0), 0, True),
             Site("Ls", found["Ls"], source, 180), Site("Ld", found["Ld"], drain, 0))
    return floorplan.Floorplan(sites, ring, 2.0, core, floorplan.ports(sites, ring, 2.0))


def replaced(plan, name, **changes):
    sites = tuple(dataclasses.replace(site, **changes) if site.name == name else site for site in plan.sites)
    return dataclasses.replace(plan, sites=sites)


# The example spirals


def test_example_is_as_compact_as_its_clearances_allow(example):
    plan = example.plan
    # Every spiral's footprint reaches 143 um from its centre on the side of its ports: marker 135 (136, 128),
    # lead ends 2, tie gap 5 and the 1 um bar.
    #   Lga: its bar 10 um from the core's edge at x -30, so x = -(30 + 10 + 143) = -183.
    #   Ld: its bar's corner (-56.33, y - 144) 10 um from Lga's diagonal x + y = -183 + 190.915,
    #       (y - 56.33 - 144 - 7.915) / sqrt2 = 10, y = 222.387, up to the 0.01 um grid 222.39.
    #   Ls: its bar's corner (-53.015, -y + 136) 60 um from Lga's diagonal x - y = 7.915,
    #       (y - 53.015 - 136 - 7.915) / sqrt2 = 60, y = 281.783, so -281.79.
    assert [(site.name, site.centre, site.rotation, site.mirrored) for site in plan.sites] == [
        ("Lga", (-183.0, 0.0), 90, False), ("Lgb", (183.0, 0.0), 270, True),
        ("Ls", (0.0, -281.79), 180, False), ("Ld", (0.0, 222.39), 0, False)]

    # one grid step further in, each breaks its clearance
    gate = plan.site("Lga").footprint()
    nearer = [("Lga", (-182.99, 0.0), db.DPolygon(db.DBox(-30.0, -20.0, 30.0, 20.0)), 10.0),
              ("Ls", (0.0, -281.78), gate, 60.0), ("Ld", (0.0, 222.38), gate, 10.0)]
    for name, centre, other, least in nearer:
        moved = dataclasses.replace(plan.site(name), centre=centre).footprint()
        assert floorplan.separation(moved, other) < least <= floorplan.separation(plan.site(name).footprint(), other)

    # ring 10 um outside the outermost markers: 183 + 135, 281.79 + 128 and 222.39 + 136
    assert plan.ring == (-328.0, -419.79, 328.0, 368.39)
    assert plan.ring_distances() == {"Lga": 25.0, "Lgb": 25.0, "Ls": 25.0, "Ld": 25.0}
    assert plan.area == pytest.approx(660.0 * 792.18e-6, rel=1e-9)
    print(f"example floorplan: {plan.area:.3f} mm2 inside the ring, built and coupled in {example.seconds:.1f} s")


def test_example_couplings(example):
    pairs = example.pairs
    for site in example.plan.sites:
        print(f"{site.name}: L {coupling.self_inductance(site.spiral.geometry()) * 1e9:.2f} nH")
    for pair in pairs:
        print(f"{pair.first.name:>5} {pair.second.name:<5} M {pair.total * 1e12:8.2f} pH  k {pair.k:+.5f}")
    assert len(pairs) == 6

    # the mirror image of a pair couples by the same amount with the opposite sign
    for other in ("Ls", "Ld"):
        assert pair_of(pairs, "Lga", other).total == pytest.approx(-pair_of(pairs, "Lgb", other).total, rel=1e-3)
    assert abs(floorplan.source_coupling(pairs).k) <= 0.01

    text = (example.folder / "couplings.spice").read_text()
    lines = [line for line in text.splitlines() if line.startswith("K")]
    # every section pair: 8 sections in each gate spiral, 6 in Ls and in Ld
    assert len(lines) == 8 * 8 + 4 * 8 * 6 + 6 * 6
    assert all(line.split()[1].startswith("l.xdut.x") and line.split()[2].startswith("l.xdut.x") for line in lines)
    assert floorplan.read(example.folder / "floorplan.toml") == example.plan


def octagon_loop(size, centre, clockwise, step=1.0):
    """Midpoints and vectors (um) of a regular octagonal loop, size flat to flat."""
    half = size / 2
    corner = half * math.tan(math.pi / 8)
    corners = np.array([(-corner, half), (corner, half), (half, corner), (half, -corner),
                        (corner, -half), (-corner, -half), (-half, -corner), (-half, corner)]) + centre
    if not clockwise:
        corners = corners[::-1]
    points, pieces = [], []
    for start, end in zip(corners, np.roll(corners, -1, axis=0)):
        count = math.ceil(np.hypot(*(end - start)) / step)
        fraction = ((np.arange(count) + 0.5) / count)[:, None]
        points.append(start + (end - start) * fraction)
        pieces.append(np.tile((end - start) / count, (count, 1)))
    return np.concatenate(points), np.concatenate(pieces)


def test_gate_pair_against_neumanns_integral(example):
    # Second method: Neumann's double integral, mu0 / 4 pi times the sum of dl1 . dl2 / r, over every ring of
    # one gate spiral with every ring of the other, each ring its closed octagonal centreline (232, 210, 188
    # and 166 um across). The current runs clockwise from LA, so Lga, only turned, runs clockwise, and Lgb,
    # its mirror image, counter-clockwise.
    sizes = [240 - 8 - 22 * ring for ring in range(4)]
    left = [octagon_loop(size, (-183.0, 0.0), True) for size in sizes]
    right = [octagon_loop(size, (183.0, 0.0), False) for size in sizes]
    neumann = 0.0
    for points, pieces in left:
        for others, other_pieces in right:
            distance = np.hypot(points[:, None, 0] - others[None, :, 0], points[:, None, 1] - others[None, :, 1])
            neumann += 1e-7 * 1e-6 * np.sum((pieces @ other_pieces.T) / distance)

    pair = pair_of(example.pairs, "Lga", "Lgb")
    print(f"Lga and Lgb 366 um apart: M {pair.total * 1e12:.2f} pH by sections, {neumann * 1e12:.2f} pH by Neumann")
    assert neumann > 0
    assert pair.total == pytest.approx(neumann, rel=0.01)


def test_k_include_is_accepted_by_ngspice(example, run_folder):
    # the entries of the three geometries, written for this test only
    library = spiralmodel.library([spiralmodel.from_cell({"kind": "spiral", **cell}) for cell in (GATE, SOURCE, DRAIN)])
    (run_folder / "spirals.lib").write_text(library)
    nets = {"Lga": {"LA": "ina", "LB": "ga", "SUB": "VSS"}, "Lgb": {"LA": "inb", "LB": "gb", "SUB": "VSS"},
            "Ls": {"LA": "sa", "LC": "stap", "LB": "sb", "SUB": "VSS"},
            "Ld": {"LA": "da", "LC": "dtap", "LB": "db", "SUB": "VSS"}}
    instances = [example.plan.site(name).spiral.instance_line(nets[name], floorplan.instance(name)) + " cmodel=0"
                 for name in floorplan.ROLES]
    deck = ["LNA spirals coupled from the top level", ".include spirals.lib",
            f".include {example.folder / 'couplings.spice'}",
            ".subckt lna_spirals ina ga inb gb sa stap sb da dtap db VSS", *instances, ".ends lna_spirals",
            "xdut ina 0 inb 0 sa 0 sb da 0 db 0 lna_spirals", "I1 0 ina dc 0 ac 1", ".control", "ac lin 1 1e8 1e8",
            "let gate = imag(v(inb)) / (2 * pi * 1e8)", "let source = imag(v(sa) - v(sb)) / (2 * pi * 1e8)",
            "let drain = imag(v(da) - v(db)) / (2 * pi * 1e8)", "print gate source drain", ".endc", ".end"]
    found = parse(run(run_folder, "\n".join(deck) + "\n"), ["gate", "source", "drain"])

    # This checks the wiring: the lines reach the right inductors inside xdut and add up to each pair's M. At
    # 100 MHz the spirals' own capacitance moves the figure by well under 0.1 %.
    for name, other in (("gate", "Lgb"), ("source", "Ls"), ("drain", "Ld")):
        pair = pair_of(example.pairs, "Lga", other)
        print(f"Lga and {other}: ngspice {found[name] * 1e12:.2f} pH, sections {pair.total * 1e12:.2f} pH")
        assert found[name] == pytest.approx(pair.total, rel=0.005)


# Symmetry, overlap and the ring


def test_mirror_symmetry_is_held(example):
    example.plan.check()
    assert [site.name for site in example.plan.sites] == list(floorplan.ROLES)


@pytest.mark.parametrize("name, changes, message", [
    ("Lgb", {"centre": (183.005, 0.0)}, "Lgb at .*: not the mirror image of Lga"),
    ("Lgb", {"centre": (183.0, 0.005)}, "Lgb at .*: not the mirror image of Lga"),
    ("Lgb", {"mirrored": False}, "Lgb at .*not mirrored: not the mirror image of Lga"),
    ("Lgb", {"rotation": 90}, "Lgb at .*rotation 90.*: not the mirror image of Lga"),
    ("Ls", {"centre": (0.005, -281.79)}, "Ls at x 0.005 um, rotation 180: its own axis must lie on the LNA's axis"),
    ("Ld", {"centre": (-0.005, 222.39)}, "Ld at x -0.005 um"),
    ("Ld", {"rotation": 90}, "Ld at x 0 um, rotation 90"),
])
def test_a_shifted_or_turned_spiral_is_refused(example, name, changes, message):
    with pytest.raises(FloorplanError, match=message):
        replaced(example.plan, name, **changes).check()


def test_a_shifted_spiral_in_a_file_is_refused(example, tmp_path):
    text = floorplan.text(example.plan)
    assert text.count("centre = [183.0, 0.0]") == 1
    path = tmp_path / "shifted.toml"
    path.write_text(text.replace("centre = [183.0, 0.0]", "centre = [183.01, 0.0]"))
    with pytest.raises(FloorplanError, match="shifted.toml: spiral Lgb at .*not the mirror image of Lga"):
        floorplan.read(path)


def test_gate_spirals_on_the_wrong_sides_are_refused(example):
    swapped = replaced(replaced(example.plan, "Lga", centre=(183.0, 0.0)), "Lgb", centre=(-183.0, 0.0))
    with pytest.raises(FloorplanError, match="spiral Lga at x 183 um: it sits left of the axis"):
        swapped.check()


def test_an_asymmetric_ring_or_core_is_refused(example):
    x1, y1, x2, y2 = example.plan.ring
    with pytest.raises(FloorplanError, match="ring from x -328 to 328.005 um: not symmetric"):
        dataclasses.replace(example.plan, ring=(x1, y1, x2 + 0.005, y2)).check()
    with pytest.raises(FloorplanError, match="core box from x -30 to 30.005 um: not symmetric"):
        dataclasses.replace(example.plan, core=(-30.0, -20.0, 30.005, 20.0)).check()


def test_touching_spirals_are_taken_and_overlapping_ones_refused():
    # ports down, the markers' inner flats 135 um from their centres: they touch on the axis at x +-135
    apart = {"source": (0.0, -350.0), "drain": (0.0, 400.0), "ring": (-300.0, -500.0, 300.0, 560.0),
             "core": (-30.0, 150.0, 30.0, 190.0)}
    by_hand(gate_x=135.0, **apart).check()
    with pytest.raises(FloorplanError, match="spirals Lga and Lgb overlap"):
        by_hand(gate_x=134.995, **apart).check()


def test_a_spiral_over_the_core_is_refused():
    with pytest.raises(FloorplanError, match="spiral Lga overlaps the core box"):
        by_hand(core=(-70.0, -20.0, 70.0, 20.0)).check()


def test_ring_distances_by_hand(tmp_path):
    plan = by_hand()
    plan.check()
    # outer metal: the gate spirals' outer ring at 240 / 2; Ls and Ld have an odd ring count, so their collar
    # lies a pitch outside: 100 + 13 and 110 + 11
    #   Lga: left -200 - 120 - (-360) = 40 (top 280, bottom 300)
    #   Ls: bottom -280 - 113 - (-420) = 27 (sides 247)
    #   Ld: top 400 - (250 + 121) = 29 (sides 239)
    expected = {"Lga": 40.0, "Lgb": 40.0, "Ls": 27.0, "Ld": 29.0}
    assert plan.ring_distances() == expected
    assert floorplan.read(floorplan.write(plan, tmp_path / "hand.toml")).ring_distances() == expected

    # Lga's marker, 15 um outside its outer metal, on the ring's inner edge and one grid step past it
    assert by_hand(ring=(-335.0, -420.0, 335.0, 400.0)).ring_distances()["Lga"] == 15.0
    with pytest.raises(FloorplanError, match="Lga reaches past the ring's inner edge"):
        by_hand(ring=(-334.995, -420.0, 334.995, 400.0)).check()


# The floorplan file


@pytest.mark.parametrize("old, new, message", [
    ("ring_distance = 25.0", "ring_distance = 26.0", "spiral Lga lies 25 um from the ring, but the file gives 26 um"),
    ("rotation = 90", "rotation = 45", "rotation 45 is not 0, 90, 180 or 270"),
    ("rotation = 90", 'rotation = "90"', "rotation '90' is not a whole number"),
    ("centre = [-183.0, 0.0]", "centre = [-183.0]", r"centre \[-183.0\] is not a list of 2 numbers"),
    ("centre = [-183.0, 0.0]", 'centre = [-183.0, "x"]', "centre 'x' is not a finite number"),
    ("centre = [-183.0, 0.0]", "centre = [-183.0, nan]", "centre nan is not a finite number"),
    ('name = "Ld"', 'name = "Lx"', "spirals Lga, Lgb, Ls, Lx: the LNA has exactly Lga, Lgb, Ls, Ld"),
    ("od = 220.0", "od = 50.0", "spiral Ld: od 50 um"),
    ("centertap = false", "centertap = true", "spiral Lga: the LNA places it as the kit's inductor, without"),
    ('net = "VSS"', 'net = "VDD"', "ring: net 'VDD'"),
    ("[core]", "[centre]", r"no \[core\] table"),
    ('name = "outn"', 'name = "out"', "ports: no outn"),
    ('side = "left"', 'side = "bottom"', r"port VDD at \(-330, 222.39\) um: not on the ring's bottom edge"),
    ('side = "right"', 'side = "top"', r"port VDD at \(-330, 222.39\) um: no VDD at its mirror image \(330, 222.39\)"),
])
def test_a_garbled_file_is_refused(example, tmp_path, old, new, message):
    text = floorplan.text(example.plan)
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(FloorplanError, match=message):
        floorplan.read(path)


def test_a_file_that_is_no_toml_is_refused():
    with pytest.raises(FloorplanError, match="floorplan_garbled.toml: not a readable floorplan"):
        floorplan.read(CASES / "floorplan_garbled.toml")


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(FloorplanError, match="none.toml: no such floorplan file"):
        floorplan.read(tmp_path / "none.toml")


# Gate spirals against Ls


def fake(pairs):
    return [Pair(types.SimpleNamespace(name=first), types.SimpleNamespace(name=second), np.zeros((1, 1)), 0.0, k)
            for first, second, k in pairs]


@pytest.mark.parametrize("first, second", [(0.004, -0.009), (-0.009, 0.004)])
def test_the_stronger_gate_spiral_is_taken(first, second):
    pairs = fake([("XLga", "XLs", first), ("XLs", "XLgb", second), ("XLga", "XLd", 0.05)])
    assert floorplan.source_coupling(pairs).k == -0.009
    floorplan.check_source_coupling(pairs, 0.009)
    with pytest.raises(FloorplanError, match="couple by k -0.00900, above the 0.0089999 allowed"):
        floorplan.check_source_coupling(pairs, 0.0089999)


def test_a_missing_gate_pair_is_refused():
    with pytest.raises(FloorplanError, match="the pairs of Lga and Lgb with Ls are not both there"):
        floorplan.check_source_coupling(fake([("XLga", "XLs", 0.001), ("XLga", "XLgb", 0.001)]), 0.01)


@pytest.mark.parametrize("limit", [0.0, 1.0, -0.01, math.nan, True, "0.01"])
def test_a_bad_limit_is_refused(limit):
    pairs = fake([("XLga", "XLs", 0.001), ("XLs", "XLgb", 0.001)])
    with pytest.raises(FloorplanError, match="limit .*: a coupling factor between 0 and 1"):
        floorplan.check_source_coupling(pairs, limit)


def test_nothing_is_written_past_the_limit(tmp_path):
    with pytest.raises(FloorplanError, match="above the 0.001 allowed between a gate spiral and Ls"):
        floorplan.build(EXAMPLE, tmp_path, tmp_path / "floorplan.toml", tmp_path / "couplings.spice", limit=0.001)
    assert not (tmp_path / "floorplan.toml").exists() and not (tmp_path / "couplings.spice").exists()


# Refused inputs


@pytest.mark.parametrize("changes, message", [
    ({"clearance": 0.0}, "clearance 0.0: a length above zero"),
    ({"source_clearance": math.nan}, "source_clearance nan"),
    ({"drain_clearance": -1.0}, "drain_clearance -1.0"),
    ({"ring_width": True}, "ring_width True"),
    ({"core": (60.0,)}, "core .*: the core box's width and height"),
    ({"core": (60.0, 0.0)}, "core height 0.0"),
])
def test_a_bad_spacing_is_refused(changes, message):
    with pytest.raises(FloorplanError, match=message):
        floorplan.plan(EXAMPLE, Spacing(**changes))


@pytest.mark.parametrize("cells, message", [
    ({"Lga": GATE, "Lgb": GATE, "Ls": SOURCE}, "spirals Lga, Lgb, Ls: give exactly Lga, Lgb, Ls, Ld"),
    ({**EXAMPLE, "Lga": {**GATE, "centertap": True}, "Lgb": {**GATE, "centertap": True}}, "spiral Lga: .*without a"),
    ({**EXAMPLE, "Ld": {**DRAIN, "centertap": False}}, "spiral Ld: .*inductor3, with a centre tap"),
    ({**EXAMPLE, "Lgb": {**GATE, "od": 250.0}}, "Lgb is Lga's mirror image"),
    ({**EXAMPLE, "Ls": {**SOURCE, "od": 50.0}}, "spiral Ls: od 50 um"),
    ({**EXAMPLE, "Ls": {**SOURCE, "centertap": "yes"}}, "spiral Ls: centertap is true or false"),
    ({**EXAMPLE, "Ld": {"turns": 1.5, "width": 8.0, "space": 3.0}}, "spiral Ld: no od"),
])
def test_bad_spirals_are_refused(cells, message):
    with pytest.raises(FloorplanError, match=message):
        floorplan.plan(cells)


def test_wider_clearances_move_the_spirals_out():
    # 10 um more to Ld, along the 45 degree diagonal, moves it up 10 sqrt2 um, and the same holds for Ls
    plan = floorplan.plan(EXAMPLE, Spacing(source_clearance=70.0, drain_clearance=20.0))
    assert plan.site("Ls").centre == (0.0, -295.93) and plan.site("Ld").centre == (0.0, 236.53)


def test_place_turns_by_quarter_turns_only():
    layout = tech.new_layout()
    top = layout.create_cell("TOP")
    placed = Spiral(**GATE).place(top, (-183.0, 0.0), rotation=90)
    assert placed.trans == db.DCplxTrans(1.0, 90.0, False, -183.0, 0.0)
    with pytest.raises(ParameterError, match="rotation 45: a multiple of 90 degrees"):
        Spiral(**GATE).place(top, rotation=45)


def test_a_spiral_read_back_elsewhere_is_refused(example, tmp_path, monkeypatch):
    # Lgb drawn without its flip: read back, it winds the other way from the floorplan's
    unflipped = replaced(example.plan, "Lgb", mirrored=False)
    drawn = floorplan.draw
    monkeypatch.setattr(floorplan, "draw", lambda plan, path: drawn(unflipped, path))
    with pytest.raises(FloorplanError, match="spiral Lgb: not read back where the floorplan placed it"):
        floorplan.couplings(example.plan, tmp_path)
