"""ngspice in batch mode for the design scripts: locked corners, the kit's corner sections, runs and printed figures."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from critra import tech

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna.limits.toml"

# section name, kit library and the corner key that picks the section
SECTIONS = {
    "mos": ("cornerMOSlv.lib", "process"),
    "res": ("cornerRES.lib", "res"),
    "cap": ("cornerCAP.lib", "cap"),
}
CORNER_KEYS = ("name", "process", "vdd", "temp")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+.0-9]|[-+]?(nan|inf|infinity)$", re.IGNORECASE)


class SimulationError(RuntimeError):
    def __init__(self, message: str, lines: list[str] | None = None):
        super().__init__(message)
        self.lines = lines or []


def corners(path: Path = LIMITS) -> list[dict]:
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SimulationError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    found = table.get("corner", [])
    if not found:
        raise SimulationError(f"{path}: no [[corner]] entries")
    for index, corner in enumerate(found):
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise SimulationError(f"{path}: corner {corner.get('name', index + 1)} has no {', '.join(missing)}")
    return found


def header(corner: dict, sections: tuple[str, ...] = ("mos", "res", "cap")) -> str:
    """The corner's model sections, .temp and .param vdd; a corner that names no res or cap section takes typ."""
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    lines = []
    for section in sections:
        if section not in SECTIONS:
            raise SimulationError(f"model section {section!r}: one of {', '.join(SECTIONS)}")
        library, key = SECTIONS[section]
        lines.append(f".lib {models / library} {section}_{corner.get(key, 'typ')}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines)


def run(folder: Path, deck: str, name: str = "deck.sp", timeout: float = 600, log: str = "run.log") -> str:
    """One ngspice run in its own folder with the kit's .spiceinit beside the deck; stdout and stderr together."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / name).write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder / name}: ngspice did not finish in {timeout:g} s") from None

    output = done.stdout + done.stderr
    (folder / log).write_text(output)

    # error anywhere in a line
    errors = [line.strip() for line in output.splitlines() if "error" in line.lower()]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{folder / name}: ngspice exit {done.returncode}: {'; '.join(errors) or 'no message'}"
                              f", see {log}", errors)
    return output


def figures(output: str, every: bool = False) -> dict:
    """The 'name = value' lines of an ngspice output, the last value of each name, or every value in order.

    A value that begins like a number must be a finite number, so a garbled figure fails rather than going
    missing. A value that is a word (gain = abc) is not a figure and is passed over."""
    found: dict[str, list[float]] = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if not NUMBER.match(text):
            continue
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"ngspice printed {line.strip()!r}, which is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"ngspice printed {line.strip()!r}, which is not a finite number")
        found.setdefault(name, []).append(value)
    if every:
        return found
    return {name: values[-1] for name, values in found.items()}
