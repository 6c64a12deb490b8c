#!/usr/bin/env python3
"""The LNA schematic in xschem, typed out from the cell's netlist, and its netlisting.

Every device that critra.lna.netlist() writes is placed with the kit's own symbol, its nets joined by
labels, and the fingers of a device are grouped into one instance array. Netlisting runs xschem with
the kit's xschemrc and then checks that its netlist holds exactly the writer's devices, nodes and
parameters, so a schematic that has drifted from the sizes file fails."""

import argparse
import dataclasses
import decimal
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from critra import lna, tech  # noqa: E402
from critra.primitive import ParameterError  # noqa: E402

SIZES = ROOT / "design" / "lna" / "sizes.toml"
SCHEMATIC = ROOT / "design" / "lna" / "lna.sch"
NETLISTS = ROOT / "build" / "lna"
LIBRARY = "sg13g2_pr"

PORT_SYMBOLS = {"inp": "ipin.sym", "inn": "ipin.sym", "outp": "opin.sym", "outn": "opin.sym"}

# rows of the drawing by device name, the last taking the rest
SECTIONS = (("core", r"M1|CN"), ("spirals and centre taps", r"L|Rc[sd]$"), ("match", r"Cin|Cout|Cd$"),
            ("bypass", r"Cbyp|Rbyp"), ("bias", r""))
ROW = 250
COLUMN = 200

SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12",
          "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$")


class SchematicError(RuntimeError):
    pass


# Netlists


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    fields: tuple[str, ...]
    params: tuple[tuple[str, str], ...]

    @property
    def base(self) -> str:
        return re.sub(r"\[\d+\]$", "", self.name)

    @property
    def index(self) -> int | None:
        found = re.search(r"\[(\d+)\]$", self.name)
        return int(found.group(1)) if found else None


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


def parse(text: str, origin: str) -> Subcircuit:
    """The one .subckt of a netlist; comments and the lines around it are passed over."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = None
    devices = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if found is not None:
                raise SchematicError(f"{origin}: a second .subckt ({fields[1] if len(fields) > 1 else 'unnamed'})")
            if len(fields) < 2:
                raise SchematicError(f"{origin}: .subckt without a name")
            found = (fields[1], tuple(fields[2:]))
        elif keyword == ".ends":
            if found is None:
                raise SchematicError(f"{origin}: .ends without .subckt")
            seen = set()
            for device in devices:
                if device.name.lower() in seen:
                    raise SchematicError(f"{origin}: {device.name} is written more than once")
                seen.add(device.name.lower())
            return Subcircuit(found[0], found[1], tuple(devices))
        elif keyword.startswith("."):
            if found is not None:
                raise SchematicError(f"{origin}: {fields[0]} inside the subcircuit")
        elif found is None:
            raise SchematicError(f"{origin}: {fields[0]} lies outside any .subckt")
        else:
            positional = tuple(field for field in fields[1:] if "=" not in field)
            params = tuple(tuple(field.split("=", 1)) for field in fields[1:] if "=" in field)
            if any(not key or not value for key, value in params):
                raise SchematicError(f"{origin}: {fields[0]} has a parameter without a name or a value")
            devices.append(Device(fields[0], positional, params))
    if found is None:
        raise SchematicError(f"{origin}: no .subckt")
    raise SchematicError(f"{origin}: .subckt {found[0]} has no .ends")


def value(text: str) -> decimal.Decimal | str:
    """A SPICE number as an exact decimal (2.5u and 2.5e-6 are equal), anything else lower case."""
    text = text.lower()
    found = NUMBER.match(text)
    if not found:
        return text
    number = decimal.Decimal(found.group(1))
    return number * decimal.Decimal(SCALES[found.group(2)]) if found.group(2) else number


def normal(device: Device) -> tuple:
    return (tuple(field.lower() for field in device.fields),
            {key.lower(): value(text) for key, text in device.params})


def compare(found: Subcircuit, expected: Subcircuit) -> None:
    """Raise on the first difference, taken in the writer's order of devices."""
    if found.name.lower() != expected.name.lower():
        raise SchematicError(f"the schematic is .subckt {found.name}, the writer's is {expected.name}")
    if [port.lower() for port in found.ports] != [port.lower() for port in expected.ports]:
        raise SchematicError(f"ports {' '.join(found.ports)} in the schematic, {' '.join(expected.ports)} in the writer")

    theirs = {device.name.lower(): device for device in found.devices}
    ours = {device.name.lower(): device for device in expected.devices}
    for name, device in ours.items():
        if name not in theirs:
            raise SchematicError(f"{device.name}: in the writer's netlist, not in the schematic")
        (fields, params), (their_fields, their_params) = normal(device), normal(theirs[name])
        if fields != their_fields:
            raise SchematicError(f"{device.name}: {' '.join(their_fields)} in the schematic, "
                                 f"{' '.join(fields)} in the writer")
        for key in sorted(params.keys() | their_params.keys()):
            if params.get(key) != their_params.get(key):
                written = {entry.lower(): text for entry, text in device.params}
                drawn = {entry.lower(): text for entry, text in theirs[name].params}
                raise SchematicError(f"{device.name}: {key} is {drawn.get(key, 'missing')} in the schematic, "
                                     f"{written.get(key, 'missing')} in the writer")
    for name, device in theirs.items():
        if name not in ours:
            raise SchematicError(f"{device.name}: in the schematic, not in the writer's netlist")


