import os
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from critra import draw, extract, inductance, parasitics, tech
from critra.itf import ItfError
from critra.mosfet import Mosfet
from critra.spiral import Spiral

CASES = Path(__file__).resolve().parent / "cases"
MAGIC = tomllib.loads((CASES / "magic_wiring.toml").read_text())
EXAMPLE = Spiral(turns=2.5, width=8, space=3, od=180, centertap=True, label="spiral_ct")

SPIRALS = {
    "odd_tap": EXAMPLE,
    "even_tap": Spiral(turns=2, width=8, space=3, od=180, centertap=True),
    "one_ring_tap": Spiral(turns=0.5, width=8, space=3, od=100, centertap=True),
    "even_two_terminal": Spiral(turns=2, width=8, space=3, od=240, centertap=False),
    "odd_two_terminal": Spiral(turns=1.5, width=6, space=2, od=150, centertap=False),
    "square_odd_tap": Spiral(turns=1.5, width=6, space=2, od=150, centertap=True, shape="square"),
    "square_even_two_terminal": Spiral(turns=2, width=10, space=5, od=260, centertap=False, shape="square"),
}


def capacitors(text: str) -> dict[str, float]:
    return {fields[1]: float(fields[3].rstrip("f")) for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("C")}


def with_tie(cell: db.Cell) -> None:
    """A ptap tie labelled SUB, below everything else."""
    draw.rect(cell, "Activ", 0, -20, 10, -18)
    draw.rect(cell, "pSD", -0.5, -20.5, 10.5, -17.5)
    draw.rect(cell, "Metal1", 0, -20, 10, -18)
    draw.rect(cell, "Cont", 1, -19.08, 1.16, -18.92)
    draw.label(cell, "Metal1", "SUB", 5, -19)


def plates(path: Path, sizes: list[tuple[str, float, float]], gap: float = 50) -> Path:
    """TopMetal2 plates side by side, each labelled, with a tie."""
    layout = tech.new_layout()
    cell = layout.create_cell("plates")
    x = 0.0
    for name, width, height in sizes:
        draw.rect(cell, "TopMetal2", x, 0, x + width, height)
        draw.label(cell, "TopMetal2", name, x + width / 2, height / 2)
        x += width + gap
    with_tie(cell)
    layout.write(str(path))
    return path


def cleared(spiral: Spiral, folder: Path, name: str, purpose: str, text: str | None = None) -> Path:
    """The spiral's GDS with one layer, or one text on it, taken away."""
    gds, _ = spiral.write(folder)
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(draw.index(layout, name, purpose))
    for shape in list(shapes.each()):
        if text is None or (shape.is_text() and shape.text_string == text):
            shapes.erase(shape)
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("name", SPIRALS)
def test_deck_measures(tmp_path, name):
    spiral = SPIRALS[name]
    gds, _ = spiral.write(tmp_path)
    text = extract.extract(gds, spiral.ports)
    device = next(line for line in text.splitlines() if line.startswith("XL"))
    assert device == spiral.instance_line({}) + " cmodel=0"


def test_port_order_follows_the_list(tmp_path):
    gds, _ = EXAMPLE.write(tmp_path)
    given = extract.extract(gds, ["LA", "LC", "LB", "SUB"])
    turned = extract.extract(gds, ["SUB", "LB", "LC", "LA"])
    assert ".subckt spiral_ct SUB LB LC LA" in turned.splitlines()
    assert "XL1 LA LC LB SUB inductor3" in turned
    assert capacitors(given) == capacitors(turned)

    # the winding is shared a quarter to each end and half to the tap
    values = capacitors(given)
    assert values["LA"] == values["LB"]
    assert values["LC"] == pytest.approx(2 * values["LA"], rel=0.1)


@pytest.mark.parametrize("ports, message", [
    (["LA", "LC", "LB"], "label SUB is not among the ports"),
    (["LA", "LC", "LB", "SUB", "OUT"], "port OUT has no label"),
    (["LA", "LA", "LB", "SUB"], "every port once"),
])
def test_ports_must_match_the_labels(tmp_path, ports, message):
    gds, _ = EXAMPLE.write(tmp_path)
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract(gds, ports)


def test_plate_net_against_hand_calculation(tmp_path):
    gds = plates(tmp_path / "plate.gds", [("A", 100, 100)])
    top = parasitics.coefficients()["TopMetal2"]
    hand = top.area * 100 * 100 + top.fringe * 4 * 100
    assert capacitors(extract.extract(gds, ["A", "SUB"]))["A"] * 1000 == pytest.approx(hand, rel=0.01)


