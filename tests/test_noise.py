"""The LNA's noise bench: a matched pad through both methods, the worst-over-band pick and refused inputs."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from critra import ngspice, noise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PAD = CASES / "noise_pad.spice"

GHZ = 1e9
BAND = np.linspace(5.6 * GHZ, 6.0 * GHZ, 21)


def signoff_folder(folder: Path, celsius: float, netlist: str) -> dict[str, str]:
    """What signoff hands a command bench, for a netlist without kit devices."""
    (folder / "header.spice").write_text(f".temp {celsius:g}\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(netlist)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_TEMP": f"{celsius:g}"}


def run_bench(folder: Path, celsius: float, netlist: str) -> subprocess.CompletedProcess:
    # no bench includes, because the pad has none of the LNA's inner nodes
    environment = {**os.environ, **signoff_folder(folder, celsius, netlist), "PDK": "ihp-sg13g2"}
    return subprocess.run([sys.executable, "-m", "critra.noise", "bench", "--includes"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


# the matched pad, whose NF is its loss at 290 K


@pytest.mark.parametrize("celsius, hand", [
    # each side is a matched 6.02 dB T pad, so the available power falls by L = 4, and at 290 K NF = L
    (16.85, 10 * math.log10(4)),
    # IEEE: F = 1 + (L - 1) T / 290 K with the pad at 358.15 K
    (85, 10 * math.log10(1 + (4 - 1) * 358.15 / 290)),
])
def test_pad_reads_its_loss_by_both_methods(tmp_path, celsius, hand):
    done = run_bench(tmp_path, celsius, PAD.read_text())
    found = ngspice.figures(done.stdout)
    assert found["nf_max_db"] == pytest.approx(hand, abs=1e-3)
    assert found["nf_sp_max_db"] == pytest.approx(hand, abs=1e-3)
    assert found["nf_methods_dev_db"] < 1e-3

    # the pad has no M1, so the side's figures fail clearly rather than going missing
    assert done.returncode == 1
    assert "no xdut.ga" in done.stderr
    assert "nfmin_db" not in done.stdout and "side_ma" not in done.stdout


def test_balun_passes_the_pad_loss(tmp_path):
    # a 6.02 dB pad between matched ports: S21 = 1/2, S11 = 0
    signoff_folder(tmp_path, 27, PAD.read_text())
    noise.simulate(tmp_path, noise.sp_deck(tmp_path / "header.spice", tmp_path / "cells.spice", []),
                   "sp_noise.sp", ("sp_noise.data",))
    _, (_, s21) = noise.read_wrdata(tmp_path / "sp_noise.data", 2, True)
    assert np.allclose(s21, 0.5, atol=1e-5)


# the pick over the band


@pytest.mark.parametrize("values, index", [([2.0, 2.5, 2.2], 1), ([2.5, 2.0, 2.2], 0), ([2.0, 2.2, 2.5], 2)])
def test_worst_over_band(values, index):
    frequency = BAND[:3]
    assert noise.worst(frequency, values) == (values[index], frequency[index])


@pytest.mark.parametrize("first, second", [([3.0, 2.0], [2.9, 2.3]), ([2.9, 2.3], [3.0, 2.0])])
def test_methods_deviation_in_either_order(first, second):
    assert noise.methods_deviation(first, second) == pytest.approx(0.3)


def test_reference_conversion_by_hand():
    # 3.0103 dB is F = 2, so F - 1 = 1 scales to 358.15 / 290 at 85 C
    assert noise.refer_to_reference(3.0103, 290.0) == pytest.approx(3.0103, abs=1e-9)
    assert noise.refer_to_reference(10 * math.log10(2), 358.15) == pytest.approx(10 * math.log10(1 + 358.15 / 290))


def test_noise_figure_by_hand():
    # own 1 and source 1 (V^2/Hz): F = 1 + 1/1 = 2 with the source at 290 K, and with it at 580 K
    # its share at 290 K is 1/2, so F = 1 + 1/0.5 = 3
    assert noise.noise_figure([math.sqrt(2)], [1.0], 290.0)[0] == pytest.approx(10 * math.log10(2))
    assert noise.noise_figure([math.sqrt(2)], [1.0], 580.0)[0] == pytest.approx(10 * math.log10(3))


@pytest.mark.parametrize("total, own", [([1.0], [1.0]), ([0.9], [1.0]), ([2.0, 1.0], [1.0, 1.0])])
def test_noise_figure_refuses_a_quiet_source(total, own):
    with pytest.raises(noise.NoiseError, match="source adds no noise"):
        noise.noise_figure(total, own, 300.0)


def test_noise_figure_takes_a_faint_source():
    # source share 2e-6 of the own noise: F = 1 + 1 / 2e-6 at 290 K
    assert noise.noise_figure([math.sqrt(1 + 2e-6)], [1.0], 290.0)[0] == pytest.approx(10 * math.log10(1 + 5e5))


def wrdata_rows(path: Path, frequencies, columns: int = 1) -> Path:
    path.write_text("".join(" ".join([f"{frequency:.12e}", "1.0e-9"] * columns) + "\n" for frequency in frequencies))
    return path


@pytest.mark.parametrize("frequencies, columns, message", [
    (BAND[:20], 1, "20 rows"),
    (np.append(BAND, 6.02 * GHZ), 1, "22 rows"),
    (BAND + np.where(np.arange(21) == 4, 11.0, 0.0), 1, "not the sweep's 21 points"),
    (BAND, 2, "4 columns, expected 2"),
])
def test_wrdata_refused(tmp_path, frequencies, columns, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_wrdata(wrdata_rows(tmp_path / "noise.data", frequencies, columns), 1, False)


def test_wrdata_within_the_frequency_tolerance(tmp_path):
    shifted = BAND + np.where(np.arange(21) == 4, 9.0, 0.0)
    frequency, (values,) = noise.read_wrdata(wrdata_rows(tmp_path / "noise.data", shifted), 1, False)
    assert len(values) == 21 and frequency[4] == shifted[4]


# refused inputs: nothing printed, non-zero exit


def wrdata(path: Path, rows: int = 21, garble: bool = False) -> None:
    lines = [f" {frequency:.8e}  {1e-9:.8e} " for frequency in BAND[:rows]]
    if garble:
        lines[5] = f" {BAND[5]:.8e}  1.0e-9x "
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled"])
def test_bad_noise_data_fails(tmp_path, monkeypatch, capsys, case):
    for name, value in signoff_folder(tmp_path, 27, PAD.read_text()).items():
        monkeypatch.setenv(name, value)

    def fake_run(folder, deck, name, log):
        (folder / "op.txt").write_text("inp = 0\n")
        wrdata(folder / "noise_own.data")
        if case != "missing":
            wrdata(folder / "noise_total.data", rows=20 if case == "truncated" else 21, garble=case == "garbled")
        return ""

    monkeypatch.setattr(ngspice, "run", fake_run)
    assert noise.main(["bench", "--includes"]) == 1
    captured = capsys.readouterr()
    assert "nf_max_db" not in captured.out
    assert "noise_total.data" in captured.err


def test_ngspice_error_fails(tmp_path):
    broken = PAD.read_text().replace("R6 m2 VSS 66.6667", "R6 m2 VSS 66.6667\nRbroken inp")
    done = run_bench(tmp_path, 27, broken)
    assert done.returncode == 1
    assert "nf_max_db" not in done.stdout
    assert "too few nodes" in done.stderr


def test_stale_data_is_not_read(tmp_path, monkeypatch):
    wrdata(tmp_path / "noise_total.data")
    monkeypatch.setattr(ngspice, "run", lambda folder, deck, name, log: "")
    noise.simulate(tmp_path, "deck", "noise.sp", ("noise_total.data",))
    assert not (tmp_path / "noise_total.data").exists()


@pytest.mark.parametrize("header, stated, message", [
    (".param vdd=1.2\n", "27", "exactly one .temp"),
    (".temp 27\n.temp 85\n", "27", "exactly one .temp"),
    (".temp warm\n", "27", "not a number"),
    (".temp 27\n", "85", "differs from the header"),
    (".temp -273.15\n", "-273.15", "not above absolute zero"),
])
def test_temperature_refused(tmp_path, monkeypatch, header, stated, message):
    (tmp_path / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_TEMP", stated)
    with pytest.raises(noise.NoiseError, match=message):
        noise.header_kelvin(tmp_path / "header.spice")


def test_missing_environment_fails(tmp_path, monkeypatch, capsys):
    for name, value in signoff_folder(tmp_path, 27, PAD.read_text()).items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert noise.main(["bench", "--includes"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_missing_bench_include_fails(tmp_path, monkeypatch, capsys):
    for name, value in signoff_folder(tmp_path, 27, PAD.read_text()).items():
        monkeypatch.setenv(name, value)
    assert noise.main(["bench", "--includes", str(tmp_path / "core_wiring.spice")]) == 1
    assert "bench include" in capsys.readouterr().err


# one side's M1


def test_side_deck_takes_the_sizes(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text('[M1]\ndevice = "sg13_lv_nmos"\nw = 2.5\nl = 0.13\nnf = 3\n')
    device = noise.device_of(sizes)
    bias = {"gate": 0.7, "source": 0.08, "drain": 1.1}
    fingers = [line for line in noise.side_deck(tmp_path / "h", device, bias, 1).splitlines()
               if line.startswith("XM1[")]
    assert fingers == [f"XM1[{index}] d g s 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0"
                       for index in (2, 1, 0)]


@pytest.mark.parametrize("text, message", [
    ("[M2]\nw = 2.5\nl = 0.13\nnf = 20\n", "no transistor of that name"),
    ("[M1]\nw = 2.5\nl = 0.13\nnf = 2.5\n", "whole number"),
    ("[M1\nw = 2.5\n", "sizes file"),
])
def test_bad_sizes_refused(tmp_path, text, message):
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(noise.NoiseError, match=message):
        noise.device_of(tmp_path / "sizes.toml")


def test_operating_point_without_a_node_refused():
    with pytest.raises(noise.NoiseError, match="no xdut.da"):
        noise.side_bias({"xdut.ga": 0.7, "xdut.sa": 0.08})


def test_plain_form_changes_only_m1():
    text = ("XM1a[1] da ga sa VSS sg13_lv_nmos w=2.5u rfmode=1 pre_layout=0\n"
            "XM1b[0] db gb sb VSS sg13_lv_nmos w=2.5u rfmode=1 pre_layout=0\n"
            "XCNa[0] db ga db VSS sg13_lv_nmos w=2.5u rfmode=1 pre_layout=0\n")
    assert noise.plain_form(text, 1).splitlines() == [
        "XM1a[1] da ga sa VSS sg13_lv_nmos w=2.5u rfmode=0 pre_layout=0",
        "XM1b[0] db gb sb VSS sg13_lv_nmos w=2.5u rfmode=0 pre_layout=0",
        "XCNa[0] db ga db VSS sg13_lv_nmos w=2.5u rfmode=1 pre_layout=0",
    ]
    with pytest.raises(noise.NoiseError, match="has 2 XM1a and XM1b fingers with rfmode=1, the sizes give 4"):
        noise.plain_form(text, 2)
    with pytest.raises(noise.NoiseError, match="has 0 XM1a"):
        noise.plain_form("XCNa[0] db ga db VSS sg13_lv_nmos rfmode=1\n", 1)


# the plot


def test_plot_from_run_folders(tmp_path, capsys):
    for name, offset in (("tt", 0.0), ("slow_hot", 0.5)):
        (tmp_path / name).mkdir()
        curve = np.linspace(2.6, 2.8, 21) + offset
        noise.write_data(tmp_path / name / "noise.csv", BAND, curve, curve, curve / 8)
    output = tmp_path / "noise.png"
    assert noise.main(["plot", "--output", str(output), str(tmp_path / "tt"), str(tmp_path / "slow_hot")]) == 0
    assert output.stat().st_size > 0


@pytest.mark.parametrize("text, message", [
    ("frequency_ghz,nf_db,nf_sp_db\n5.6,2.6,2.6\n", "first line"),
    ("frequency_ghz,nf_db,nf_sp_db,nfmin_db\n5.6,2.6,2.6,0.3\n", "1 rows"),
])
def test_plot_refuses_a_bad_file(tmp_path, capsys, text, message):
    (tmp_path / "noise.csv").write_text(text)
    assert noise.main(["plot", "--output", str(tmp_path / "noise.png"), str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "noise.png").exists()


def test_plot_refuses_a_missing_file(tmp_path, capsys):
    assert noise.main(["plot", "--output", str(tmp_path / "noise.png"), str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