# Kit symbols


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    x: float
    y: float


@dataclasses.dataclass(frozen=True)
class Symbol:
    reference: str
    pins: tuple[Pin, ...]
    format: str

    @property
    def positional(self) -> list[str]:
        return [token for token in self.format.split()[1:] if "=" not in token]

    @property
    def keys(self) -> list[str]:
        return [token.split("=", 1)[0] for token in self.format.split() if "=" in token]


@functools.cache
def symbol(model: str) -> Symbol:
    path = tech.kit_root() / "libs.tech" / "xschem" / LIBRARY / f"{model}.sym"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError(f"{model}: the kit has no symbol {LIBRARY}/{model}.sym") from None
    found = re.search(r'^format="((?:[^"\\]|\\.)*)"', text, re.MULTILINE)
    if not found:
        raise SchematicError(f"{path}: no format line")

    pins = []
    for number, box in enumerate(re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.MULTILINE)):
        attributes = dict(re.findall(r"(\w+)=(\S+)", box.group(5)))
        x = (float(box.group(1)) + float(box.group(3))) / 2
        y = (float(box.group(2)) + float(box.group(4))) / 2
        order = int(attributes.get("sim_pinnumber", number + 1))
        pins.append((order, Pin(attributes.get("name", f"pin{number}"), x, y)))
    if not pins:
        raise SchematicError(f"{path}: no pins")
    return Symbol(f"{LIBRARY}/{model}.sym", tuple(pin for _, pin in sorted(pins, key=lambda item: item[0])),
                  found.group(1))


# Drawing


def runs(devices: tuple[Device, ...]) -> list[list[Device]]:
    """Consecutive fingers name[k], name[k-1], ... with the same nets and values, as one array each."""
    groups: list[list[Device]] = []
    for device in devices:
        last = groups[-1][-1] if groups else None
        if (last is not None and device.index is not None and last.index is not None and device.base == last.base
                and device.index == last.index - 1 and device.fields == last.fields and device.params == last.params):
            groups[-1].append(device)
        else:
            groups.append([device])
    return groups


def attributes(run: list[Device], kit: Symbol) -> tuple[list[str], list[str]]:
    """The instance's attributes, and the nets of its pins in the symbol's order."""
    first = run[0]
    if not first.name.upper().startswith("X"):
        raise SchematicError(f"{first.name}: kit devices are subcircuits and their names begin with X")
    name = first.base[1:]
    if len(run) > 1:
        name += f"[{run[0].index}:{run[-1].index}]"
    elif first.index is not None:
        name += f"[{first.index}]"

    found = [f"name={name}", "spiceprefix=X"]
    fields = list(first.fields)
    needed = len(kit.pins) + len(kit.positional) - 1
    if len(fields) != needed:
        raise SchematicError(f"{first.name}: {len(fields)} nodes and model, {kit.reference} takes {needed}")
    nets: list[str] = []
    for token in kit.positional:
        if token == "@pinlist":
            nets, fields = fields[:len(kit.pins)], fields[len(kit.pins):]
        elif not token.startswith("@"):
            raise SchematicError(f"{kit.reference}: its format holds {token}, which no netlist field can fill")
        else:
            found.append(f"{token[1:]}={fields.pop(0)}")
    found += [f"{key}={text}" for key, text in first.params]

    # The kit's nmos writes no rfmode or pre_layout and its spirals append m=, so these instances
    # carry their own format with exactly the writer's parameters.
    keys = [key for key, _ in first.params]
    if keys != kit.keys:
        head = " ".join(token for token in kit.format.split() if "=" not in token)
        found.append(f'format="{head} {" ".join(f"{key}=@{key}" for key in keys)}"')
    return found, nets


def section(device: Device) -> int:
    name = device.base[1:]
    for number, (_, pattern) in enumerate(SECTIONS):
        if re.match(pattern, name):
            return number
    return len(SECTIONS) - 1


