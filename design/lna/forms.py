#!/usr/bin/env python3
"""Gate impedance of M1 at 5.8 GHz in the kit's three transistor forms, each at the same drain current."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from critra import ngspice, overlap, sizes, tech  # noqa: E402
from critra.core import LnaCore  # noqa: E402
from critra.mosfet import Mosfet  # noqa: E402
from critra.primitive import ParameterError, um  # noqa: E402

LIMITS = ROOT / "signoff" / "lna.limits.toml"
RUNS = ROOT / "build" / "forms"
FREQUENCY = 5.8e9
CURRENT = 1.45e-3  # A per side
RF_MODEL = "sg13g2_lv_nmos_psp_rf"

# plain: one device, rfmode=0; rf: one rfmode=1 device of ng fingers; fingers: one rfmode=1 device a finger
FORMS = ("plain", "rf", "fingers")

# gate sweep for the bias, V
SWEEP = (0.3, 0.9, 0.005)


class FormError(RuntimeError):
    pass


def corner(name: str = "tt", path: Path = LIMITS) -> dict:
    try:
        found = ngspice.corners(path)
    except ngspice.SimulationError as error:
        raise FormError(str(error)) from None
    for entry in found:
        if entry["name"] == name:
            return entry
    raise FormError(f"{path}: no corner named {name}")


def header(corner: dict) -> str:
    # no kit resistor or capacitor in these benches, so the mos section alone
    return ngspice.header(corner, ("mos",)) + "\n"


def device_lines(form: str, device: Mosfet, pre_layout: int, nets: tuple[str, str, str, str],
                 name: str = "M1") -> list[str]:
    """The device in one form, written as xschem writes the kit's symbol (an array for the finger form)."""
    if pre_layout not in (0, 1):
        raise FormError(f"pre_layout {pre_layout}: the kit's switch is 0 or 1")
    drain, gate, source, bulk = nets
    base = f"{drain} {gate} {source} {bulk} {device.device}"
    if form in ("plain", "rf"):
        rfmode = int(form == "rf")
        return [f"X{name} {base} w={um(device.total_width)} l={um(device.l)} ng={device.nf} m=1 rfmode={rfmode} "
                f"pre_layout={pre_layout}"]
    if form == "fingers":
        return [f"X{name}[{index}] {base} w={um(device.w)} l={um(device.l)} ng=1 m=1 rfmode=1 pre_layout={pre_layout}"
                for index in range(device.nf)]
    raise FormError(f"form {form}: one of {', '.join(FORMS)}")


def core_netlist(core: LnaCore, pre_layout: int, form: str = "fingers") -> str:
    """The core cell with M1 and the replicas in one form, as the LNA's schematic writes them."""
    replica = core.replica.device
    lines = [f".subckt {core.name} {' '.join(core.ports)}"]
    lines += device_lines(form, core.m1, pre_layout, ("da", "ga", "sa", "VSS"), "M1a")
    lines += device_lines(form, core.m1, pre_layout, ("db", "gb", "sb", "VSS"), "M1b")
    lines += device_lines(form, replica, pre_layout, ("db", "ga", "db", "VSS"), "CNa")
    lines += device_lines(form, replica, pre_layout, ("da", "gb", "da", "VSS"), "CNb")
    lines.append(f".ends {core.name}")
    return "\n".join(lines) + "\n"


def run(folder: Path, deck: str) -> str:
    try:
        return ngspice.run(folder, deck, timeout=300)
    except ngspice.SimulationError as error:
        raise FormError(str(error)) from None


