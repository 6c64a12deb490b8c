"""The NFmin study's bisection for the gate voltage."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "lna"))
import nfmin_study  # noqa: E402


def test_gate_for_a_square_law():
    # 10 mA/V^2 above 0.45 V: 1.45 mA needs 0.45 + sqrt(0.145) = 0.830789 V
    def square(gate):
        return 10 * max(gate - 0.45, 0.0) ** 2

    assert nfmin_study.gate_for(1.45, square, 0.4, 0.9) == pytest.approx(0.830789, abs=1e-6)


def test_gate_for_out_of_reach():
    with pytest.raises(nfmin_study.StudyError, match="5 mA is not reached between 0.4 and 0.9 V"):
        nfmin_study.gate_for(5.0, lambda gate: gate, 0.4, 0.9)
    with pytest.raises(nfmin_study.StudyError, match="0.1 mA is not reached"):
        nfmin_study.gate_for(0.1, lambda gate: gate, 0.4, 0.9)
