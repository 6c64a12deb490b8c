"""The LNA's noise bench, a signoff command bench for the cell lna.

At one corner we run .noise from a 100 ohm differential source, then .sp with noise through ideal baluns as
a second method, both referred to a source at 290 K, and then NFmin of one side's M1 alone at the LNA's
operating point. The study compares M1's RF and plain forms at tt, and the plot draws the runs' noise.csv."""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from critra import ngspice, sizes
from critra.primitive import ParameterError

ROOT = ngspice.ROOT
SIZES = ROOT / "design" / "lna" / "sizes.toml"
SCHEMATIC = ROOT / "build" / "lna" / "lna.spice"
INDUCTORS = ROOT / "models" / "inductors.lib"
BENCH_INCLUDES = (ROOT / "build" / "lna" / "core_wiring.spice", ROOT / "design" / "lna" / "couplings.spice")

BAND = (5.6e9, 6.0e9)
POINTS = 21
CENTRE = 5.8e9

# wrdata prints nine significant digits
FREQUENCY_TOLERANCE = 10.0

# IEEE noise figure: the source at 290 K
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS = 273.15

OPERATING_POINT = {"gate": "xdut.ga", "source": "xdut.sa", "drain": "xdut.da"}
DATA = "noise.csv"
COLUMNS = ("frequency_ghz", "nf_db", "nf_sp_db", "nfmin_db")

SWEEP = f"lin {POINTS} {BAND[0]:.6g} {BAND[1]:.6g}"


class NoiseError(RuntimeError):
    pass


# Figures


def refer_to_reference(nf_db, kelvin: float) -> np.ndarray:
    """NF that ngspice took with the source at the circuit's temperature, as the IEEE NF with it at 290 K.

    The excess noise factor F - 1 is the added noise over the source's kT, so it scales with T / 290 K."""
    factor = 10 ** (np.asarray(nf_db, dtype=float) / 10)
    return 10 * np.log10(1 + (factor - 1) * kelvin / REFERENCE_KELVIN)


def noise_figure(total, own, kelvin: float) -> np.ndarray:
    """NF (dB) from the output noise (V/sqrt(Hz)) with and without the source's noise.

    The source resistors sit at the circuit's temperature, so their share is scaled to 290 K. A resistor's own
    temp= cannot do this in ngspice 45, where a matched 6 dB pad at 290 K read 5.73 dB with it."""
    total = np.asarray(total, dtype=float) ** 2
    own = np.asarray(own, dtype=float) ** 2
    source = total - own
    if np.any(source <= 0):
        raise NoiseError("the source adds no noise at the output at some frequency, so NF is undefined")
    return 10 * np.log10(1 + own / (source * REFERENCE_KELVIN / kelvin))


def worst(frequency, values) -> tuple[float, float]:
    """The greatest value and its frequency; the lower frequency on a tie."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(values))
    return float(values[index]), float(frequency[index])


def methods_deviation(first, second) -> float:
    return float(np.max(np.abs(np.asarray(first, dtype=float) - np.asarray(second, dtype=float))))


def at_centre(frequency, values) -> float:
    found = np.flatnonzero(np.abs(np.asarray(frequency) - CENTRE) <= FREQUENCY_TOLERANCE)
    if found.size == 0:
        raise NoiseError(f"no point at {CENTRE / 1e9:g} GHz")
    return float(np.asarray(values)[found[0]])


# Results of ngspice


def read_wrdata(path: Path, vectors: int, complex_values: bool) -> tuple[np.ndarray, list[np.ndarray]]:
    """Frequency and the vectors of one wrdata file over the band, each row checked.

    A real vector takes two columns (frequency, value), a complex one three (frequency, real, imaginary)."""
    width = 3 if complex_values else 2
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot be read ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width * vectors:
            raise NoiseError(f"{path}, line {number}: {len(fields)} columns, expected {width * vectors}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}, line {number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}, line {number}: a value is not finite")
        frequencies = values[0::width]
        if any(frequency != frequencies[0] for frequency in frequencies):
            raise NoiseError(f"{path}, line {number}: the frequency columns disagree")
        rows.append(values)

    if len(rows) != POINTS:
        raise NoiseError(f"{path}: {len(rows)} rows, the sweep has {POINTS}")
    data = np.array(rows)
    frequency = data[:, 0]
    expected = np.linspace(*BAND, POINTS)
    if np.any(np.abs(frequency - expected) > FREQUENCY_TOLERANCE):
        raise NoiseError(f"{path}: the frequencies are not the sweep's {POINTS} points from "
                         f"{BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz")
    if complex_values:
        return frequency, [data[:, index * 3 + 1] + 1j * data[:, index * 3 + 2] for index in range(vectors)]
    return frequency, [data[:, index * 2 + 1] for index in range(vectors)]


def read_print(path: Path) -> dict[str, float]:
    """The 'name = value' lines that ngspice's print all wrote."""
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not math.isfinite(value):
            raise NoiseError(f"{path}, line {number}: {line.strip()!r} is not a name and a number")
        found[name.strip().lower()] = value
    return found


