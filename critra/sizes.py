"""The LNA's sizes file."""

import tomllib
from pathlib import Path

from .mosfet import Mosfet
from .primitive import ParameterError

DEFAULT = Path(__file__).resolve().parent.parent / "design" / "lna" / "sizes.toml"


def load(path: str | Path | None = None) -> dict:
    path = Path(path) if path else DEFAULT
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"sizes file {path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"sizes file {path}: {error}") from None


def device(name: str, path: str | Path | None = None) -> Mosfet:
    """A transistor of the sizes file, such as M1."""
    sizes = load(path)
    entry = sizes.get(name)
    if not isinstance(entry, dict) or not {"w", "l", "nf"} <= entry.keys():
        known = ", ".join(key for key, value in sizes.items() if isinstance(value, dict) and "nf" in value)
        raise ParameterError(f"like {name}: no transistor of that name in the sizes file (it has {known or 'none'})")
    count = entry["nf"]
    if isinstance(count, bool) or not isinstance(count, int):
        raise ParameterError(f"sizes file {path or DEFAULT}: [{name}] nf {count!r} is not a whole number of fingers")
    return Mosfet(device=entry.get("device", "sg13_lv_nmos"), w=float(entry["w"]), l=float(entry["l"]), nf=count)
