"""S-parameters of the LNA's sp bench: ngspice wrdata in, mixed-mode figures, Touchstone and a plot out."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

Z0 = 50.0
Z0_DIFFERENTIAL = 100.0
Z0_COMMON = 25.0
PORTS = ("inp", "inn", "outp", "outn")  # bench ports 1 to 4

BAND = (5.6e9, 6.0e9)
CENTRE = 5.8e9

# wrdata prints nine significant digits, so a frequency near 6 GHz is only known to 10 Hz
FREQUENCY_TOLERANCE = 10.0

# a shorted or open output must print a number that signoff can judge, never -inf
FLOOR_DB = -100.0

FIGURES = ("s11_max_db", "sdd21_db", "s12_max_db", "s22_max_db", "imbalance_db")

# one row of wrdata holds frequency, real and imaginary for each of the 16 S_i_j
COLUMNS = 3 * len(PORTS) ** 2


class RfError(ValueError):
    pass


def read_wrdata(path) -> skrf.Network:
    path = Path(path)
    if not path.is_file():
        raise RfError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RfError(f"{path}: cannot be read ({error})") from None

    rows = []
    previous = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != COLUMNS:
            raise RfError(f"{path}, line {number}: {len(fields)} columns, a four-port row has {COLUMNS}")

        values = []
        for column, field in enumerate(fields, start=1):
            try:
                value = float(field)
            except ValueError:
                raise RfError(f"{path}, line {number}, column {column}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise RfError(f"{path}, line {number}, column {column}: {field} is not finite")
            values.append(value)

        frequencies = values[0::3]
        if any(frequency != frequencies[0] for frequency in frequencies):
            raise RfError(f"{path}, line {number}: the frequency columns disagree ({min(frequencies):.9g} to {max(frequencies):.9g} Hz)")
        frequency = frequencies[0]
        if frequency <= 0:
            raise RfError(f"{path}, line {number}: frequency {frequency:.9g} Hz is not positive")
        if previous is not None and frequency <= previous[1]:
            raise RfError(f"{path}, line {number}: frequency {frequency:.9g} Hz does not rise above {previous[1]:.9g} Hz of line {previous[0]}")
        previous = (number, frequency)
        rows.append(values)

    if not rows:
        raise RfError(f"{path}: holds no data rows")

    data = np.array(rows)
    count = len(PORTS)
    s = (data[:, 1::3] + 1j * data[:, 2::3]).reshape(-1, count, count)  # S_1_1, S_1_2, ... row by row
    return skrf.Network(f=data[:, 0], s=s, z0=Z0, f_unit="Hz", name=path.stem)


def check_single_ended(network: skrf.Network) -> None:
    if network.nports != len(PORTS):
        raise RfError(f"{network.name}: {network.nports} ports, the bench has {len(PORTS)}")
    if not np.all(network.z0 == Z0):
        raise RfError(f"{network.name}: every port must be referred to {Z0:g} ohm")


def mixed_mode(network: skrf.Network) -> skrf.Network:
    """Mixed-mode S of the four-port: ports d_in, d_out, c_in, c_out, at 100 and 25 ohm."""
    check_single_ended(network)

    # se2gmm pairs neighbouring ports, (0, 1) and (2, 3), takes the first of each pair as the
    # positive side and returns d1, d2, c1, c2. We feed it inp, inn, outp, outn in that order.
    order = [PORTS.index(name) for name in ("inp", "inn", "outp", "outn")]
    mixed = network.copy()
    mixed.s = network.s[:, order][:, :, order]
    mixed.se2gmm(p=2, z0_mm=np.array([Z0_DIFFERENTIAL, Z0_DIFFERENTIAL, Z0_COMMON, Z0_COMMON]))
    return mixed


def db(values) -> np.ndarray:
    magnitude = np.abs(np.asarray(values))
    return 20 * np.log10(np.maximum(magnitude, 10 ** (FLOOR_DB / 20)))


def figures(network: skrf.Network) -> dict[str, float]:
    check_single_ended(network)
    frequency = network.f
    low, high = BAND
    if frequency[0] > low + FREQUENCY_TOLERANCE or frequency[-1] < high - FREQUENCY_TOLERANCE:
        raise RfError(
            f"{network.name}: data runs from {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz "
            f"and does not cover {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    centre = np.flatnonzero(np.abs(frequency - CENTRE) <= FREQUENCY_TOLERANCE)
    if centre.size == 0:
        raise RfError(f"{network.name}: no point at {CENTRE / 1e9:g} GHz")
    centre = centre[0]
    band = (frequency >= low - FREQUENCY_TOLERANCE) & (frequency <= high + FREQUENCY_TOLERANCE)

    mixed = mixed_mode(network).s
    single = network.s
    inp, outp, outn = PORTS.index("inp"), PORTS.index("outp"), PORTS.index("outn")

    # mixed-mode port 0 is d_in and port 1 is d_out
    return {
        "s11_max_db": float(np.max(db(mixed[band, 0, 0]))),
        "sdd21_db": float(db(mixed[centre, 1, 0])),
        "s12_max_db": float(np.max(db(mixed[band, 0, 1]))),
        "s22_max_db": float(np.max(db(mixed[band, 1, 1]))),
        "imbalance_db": float(abs(db(single[centre, outp, inp]) - db(single[centre, outn, inp]))),
    }


def write_touchstone(network: skrf.Network, path) -> Path:
    path = Path(path)
    text = network.write_touchstone(return_string=True, skrf_comment=False, form="ri")
    try:
        path.write_text(text)
    except OSError as error:
        raise RfError(f"{path}: cannot be written ({error})") from None
    return path


def plot(network: skrf.Network, path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    mixed = mixed_mode(network).s
    gigahertz = network.f / 1e9

    figure, (smith, gain) = plt.subplots(1, 2, figsize=(11, 5))

    skrf.plotting.smith(ax=smith, draw_labels=True)
    smith.plot(mixed[:, 0, 0].real, mixed[:, 0, 0].imag, marker=".", label="Sdd11")
    smith.legend(loc="lower right")
    smith.set_title("Sdd11")

    gain.plot(gigahertz, db(mixed[:, 1, 0]), label="|Sdd21|")
    gain.plot(gigahertz, db(mixed[:, 0, 1]), label="|Sdd12|")
    gain.axvspan(*(edge / 1e9 for edge in BAND), color="0.92")
    gain.set_xlabel("frequency (GHz)")
    gain.set_ylabel("dB")
    gain.grid(True)
    gain.legend()
    gain.set_title(f"{network.name}: |Sdd21| and |Sdd12|")

    figure.tight_layout()
    try:
        figure.savefig(path)
    except OSError as error:
        raise RfError(f"{path}: cannot be written ({error})") from None
    finally:
        plt.close(figure)
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m critra.rf", description="S-parameter figures of the LNA's sp bench")
    commands = parser.add_subparsers(dest="command", required=True)

    sp = commands.add_parser("sp", help="print the sp bench's figures")
    sp.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/sp.data)")
    sp.add_argument("--touchstone", help="also write the four-port here as Touchstone")

    drawing = commands.add_parser("plot", help="write the four-port as Touchstone and plot it")
    drawing.add_argument("--data", required=True, help="wrdata file")
    drawing.add_argument("-o", "--output", required=True, help="folder for NAME.s4p and NAME.png")
    drawing.add_argument("--name", default="lna", help="file name stem (default lna)")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sp":
            return run_sp(arguments.data, arguments.touchstone)
        return run_plot(arguments.data, arguments.output, arguments.name)
    except RfError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def run_sp(data, touchstone) -> int:
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RfError("SIGNOFF_DIR is not set and no --data was given")
        data = Path(folder) / "sp.data"
    network = read_wrdata(data)
    values = figures(network)
    if touchstone:
        write_touchstone(network, touchstone)

    # nothing is printed until every figure exists, so a refused file prints no figure at all
    for name in FIGURES:
        print(f"{name} = {values[name]:.4f}")
    return 0


def run_plot(data, output, name) -> int:
    folder = Path(output)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise RfError(f"{folder}: cannot be made ({error})") from None
    network = read_wrdata(data)
    network.name = name
    for path in (write_touchstone(network, folder / f"{name}.s4p"), plot(network, folder / f"{name}.png")):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