def header_kelvin(path: Path) -> float:
    """The temperature that the header sets, which must agree with SIGNOFF_TEMP."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot be read ({error})") from None
    found = [line.split()[1:] for line in lines if line.strip().lower().startswith(".temp")]
    if len(found) != 1 or len(found[0]) != 1:
        raise NoiseError(f"{path}: needs exactly one .temp line with one value")
    celsius = number(found[0][0], f"{path}: .temp")
    stated = environment("SIGNOFF_TEMP")
    if number(stated, "SIGNOFF_TEMP") != celsius:
        raise NoiseError(f"SIGNOFF_TEMP {stated} differs from the header's .temp {found[0][0]}")
    kelvin = celsius + ZERO_CELSIUS
    if kelvin <= 0:
        raise NoiseError(f"{path}: .temp {found[0][0]} is not above absolute zero")
    return kelvin


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise NoiseError(f"{what}: {text!r} is not a number")
    return value


# Decks


def includes(paths) -> str:
    return "\n".join(f".include {path}" for path in paths)


def dut(header: Path, netlist: Path, extra: list[Path]) -> str:
    """The corner, the cell and the bench includes, and the LNA on its supply."""
    return f""".include {header}
.include {netlist}
{includes(extra)}

Xdut inp inn outp outn VDD VSS lna
Vdd VDD 0 dc {{vdd}}
Vss VSS 0 0"""


def noise_deck(header: Path, netlist: Path, extra: list[Path]) -> str:
    return f"""lna noise bench, .noise from a 100 ohm differential source
{dut(header, netlist, extra)}

* the drive is noiseless and only the two 50 ohm legs are noisy, switched by source_noisy
.param source_noisy=1
Vs drive 0 dc 0 ac 1
Ep sp 0 drive 0 0.5
En sn 0 drive 0 -0.5
Rp sp inp 50 noisy={{source_noisy}}
Rn sn inn 50 noisy={{source_noisy}}
Rlp outp 0 50 noisy=0
Rln outn 0 50 noisy=0

.control
set num_threads=1
set numdgt=9
op
print all > op.txt

* the spectrum is the plot before the integrated noise
noise v(outp,outn) Vs {SWEEP}
setplot previous
wrdata noise_total.data onoise_spectrum

alterparam source_noisy=0
reset
noise v(outp,outn) Vs {SWEEP}
setplot previous
wrdata noise_own.data onoise_spectrum
.endc

.end
"""


def balun(port: int, positive: str, negative: str) -> str:
    node = f"port{port}"
    sense = f"{negative}_sense"
    return f"""V{port} {node} 0 dc 0 ac 1 portnum {port} z0 100
E{port} {positive} {sense} {node} 0 1
Vsense{port} {negative} {sense} 0
F{port} {node} 0 Vsense{port} 1
Rref{port}p {positive} 0 1g noisy=0
Rref{port}n {negative} 0 1g noisy=0"""


def sp_deck(header: Path, netlist: Path, extra: list[Path]) -> str:
    return f"""lna noise bench, .sp noise between two 100 ohm ports
{dut(header, netlist, extra)}

* ideal 1:1 baluns. E sets the floating pair's voltage, F returns its current to the port, and the
* two 1 Gohm resistors only give the DC-blocked pins a level.
{balun(1, "inp", "inn")}
{balun(2, "outp", "outn")}

.control
set num_threads=1
sp {SWEEP} 1
wrdata sp_noise.data NF S_2_1
.endc

.end
"""


def side_deck(header: Path, device: sizes.Mosfet, bias: dict[str, float], rfmode: int, pre_layout: int = 0) -> str:
    fingers = "\n".join(
        f"XM1[{index}] d g s 0 {device.device} w={device.w:g}u l={device.l:g}u ng=1 m=1 rfmode={rfmode} pre_layout={pre_layout}"
        for index in range(device.nf - 1, -1, -1))
    return f"""lna noise bench, NFmin of one side's M1 at the LNA's operating point
.include {header}

{fingers}
Vsource s 0 dc {bias['source']:.9g}

* ideal bias tees
Vgate gate_bias 0 dc {bias['gate']:.9g}
Lgate gate_bias g 1
Cgate g port1 1
Vdrain drain_bias 0 dc {bias['drain']:.9g}
Ldrain drain_bias d 1
Cdrain d port2 1
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
V2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set numdgt=9
op
print all > side_op.txt
sp {SWEEP} 1
wrdata side.data NFmin
.endc

