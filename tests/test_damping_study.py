"""The damping study's variants and its copy of the wide bench."""

import sys
from pathlib import Path

import pytest

from critra import lna

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "lna"))
import damping_study  # noqa: E402

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


def test_resistor_takes_the_narrowest_width_that_fits():
    # 20 ohm fits at 10 um (l 0.5 um), 10 ohm does not: its heads alone give 7 ohm, leaving 0.115 um of body
    assert damping_study.resistor(20.0).w == 10.0
    assert damping_study.resistor(10.0).w == 20.0
    assert damping_study.resistor(10.0).value == pytest.approx(10.0, rel=2e-3)


def test_resistor_out_of_reach():
    with pytest.raises(damping_study.StudyError, match="no rppd of 0.1 ohm"):
        damping_study.resistor(0.1)


def test_variant_changes_only_its_part():
    base = lna.load()
    changed = damping_study.design_for(base, {"rcd": 10.0, "cbyp_units": 3})
    assert changed.rcd.value == pytest.approx(10.0, rel=2e-3)
    assert changed.cbyp.count == 3 and changed.cbyp.w == base.cbyp.w
    assert (changed.rcs, changed.rbyp, changed.cin, changed.lg) == (base.rcs, base.rbyp, base.cin, base.lg)


def test_deck_is_the_bench_with_the_lead_set():
    text = damping_study.deck(CORNER, "3n")
    assert "Llead VDD VDDL 3n" in text and "Llead VDD VDDL 1n" not in text
    assert "$ROOT" not in text and ".include lna.spice" in text
    assert text.splitlines()[0] == damping_study.DECK.read_text().splitlines()[0]


def test_deck_without_the_lead_line_fails(tmp_path, monkeypatch):
    bench = tmp_path / "wide.sp"
    bench.write_text(damping_study.DECK.read_text().replace(damping_study.LEAD, "Llead VDD VDDL 2n"))
    monkeypatch.setattr(damping_study, "DECK", bench)
    with pytest.raises(damping_study.StudyError, match="no line 'Llead VDD VDDL 1n'"):
        damping_study.deck(CORNER, "1n")