def draw(netlist: str, source: str) -> str:
    cell = parse(netlist, "the writer's netlist")
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Generated by design/lna/schematic.py from {source}. Change the sizes, not this drawing.}} "
             f"-600 -{2 * ROW} 0 0 0.5 0.5 {{}}"]

    for number, port in enumerate(cell.ports):
        lines.append(f"C {{{PORT_SYMBOLS.get(port, 'iopin.sym')}}} -600 {-ROW + 40 * number} 0 0 "
                     f"{{name=p{number + 1} lab={port}}}")

    rows: list[list[list[Device]]] = [[] for _ in SECTIONS]
    for run in runs(cell.devices):
        rows[section(run[0])].append(run)

    labels = 0
    for row, (title, _) in enumerate(SECTIONS):
        y = row * ROW
        lines.append(f"T {{{title}}} -600 {y - 20} 0 0 0.4 0.4 {{}}")
        for column, run in enumerate(rows[row]):
            model = run[0].fields[-1]
            kit = symbol(model)
            found, nets = attributes(run, kit)
            x = column * COLUMN
            body = "\n".join(found)
            lines.append(f"C {{{kit.reference}}} {x} {y} 0 0 {{{body}}}")
            for pin, net in zip(kit.pins, nets):
                labels += 1
                flip = 1 if pin.x > 0 else 0
                lines.append(f"C {{lab_pin.sym}} {x + pin.x:g} {y + pin.y:g} 0 {flip} {{name=l{labels} lab={net}}}")
    return "\n".join(lines) + "\n"


# Netlisting


def netlist(schematic: Path, folder: Path, xschem: str = "xschem") -> Path:
    """Netlist the schematic into folder with the kit's xschemrc, its top written as .subckt."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise SchematicError(f"{schematic}: no such schematic")
    rcfile = tech.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / (schematic.stem + ".spice")
    output.unlink(missing_ok=True)

    # xschem keeps its state in $HOME/.xschem and writes no netlist without it, so it gets a home of
    # its own in the output folder, which also keeps a user's setup out of the netlist.
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    log = folder / (schematic.stem + ".xschem.log")
    log.unlink(missing_ok=True)
    environment = {key: text for key, text in os.environ.items() if key != "DISPLAY"}
    environment.update(HOME=str(home), PDK="ihp-sg13g2")
    command = [xschem, "-n", "-s", "-q", "-x", "--tcl", "set top_is_subckt 1", "--rcfile", str(rcfile),
               "-o", str(folder), "-l", str(log), str(schematic)]
    try:
        done = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=300)
    except FileNotFoundError:
        raise SchematicError(f"{xschem} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem took more than 300 s on {schematic}") from None

    # An error in the kit's xschemrc, such as a PDK that names another kit, reaches only the -l log,
    # and xschem still writes a netlist and exits with 0.
    text = "\n".join([done.stdout, done.stderr, log.read_text() if log.is_file() else ""])
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0:
        raise SchematicError(f"xschem exited with {done.returncode} on {schematic}: "
                             f"{errors[0] if errors else text.strip()[-400:] or 'nothing printed'}")
    if errors:
        raise SchematicError(f"xschem on {schematic}: {errors[0]}")
    if not output.is_file():
        raise SchematicError(f"xschem wrote no {output.name} for {schematic}")
    missing = re.search(r"^\*\s*(.*IS MISSING.*)$", output.read_text(), re.MULTILINE)
    if missing:
        raise SchematicError(f"{output}: {missing.group(1).strip()}")
    return output


def check(schematic: Path, folder: Path, expected: str, xschem: str = "xschem") -> tuple[Path, int]:
    """Netlist the schematic and compare it with the writer's text; returns the netlist and its device count."""
    output = netlist(schematic, folder, xschem)
    found = parse(output.read_text(), str(output))
    compare(found, parse(expected, "the writer's netlist"))
    return output, len(found.devices)


def named(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the LNA schematic from the sizes file, and netlist and "
                                                 "check it with xschem.")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("-o", "--output", type=Path, default=SCHEMATIC, help="the schematic to write")
    parser.add_argument("--netlist", type=Path, metavar="FOLDER", help="netlist into FOLDER and check the netlist")
    parser.add_argument("--check", action="store_true",
                        help="netlist and check the schematic as it stands, without writing it")
    args = parser.parse_args(argv)

    try:
        expected = lna.netlist(lna.load(args.sizes))
        if not args.check:
            args.output.parent.mkdir(parents=True, exist_ok=True)
            args.output.write_text(draw(expected, named(args.sizes)))
            print(args.output)
        if args.check or args.netlist:
            output, count = check(args.output, args.netlist or NETLISTS, expected)
            print(f"{output}: {count} devices, as the netlist writer has them")
    except (ParameterError, SchematicError, tech.TechError, OSError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