def test_unequal_nets_in_both_orders(tmp_path):
    first = plates(tmp_path / "first.gds", [("A", 100, 100), ("B", 40, 20)])
    second = plates(tmp_path / "second.gds", [("B", 40, 20), ("A", 100, 100)])
    values = capacitors(extract.extract(first, ["A", "B", "SUB"]))
    assert values["A"] > 5 * values["B"]
    assert capacitors(extract.extract(second, ["A", "B", "SUB"])) == values
    assert capacitors(extract.extract(first, ["B", "A", "SUB"])) == values


@pytest.mark.parametrize("distances", [(3000, 5000), (5000, 3000)])
def test_edge_part_goes_to_its_nearest_neighbour(distances):
    parts = {3000: db.Edge(0, 0, 0, 40000), 5000: db.Edge(0, 0, 0, 100000)}
    found = {distance: db.Edges([parts[distance]]) for distance in distances}
    kept = [(distance, [(edge.y1, edge.y2) for edge in part.each()]) for distance, part in extract.nearest(found)]
    assert kept == [(3000, [(0, 40000)]), (5000, [(40000, 100000)])]


def test_one_line_keeps_its_fringe(tmp_path):
    gds = plates(tmp_path / "line.gds", [("A", 8, 200)])
    top = parasitics.coefficients()["TopMetal2"]
    hand = top.area * 8 * 200 + top.fringe * 2 * 208
    assert capacitors(extract.extract(gds, ["A", "SUB"]))["A"] * 1000 == pytest.approx(hand, abs=1)


def test_lines_beyond_the_halo_keep_their_fringe(tmp_path):
    top = parasitics.coefficients()["TopMetal2"]
    alone = capacitors(extract.extract(plates(tmp_path / "alone.gds", [("A", 8, 200)]), ["A", "SUB"]))["A"]
    sizes = [("A", 8, 200), ("B", 8, 200)]
    apart = capacitors(extract.extract(plates(tmp_path / "apart.gds", sizes, gap=34.9), ["A", "B", "SUB"]))
    near = capacitors(extract.extract(plates(tmp_path / "near.gds", sizes, gap=34.8), ["A", "B", "SUB"]))
    assert top.halo == pytest.approx(34.89)
    assert apart == {"A": alone, "B": alone}
    assert near["A"] == near["B"] == pytest.approx(alone - top.fringe * 200 * top.height / (34.8 + top.height) / 1000,
                                                   abs=0.001)


@pytest.mark.parametrize("sizes", [[("A", 4, 200), ("B", 15, 200)], [("B", 15, 200), ("A", 4, 200)]])
def test_facing_lines_in_both_orders(tmp_path, sizes):
    top = parasitics.coefficients()["TopMetal2"]
    values = capacitors(extract.extract(plates(tmp_path / "pair.gds", sizes, gap=3), ["A", "B", "SUB"]))
    full = {name: top.area * width * length + top.fringe * 2 * (width + length) for name, width, length in sizes}
    lost = top.fringe * 200 * (1 - 3 / (3 + top.height))
    assert values["A"] * 1000 == pytest.approx(full["A"] - lost, abs=1)
    assert values["B"] * 1000 == pytest.approx(full["B"] - lost, abs=1)


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("DIELECTRIC ox4 {THICKNESS=1.03 ER=four}", ":1: ")])
def test_missing_or_garbled_itf(tmp_path, monkeypatch, text, message):
    itf = tmp_path / "stack.itf"
    if text is not None:
        itf.write_text(text + "\n")
    monkeypatch.setattr(parasitics, "itf_path", lambda: itf)
    gds = plates(tmp_path / "line.gds", [("A", 8, 200)])
    with pytest.raises(ItfError, match=message):
        extract.extract(gds, ["A", "SUB"])


@pytest.mark.parametrize("widths, spaces", [((8000, 6000), (3000, 2000)), ((6000, 8000), (2000, 3000))])
def test_least_width_and_space_in_both_orders(widths, spaces):
    region = db.Region()
    x = 0
    for width, space in zip(widths + (7000,), spaces + (0,)):
        region.insert(db.Box(x, 0, x + width, 100000))
        x += width + space
    assert extract.least_width(region, 200000) == 6000
    assert extract.least_space(region, 200000) == 2000