def figures(output: str, names: list[str]) -> dict[str, float]:
    """The 'name = value' lines that a deck printed, every name asked for and each a finite number."""
    try:
        found = ngspice.figures(output)
    except ngspice.SimulationError as error:
        raise FormError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FormError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def gate_voltage(voltages, currents, target: float) -> float:
    """The gate voltage at which the drain current reaches target, by linear interpolation of a sweep."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.ndim != 1 or voltages.shape != currents.shape or len(voltages) < 2:
        raise FormError("the sweep needs two or more points of gate voltage and drain current")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise FormError("the sweep holds a value that is not a finite number")
    if np.any(np.diff(voltages) <= 0) or np.any(np.diff(currents) <= 0):
        raise FormError("the drain current must rise at every step of a rising gate sweep")
    if not currents[0] <= target <= currents[-1]:
        raise FormError(f"{target * 1e3:.4g} mA lies outside the sweep, {currents[0] * 1e3:.4g} to "
                        f"{currents[-1] * 1e3:.4g} mA from {voltages[0]:g} to {voltages[-1]:g} V")
    return float(np.interp(target, currents, voltages))


def bench(corner: dict, lines: list[str], vg: float) -> str:
    """Drain at the supply and AC ground, source and bulk at ground, gate driven."""
    return (f"{header(corner)}.param vg={vg:.9g}\n"
            "Vd d 0 dc {vdd} ac 0\nVg g 0 dc {vg} ac 1\n" + "\n".join(lines) + "\n")


def bias(folder: Path, corner: dict, lines: list[str], current: float) -> float:
    """Gate voltage for the drain current, from a dc sweep of the gate."""
    start, stop, step = SWEEP
    control = [".control", "set num_threads=1", f"dc vg {start} {stop} {step}",
               "let id = -i(vd)", "wrdata sweep.txt id", ".endc", ".end", ""]
    (folder / "sweep.txt").unlink(missing_ok=True)
    run(folder, "gate sweep for the bias\n" + bench(corner, lines, start) + "\n".join(control))
    try:
        table = np.loadtxt(folder / "sweep.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise FormError(f"{folder}: cannot read the sweep ({error})") from None
    if table.shape[1] < 2:
        raise FormError(f"{folder}: the sweep has no current column")
    return gate_voltage(table[:, 0], table[:, 1], current)


def impedance(folder: Path, corner: dict, lines: list[str], vg: float) -> tuple[complex, float]:
    """Gate impedance at 5.8 GHz and the drain current."""
    control = [".control", "set num_threads=1",
               "op", "let id = -i(vd)", "echo \"id = $&id\"",
               f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               "let z = -1/i(vg)", "let zr = real(z)", "let zi = imag(z)", "let hz = real(frequency)",
               "echo \"zr = $&zr\"", "echo \"zi = $&zi\"", "echo \"hz = $&hz\"",
               ".endc", ".end", ""]
    output = run(folder, "gate impedance at 5.8 GHz\n" + bench(corner, lines, vg) + "\n".join(control))
    found = figures(output, ["id", "zr", "zi", "hz"])
    if abs(found["hz"] / FREQUENCY - 1) > 1e-6:
        raise FormError(f"{folder}: the .ac analysis ran at {found['hz']:g} Hz, not {FREQUENCY:g}")
    return complex(found["zr"], found["zi"]), found["id"]


def measure(folder: Path, corner: dict, device: Mosfet, form: str, pre_layout: int, current: float) -> dict:
    lines = device_lines(form, device, pre_layout, ("d", "g", "0", "0"))
    vg = bias(folder / "bias", corner, lines, current)
    z, drain = impedance(folder / "ac", corner, lines, vg)
    return {"form": form, "pre_layout": pre_layout, "fingers": device.nf, "vg": vg, "id": drain, "z": z}


def measure_all(folder: Path, corner: dict, device: Mosfet, current: float = CURRENT) -> dict:
    """Every form at both settings of pre_layout, and one finger alone at its share of the current."""
    results = {}
    for pre_layout in (0, 1):
        for form in FORMS:
            results[form, pre_layout] = measure(folder / f"{form}_pl{pre_layout}", corner, device, form,
                                                pre_layout, current)
    finger = Mosfet(device=device.device, w=device.w, l=device.l, nf=1)
    results["finger", 0] = measure(folder / "finger_pl0", corner, finger, "fingers", 0, current / device.nf)
    return results


def rgo(path: Path | None = None, model: str = RF_MODEL) -> float:
    """The fixed gate resistance rgo of the RF model card at rfmode=1, in ohm."""
    path = path or overlap.parameter_library()
    try:
        values = overlap.read_model(path, model)
    except overlap.ModelError as error:
        raise FormError(str(error)) from None
    if "rgo" not in values:
        raise FormError(f"{path}: .model {model} has no rgo")
    try:
        value = overlap.evaluate(values["rgo"], {"rfmode": 1.0}, f"{model} rgo")
    except overlap.ModelError as error:
        raise FormError(str(error)) from None
    if value <= 0:
        raise FormError(f"{path}: .model {model} rgo = {values['rgo']} gives {value:g} ohm at rfmode=1")
    return value


def hand_sum(one: complex, count: int) -> complex:
    """Impedance of count equal fingers in parallel, from the impedance of one."""
    return 1 / (count / one)


def check_hand_sum(simulated: complex, hand: complex, tolerance: float) -> None:
    """Real and imaginary parts each within tolerance of the hand sum."""
    for part, got, want in (("real", simulated.real, hand.real), ("imaginary", simulated.imag, hand.imag)):
        if not abs(got - want) <= tolerance * abs(want):
            raise FormError(f"{part} part {got:.4g} ohm is more than {tolerance:.0%} from the hand sum {want:.4g} ohm")


def check_gate_resistance(rf: complex, fingers: complex, resistance: float, fraction: float) -> None:
    """The one RF instance must show its single rgo in the real part, against the finger form."""
    margin = rf.real - fingers.real
    if not margin >= fraction * resistance:
        raise FormError(f"the rf form's real part {rf.real:.4g} ohm exceeds the finger form's {fingers.real:.4g} ohm "
                        f"by {margin:.4g} ohm, less than {fraction:g} of rgo ({resistance:g} ohm)")


def table(results: dict) -> str:
    lines = [f"{'form':8s} {'pre_layout':>10s} {'fingers':>7s} {'vg (V)':>8s} {'id (mA)':>8s}  Z at 5.8 GHz (ohm)"]
    for (form, pre_layout), entry in results.items():
        z = entry["z"]
        lines.append(f"{form:8s} {pre_layout:>10d} {entry['fingers']:>7d} {entry['vg']:>8.4f} {entry['id'] * 1e3:>8.4f}  "
                     f"{z.real:.3f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a corner of the LNA's locked limits")
    parser.add_argument("--current", type=float, default=CURRENT * 1e3, help="drain current, mA")
    parser.add_argument("--runs", type=Path, default=RUNS, help="run folder")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.current) and args.current > 0):
        parser.error("--current must be a positive number of mA")

    try:
        device = sizes.device("M1")
        found = corner(args.corner)
        results = measure_all(args.runs / args.corner, found, device, args.current * 1e-3)
        resistance = rgo()
    except (FormError, ParameterError, tech.TechError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"M1 {device.nf} x {device.w:g} um, l {device.l:g} um, {args.current:g} mA, {args.corner}")
    print(table(results))
    hand = hand_sum(results["finger", 0]["z"], device.nf)
    print(f"hand sum of {device.nf} single fingers: {hand.real:.3f} {'+' if hand.imag >= 0 else '-'} j{abs(hand.imag):.2f} ohm")
    print(f"rgo of .model {RF_MODEL} at rfmode=1: {resistance:g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