.end
"""


# Runs


def simulate(folder: Path, deck: str, name: str, outputs: tuple[str, ...]) -> None:
    # a file left by an earlier run must not pass for this one's
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    ngspice.run(folder, deck, name, log=f"{name}.log")


@dataclass
class Band:
    frequency: np.ndarray
    nf: np.ndarray
    operating_point: dict[str, float]


def run_noise(folder: Path, header: Path, netlist: Path, extra: list[Path], kelvin: float) -> Band:
    simulate(folder, noise_deck(header, netlist, extra), "noise.sp", ("op.txt", "noise_total.data", "noise_own.data"))
    frequency, (total,) = read_wrdata(folder / "noise_total.data", 1, False)
    _, (own,) = read_wrdata(folder / "noise_own.data", 1, False)
    return Band(frequency, noise_figure(total, own, kelvin), read_print(folder / "op.txt"))


def run_sp(folder: Path, header: Path, netlist: Path, extra: list[Path], kelvin: float) -> np.ndarray:
    """NF over the band by .sp noise, referred to 290 K.

    ngspice 45 takes the NF and NFmin of .sp with the source at the circuit's temperature (a matched 6 dB
    pad at .temp 85 reads 6.000 dB), so we refer every point to 290 K as refer_to_reference does."""
    simulate(folder, sp_deck(header, netlist, extra), "sp_noise.sp", ("sp_noise.data",))
    _, (nf, _) = read_wrdata(folder / "sp_noise.data", 2, True)
    return refer_to_reference(nf.real, kelvin)


def side_bias(operating_point: dict[str, float]) -> dict[str, float]:
    missing = [node for node in OPERATING_POINT.values() if node not in operating_point]
    if missing:
        raise NoiseError(f"the LNA's operating point has no {', '.join(missing)}, so M1 of one side cannot be "
                         "biased and nfmin_db is not measured")
    return {terminal: operating_point[node] for terminal, node in OPERATING_POINT.items()}


def run_side(folder: Path, header: Path, bias: dict[str, float], device: sizes.Mosfet, kelvin: float,
             rfmode: int = 1, pre_layout: int = 0) -> tuple[np.ndarray, float]:
    """NFmin over the band (dB, at 290 K) and the drain current (mA) of one side's M1."""
    name = f"side_rf{rfmode}"
    simulate(folder, side_deck(header, device, bias, rfmode, pre_layout), f"{name}.sp", ("side_op.txt", "side.data"))
    _, (nfmin,) = read_wrdata(folder / "side.data", 1, True)
    nfmin = nfmin.real
    current = read_print(folder / "side_op.txt").get("vdrain#branch")
    if current is None:
        raise NoiseError(f"{folder / 'side_op.txt'}: no drain current")
    return refer_to_reference(nfmin, kelvin), -1e3 * current


def device_of(path: Path = SIZES) -> sizes.Mosfet:
    """M1's finger width, length and finger count from the sizes file."""
    try:
        return sizes.device("M1", path)
    except ParameterError as error:
        raise NoiseError(str(error)) from None


# Commands


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set; the bench runs under signoff")
    return value


def existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise NoiseError(f"{path}: no such file ({what})")
    return path.resolve()


def bench(extra: list[Path], sizes_path: Path) -> int:
    folder = Path(environment("SIGNOFF_DIR"))
    header = existing(Path(environment("SIGNOFF_HEADER")), "SIGNOFF_HEADER")
    netlist = existing(Path(environment("SIGNOFF_NETLIST")), "SIGNOFF_NETLIST")
    extra = [existing(path, "bench include") for path in extra]
    kelvin = header_kelvin(header)
    device = device_of(sizes_path)

    band = run_noise(folder, header, netlist, extra, kelvin)
    nf_sp = run_sp(folder, header, netlist, extra, kelvin)
    nf_max, nf_frequency = worst(band.frequency, band.nf)
    nf_sp_max, _ = worst(band.frequency, nf_sp)
    deviation = methods_deviation(band.nf, nf_sp)

    # both methods are in before anything is printed
    print(f"nf_max_db = {nf_max:.4f}")
    print(f"nf_max_ghz = {nf_frequency / 1e9:.4f}")
    print(f"nf_sp_max_db = {nf_sp_max:.4f}")
    print(f"nf_methods_dev_db = {deviation:.4f}")
    sys.stdout.flush()

    bias = side_bias(band.operating_point)
    for terminal, node in OPERATING_POINT.items():
        print(f"{node.removeprefix('xdut.')}_v = {bias[terminal]:.4f}")
    nfmin, current = run_side(folder, header, bias, device, kelvin)
    print(f"nfmin_db = {at_centre(band.frequency, nfmin):.4f}")
    print(f"side_ma = {current:.4f}")

    write_data(folder / DATA, band.frequency, band.nf, nf_sp, nfmin)
    return 0


