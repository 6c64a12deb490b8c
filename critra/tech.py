"""IHP SG13G2 layers and rule values, read from the kit's own KLayout files."""

import functools
import json
import os
import re
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001  # um per database unit


class TechError(RuntimeError):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set; critra reads the kit's layer map and rules from $PDK_ROOT/ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TechError(f"no {KIT} under PDK_ROOT ({root})")
    return path


def klayout_tech() -> Path:
    return kit_root() / "libs.tech" / "klayout" / "tech"


@functools.cache
def layer_map() -> dict[str, tuple[int, int]]:
    """Every NAME.PURPOSE of the kit's layer properties file, as (layer, datatype)."""
    path = klayout_tech() / "sg13g2.lyp"
    text = path.read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)[^<]*</source>", text)
    if not pairs:
        raise TechError(f"no layers found in {path}")
    return {name.strip(): (int(number), int(datatype)) for name, number, datatype in pairs}


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    key = f"{name}.{purpose}"
    try:
        return layer_map()[key]
    except KeyError:
        raise TechError(f"the kit's layer map has no {key}") from None


@functools.cache
def rules() -> dict[str, float]:
    path = klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    data = json.loads(path.read_text())
    return dict(data["drc_rules"])


def rule(name: str) -> float:
    try:
        return float(rules()[name])
    except KeyError:
        raise TechError(f"the kit's rule values have no {name}") from None


@functools.cache
def device_limits() -> dict[str, str]:
    """Size limits of the kit's PCells (minimum width and length and so on)."""
    path = kit_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def micron(text: str) -> float:
    """A kit size string such as '0.15u' in um."""
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*u?\s*", str(text))
    if not match:
        raise TechError(f"can't read the size {text!r}")
    return float(match.group(1))


def to_dbu(value_um: float) -> int:
    return int(round(value_um / DBU))


def on_grid(value_um: float) -> bool:
    grid = rule("grid")
    return abs(value_um / grid - round(value_um / grid)) < 1e-6


def snap(value_um: float) -> float:
    grid = rule("grid")
    return round(round(value_um / grid) * grid, 6)


def snap_up(value_um: float) -> float:
    import math

    grid = rule("grid")
    return round(math.ceil(value_um / grid - 1e-9) * grid, 6)


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    return layout


# Metal stack, bottom up, with the cut below each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4",
        "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}


def metal_rules(metal: str) -> dict[str, float]:
    """Least width, space and cut enclosures for one metal of the stack."""
    if metal == "Metal1":
        return {"width": rule("M1_a"), "space": rule("M1_b"), "area": rule("M1_d")}
    if metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        return {"width": rule("Mn_a"), "space": rule("Mn_b"), "area": rule("Mn_d")}
    if metal == "TopMetal1":
        return {"width": rule("TM1_a"), "space": rule("TM1_b"), "area": 0.0}
    if metal == "TopMetal2":
        return {"width": rule("TM2_a"), "space": rule("TM2_b"), "area": 0.0}
    raise TechError(f"unknown metal {metal}")


def cut_rules(cut: str) -> dict[str, float]:
    """Cut size, space, and the enclosure of the metal below and above (endcap values)."""
    if cut == "Cont":
        return {"size": rule("Cnt_a"), "space": rule("Cnt_b"), "below": rule("Cnt_c"), "above": rule("M1_c1")}
    if cut == "Via1":
        return {"size": rule("V1_a"), "space": rule("V1_b"), "below": rule("V1_c1"), "above": rule("V1_c1")}
    if cut in ("Via2", "Via3", "Via4"):
        return {"size": rule("Vn_a"), "space": rule("Vn_b"), "below": rule("Vn_c1"), "above": rule("Vn_c1")}
    if cut == "TopVia1":
        return {"size": rule("TV1_a"), "space": rule("TV1_b"), "below": rule("TV1_c"), "above": rule("TV1_d")}
    if cut == "TopVia2":
        return {"size": rule("TV2_a"), "space": rule("TV2_b"), "below": rule("TV2_c"), "above": rule("TV2_d")}
    raise TechError(f"unknown cut {cut}")
