import math

import numpy as np
import pytest

from critra import rf
from critra.rf import RfError
from rf_command import run_command

GHZ = 1e9
GRID = np.linspace(0.5 * GHZ, 20 * GHZ, 781)  # the wide bench's 25 MHz grid

# textbook mode matrix, rows d_in, d_out, c_in, c_out over ports inp, inn, outp, outn. It is
# orthogonal, so a four-port whose mixed-mode matrix is Smm has S = M^T Smm M.
MODE = np.array([
    [1, -1, 0, 0],
    [0, 0, 1, -1],
    [1, 1, 0, 0],
    [0, 0, 1, 1],
]) / math.sqrt(2)


def two_port(s11, s21, s12, s22, count=1):
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    return s


def attenuator(loss, count=1):
    return two_port(0, 1 / np.asarray(loss), 1 / np.asarray(loss), 0, count)


def four_port(differential, common):
    count = len(differential)
    mixed = np.zeros((count, 4, 4), dtype=complex)
    mixed[:, :2, :2] = differential
    mixed[:, 2:, 2:] = common
    return np.einsum("ji,fjk,kl->fil", MODE, mixed, MODE)


def write_wrdata(path, frequencies, s):
    rows = []
    for frequency, matrix in zip(frequencies, s):
        rows.append("".join(f" {frequency:.10e} {value.real:.10e} {value.imag:.10e}" for value in matrix.reshape(-1)))
    path.write_text("\n".join(rows) + "\n")
    return path


def write_runs(folder, ideal, lead, frequencies=GRID, lead_frequencies=None):
    write_wrdata(folder / "wide_ideal.data", frequencies, ideal)
    write_wrdata(folder / "wide_lead.data", frequencies if lead_frequencies is None else lead_frequencies, lead)
    return folder


def benign(count=len(GRID)):
    # both modes a matched 2x attenuator: K = (4 + 1/4)/2 = 2.125, mu = 4
    return four_port(attenuator(2, count), attenuator(2, count))


