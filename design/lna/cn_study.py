#!/usr/bin/env python3
"""cn_ratio of the core over the replica's finger count and the gate voltage, at the locked corners, with the core testbench."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from critra import ngspice, tech  # noqa: E402
from critra.core import LnaCore  # noqa: E402

DECK = ROOT / "design" / "lna" / "core.sp"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
RUNS = ROOT / "build" / "cn_study"

# how the devices are written: as drawn, with the model's pre_layout=0, and one device a finger
# The first three take the kit's plain form, whose overlap and fringe critra.overlap estimates by hand. The
# last is the LNA's own: one rfmode=1 instance per finger, whose Cgd is 10 to 15 % above the plain card's.
VARIANTS = ("pre_layout=1", "pre_layout=0", "pre_layout=0 split", "rf fingers")

GATE = re.compile(r"^\.param[ \t]+vg[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)


class StudyError(RuntimeError):
    pass


class BiasError(StudyError):
    """The testbench refused to run because M1 carries under 0.5 mA."""


def corners(path: Path = LIMITS) -> list[dict]:
    try:
        return ngspice.corners(path)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None


def cell_netlist(cn_fingers: int, variant: str) -> str:
    text = dataclasses.replace(LnaCore.from_sizes(), cn_fingers=cn_fingers).to_spice()
    if variant == "rf fingers":
        return rf_fingers(text)
    text = text.replace(" rfmode=1", "")
    if variant == "pre_layout=1":
        return text

    lines = []
    for line in text.splitlines():
        if line.startswith("X"):
            if variant == "pre_layout=0 split":
                found = re.search(r"\bw=([0-9.]+)u\b.*\bng=(\d+)\b", line)
                if not found:
                    raise StudyError(f"cannot split the device line {line!r}")
                fingers = int(found.group(2))
                finger = float(found.group(1)) / fingers
                line = re.sub(r"\bw=[0-9.]+u\b", f"w={finger:g}u", line)
                line = re.sub(r"\bng=\d+\b", f"ng=1 m={fingers}", line)
            line += " pre_layout=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def rf_fingers(text: str) -> str:
    """The core with every device written one rfmode=1 instance per finger, as the LNA's netlist has it."""
    lines = []
    for line in text.splitlines():
        if not line.startswith("X"):
            lines.append(line)
            continue
        found = re.search(r"\bw=([0-9.]+)u\b.*\bng=(\d+)\b", line)
        if not found:
            raise StudyError(f"cannot split the device line {line!r}")
        fingers = int(found.group(2))
        finger = float(found.group(1)) / fingers
        head = re.sub(r"\bw=[0-9.]+u\b", f"w={finger:g}u", line.replace(" rfmode=1", ""))
        head = re.sub(r"\bng=\d+\b", "ng=1", head)
        name, rest = head.split(" ", 1)
        lines += [f"{name}_{index} {rest} rfmode=1 pre_layout=0" for index in range(fingers)]
    return "\n".join(lines) + "\n"


def deck_gate(testbench: str) -> float:
    found = GATE.findall(testbench)
    if not found:
        raise StudyError("the testbench has no '.param vg = ...' line, so its gate voltage cannot be set")
    if len(found) > 1:
        raise StudyError(f"the testbench has {len(found)} '.param vg = ...' lines, so its gate voltage is not one value")
    try:
        return float(found[0])
    except ValueError:
        raise StudyError(f"the testbench's gate voltage {found[0]!r} is not a number") from None


def with_gate(testbench: str, vg: float) -> str:
    """The testbench with its one .param vg line set to vg volts."""
    deck_gate(testbench)
    return GATE.sub(lambda _: f".param vg = {vg}", testbench)


def deck(corner: dict, testbench: str | None = None) -> str:
    title, _, body = (testbench if testbench is not None else DECK.read_text()).partition("\n")
    return f"{title}\n{ngspice.header(corner)}\n.include cell.spice\n{body}"


