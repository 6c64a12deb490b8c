
import pytest

from critra import readback
from critra.primitive import ParameterError
from critra.viastack import ViaStack

UPPER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Hand counts: columns = floor((span + space) / (size + space)) with span the side less
# twice the larger enclosure, taken again at the array space once both counts pass 3
# (Via1 to Via4) or 4 (Cont).
COUNTS = [
    # Via1 0.19 at 0.22 inside 0.05: 0.38 gives span 0.28 and one cut
    (("Metal1", "Metal2", 0.38, 0.38), {"Via1": 1}),
    # span 0.9: 2 by 2
    (("Metal1", "Metal2", 1.0, 1.0), {"Via1": 4}),
    # span 1.9: 5 by 5 at 0.22, so 4 by 4 at 0.29
    (("Metal1", "Metal2", 2.0, 2.0), {"Via1": 16}),
    # one column of 7, the array space does not apply
    (("Metal1", "Metal2", 0.38, 3.0), {"Via1": 7}),
    # 5 um: 10 by 10 of each via; TopVia1 0.42 at 0.42 inside 0.42 gives 5 by 5; TopVia2 0.9 at 1.06 inside 0.5 gives 2 by 2
    (("Metal1", "TopMetal2", 5.0, 5.0), {"Via1": 100, "Via2": 100, "Via3": 100, "Via4": 100, "TopVia1": 25, "TopVia2": 4}),
    # 2 um, the least TopMetal2: 4 by 4 of each via, one TopVia1 and one TopVia2
    (("Metal1", "TopMetal2", 2.0, 2.0), {"Via1": 16, "Via2": 16, "Via3": 16, "Via4": 16, "TopVia1": 1, "TopVia2": 1}),
    # Cont 0.16 at 0.18 inside 0.07; 0.35 is the least Activ square by area
    (("Activ", "Metal1", 0.35, 0.35), {"Cont": 1}),
    # span 1.86: 6 by 6 at 0.18, so 5 by 5 at 0.20
    (("Activ", "Metal1", 2.0, 2.0), {"Cont": 25}),
    (("GatPoly", "Metal2", 1.0, 1.0), {"Cont": 9, "Via1": 4}),
]


def layers_between(bottom: str, top: str) -> tuple[str, ...]:
    start = 0 if bottom in ("Activ", "GatPoly") else UPPER.index(bottom)
    base = (bottom,) if bottom in ("Activ", "GatPoly") else ()
    return base + UPPER[start:UPPER.index(top) + 1]


@pytest.mark.parametrize("size, cuts", COUNTS)
def test_cut_counts_match_hand_count(size, cuts):
    bottom, top, width, height = size
    stack = ViaStack(bottom=bottom, top=top, width=width, height=height)
    measured = stack.readback(stack.layout())
    readback.compare({"layers": layers_between(bottom, top), "cuts": cuts}, measured)
    assert set(measured["cuts"]) == set(cuts)


def test_spice_is_one_net():
    text = ViaStack(bottom="Metal1", top="Metal2", width=1.0, height=1.0).to_spice()
    lines = text.strip().splitlines()
    assert lines[0].split()[2:] == ["A"]
    assert len(lines) == 2 and lines[1].startswith(".ends")


@pytest.mark.parametrize("fields, pattern", [
    ({"top": "Metal2", "width": 0.28, "height": 1.0}, r"^width 0\.28 um: below the least 0\.29 um"),
    ({"top": "Metal2", "width": 1.0, "height": 0.28}, r"^height 0\.28 um: below the least 0\.29 um"),
    ({"top": "TopMetal2", "width": 1.995, "height": 3.0}, r"^width 1\.995 um: below the least 2 um"),
    ({"bottom": "Activ", "top": "Metal1", "width": 0.295, "height": 1.0}, r"^width 0\.295 um: below the least 0\.3 um"),
])
def test_box_too_small_for_one_cut_fails(fields, pattern):
    with pytest.raises(ParameterError, match=pattern):
        ViaStack(**fields).check()


@pytest.mark.parametrize("bottom, top, side, pattern", [
    ("Metal1", "Metal2", 0.29, r"^width 0\.29 um: Metal2 .* at least 0\.5 um"),
    ("Activ", "Metal1", 0.3, r"^width 0\.3 um: Activ .* at least 0\.41 um"),
])
def test_box_below_least_area_fails(bottom, top, side, pattern):
    with pytest.raises(ParameterError, match=pattern):
        ViaStack(bottom=bottom, top=top, width=side, height=side).check()


# Either side of the least area. Every side here is at least the 0.29 um (Via1) or
# 0.3 um (Cont) that one cut with its enclosures needs, so only the area decides.
@pytest.mark.parametrize("bottom, top, width, height", [
    ("Metal1", "Metal2", 0.36, 0.4),  # 0.144 um2, Metal2's least area exactly
    ("Metal1", "Metal2", 0.29, 0.5),  # 0.145
    ("Activ", "Metal1", 0.305, 0.4),  # 0.122, Activ's least area exactly
])
def test_box_at_least_area_passes(bottom, top, width, height):
    ViaStack(bottom=bottom, top=top, width=width, height=height).check()


@pytest.mark.parametrize("bottom, top, width, height, pattern", [
    # 0.1422 um2
    ("Metal1", "Metal2", 0.36, 0.395, r"^width 0\.36 um: Metal2 of 0\.36 by 0\.395 um is below its least area of 0\.144 um2, .* at least 0\.365 um"),
    # 0.14355 um2
    ("Metal1", "Metal2", 0.29, 0.495, r"^width 0\.29 um: Metal2 of 0\.29 by 0\.495 um is below its least area of 0\.144 um2, .* at least 0\.295 um"),
    # 0.120475 um2
    ("Activ", "Metal1", 0.305, 0.395, r"^width 0\.305 um: Activ of 0\.305 by 0\.395 um is below its least area of 0\.122 um2, .* at least 0\.31 um"),
])
def test_box_just_under_least_area_fails(bottom, top, width, height, pattern):
    with pytest.raises(ParameterError, match=pattern):
        ViaStack(bottom=bottom, top=top, width=width, height=height).check()


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal2"), ("TopMetal2", "Metal1"), ("Metal2", "Metal2")])
def test_top_below_bottom_fails(bottom, top):
    with pytest.raises(ParameterError, match=rf"^top {top}: must lie above bottom {bottom}"):
        ViaStack(bottom=bottom, top=top).check()


@pytest.mark.parametrize("fields, parameter", [({"bottom": "nokit"}, "bottom"), ({"top": "nokit"}, "top"),
                                                ({"top": "Activ"}, "top"), ({"width": 1.002}, "width")])
def test_unknown_layer_or_off_grid_fails(fields, parameter):
    with pytest.raises(ParameterError, match=rf"^{parameter} "):
        ViaStack(**fields).check()
