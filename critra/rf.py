"""S-parameters of the LNA's sp and wide benches: ngspice wrdata in, mixed-mode figures, stability, Touchstone and plots out."""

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

# wide bench
WIDE_BAND = (0.5e9, 20e9)
WIDE_STEP = 25e6
WIDE_RUNS = ("ideal", "lead")  # wide_ideal.data, wide_lead.data
STABILITY_FIGURES = ("k_min", "mu_min", "kcc_min")
CSV_COLUMNS = ("frequency_hz",) + tuple(f"{name}_{run}" for run in WIDE_RUNS for name in ("k", "mu", "kc", "muc"))

# K and mu are clipped to +-1e6 so that every printed figure is finite
STABILITY_LIMIT = 1e6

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


def stability(s) -> tuple[np.ndarray, np.ndarray]:
    """Rollett K and Edwards-Sinsky mu of a two-port array of shape (N, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise RfError(f"stability takes an array of two-ports (N, 2, 2), not {s.shape}")
    if not np.all(np.isfinite(s)):
        raise RfError("stability of a two-port with a value that is not finite")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    mu_denominator = np.abs(s22 - delta * np.conj(s11)) + loop

    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
        mu = (1 - np.abs(s11) ** 2) / mu_denominator

    # Where S12 S21 is exactly zero we read +1e6 only if |S11| and |S22| are both below 1, which is
    # the whole stability test of a unilateral two-port. K's own limit would be +inf also with both
    # above 1, an unstable network, so every other unilateral case reads -1e6 and fails min = 1.
    unilateral = np.where((np.abs(s11) < 1) & (np.abs(s22) < 1), STABILITY_LIMIT, -STABILITY_LIMIT)
    k = np.where(loop == 0, unilateral, np.clip(k, -STABILITY_LIMIT, STABILITY_LIMIT))
    mu = np.where(mu_denominator == 0, unilateral, np.clip(mu, -STABILITY_LIMIT, STABILITY_LIMIT))
    return k, mu


def wide_band(network: skrf.Network) -> np.ndarray:
    """The points of 0.5 to 20 GHz, refused unless they reach both ends in steps of at most 25 MHz."""
    check_single_ended(network)
    low, high = WIDE_BAND
    frequency = network.f
    inside = (frequency >= low - FREQUENCY_TOLERANCE) & (frequency <= high + FREQUENCY_TOLERANCE)
    band = frequency[inside]
    if band.size == 0 or band[0] > low + FREQUENCY_TOLERANCE or band[-1] < high - FREQUENCY_TOLERANCE:
        raise RfError(
            f"{network.name}: data runs from {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz "
            f"and does not cover {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    steps = np.diff(band)
    if steps.size and steps.max() > WIDE_STEP + FREQUENCY_TOLERANCE:
        at = int(np.argmax(steps))
        raise RfError(
            f"{network.name}: a step of {steps[at]:.10g} Hz after {band[at] / 1e9:.6g} GHz, "
            f"more than {WIDE_STEP / 1e6:g} MHz"
        )
    return inside


def stability_table(network: skrf.Network) -> dict[str, np.ndarray]:
    """K and mu of the differential (Sdd) and common-mode (Scc) two-ports at every point."""
    mixed = mixed_mode(network).s
    k, mu = stability(mixed[:, :2, :2])
    kc, muc = stability(mixed[:, 2:, 2:])
    return {"k": k, "mu": mu, "kc": kc, "muc": muc, "kcc": np.minimum(kc, muc)}


def wide_figures(networks: dict[str, skrf.Network]) -> tuple[dict[str, float], dict[str, np.ndarray]]:
    """Least K, mu and kcc over 0.5 to 20 GHz and over the supply runs, with where each was found.

    Returns the figures to print and the table for wide.csv.
    """
    runs = list(WIDE_RUNS)
    bands = {run: wide_band(networks[run]) for run in runs}
    first = networks[runs[0]].f[bands[runs[0]]]
    for run in runs[1:]:
        other = networks[run].f[bands[run]]
        if other.size != first.size or np.max(np.abs(other - first)) > FREQUENCY_TOLERANCE:
            raise RfError(
                f"{networks[run].name} and {networks[runs[0]].name} do not hold the same frequencies "
                f"({other.size} and {first.size} points from 0.5 to 20 GHz)"
            )

    tables = {run: {name: values[bands[run]] for name, values in stability_table(networks[run]).items()} for run in runs}
    gigahertz = first / 1e9

    values = {}
    for figure in STABILITY_FIGURES:
        name = figure.removesuffix("_min")
        least = {}
        for run in runs:
            at = int(np.argmin(tables[run][name]))
            least[run] = (float(tables[run][name][at]), float(gigahertz[at]))
        # on a tie the first run named is taken
        worst = min(runs, key=lambda run: least[run][0])
        values[figure] = least[worst][0]
        values[f"{figure}_ghz"] = least[worst][1]
        for run in runs:
            values[f"{figure}_{run}"] = least[run][0]
            values[f"{figure}_{run}_ghz"] = least[run][1]

    table = {"frequency_hz": first}
    for run in runs:
        for name in ("k", "mu", "kc", "muc"):
            table[f"{name}_{run}"] = tables[run][name]
    return values, table


def write_csv(table: dict[str, np.ndarray], path) -> Path:
    path = Path(path)
    lines = [",".join(CSV_COLUMNS)]
    for row in zip(*(table[column] for column in CSV_COLUMNS)):
        lines.append(",".join(f"{value:.10g}" for value in row))
    try:
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise RfError(f"{path}: cannot be written ({error})") from None
    return path


def read_csv(path) -> dict[str, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise RfError(f"{path}: no such file")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise RfError(f"{path}: cannot be read ({error})") from None
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != CSV_COLUMNS:
        raise RfError(f"{path}: the header is not {','.join(CSV_COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(CSV_COLUMNS):
            raise RfError(f"{path}, line {number}: {len(fields)} columns, not {len(CSV_COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RfError(f"{path}, line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise RfError(f"{path}, line {number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise RfError(f"{path}: holds no data rows")

    data = np.array(rows)
    return {column: data[:, index] for index, column in enumerate(CSV_COLUMNS)}


def write_touchstone(network: skrf.Network, path) -> Path:
    path = Path(path)
    text = network.write_touchstone(return_string=True, skrf_comment=False, form="ri")
    try:
        path.write_text(text)
    except OSError as error:
        raise RfError(f"{path}: cannot be written ({error})") from None
    return path


def save(figure, path: Path) -> Path:
    import matplotlib.pyplot as plt

    figure.tight_layout()
    try:
        figure.savefig(path)
    except OSError as error:
        raise RfError(f"{path}: cannot be written ({error})") from None
    finally:
        plt.close(figure)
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

    return save(figure, path)


def plot_stability(folders, path) -> Path:
    """K and mu of both modes from each corner's wide.csv, the corner named by its folder."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    corners = [(Path(folder).name, read_csv(Path(folder) / "wide.csv")) for folder in folders]
    if not corners:
        raise RfError("no run folder given")

    panels = (("k", "differential K"), ("mu", "differential mu"), ("kc", "common-mode K"), ("muc", "common-mode mu"))
    styles = {"ideal": "-", "lead": "--"}
    figure, axes = plt.subplots(2, 2, figsize=(12, 8), sharex=True)
    for axis, (name, title) in zip(axes.flat, panels):
        for index, (corner, table) in enumerate(corners):
            for run in WIDE_RUNS:
                axis.plot(table["frequency_hz"] / 1e9, table[f"{name}_{run}"], styles[run], color=f"C{index}",
                          label=f"{corner}, {run} supply")
        axis.axhline(1, color="black", linewidth=0.8)

        # K runs to several hundred away from the band, and a faulted design can go negative
        values = np.concatenate([table[f"{name}_{run}"] for _, table in corners for run in WIDE_RUNS])
        lowest, highest = min(values.min(), 1.0), max(values.max(), 1.0)
        if lowest <= 0:
            axis.set_yscale("symlog", linthresh=1)
        elif highest / lowest > 10:
            axis.set_yscale("log")
            axis.set_ylim(lowest / 1.5, highest * 1.5)
        else:
            margin = 0.05 * (highest - lowest)
            axis.set_ylim(lowest - margin, highest + margin)
        axis.set_title(title)
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    axes[0][0].legend(fontsize="small")

    return save(figure, path)