def run(folder: Path, corner: dict, cell: str, testbench: str | None = None) -> dict:
    """One ngspice run of the core testbench (or of the text given) in its own folder; every figure it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell)
    try:
        figures = ngspice.figures(ngspice.run(folder, deck(corner, testbench), "core.sp"), every=True)
    except ngspice.SimulationError as error:
        if any("under 0.5 mA" in line for line in error.lines):
            raise BiasError(str(error)) from None
        raise StudyError(str(error)) from None
    for name, count in (("cn_ratio", 2), ("id_ma", 1), ("cgd_ff", 1), ("cn_ff", 1)):
        if len(figures.get(name, [])) != count:
            raise StudyError(f"{folder}: expected {count} value(s) of {name}, got {figures.get(name, [])}")
    return figures


def table(results: dict, counts: list[int], names: list[str]) -> str:
    columns = ["devices".ljust(18), "CN"] + [name.ljust(9) for name in names]
    rule = " ".join("=" * len(column) for column in columns)
    lines = [rule, " ".join(columns).rstrip(), rule]
    for variant in VARIANTS:
        for count in counts:
            cells = [variant.ljust(18), str(count).ljust(2)]
            for name in names:
                figures = results[variant, name, count]
                if figures is None:
                    cells.append("no bias".ljust(9))
                    continue
                sides = figures["cn_ratio"]
                text = f"{sides[0]:.3f}" if abs(sides[0] - sides[1]) < 5e-4 else f"{sides[0]:.3f}/{sides[1]:.3f}"
                cells.append(text.ljust(9))
            lines.append(" ".join(cells).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def gate_voltage(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a voltage") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text}: a gate voltage must be a positive number of volts")
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fingers", type=int, nargs=2, default=(12, 20), metavar=("FIRST", "LAST"))
    parser.add_argument("--vg", type=gate_voltage, nargs="+", metavar="VOLTS",
                        help="gate voltages to run at (default: the testbench's own)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="run folder")
    args = parser.parse_args(argv)
    counts = list(range(args.fingers[0], args.fingers[1] + 1))
    if not counts or counts[0] < 1:
        parser.error("the finger range must run upwards from at least 1")

    # A refused bias is a result of the sweep, so the other runs go on and it is reported at the end.
    refused = {}
    try:
        testbench = DECK.read_text()
        gates = list(dict.fromkeys(args.vg)) if args.vg else [deck_gate(testbench)]
        found = corners()
        results = {}
        for vg in gates:
            text = with_gate(testbench, vg)
            for variant in VARIANTS:
                for corner in found:
                    for count in counts:
                        folder = (args.runs / f"vg{vg}" / variant.replace("=", "").replace(" ", "_")
                                  / corner["name"] / f"cn{count}")
                        try:
                            figures = run(folder, corner, cell_netlist(count, variant), text)
                        except BiasError:
                            figures = None
                            refused.setdefault(vg, []).append(corner["name"])
                        results[vg, variant, corner["name"], count] = figures
    except (StudyError, tech.TechError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    names = [corner["name"] for corner in found]
    middle = counts[len(counts) // 2]
    for index, vg in enumerate(gates):
        if index:
            print()
        picked = {key[1:]: value for key, value in results.items() if key[0] == vg}
        print(f"gate voltage {vg} V")
        print(table(picked, counts, names))
        print()

        print(f"M1 per side at CN {middle}, mA, and Cgd / CN, fF:")
        for variant in VARIANTS:
            for name in names:
                figures = picked[variant, name, middle]
                if figures is None:
                    print(f"  {variant:18s} {name:10s} under 0.5 mA, no bias")
                    continue
                print(f"  {variant:18s} {name:10s} id {figures['id_ma'][0]:.3f}  "
                      f"Cgd {figures['cgd_ff'][0]:.2f}  CN {figures['cn_ff'][0]:.2f}")

    for vg, where in refused.items():
        print(f"error: at vg {vg} V the testbench refused to run, M1 carries under 0.5 mA at "
              f"{', '.join(dict.fromkeys(where))}", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