def test_mosfet_is_refused(tmp_path):
    gds, _ = Mosfet(w=1.0, nf=2, label="nmos").write(tmp_path)
    with pytest.raises(extract.ExtractError, match="is a transistor"):
        extract.extract(gds, Mosfet.ports)


@pytest.mark.parametrize("name, message", [("MIM", "holds a cap_cmim"), ("PolyRes", "holds a resistor")])
def test_other_devices_are_refused(tmp_path, name, message):
    gds, _ = EXAMPLE.write(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    draw.rect(layout.top_cell(), name, 300, 0, 310, 10)
    layout.write(str(gds))
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract(gds, EXAMPLE.ports)


@pytest.mark.parametrize("name, purpose, text, message", [
    ("TEXT", "drawing", None, "holds 0 device texts"),
    ("IND", "text", "LA", "carries 0 IND labels"),
])
def test_spiral_without_its_texts_is_refused(tmp_path, name, purpose, text, message):
    gds = cleared(EXAMPLE, tmp_path, name, purpose, text)
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract(gds, EXAMPLE.ports)


def test_label_on_the_winding_names_no_net(tmp_path):
    gds, _ = EXAMPLE.write(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    draw.label(layout.top_cell(), "TopMetal2", "LA", EXAMPLE.od / 2 - EXAMPLE.width / 2, 0)
    layout.write(str(gds))
    with pytest.raises(extract.ExtractError, match="label LA on TopMetal2 at .* names no net"):
        extract.extract(gds, EXAMPLE.ports)


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(extract.ExtractError, match="no such GDS file"):
        extract.extract(tmp_path / "absent.gds", ["A"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(os.urandom(4096))
    with pytest.raises(extract.ExtractError, match="not a readable GDS file"):
        extract.extract(garbled, ["A"])


def test_write(tmp_path):
    gds, _ = EXAMPLE.write(tmp_path)
    out = extract.write(gds, tmp_path / "ext" / "spiral_ct.spice", EXAMPLE.ports)
    assert re.match(r"\* spiral_ct: .*\n\.subckt spiral_ct LA LC LB SUB\n", out.read_text())


def ours(tmp_path, name: str) -> float:
    case = MAGIC[name]
    spiral = Spiral(turns=case["turns"], width=case["width"], space=case["space"], od=case["od"],
                    centertap=case["centertap"], shape=case["shape"], label=name)
    gds, _ = spiral.write(tmp_path)
    return sum(capacitors(extract.extract(gds, case["ports"])).values())


@pytest.mark.parametrize("name", MAGIC)
def test_holds_half_of_magic(tmp_path, name):
    assert ours(tmp_path, name) >= 0.5 * MAGIC[name]["magic_fF"]


@pytest.mark.parametrize("name", MAGIC)
def test_near_magic_without_nofill(tmp_path, name):
    assert ours(tmp_path, name) == pytest.approx(MAGIC[name]["magic_bare_fF"], rel=0.25)


@pytest.mark.parametrize("name", MAGIC)
def test_recorded_totals_are_current(tmp_path, name):
    assert ours(tmp_path, name) == pytest.approx(MAGIC[name]["critra_fF"], abs=0.05)


def winding(tmp_path) -> tuple[float, float, float]:
    """spiral_ct's metal inside the IND marker as extracted, and the closed form's winding and collar, in fF."""
    gds, _ = EXAMPLE.write(tmp_path)
    device = extract.extraction(gds, EXAMPLE.ports).devices[0]
    geometry = EXAMPLE.geometry()
    return (device.winding / 1000, inductance.substrate_capacitance(geometry) * 1e15,
            inductance.collar_capacitance(geometry, EXAMPLE.centertap) * 1e15)


@pytest.mark.xfail(strict=True, reason="179.7 fF inside the IND marker against substrate_capacitance's 102.7 fF. "
                   "Of the difference, 34.0 fF is TopMetal1 (underpasses and leads) and most of the rest the tap "
                   "collar, which the closed form puts in collar_capacitance (65.6 fF)")
def test_winding_near_the_closed_form(tmp_path):
    extracted, band, _ = winding(tmp_path)
    assert extracted == pytest.approx(band, rel=0.2)


def test_winding_near_the_model_with_its_collar(tmp_path):
    # the schematic's inductor3 carries both to the substrate with cmodel=1
    extracted, band, collar = winding(tmp_path)
    assert extracted == pytest.approx(band + collar, rel=0.2)
