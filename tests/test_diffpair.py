import klayout.db as db
import pytest

from critra import checks, readback, tech
from critra.diffpair import DiffPair
from critra.primitive import ParameterError

SETS = [
    dict(w=0.3, nf=1, pattern="AB", dummies=0, ring=""),
    dict(w=2.0, nf=16, pattern="ABBA", dummies=2, ring="ptap"),
    dict(w=1.0, nf=12, pattern="ABABBABA", dummies=1, ring="ptap", common_source=True),
    dict(w=1.0, nf=4, pattern="AABB", dummies=1, ring="ntap", device="sg13_lv_pmos"),
]


def built(pair: DiffPair) -> db.Cell:
    layout = tech.new_layout()
    return pair.layout(layout)


@pytest.mark.parametrize("fields", SETS)
def test_readback_equals_parameters(fields):
    pair = DiffPair(**fields)
    cell = built(pair)
    measured = readback.units(cell)
    assert measured["A"]["fingers"] == pair.nf
    assert measured["B"]["fingers"] == pair.nf
    assert measured["dummy"]["fingers"] == 2 * pair.dummies
    assert measured["A"]["w"] == pytest.approx(pair.w)
    assert measured["A"]["l"] == pytest.approx(pair.l)
    checks.check(pair, cell)


def test_common_centroid_patterns_agree_in_both_axes():
    for pattern in ("ABBA", "ABBAABBA", "BAAB"):
        measured = readback.units(built(DiffPair(w=1.0, nf=8, pattern=pattern)))
        assert measured["A"]["centroid"] == pytest.approx(measured["B"]["centroid"], abs=1e-6)


def test_pattern_offsets():
    assert DiffPair(w=1.0, nf=8, pattern="ABBA").centroid_offset() == 0
    pitch = 3.0
    from critra.diffpair import pattern_offset

    assert pattern_offset("AABB", pitch) == pytest.approx(-2 * pitch)
    assert pattern_offset("BBAA", pitch) == pytest.approx(2 * pitch)
    assert pattern_offset("AB", pitch) == pytest.approx(-pitch)


@pytest.mark.parametrize("pattern", ["ABBA", "AABB"])
@pytest.mark.parametrize("step", [5, -5])
def test_unit_moved_by_one_grid_step_fails(pattern, step):
    pair = DiffPair(w=1.0, nf=8, pattern=pattern, dummies=0, ring="")
    cell = built(pair)
    first = next(instance for instance in cell.each_inst() if instance.property(1) == "A")
    first.transform(db.Trans(db.Vector(step, 0)))
    with pytest.raises(readback.ReadbackError, match="centroid x"):
        checks.check(pair, cell)


def test_unit_moved_up_one_grid_step_fails():
    pair = DiffPair(w=1.0, nf=8, pattern="ABBA", dummies=0, ring="")
    cell = built(pair)
    first = next(instance for instance in cell.each_inst() if instance.property(1) == "B")
    first.transform(db.Trans(db.Vector(0, 5)))
    with pytest.raises(readback.ReadbackError, match="centroid y"):
        checks.check(pair, cell)


def test_spice_has_both_devices_with_total_width():
    text = DiffPair(w=2.0, nf=16, pattern="ABBA", dummies=2, ring="ptap", label="pair").to_spice()
    assert text.splitlines()[0] == ".subckt pair ga gb da db sa sb VSS"
    assert "XMA da ga sa VSS sg13_lv_nmos w=32u l=0.13u ng=16" in text
    assert "XMB db gb sb VSS sg13_lv_nmos w=32u l=0.13u ng=16" in text
    assert " m=" not in text


def test_every_port_is_labelled_in_the_top_cell():
    pair = DiffPair(w=2.0, nf=16, pattern="ABBA", dummies=2, ring="ptap")
    cell = built(pair)
    texts = set()
    for layer_index in cell.layout().layer_indexes():
        for shape in cell.shapes(layer_index).each(db.Shapes.STexts):
            texts.add(shape.text_string)
    assert texts == set(pair.ports)


@pytest.mark.parametrize("fields, parameter", [
    (dict(pattern="ABA"), "pattern"),
    (dict(pattern="ABCD"), "pattern"),
    (dict(pattern="ABBA", nf=3), "nf"),
    (dict(nf=0), "nf"),
    (dict(w=0.1), "w"),
    (dict(device="nokit_nmos"), "device"),
    (dict(ring="nokit"), "ring"),
    (dict(dummies=-1), "dummies"),
])
def test_bad_input_names_the_parameter(fields, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter} "):
        DiffPair(**{**dict(w=2.0, nf=16), **fields}).check()


def test_split_and_common_source_pairs_are_two_cells():
    layout = tech.new_layout()
    top = layout.create_cell("pairs")
    split = DiffPair(w=1.0, nf=4, pattern="ABBA", ring="")
    common = DiffPair(w=1.0, nf=4, pattern="ABBA", ring="", common_source=True)
    split.place(top)
    common.place(top, (40.0, 0.0))
    assert split.name != common.name
    assert "s" in common.ports and "sa" in split.ports


