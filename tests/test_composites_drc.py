import pytest

import kitdrc
from critra.capreplica import CapReplica
from critra.core import LnaCore
from critra.diffpair import DiffPair
from critra.mosfet import Mosfet
from critra.ringed import Ringed

# the least legal form of each composite, and one of its signed-off size
DRC_CASES = [
    (DiffPair(w=0.3, nf=1, pattern="AB", dummies=0, ring="ptap"), None),
    (DiffPair(w=0.3, nf=2, pattern="ABBA", dummies=1, ring="ptap", common_source=True), None),
    (DiffPair(device="sg13_lv_pmos", w=1.0, nf=4, pattern="ABBA", dummies=1, ring="ntap"), None),
    (Ringed(inner=CapReplica(like=Mosfet(w=0.3, nf=1), fingers=1)), None),
    (LnaCore(m1=Mosfet(w=0.3, nf=2), cn_fingers=2, dummies=0, label="core_least"), None),
    (LnaCore(m1=Mosfet(w=1.0, nf=8), cn_fingers=4, dummies=1, label="core_small"), None),
]


@pytest.fixture(scope="module")
def drc_run(tmp_path_factory):
    return kitdrc.Run("composites_drc", DRC_CASES, tmp_path_factory.mktemp("composites_drc"))


def test_drc_flags_the_control(drc_run):
    drc_run.assert_control_flagged()


def test_drc_clean(drc_run):
    drc_run.assert_clean()
