"""A transistor read from the sizes file."""

import pytest

from critra import sizes
from critra.primitive import ParameterError


@pytest.mark.parametrize("count", ["2.5", "true", '"20"'])
def test_finger_count_must_be_whole(tmp_path, count):
    path = tmp_path / "sizes.toml"
    path.write_text(f"[M1]\nw = 2.5\nl = 0.13\nnf = {count}\n")
    with pytest.raises(ParameterError, match=r"\[M1\] nf .* is not a whole number of fingers"):
        sizes.device("M1", path)


def test_whole_count(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[M1]\nw = 2.5\nl = 0.13\nnf = 20\n")
    device = sizes.device("M1", path)
    assert (device.w, device.l, device.nf) == (2.5, 0.13, 20)