def printed(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# K and mu against closed forms


@pytest.mark.parametrize("loss", [1.5, 2.0, 10.0])
def test_matched_attenuator(loss):
    # S11 = S22 = 0, S21 = S12 = 1/L, so D = -1/L^2 and
    # K = (1 + 1/L^4) / (2/L^2) = (L^2 + 1/L^2)/2, mu = 1/(0 + 1/L^2) = L^2
    k, mu = rf.stability(attenuator(loss))
    assert k[0] == pytest.approx((loss ** 2 + loss ** -2) / 2, rel=1e-12)
    assert mu[0] == pytest.approx(loss ** 2, rel=1e-12)


@pytest.mark.parametrize("resistance", [10.0, 50.0, 200.0])
def test_series_resistor(resistance):
    # a series R between 50 ohm ports, r = R/50: S11 = S22 = r/(r + 2), S21 = S12 = 2/(r + 2),
    # D = (r - 2)/(r + 2). The numerator of K is ((r + 2)^2 - 2 r^2 + (r - 2)^2)/(r + 2)^2 = 8/(r + 2)^2,
    # the same as 2 |S21|^2, so K = 1 for every R. For mu, 1 - S11^2 = (4 r + 4)/(r + 2)^2 and
    # S22 - D S11 = 4 r/(r + 2)^2, so mu = (4 r + 4)/(4 r + 4) = 1 too.
    r = resistance / 50
    reflection, transmission = r / (r + 2), 2 / (r + 2)
    k, mu = rf.stability(two_port(reflection, transmission, transmission, reflection))
    assert k[0] == pytest.approx(1, abs=1e-12)
    assert mu[0] == pytest.approx(1, abs=1e-12)


def test_unmatched_l_pad():
    # 100 ohm in series from port 1, then 50 ohm shunt at port 2. With z = 2 and y = 1 (normalised
    # to 50 ohm) the ABCD matrix is [[1 + z y, z], [y, 1]], so the denominator A + B + C + D is 7 and
    # S11 = (z y + z - y)/7 = 3/7, S22 = (-z y + z - y)/7 = -1/7, S21 = S12 = 2/7.
    # D = -3/49 - 4/49 = -1/7
    # K = (1 - 9/49 - 1/49 + 1/49)/(8/49) = 40/8 = 5
    # mu = (40/49)/(|-1/7 + 3/49| + 4/49) = (40/49)/(8/49) = 5
    k, mu = rf.stability(two_port(3 / 7, 2 / 7, 2 / 7, -1 / 7))
    assert k[0] == pytest.approx(5, rel=1e-12)
    assert mu[0] == pytest.approx(5, rel=1e-12)


def test_review_example():
    # S11 = 1.2, S22 = 0.9, S21 = 1, S12 = -0.6: D = 1.08 + 0.6 = 1.68
    # K = (1 - 1.44 - 0.81 + 2.8224)/1.2 = 1.5724/1.2 = 1.310333
    # mu = (1 - 1.44)/(|0.9 - 1.68 * 1.2| + 0.6) = -0.44/1.716 = -0.256410
    k, mu = rf.stability(two_port(1.2, 1, -0.6, 0.9))
    assert k[0] == pytest.approx(1.5724 / 1.2, rel=1e-12)
    assert mu[0] == pytest.approx(-0.44 / 1.716, rel=1e-12)


# unilateral two-ports


@pytest.mark.parametrize("s11, s22, k_expected, mu_expected", [
    # stable: mu = (1 - |S11|^2)/(|S22| (1 - |S11|^2)) = 1/|S22|
    (0.5, 0.25, 1e6, 4.0),
    # matched output: mu's denominator is zero as well
    (0.5, 0.0, 1e6, 1e6),
    # one port reflects with gain: K's numerator is negative
    (1.2, 0.5, -1e6, -2.0),
    (0.5, 1.25, -1e6, 0.8),
    # both ports reflect with gain: K would tend to +inf, yet the network is unstable
    (1.2, 1.25, -1e6, -0.8),
    # a lossless input is not unconditionally stable
    (1.0, 0.0, -1e6, -1e6),
])
def test_unilateral(s11, s22, k_expected, mu_expected):
    k, mu = rf.stability(two_port(s11, 0.8, 0, s22))
    assert k[0] == k_expected
    assert mu[0] == pytest.approx(mu_expected, rel=1e-12)


def test_nearly_unilateral_is_clipped():
    k, mu = rf.stability(two_port(0.1, 1e-200, 1e-200, 0.1))
    assert k[0] == 1e6 and np.isfinite(mu[0])


@pytest.mark.parametrize("s, message", [
    (two_port(np.nan, 1, 1, 0), "not finite"),
    (two_port(0, np.inf, 1, 0), "not finite"),
    (np.zeros((3, 2, 3)), r"\(N, 2, 2\)"),
    (np.zeros((2, 2)), r"\(N, 2, 2\)"),
])
def test_stability_refuses(s, message):
    with pytest.raises(RfError, match=message):
        rf.stability(s)


# figures over frequency and runs


def run_wide(folder, capsys):
    code = rf.main(["wide", "--folder", str(folder)])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_review_example_as_common_mode(tmp_path, capsys):
    count = len(GRID)
    common = two_port(1.2, 1, -0.6, 0.9, count)
    write_runs(tmp_path, four_port(attenuator(2, count), common), benign())

    code, out, err = run_wide(tmp_path, capsys)
    assert code == 0, err
    values = printed(out)

    # Kc alone reads 1.310333 and would pass, but kcc takes mu = -0.256410
    table = rf.read_csv(tmp_path / "wide.csv")
    np.testing.assert_allclose(table["kc_ideal"], 1.5724 / 1.2, rtol=1e-9)
    np.testing.assert_allclose(table["muc_ideal"], -0.44 / 1.716, rtol=1e-9)
    assert values["kcc_min"] == pytest.approx(-0.256410, abs=1e-6)
    assert values["kcc_min_ideal"] == values["kcc_min"]
    assert values["kcc_min_lead"] == pytest.approx(2.125, abs=1e-6)
    assert values["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert values["mu_min"] == pytest.approx(4, abs=1e-6)


def losses_with_dip(dip_at, dip_loss):
    loss = np.full(len(GRID), 2.0)
    if dip_at is not None:
        loss[dip_at] = dip_loss
    return loss


def k_of(loss):
    return (loss ** 2 + loss ** -2) / 2


# ideal run dips to L = 1.5 (K 1.347222, mu 2.25), lead run to L = 1.2 (K 1.067222, mu 1.44), and the reverse
@pytest.mark.parametrize("ideal_at, lead_at", [(0, -1), (-1, 0)], ids=["ideal_first", "ideal_last"])
@pytest.mark.parametrize("ideal_loss, lead_loss, worse", [(1.2, 1.5, "ideal"), (1.5, 1.2, "lead")])
@pytest.mark.parametrize("mode", ["differential", "common"])
def test_least_over_frequency_and_runs(tmp_path, capsys, ideal_at, lead_at, ideal_loss, lead_loss, worse, mode):
    count = len(GRID)
    runs = {}
    for run, at, loss in (("ideal", ideal_at, ideal_loss), ("lead", lead_at, lead_loss)):
        dipped = attenuator(losses_with_dip(at, loss), count)
        plain = attenuator(2, count)
        runs[run] = four_port(dipped, plain) if mode == "differential" else four_port(plain, dipped)
    write_runs(tmp_path, runs["ideal"], runs["lead"])

    code, out, err = run_wide(tmp_path, capsys)
    assert code == 0, err
    values = printed(out)

    at = {"ideal": GRID[ideal_at] / GHZ, "lead": GRID[lead_at] / GHZ}
    loss = {"ideal": ideal_loss, "lead": lead_loss}
    # for a matched attenuator min(K, mu) is K, since L^2 > (L^2 + 1/L^2)/2 for L > 1
    names = {"differential": ("k_min", "mu_min"), "common": ("kcc_min",)}[mode]
    for name in names:
        expected = {run: loss[run] ** 2 if name == "mu_min" else k_of(loss[run]) for run in rf.WIDE_RUNS}
        assert values[name] == pytest.approx(expected[worse], abs=1e-6)
        assert values[f"{name}_ghz"] == pytest.approx(at[worse], abs=1e-3)
        for run in rf.WIDE_RUNS:
            assert values[f"{name}_{run}"] == pytest.approx(expected[run], abs=1e-6)
            assert values[f"{name}_{run}_ghz"] == pytest.approx(at[run], abs=1e-3)

    # the other mode stays at the plain 2x attenuator
    other = {"differential": "kcc_min", "common": "k_min"}[mode]
    assert values[other] == pytest.approx(2.125, abs=1e-6)


def test_points_outside_the_range_are_ignored(tmp_path, capsys):
    frequencies = np.concatenate(([0.475 * GHZ], GRID, [20.025 * GHZ]))
    count = len(frequencies)
    loss = np.full(count, 2.0)
    loss[0] = loss[-1] = 1.1
    s = four_port(attenuator(loss, count), attenuator(loss, count))
    write_runs(tmp_path, s, s, frequencies)

    code, out, err = run_wide(tmp_path, capsys)
    assert code == 0, err
    values = printed(out)
    assert values["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert values["kcc_min"] == pytest.approx(2.125, abs=1e-6)
    assert len(rf.read_csv(tmp_path / "wide.csv")["frequency_hz"]) == len(GRID)


def test_printed_lines(tmp_path, capsys):
    write_runs(tmp_path, benign(), benign())
    code, out, err = run_wide(tmp_path, capsys)
    assert code == 0, err

    names = []
    for figure in ("k_min", "mu_min", "kcc_min"):
        for key in (figure, f"{figure}_ideal", f"{figure}_lead"):
            names += [key, f"{key}_ghz"]
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == names
    assert lines[0] == "k_min = 2.125000"
    assert lines[1] == "k_min_ghz = 0.500"


def test_csv(tmp_path, capsys):
    count = len(GRID)
    lead = four_port(attenuator(1.5, count), attenuator(2, count))
    write_runs(tmp_path, benign(), lead)
    assert run_wide(tmp_path, capsys)[0] == 0

    text = (tmp_path / "wide.csv").read_text().splitlines()
    assert text[0] == "frequency_hz,k_ideal,mu_ideal,kc_ideal,muc_ideal,k_lead,mu_lead,kc_lead,muc_lead"
    assert len(text) == 1 + count
    table = rf.read_csv(tmp_path / "wide.csv")
    np.testing.assert_allclose(table["frequency_hz"], GRID, rtol=1e-9)
    np.testing.assert_allclose(table["k_ideal"], 2.125, rtol=1e-9)
    np.testing.assert_allclose(table["mu_ideal"], 4, rtol=1e-9)
    np.testing.assert_allclose(table["k_lead"], (2.25 + 1 / 2.25) / 2, rtol=1e-9)
    np.testing.assert_allclose(table["mu_lead"], 2.25, rtol=1e-9)
    np.testing.assert_allclose(table["kc_lead"], 2.125, rtol=1e-9)


# refused files


def cut_last_row(path):
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:-1] + [" ".join(rows[-1].split()[:20])]) + "\n")


