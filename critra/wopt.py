"""Noise-optimal width of the input transistor under a power constraint, W = 1/(3 w L Cox Rs)."""

import argparse
import math
import sys
from pathlib import Path

from . import overlap, tech
from .primitive import ParameterError


def width(frequency: float, length: float, cox: float, rs: float) -> float:
    """Optimum width in m, from frequency in Hz, length in m, Cox in F/m2 and source resistance in ohm."""
    for name, value in (("frequency", frequency), ("length", length), ("cox", cox), ("rs", rs)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{name} {value!r}: must be a positive number")
    return 1.0 / (3.0 * 2.0 * math.pi * frequency * length * cox * rs)


def oxide(process: str = "tt", parameters: Path | None = None, corners: Path | None = None):
    """Gate oxide capacitance in F/m2 from the PSP library's toxo and epsroxo, with what was read."""
    parameters = parameters or overlap.parameter_library()
    model = overlap.read_model(parameters)
    missing = [name for name in ("toxo", "epsroxo") if name not in model]
    if missing:
        raise overlap.ModelError(f"{parameters}: .model {overlap.MODEL} has no {', '.join(missing)}")
    names = overlap.corner_factors(corners or overlap.corner_library(), f"mos_{process}")

    inputs = []
    for name in ("toxo", "epsroxo"):
        value = overlap.evaluate(model[name], names, f"{overlap.MODEL} {name}")
        inputs.append((name, model[name], value))
    toxo, epsroxo = inputs[0][2], inputs[1][2]
    if toxo <= 0 or epsroxo <= 0:
        raise overlap.ModelError(f"{parameters}: toxo {toxo} and epsroxo {epsroxo} must be positive")
    return overlap.EPS0 * epsroxo / toxo, inputs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m critra.wopt", description="noise-optimal width per side")
    parser.add_argument("--frequency", type=float, default=5.8e9, help="Hz")
    parser.add_argument("--length", type=float, default=0.13, help="um")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance per side, ohm")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--parameters", type=Path, help="PSP parameter library")
    parser.add_argument("--corners", type=Path, help="MOS corner library")
    args = parser.parse_args(argv)

    try:
        cox, inputs = oxide(args.process, args.parameters, args.corners)
        optimum = width(args.frequency, args.length * 1e-6, cox, args.rs)
    except (overlap.ModelError, tech.TechError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"inputs from .model {overlap.MODEL}, mos_{args.process}:")
    for name, expression, value in inputs:
        print(f"  {name:8s} = {value:.6g}    ({expression})")
    print(f"Cox {cox * 1e3:.4g} fF/um2, L {args.length:g} um, f {args.frequency / 1e9:g} GHz, Rs {args.rs:g} ohm")
    print(f"W_opt = {optimum * 1e6:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
