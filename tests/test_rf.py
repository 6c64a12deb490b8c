import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from critra import rf
from critra.rf import RfError
from rf_command import run_command
from spice import run

CASES = Path(__file__).resolve().parent / "cases"

GHZ = 1e9
BAND_POINTS = (5.6 * GHZ, 5.7 * GHZ, 5.8 * GHZ, 5.9 * GHZ, 6.0 * GHZ)
INP, INN, OUTP, OUTN = 0, 1, 2, 3


def write_wrdata(path, frequencies, s):
    """As ngspice's wrdata writes S_1_1 ... S_4_4: frequency, real and imaginary for each."""
    rows = []
    for frequency, matrix in zip(frequencies, s):
        rows.append("".join(f" {frequency:.15e} {value.real:.15e} {value.imag:.15e}" for value in matrix.reshape(-1)))
    path.write_text("\n".join(rows) + "\n")
    return path


def side_pair(frequencies, s11=0.1, s21=2.0, s12=0.01, s22=0.2):
    """Two equal, uncoupled sides (inp to outp, inn to outn).

    Differential and common mode then both see the one side's two-port, so Sdd equals it.
    """
    count = len(frequencies)
    s = np.zeros((count, 4, 4), dtype=complex)
    for first, second in ((INP, OUTP), (INN, OUTN)):
        s[:, first, first] = np.broadcast_to(s11, count)
        s[:, second, first] = np.broadcast_to(s21, count)
        s[:, first, second] = np.broadcast_to(s12, count)
        s[:, second, second] = np.broadcast_to(s22, count)
    return s


def linear(decibels):
    return 10 ** (np.asarray(decibels, dtype=float) / 20)


def good_file(folder):
    return write_wrdata(folder / "sp.data", BAND_POINTS, side_pair(BAND_POINTS))


# mixed-mode conversion