# bulk tie, well and ring for each device kind

COMBOS = [("sg13_lv_nmos", "ptap", ("VSS",)), ("sg13_lv_nmos", "ntap", ("VSS", "VDD")), ("sg13_lv_nmos", "", ("VSS",)),
          ("sg13_lv_pmos", "ntap", ("VDD",)), ("sg13_lv_pmos", "ptap", ("VDD", "VSS")), ("sg13_lv_pmos", "", ("VDD",))]


@pytest.mark.parametrize("device, ring, bulk", COMBOS)
def test_every_device_and_ring_reads_back(device, ring, bulk):
    pair = DiffPair(device=device, w=1.0, nf=4, pattern="ABBA", dummies=1, ring=ring)
    assert pair.ports == ("ga", "gb", "da", "db", "sa", "sb") + bulk
    cell = built(pair)
    checks.check(pair, cell)
    measured = readback.units(cell)
    assert measured["A"]["device"] == measured["dummy"]["device"] == device


def well_region(cell: db.Cell) -> db.Region:
    from critra import draw

    return draw.region(cell, "NWell")


@pytest.mark.parametrize("ring", ["ptap", "ntap", ""])
def test_p_units_share_one_well(ring):
    pair = DiffPair(device="sg13_lv_pmos", w=1.0, nf=4, pattern="ABBA", dummies=1, ring=ring)
    cell = built(pair)
    gates = readback._layer_region(cell, "GatPoly") & readback._layer_region(cell, "Activ")
    wells = well_region(cell).interacting(gates)
    assert wells.count() == 1


def test_ntap_ring_around_n_units_leaves_them_outside_the_well():
    pair = DiffPair(device="sg13_lv_nmos", w=1.0, nf=4, pattern="ABBA", dummies=1, ring="ntap")
    cell = built(pair)
    well = well_region(cell)
    assert (well & readback._layer_region(cell, "Activ").interacting(readback._layer_region(cell, "GatPoly"))).is_empty()
    assert (well & readback._layer_region(cell, "pSD")).is_empty()
    assert readback.ring(cell, "ntap")["closed"]


def test_pair_drawn_as_the_other_device_fails():
    drawn = built(DiffPair(device="sg13_lv_nmos", w=1.0, nf=4, dummies=1, ring="ptap"))
    with pytest.raises(readback.ReadbackError, match="A.device: expected 'sg13_lv_pmos', measured 'sg13_lv_nmos'"):
        checks.check(DiffPair(device="sg13_lv_pmos", w=1.0, nf=4, dummies=1, ring="ptap"), drawn)


def test_unknown_ring_fails():
    with pytest.raises(ParameterError, match=r"^ring nokit: one of ptap, ntap, or none"):
        DiffPair(ring="nokit").check()


# reach of a tie strip

@pytest.mark.parametrize("device, ring, widest, rule", [("sg13_lv_pmos", "ptap", 16.24, "LU.a"), ("sg13_lv_pmos", "", 16.24, "LU.a"),
                                                         ("sg13_lv_nmos", "ntap", 16.55, "LU.b"), ("sg13_lv_nmos", "", 16.55, "LU.b")])
def test_widest_finger_on_a_strip_and_one_grid_step_more(device, ring, widest, rule):
    DiffPair(device=device, w=widest, nf=2, pattern="AB", dummies=1, ring=ring).check()
    wider = round(widest + tech.rule("grid"), 6)
    with pytest.raises(ParameterError, match=rf"^w {wider:g} um: .* past the 20 um of {rule}; use w of at most {widest:g} um"):
        DiffPair(device=device, w=wider, nf=2, pattern="AB", dummies=1, ring=ring).check()


def test_a_ring_of_the_bulk_kind_has_no_strip_limit():
    DiffPair(device="sg13_lv_pmos", w=30.0, nf=2, pattern="AB", ring="ntap").check()
    DiffPair(device="sg13_lv_nmos", w=30.0, nf=2, pattern="AB", ring="ptap").check()


def test_ring_reach_to_the_middle_of_a_long_tall_row():
    # a row of eight units 32.935 um tall keeps its middle within 20 um of the ntap ring, one grid step more does not
    DiffPair(device="sg13_lv_pmos", w=32.935, nf=128, pattern="ABBAABBA", dummies=0, ring="ntap").check()
    with pytest.raises(ParameterError, match=r"^w 32\.94 um: the middle of the diffusion lies 20\.0275 um from the ntap ring .* LU\.a"):
        DiffPair(device="sg13_lv_pmos", w=32.94, nf=128, pattern="ABBAABBA", dummies=0, ring="ntap").check()


@pytest.mark.parametrize("fields", SETS)
def test_core_box_is_the_drawn_rows_box(fields):
    pair = DiffPair(**fields)
    layout = tech.new_layout()
    frame = pair.draw_row(layout.create_cell("probe"))
    assert pair.core_box() == pytest.approx(frame["box"], abs=1e-9)
