"""Writes balun_1to2.s4p beside this script: an ideal 1:2 transformer from the floating pair
(1, 2) to the floating pair (3, 4), 50 ohm on every port, at 5.6, 5.8 and 6.0 GHz.

We solve the transformer's own equations for its scattering matrix instead of building it from
mode matrices, so that the file is a second method against the mixed-mode conversion.
    python3 tests/cases/balun_1to2.py
"""

from pathlib import Path

import numpy as np

Z0 = 50.0
RATIO = 2.0
FREQUENCIES = (5.6e9, 5.8e9, 6.0e9)


def scattering() -> np.ndarray:
    # unknowns V1..V4 and I1..I4, currents into the ports
    constraints = np.array([
        [RATIO, -RATIO, -1, 1, 0, 0, 0, 0],  # V3 - V4 = n (V1 - V2)
        [0, 0, 0, 0, 1, 1, 0, 0],  # the input winding floats
        [0, 0, 0, 0, 0, 0, 1, 1],  # so does the output winding
        [0, 0, 0, 0, 1, 0, RATIO, 0],  # no power kept: I1 = -n I3
    ])

    # the last four right singular vectors span the transformer's states
    states = np.linalg.svd(constraints)[2][4:].T
    voltage, current = states[:4], states[4:]
    incident = (voltage + Z0 * current) / (2 * np.sqrt(Z0))
    reflected = (voltage - Z0 * current) / (2 * np.sqrt(Z0))
    return reflected @ np.linalg.inv(incident)


def main() -> None:
    s = scattering()
    lines = [
        f"! written by tests/cases/{Path(__file__).name}: ideal 1:{RATIO:g} transformer, pair (1, 2) to pair (3, 4)",
        f"# Hz S RI R {Z0:g}",
    ]
    for frequency in FREQUENCIES:
        for row in range(4):
            pairs = " ".join(f"{value.real:.15f} {value.imag:.15f}" for value in s[row].astype(complex))
            lines.append(f"{frequency:.6e} {pairs}" if row == 0 else f"    {pairs}")
    Path(__file__).with_suffix(".s4p").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