def test_transformer_fixture_against_closed_form():
    network = skrf.Network(str(CASES / "balun_1to2.s4p"))
    mixed = rf.mixed_mode(network).s

    # 1:2 transformer, 100 ohm differential on both sides. The primary sees 100/4 = 25 ohm, so
    # Sdd11 = (25 - 100)/(25 + 100) = -0.6, Sdd22 = +0.6 and Sdd21 = 2n/(1 + n^2) = 0.8.
    # Both windings float, so the common mode draws no current and sees an open (+1).
    expected = np.array([
        [-0.6, 0.8, 0, 0],
        [0.8, 0.6, 0, 0],
        [0, 0, 1, 0],
        [0, 0, 0, 1],
    ])
    assert mixed.shape == (3, 4, 4)
    np.testing.assert_allclose(mixed, np.broadcast_to(expected, mixed.shape), rtol=0, atol=1e-9)

    values = rf.figures(network)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.6), abs=1e-9)
    assert values["s22_max_db"] == pytest.approx(20 * math.log10(0.6), abs=1e-9)
    assert values["sdd21_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-9)
    assert values["s12_max_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-9)
    assert values["imbalance_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("crossed, sdd21", [(False, 1.0), (True, -1.0)])
def test_through_lines(tmp_path, crossed, sdd21):
    # matched lines inp to outp and inn to outn, or crossed over to outn and outp
    s = np.zeros((len(BAND_POINTS), 4, 4), dtype=complex)
    for first, second in ((INP, OUTN), (INN, OUTP)) if crossed else ((INP, OUTP), (INN, OUTN)):
        s[:, first, second] = s[:, second, first] = 1
    network = rf.read_wrdata(write_wrdata(tmp_path / "sp.data", BAND_POINTS, s))
    mixed = rf.mixed_mode(network).s

    np.testing.assert_allclose(mixed[:, 1, 0], sdd21, atol=1e-9)
    np.testing.assert_allclose(mixed[:, 3, 2], 1, atol=1e-9)
    np.testing.assert_allclose(mixed[:, 0, 0], 0, atol=1e-9)
    np.testing.assert_allclose(mixed[:, 2:, :2], 0, atol=1e-9)
    assert np.all(network.z0 == 50)
    assert rf.figures(network)["sdd21_db"] == pytest.approx(0, abs=1e-9)


def test_ngspice_wrdata(run_folder):
    run(run_folder, (CASES / "sp_series_r.sp").read_text())
    network = rf.read_wrdata(run_folder / "sp.data")
    np.testing.assert_allclose(network.f, BAND_POINTS, rtol=0, atol=1)

    # a series R between two z0 ports: S11 = R/(R + 2 z0) = 1/3 and S21 = 2 z0/(R + 2 z0) = 2/3,
    # on both equal and uncoupled sides, so the differential mode sees the same
    values = rf.figures(network)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert values["s22_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert values["sdd21_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-6)
    assert values["s12_max_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-6)
    assert values["imbalance_db"] == pytest.approx(20 * math.log10(2 / 3) + 100, abs=1e-6)


def test_conversion_against_mode_matrix():
    # textbook mode matrix, rows d_in, d_out, c_in, c_out over ports inp, inn, outp, outn;
    # with 2 z0 and z0/2 as references, Smm = M S M^T
    mode = np.array([
        [1, -1, 0, 0],
        [0, 0, 1, -1],
        [1, 1, 0, 0],
        [0, 0, 1, 1],
    ]) / math.sqrt(2)
    generator = np.random.default_rng(7)
    s = 0.4 * (generator.standard_normal((3, 4, 4)) + 1j * generator.standard_normal((3, 4, 4)))
    network = skrf.Network(f=[5.6, 5.8, 6.0], s=s, z0=50, f_unit="GHz")

    expected = np.einsum("ij,fjk,lk->fil", mode, s, mode)
    np.testing.assert_allclose(rf.mixed_mode(network).s, expected, rtol=0, atol=1e-9)


def test_conversion_refuses_other_references():
    network = skrf.Network(f=BAND_POINTS, s=side_pair(BAND_POINTS), z0=75, f_unit="Hz")
    with pytest.raises(RfError, match="50 ohm"):
        rf.mixed_mode(network)


# picks over the band

PICKS = {"s11_max_db": "s11", "s12_max_db": "s12", "s22_max_db": "s22"}
OUTSIDE = (5.59 * GHZ, 6.01 * GHZ)


@pytest.mark.parametrize("figure", sorted(PICKS))
@pytest.mark.parametrize("inside", [(-12, -20, -25, -18, -15), (-15, -18, -25, -20, -12)], ids=["worst_first", "worst_last"])
def test_worst_over_band(tmp_path, figure, inside):
    # a worse value just outside each edge must be ignored
    frequencies = (OUTSIDE[0],) + BAND_POINTS + (OUTSIDE[1],)
    decibels = (-3,) + inside + (-3,)
    s = side_pair(frequencies, **{PICKS[figure]: linear(decibels)})
    network = rf.read_wrdata(write_wrdata(tmp_path / "sp.data", frequencies, s))

    assert rf.figures(network)[figure] == pytest.approx(-12, abs=1e-9)


def test_sdd21_at_centre(tmp_path):
    s = side_pair(BAND_POINTS, s21=linear((20, 18, 11.5, 19, 21)))
    network = rf.read_wrdata(write_wrdata(tmp_path / "sp.data", BAND_POINTS, s))
    assert rf.figures(network)["sdd21_db"] == pytest.approx(11.5, abs=1e-9)


@pytest.mark.parametrize("outp, outn", [(0.5, 0.25), (0.25, 0.5)])
def test_imbalance_both_orders(tmp_path, outp, outn):
    s = side_pair(BAND_POINTS)
    s[:, OUTP, INP] = outp
    s[:, OUTN, INP] = outn
    network = rf.read_wrdata(write_wrdata(tmp_path / "sp.data", BAND_POINTS, s))

    # 20 log10(0.5 / 0.25) = 20 log10(2)
    assert rf.figures(network)["imbalance_db"] == pytest.approx(6.020599913279624, abs=1e-9)


# band edges and the centre point


@pytest.mark.parametrize("frequencies", [
    BAND_POINTS,
    (5.6 * GHZ - 10, 5.8 * GHZ + 10, 6.0 * GHZ - 10),
])
def test_band_edges_included(tmp_path, frequencies):
    network = rf.read_wrdata(write_wrdata(tmp_path / "sp.data", frequencies, side_pair(frequencies)))
    assert set(rf.figures(network)) == set(rf.FIGURES)


@pytest.mark.parametrize("frequencies, message", [
    ((5.6 * GHZ, 5.8 * GHZ, 5.99 * GHZ), "does not cover"),
    ((5.6 * GHZ, 5.8 * GHZ, 6.0 * GHZ - 20), "does not cover"),
    ((5.61 * GHZ, 5.8 * GHZ, 6.0 * GHZ), "does not cover"),
    ((5.6 * GHZ + 20, 5.8 * GHZ, 6.0 * GHZ), "does not cover"),
    ((5.6 * GHZ, 5.79 * GHZ, 5.81 * GHZ, 6.0 * GHZ), "no point at 5.8 GHz"),
    ((5.6 * GHZ, 5.8 * GHZ + 20, 6.0 * GHZ), "no point at 5.8 GHz"),
])
def test_band_refused(tmp_path, frequencies, message):
    network = rf.read_wrdata(write_wrdata(tmp_path / "sp.data", frequencies, side_pair(frequencies)))
    with pytest.raises(RfError, match=message):
        rf.figures(network)


# the -100 dB floor


@pytest.mark.parametrize("s21, expected", [
    (0.0, -100.0),
    (1e-12, -100.0),
    (1e-5, -100.0),
    (1.01e-5, -100 + 20 * math.log10(1.01)),
])
def test_floor(tmp_path, s21, expected):
    s = side_pair(BAND_POINTS, s11=0.0, s21=s21)
    network = rf.read_wrdata(write_wrdata(tmp_path / "sp.data", BAND_POINTS, s))
    values = rf.figures(network)

    assert values["sdd21_db"] == pytest.approx(expected, abs=1e-9)
    assert values["s11_max_db"] == -100.0
    assert all(math.isfinite(value) for value in values.values())


def test_floor_in_imbalance(tmp_path):
    s = side_pair(BAND_POINTS)
    s[:, OUTP, INP] = 1.0
    s[:, OUTN, INP] = 0.0
    network = rf.read_wrdata(write_wrdata(tmp_path / "sp.data", BAND_POINTS, s))
    assert rf.figures(network)["imbalance_db"] == 100.0


# refused files


def good_rows(folder):
    return good_file(folder).read_text().splitlines()


def replace_field(line, column, text):
    fields = line.split()
    fields[column - 1] = text
    return " ".join(fields)


def bad_missing(folder):
    return None


def bad_empty(folder):
    return ""


def bad_blank(folder):
    return "\n  \n"


def bad_truncated(folder):
    rows = good_rows(folder)
    return "\n".join(rows[:-1] + [" ".join(rows[-1].split()[:20])])


def bad_word(folder):
    rows = good_rows(folder)
    rows[1] = replace_field(rows[1], 5, "abc")
    return "\n".join(rows)


def bad_word_in_frequency(folder):
    rows = good_rows(folder)
    rows[1] = replace_field(rows[1], 1, "5.7GHz")
    return "\n".join(rows)


def bad_nan(folder):
    rows = good_rows(folder)
    rows[2] = replace_field(rows[2], 8, "nan")
    return "\n".join(rows)


def bad_inf(folder):
    rows = good_rows(folder)
    rows[2] = replace_field(rows[2], 9, "-inf")
    return "\n".join(rows)


def bad_columns(folder):
    return "\n".join(row + " 5.6e9 0 0" for row in good_rows(folder))


def bad_frequency_columns(folder):
    rows = good_rows(folder)
    rows[3] = replace_field(rows[3], 46, "5.91e9")
    return "\n".join(rows)


def bad_repeated(folder):
    rows = good_rows(folder)
    return "\n".join(rows[:3] + [rows[2]] + rows[3:])


def bad_falling(folder):
    rows = good_rows(folder)
    return "\n".join(rows[:2] + [rows[3], rows[2]] + rows[4:])


BAD = {
    bad_missing: "no such file",
    bad_empty: "no data rows",
    bad_blank: "no data rows",
    bad_truncated: "line 5: 20 columns",
    bad_word: "line 2, column 5: 'abc' is not a number",
    bad_word_in_frequency: "line 2, column 1: '5.7GHz' is not a number",
    bad_nan: "line 3, column 8: nan is not finite",
    bad_inf: "line 3, column 9: -inf is not finite",
    bad_columns: "line 1: 51 columns",
    bad_frequency_columns: "line 4: the frequency columns disagree",
    bad_repeated: "line 4: frequency .* does not rise",
    bad_falling: "line 4: frequency 5.8e\\+09 Hz does not rise above 5.9e\\+09 Hz of line 3",
}


def make_bad(folder, maker):
    path = folder / "bad.data"
    text = maker(folder)
    if path.exists():
        path.unlink()
    if text is not None:
        path.write_text(text)
    return path


@pytest.mark.parametrize("maker", list(BAD), ids=lambda maker: maker.__name__)
def test_refused_file(tmp_path, maker):
    path = make_bad(tmp_path, maker)
    with pytest.raises(RfError, match=f"bad.data.*{BAD[maker]}"):
        rf.read_wrdata(path)


@pytest.mark.parametrize("maker", list(BAD), ids=lambda maker: maker.__name__)
def test_command_refuses_file(tmp_path, maker, capsys):
    path = make_bad(tmp_path, maker)
    assert rf.main(["sp", "--data", str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("error: ") and "bad.data" in printed.err


def test_command_refuses_short_band(tmp_path, capsys):
    frequencies = (5.6 * GHZ, 5.8 * GHZ, 5.99 * GHZ)
    path = write_wrdata(tmp_path / "sp.data", frequencies, side_pair(frequencies))
    assert rf.main(["sp", "--data", str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "does not cover" in printed.err


# the command as signoff runs it


def test_command_prints_five_figures(tmp_path):
    good_file(tmp_path)
    result = run_command("sp", folder=tmp_path)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(rf.FIGURES)
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines)}

    # side_pair's defaults: s11 0.1, s21 2, s12 0.01, s22 0.2 on both sides. From inp only S31 = 2
    # reaches an output, so the imbalance is 20 log10(2) above the -100 dB floor.
    assert values == {
        "s11_max_db": -20.0,
        "sdd21_db": 6.0206,
        "s12_max_db": -40.0,
        "s22_max_db": -13.9794,
        "imbalance_db": 106.0206,
    }


def test_command_without_data(tmp_path):
    result = run_command("sp")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr

    result = run_command("sp", folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sp.data: no such file" in result.stderr


def test_touchstone_and_plot(tmp_path):
    data = good_file(tmp_path)
    touchstone = tmp_path / "sp.s4p"
    assert run_command("sp", "--data", str(data), "--touchstone", str(touchstone)).returncode == 0

    result = run_command("plot", "--data", str(data), "-o", str(tmp_path / "plots"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(tmp_path / "plots" / "lna.s4p"), str(tmp_path / "plots" / "lna.png")]
    assert (tmp_path / "plots" / "lna.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    expected = side_pair(BAND_POINTS)
    for path in (touchstone, tmp_path / "plots" / "lna.s4p"):
        network = skrf.Network(str(path))
        np.testing.assert_allclose(network.f, BAND_POINTS, rtol=1e-12)
        np.testing.assert_allclose(network.s, expected, atol=1e-12)
        assert np.all(network.z0 == 50)
