#!/usr/bin/env python3
"""Wiring capacitance of the extracted core, written onto the LNA's nets as a bench-only include.

The schematic's benches carry pre_layout=0 on M1 and the replicas, so the wiring that the
extraction adds must come in from outside. We run signoff's extraction of lna_core, keep its
wiring capacitors and write each one between the same nets of the LNA instance xdut, reached
by flattened names, with the core's VSS on the bench's ground.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from critra import cli, tech  # noqa: E402
from critra.core import LnaCore  # noqa: E402
from critra.primitive import ParameterError  # noqa: E402

CONFIG = "signoff/primitives.toml"
CELL = "lna_core"
CELL_FILE = ROOT / "cells" / "lna_core.toml"
CELLS = ROOT / "build" / "cells"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "lna" / "core_wiring.spice"
INSTANCE = "xdut"
GROUND = "VSS"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class WiringError(RuntimeError):
    pass


def number(text: str) -> float:
    """A SPICE number such as 2.96e-15 or 1.2f."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise WiringError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise WiringError(f"{text!r} is not a finite number")
    return value


def nets(instance: str = INSTANCE) -> dict[str, str]:
    """The LNA's node for each port of the core, by its schematic name; VSS is the bench's ground."""
    ports = LnaCore.ports
    if GROUND not in ports:
        raise WiringError(f"the core's ports ({' '.join(ports)}) have no {GROUND}, so no capacitor can reach ground")
    return {port: "0" if port == GROUND else f"{instance}.{port}" for port in ports}


def read(text: str, cell: str = CELL, ports: tuple[str, ...] = LnaCore.ports) -> list[tuple[str, str, str, float]]:
    """Every capacitor of the extracted cell as (name, net, net, farads); the devices are passed over."""
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WiringError(f"line {line_number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((line_number, stripped))

    start = next((index for index, (_, line) in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise WiringError(f"the netlist has no .subckt {cell}")
    found_ports = tuple(lines[start][1].split()[2:])
    if found_ports != tuple(ports):
        raise WiringError(f".subckt {cell} has the ports {' '.join(found_ports)}, not the core's {' '.join(ports)}")

    capacitors = []
    for line_number, line in lines[start + 1:]:
        words = line.split()
        first = words[0].lower()
        if first.startswith(".ends"):
            break
        if first[0] == "x":
            continue
        if first[0] != "c":
            raise WiringError(f"line {line_number}: {words[0]} is neither a device nor a capacitor, and wiring is read "
                              "as capacitance alone")
        if len(words) != 4:
            raise WiringError(f"line {line_number}: cannot read the capacitor {line!r}")
        name, first_net, second_net, value = words
        for net in (first_net, second_net):
            if net not in ports:
                raise WiringError(f"line {line_number}: {name} is on {net}, which is no port of the core and has no "
                                  "net in the LNA")
        farads = number(value)
        if farads <= 0:
            raise WiringError(f"line {line_number}: {name} is {value}, not a positive capacitance")
        capacitors.append((name, first_net, second_net, farads))
    else:
        raise WiringError(f".subckt {cell} has no .ends")

    if not capacitors:
        raise WiringError(f".subckt {cell} holds no capacitor, so there is no wiring to write")
    return capacitors


def include(capacitors: list[tuple[str, str, str, float]], instance: str = INSTANCE) -> str:
    mapping = nets(instance)
    lines = [f"* Wiring of {CELL} on the LNA instance {instance}, for the schematic's benches only.",
             "* Written by design/lna/wiring.py from signoff's extraction; never included with the extracted netlist."]
    for name, first, second, farads in capacitors:
        # a capacitor across one node carries no current
        if mapping[first] == mapping[second]:
            continue
        lines.append(f"Cwiring_{name} {mapping[first]} {mapping[second]} {farads * 1e15:.6g}f")
    return "\n".join(lines) + "\n"


def totals(capacitors: list[tuple[str, str, str, float]]) -> dict[str, float]:
    """Wiring capacitance on each net, F."""
    found = dict.fromkeys(LnaCore.ports, 0.0)
    for _, first, second, farads in capacitors:
        found[first] += farads
        if second != first:
            found[second] += farads
    return found


def ensure_core(folder: Path = CELLS) -> Path:
    """The core's GDS, built again when it is missing or its netlist no longer follows the sizes file."""
    core = cli.load_cell_file(str(CELL_FILE))
    gds, netlist = folder / f"{core.name}.gds", folder / f"{core.name}.spice"
    if gds.is_file() and netlist.is_file() and netlist.read_text() == core.to_spice():
        return gds
    print(f"building {core.name} into {folder}, because it is missing or older than the sizes file")
    cli.write_checked(core, str(folder))
    return gds


def extract(root: Path = ROOT) -> Path:
    """signoff's extraction of the core, written to build/extracted."""
    ensure_core(root / "build" / "cells")
    target = root / "build" / "extracted" / f"{CELL}.spice"
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["signoff", "extract", CONFIG, CELL], cwd=root, capture_output=True, text=True,
                              timeout=600, env={**os.environ, "PDK": "ihp-sg13g2"})
    except FileNotFoundError:
        raise WiringError("signoff is not on PATH, so the core cannot be extracted") from None
    except subprocess.TimeoutExpired:
        raise WiringError("signoff extract did not finish") from None
    if done.returncode != 0 or not target.is_file():
        detail = (done.stdout + done.stderr).strip().splitlines()
        raise WiringError(f"signoff extract {CONFIG} {CELL} failed (exit {done.returncode}): "
                          f"{' / '.join(detail[-5:]) or 'no message'}")
    return target


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, help="an extracted netlist to read instead of extracting the core")
    parser.add_argument("-o", "--output", type=Path, default=OUTPUT, help="include to write")
    parser.add_argument("--instance", default=INSTANCE, help="the LNA's instance name in the benches")
    args = parser.parse_args(argv)

    try:
        source = args.netlist or extract()
        try:
            text = source.read_text()
        except OSError as error:
            raise WiringError(f"{source}: {error.strerror}") from None
        capacitors = read(text)
        written = include(capacitors, args.instance)
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(written)
    except (WiringError, ParameterError, tech.TechError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{len(capacitors)} wiring capacitors from {source}")
    for net, farads in totals(capacitors).items():
        print(f"  {net:4s} {farads * 1e15:7.2f} fF")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