def garble(path):
    rows = path.read_text().splitlines()
    fields = rows[100].split()
    fields[7] = "0.12.5"
    rows[100] = " ".join(fields)
    path.write_text("\n".join(rows) + "\n")


def grid_refusal(frequencies, lead_frequencies=None):
    def make(folder):
        lead = frequencies if lead_frequencies is None else lead_frequencies
        write_runs(folder, benign(len(frequencies)), benign(len(lead)), frequencies, lead)
    return make


def stops_short():
    return grid_refusal(np.linspace(0.5 * GHZ, 20 * GHZ - 20, 781))


def starts_high():
    return grid_refusal(np.linspace(0.5 * GHZ + 20, 20 * GHZ, 781))


def coarse_step():
    # one step of 25 MHz and 15 Hz, past the 10 Hz of frequency tolerance
    frequencies = GRID.copy()
    frequencies[1:400] += 15
    return grid_refusal(frequencies)


FINE = np.linspace(0.5 * GHZ, 20 * GHZ, 1561)  # 12.5 MHz steps


def other_grid():
    # as many points, every other one moved by 1 MHz
    shifted = FINE.copy()
    shifted[1:-1:2] += 1e6
    return grid_refusal(FINE, shifted)


def fewer_points():
    return grid_refusal(FINE, GRID)


