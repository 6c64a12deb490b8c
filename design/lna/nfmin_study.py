#!/usr/bin/env python3
"""NFmin of one side's M1 alone at a set drain current, in the kit's forms, with the noise bench's own deck."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from critra import ngspice, noise  # noqa: E402

RUNS = ROOT / "build" / "nfmin_study"

FORMS = ((1, 0), (0, 0), (1, 1), (0, 1))  # (rfmode, pre_layout)


class StudyError(RuntimeError):
    pass


def gate_for(current_ma, measure, low: float = 0.4, high: float = 0.9, steps: int = 24) -> float:
    """The gate voltage at which measure(gate) gives current_ma, by bisection; measure must rise with the gate."""
    if not measure(low) < current_ma < measure(high):
        raise StudyError(f"{current_ma:g} mA is not reached between {low:g} and {high:g} V on the gate")
    for _ in range(steps):
        middle = (low + high) / 2
        if measure(middle) > current_ma:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def nfmin(current_ma: float, rfmode: int, pre_layout: int, folder: Path) -> tuple[float, float, float]:
    """Gate voltage, drain current (mA) and NFmin at 5.8 GHz (dB, source at 290 K) at tt."""
    corner = ngspice.corners()[0]
    if corner["name"] != "tt":
        raise StudyError(f"the first locked corner is {corner['name']}, not tt")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"{ngspice.header(corner)}\n.include {noise.INDUCTORS}\n")
    kelvin = corner["temp"] + noise.ZERO_CELSIUS
    device = noise.device_of()

    # source and drain where the LNA's own .op puts them at tt, from the noise bench's deck A
    schematic = noise.existing(noise.SCHEMATIC, "make lna-views writes it")
    includes = [noise.existing(path, "bench include") for path in noise.BENCH_INCLUDES]
    lna_bias = noise.side_bias(noise.run_noise(folder, header, schematic, includes, kelvin).operating_point)

    def run(gate: float) -> tuple[np.ndarray, float]:
        bias = {"gate": gate, "source": lna_bias["source"], "drain": lna_bias["drain"]}
        return noise.run_side(folder, header, bias, device, kelvin, rfmode, pre_layout)

    gate = gate_for(current_ma, lambda value: run(value)[1])
    figure, current = run(gate)
    return gate, current, noise.at_centre(np.linspace(*noise.BAND, noise.POINTS), figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--current", type=float, nargs="+", default=[1.45, 1.8874], help="drain currents in mA")
    parser.add_argument("--runs", type=Path, default=RUNS)
    arguments = parser.parse_args(argv)
    try:
        print("current (mA) | rfmode | pre_layout | gate (V) | NFmin at 5.8 GHz (dB)")
        for current in arguments.current:
            for rfmode, pre_layout in FORMS:
                gate, measured, figure = nfmin(current, rfmode, pre_layout, arguments.runs / f"rf{rfmode}_pl{pre_layout}")
                print(f"{measured:.4f} | {rfmode} | {pre_layout} | {gate:.4f} | {figure:.4f}")
    except (StudyError, noise.NoiseError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