def write_data(path: Path, frequency, nf, nf_sp, nfmin) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(frequency, nf, nf_sp, nfmin):
            writer.writerow([f"{row[0] / 1e9:.6f}"] + [f"{value:.6f}" for value in row[1:]])


def read_data(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise NoiseError(f"{path}: the first line must name the columns {', '.join(COLUMNS)}")
    if len(rows) - 1 != POINTS:
        raise NoiseError(f"{path}: {len(rows) - 1} rows, the sweep has {POINTS}")
    values = []
    for line_number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise NoiseError(f"{path}, line {line_number}: {len(row)} columns, expected {len(COLUMNS)}")
        values.append([number(field, f"{path}, line {line_number}") for field in row])
    data = np.array(values)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def plain_form(text: str, fingers: int) -> str:
    """The netlist with M1's fingers of both sides in the plain form; every other line as it was."""
    lines, changed = [], 0
    for line in text.splitlines():
        if re.match(r"XM1[ab]\[\d+\]\s", line, re.IGNORECASE) and "rfmode=1" in line:
            line = line.replace("rfmode=1", "rfmode=0")
            changed += 1
        lines.append(line)
    if changed != 2 * fingers:
        raise NoiseError(f"the netlist has {changed} XM1a and XM1b fingers with rfmode=1, the sizes give {2 * fingers}")
    return "\n".join(lines) + "\n"


def study(corner_name: str, folder: Path, extra: list[Path], sizes_path: Path) -> int:
    """NF of the LNA and NFmin of one side with M1 in the RF and in the plain form."""
    chosen = [corner for corner in ngspice.corners() if corner["name"] == corner_name]
    if not chosen:
        raise NoiseError(f"corner {corner_name}: not one of the locked corners")
    corner = chosen[0]
    extra = [existing(path, "bench include") for path in extra]
    schematic = existing(SCHEMATIC, "make lna-views writes it").read_text()
    device = device_of(sizes_path)

    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"{ngspice.header(corner)}\n.include {INDUCTORS}\n")
    kelvin = corner["temp"] + ZERO_CELSIUS

    found = {}
    for form, rfmode, text in (("rf", 1, schematic), ("plain", 0, plain_form(schematic, device.nf))):
        where = folder / form
        where.mkdir(exist_ok=True)
        netlist = where / "lna.spice"
        netlist.write_text(text)
        band = run_noise(where, header, netlist, extra, kelvin)
        nfmin, _ = run_side(where, header, side_bias(band.operating_point), device, kelvin, rfmode)
        found[form] = (worst(band.frequency, band.nf)[0], at_centre(band.frequency, nfmin))

    for form in ("rf", "plain"):
        print(f"nf_max_db_{form} = {found[form][0]:.4f}")
    for form in ("rf", "plain"):
        print(f"nfmin_db_{form} = {found[form][1]:.4f}")
    return 0


def plot(output: Path, folders: list[Path]) -> int:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = [(folder.name, read_data(folder / DATA)) for folder in folders]
    figure, axes = plt.subplots(figsize=(10, 5))
    for index, (name, data) in enumerate(curves):
        colour = f"C{index}"
        axes.plot(data["frequency_ghz"], data["nf_db"], color=colour, label=f"{name}, .noise")
        axes.plot(data["frequency_ghz"], data["nf_sp_db"], color=colour, linestyle="--", label=f"{name}, .sp")
        axes.plot(data["frequency_ghz"], data["nfmin_db"], color=colour, linestyle=":", label=f"{name}, NFmin of M1")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF at 290 K (dB)")
    axes.grid(True)
    axes.legend(fontsize="small", loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(output)
    except OSError as error:
        raise NoiseError(f"{output}: cannot be written ({error})") from None
    finally:
        plt.close(figure)
    print(output)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m critra.noise", description="the LNA's noise bench")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("bench", help="the signoff command bench, one corner from the SIGNOFF_ variables")
    study_parser = commands.add_parser("study", help="NF and NFmin with M1 in the RF and the plain form")
    for command in (run, study_parser):
        command.add_argument("--includes", nargs="*", type=Path, default=list(BENCH_INCLUDES),
                             help="bench-only includes (default the core's wiring and the spiral couplings; "
                                  "give none for a netlist without those nodes)")
        command.add_argument("--sizes", type=Path, default=SIZES, help="sizes file with the [M1] table")
    study_parser.add_argument("--corner", default="tt")
    study_parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lna" / "noise_study")

    drawing = commands.add_parser("plot", help="NF by both methods and NFmin against frequency")
    drawing.add_argument("--output", type=Path, required=True)
    drawing.add_argument("folders", nargs="+", type=Path, help="run folders holding noise.csv")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            return bench(arguments.includes, arguments.sizes)
        if arguments.command == "study":
            return study(arguments.corner, arguments.folder, arguments.includes, arguments.sizes)
        return plot(arguments.output, arguments.folders)
    except (NoiseError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