REFUSED = {
    "missing_ideal": (lambda folder: (folder / "wide_ideal.data").unlink(), "wide_ideal.data: no such file"),
    "missing_lead": (lambda folder: (folder / "wide_lead.data").unlink(), "wide_lead.data: no such file"),
    "truncated": (lambda folder: cut_last_row(folder / "wide_lead.data"), "line 781: 20 columns"),
    "garbled": (lambda folder: garble(folder / "wide_ideal.data"), "line 101, column 8: '0.12.5' is not a number"),
    "stops_short": (stops_short(), "does not cover 0.5 to 20 GHz"),
    "starts_high": (starts_high(), "does not cover 0.5 to 20 GHz"),
    "coarse_step": (coarse_step(), "a step of 25000015 Hz after 0.5 GHz, more than 25 MHz"),
    "other_grid": (other_grid(), "do not hold the same frequencies"),
    "fewer_points": (fewer_points(), "do not hold the same frequencies"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused(tmp_path, capsys, case):
    write_runs(tmp_path, benign(), benign())
    (tmp_path / "wide.csv").write_text("left from an earlier run\n")
    maker, message = REFUSED[case]
    maker(tmp_path)

    code, out, err = run_wide(tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("error: ") and message in err
    assert not (tmp_path / "wide.csv").exists()


@pytest.mark.parametrize("frequencies", [
    np.linspace(0.5 * GHZ, 20 * GHZ - 10, 781),
    np.linspace(0.5 * GHZ + 10, 20 * GHZ, 781),
], ids=["ends_10_hz_short", "starts_10_hz_late"])
def test_range_just_inside(tmp_path, capsys, frequencies):
    count = len(frequencies)
    s = four_port(attenuator(2, count), attenuator(2, count))
    write_runs(tmp_path, s, s, frequencies)
    code, out, err = run_wide(tmp_path, capsys)
    assert code == 0, err
    assert printed(out)["k_min"] == pytest.approx(2.125, abs=1e-6)


def test_step_just_inside(tmp_path, capsys):
    frequencies = GRID.copy()
    frequencies[1:400] += 5
    s = benign()
    write_runs(tmp_path, s, s, frequencies)
    code, out, err = run_wide(tmp_path, capsys)
    assert code == 0, err


# the command as signoff runs it


def test_command_reads_signoff_dir(tmp_path):
    write_runs(tmp_path, benign(), benign())
    result = run_command("wide", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["k_min"] == 2.125 and values["mu_min"] == 4 and values["kcc_min"] == 2.125
    assert (tmp_path / "wide.csv").is_file()


def test_command_without_folder(tmp_path):
    result = run_command("wide")
    assert result.returncode == 1 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr

    result = run_command("wide", folder=tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "wide_ideal.data: no such file" in result.stderr


# the plot


def test_stability_plot(tmp_path, capsys):
    # the review's common mode at one corner brings a negative mu onto the axes
    count = len(GRID)
    unstable = four_port(attenuator(2, count), two_port(1.2, 1, -0.6, 0.9, count))
    folders = []
    for corner, ideal in (("tt", benign()), ("slow_hot", benign()), ("fast_cold", unstable)):
        folder = tmp_path / corner
        folder.mkdir()
        write_runs(folder, ideal, benign())
        assert run_wide(folder, capsys)[0] == 0
        folders.append(str(folder))

    output = tmp_path / "stability.png"
    assert rf.main(["stability", "--output", str(output), *folders]) == 0
    assert capsys.readouterr().out.strip() == str(output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_stability_plot_refuses(tmp_path, capsys):
    good = tmp_path / "tt"
    good.mkdir()
    write_runs(good, benign(), benign())
    assert run_wide(good, capsys)[0] == 0

    missing = tmp_path / "fast_cold"
    missing.mkdir()
    garbled = tmp_path / "fast_hot"
    garbled.mkdir()
    rows = (good / "wide.csv").read_text().splitlines()
    rows[5] = rows[5].replace(",", ",x", 1)
    (garbled / "wide.csv").write_text("\n".join(rows) + "\n")
    headless = tmp_path / "slow_hot"
    headless.mkdir()
    (headless / "wide.csv").write_text("\n".join(rows[1:]) + "\n")

    for folder, message in ((missing, "wide.csv: no such file"), (garbled, "line 6: a field is not a number"),
                            (headless, "the header is not")):
        output = tmp_path / f"{folder.name}.png"
        assert rf.main(["stability", "--output", str(output), str(good), str(folder)]) == 1
        printed_out = capsys.readouterr()
        assert printed_out.out == "" and message in printed_out.err
        assert not output.exists()


def test_stability_table(tmp_path, capsys):
    # a matched attenuator of voltage loss L has K = (L^2 + L^-2) / 2 and mu = L^2; the table takes the lesser
    # run, the lead at tt and the ideal supply at fast_cold
    count = len(GRID)
    weaker = four_port(attenuator(1.5, count), attenuator(2, count))
    folders = []
    for corner, ideal, lead in (("tt", benign(), weaker), ("fast_cold", weaker, benign())):
        folder = tmp_path / corner
        folder.mkdir()
        write_runs(folder, ideal, lead)
        assert run_wide(folder, capsys)[0] == 0
        folders.append(str(folder))

    output = tmp_path / "stability.png"
    assert rf.main(["stability", "--output", str(output), *folders, "--table", "0.5", "5.8"]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    weak_k = (1.5 ** 2 + 1.5 ** -2) / 2
    assert lines[2:] == [f"tt | 0.500 | {weak_k:.4f} | 2.2500 | 2.1250 | 4.0000",
                         f"tt | 5.800 | {weak_k:.4f} | 2.2500 | 2.1250 | 4.0000",
                         f"fast_cold | 0.500 | {weak_k:.4f} | 2.2500 | 2.1250 | 4.0000",
                         f"fast_cold | 5.800 | {weak_k:.4f} | 2.2500 | 2.1250 | 4.0000"]


def test_stability_table_off_the_grid(tmp_path, capsys):
    write_runs(tmp_path, benign(), benign())
    assert run_wide(tmp_path, capsys)[0] == 0
    # 12.5 MHz from the nearest point is the most taken; 20.02 GHz lies 20 MHz past the last
    with pytest.raises(RfError, match="no point within 12.5 MHz of 20.02 GHz"):
        rf.stability_rows([tmp_path], [20.02])
    assert rf.stability_rows([tmp_path], [20.01])[1].startswith(f"{tmp_path.name} | 20.000 |")