def stability_rows(folders, frequencies_ghz) -> list[str]:
    """K, mu, Kc and muc at the asked points of each corner's wide.csv, each the lesser of the two supply runs."""
    lines = ["corner | GHz | K | mu | Kc | muc"]
    for folder in folders:
        table = read_csv(Path(folder) / "wide.csv")
        gigahertz = table["frequency_hz"] / 1e9
        for asked in frequencies_ghz:
            at = int(np.argmin(np.abs(gigahertz - asked)))
            if abs(gigahertz[at] - asked) * 1e9 > WIDE_STEP / 2:
                raise RfError(f"{Path(folder) / 'wide.csv'}: no point within {WIDE_STEP / 2e6:g} MHz of {asked:g} GHz")
            values = [min(table[f"{name}_{run}"][at] for run in WIDE_RUNS) for name in ("k", "mu", "kc", "muc")]
            lines.append(f"{Path(folder).name} | {gigahertz[at]:.3f} | " + " | ".join(f"{value:.4f}" for value in values))
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m critra.rf", description="S-parameter figures of the LNA's sp and wide benches")
    commands = parser.add_subparsers(dest="command", required=True)

    sp = commands.add_parser("sp", help="print the sp bench's figures")
    sp.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/sp.data)")
    sp.add_argument("--touchstone", help="also write the four-port here as Touchstone")

    drawing = commands.add_parser("plot", help="write the four-port as Touchstone and plot it")
    drawing.add_argument("--data", required=True, help="wrdata file")
    drawing.add_argument("-o", "--output", required=True, help="folder for NAME.s4p and NAME.png")
    drawing.add_argument("--name", default="lna", help="file name stem (default lna)")

    wide = commands.add_parser("wide", help="print the wide bench's stability figures and write wide.csv")
    wide.add_argument("--folder", help="folder with wide_ideal.data and wide_lead.data (default $SIGNOFF_DIR)")

    drawing_stability = commands.add_parser("stability", help="plot K and mu of every corner's wide.csv")
    drawing_stability.add_argument("--output", required=True, help="PNG file to write")
    drawing_stability.add_argument("folders", nargs="+", metavar="RUNDIR", help="one wide bench run folder per corner")
    drawing_stability.add_argument("--table", nargs="+", type=float, metavar="GHZ",
                                   help="also print K, mu, Kc and muc at these frequencies, the lesser of the two runs")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sp":
            return run_sp(arguments.data, arguments.touchstone)
        if arguments.command == "wide":
            return run_wide(arguments.folder)
        if arguments.command == "stability":
            rows = stability_rows(arguments.folders, arguments.table) if arguments.table else []
            print(plot_stability(arguments.folders, arguments.output))
            if rows:
                print("\n".join(rows))
            return 0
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


def run_wide(folder) -> int:
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RfError("SIGNOFF_DIR is not set and no --folder was given")
    folder = Path(folder)

    # a refused run must not leave the last run's table behind for the plot
    stale = folder / "wide.csv"
    try:
        stale.unlink(missing_ok=True)
    except OSError as error:
        raise RfError(f"{stale}: cannot be removed ({error})") from None

    networks = {run: read_wrdata(folder / f"wide_{run}.data") for run in WIDE_RUNS}
    values, table = wide_figures(networks)
    write_csv(table, folder / "wide.csv")

    lines = []
    for figure in STABILITY_FIGURES:
        for key in [figure] + [f"{figure}_{run}" for run in WIDE_RUNS]:
            lines.append(f"{key} = {values[key]:.6f}")
            lines.append(f"{key}_ghz = {values[key + '_ghz']:.3f}")
    print("\n".join(lines))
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
