"""The LNA's gate bias: a threshold-referenced current, its start-up path and the mirror device that feeds M1.

The reference loop holds the gate-source voltage of one n device across an rppd resistor, so a slow corner raises
the threshold as it raises the sheet resistance and the two largely cancel. A p device copies the loop current into
the mirror device, whose gate is vbias. An n device with its gate on VDD takes a share back, more at high supply and
on fast corners, where M1 draws more than its ratio because of its short channel.
"""

import dataclasses
import functools
import math
import re
from pathlib import Path

from . import sizes, tech
from .primitive import ParameterError

TABLE = "bias"
MARK = "# gate bias of M1, written by critra.bias.save"


@dataclasses.dataclass(frozen=True)
class Bias:
    ref_w: float            # um per finger, the n device whose gate-source voltage sits across the resistor
    ref_l: float
    ref_fingers: int
    ref_r_w: float          # rppd that sets the reference current
    ref_r_l: float
    amp_w: float            # um per finger, the n device that closes the loop
    amp_l: float
    amp_fingers: int
    load_w: float           # um per finger, p mirror
    load_l: float
    load_fingers: int       # fingers of each of the three p devices in the reference
    out_fingers: int        # fingers of the p device that feeds the mirror device
    compensation_w: float   # n gate capacitance from the amplifier's gate to VSS
    compensation_l: float
    compensation_fingers: int
    trim_w: float           # n device from vbias to VSS, gate on VDD
    trim_l: float
    mirror_fingers: int     # fingers of the mirror device, each drawn like a finger of M1
    mirror_r_w: float       # width of the mirror device's source rppd; its length follows the mirror ratio
    feed_w: float           # rppd from vbias to each gate of M1
    feed_l: float
    start_pull_w: float     # weak p pull-up of the start-up node, gate on VSS
    start_pull_l: float
    start_sense_w: float    # n device on vbias that pulls the start-up node down once the mirror runs
    start_sense_l: float
    start_kick_w: float     # n device that pulls the p gates down while the reference is off
    start_kick_l: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is int:
                if isinstance(value, bool) or not isinstance(value, int):
                    raise ParameterError(f"{field.name} = {value!r}: a finger count must be a whole number")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name} = {value!r}: not a number of um")
            if value <= 0:
                raise ParameterError(f"{field.name} = {value!r}: must be above zero")

    @classmethod
    def from_table(cls, table: dict) -> "Bias":
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in table]
        if missing:
            raise ParameterError(f"[{TABLE}] has no {', '.join(missing)}")
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise ParameterError(f"[{TABLE}] has unknown key(s) {', '.join(unknown)}")
        return cls(**{name: table[name] for name in names})

    def to_table(self) -> str:
        lines = [MARK, f"[{TABLE}]"]
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            lines.append(f"{field.name} = {value if field.type is int else repr(float(value))}")
        return "\n".join(lines) + "\n"


def load(path: str | Path | None = None) -> Bias:
    table = sizes.load(path)
    if not isinstance(table.get(TABLE), dict):
        raise ParameterError(f"sizes file {path or sizes.DEFAULT}: no [{TABLE}] table")
    return Bias.from_table(table[TABLE])


def save(bias: Bias, path: str | Path | None = None) -> None:
    """Write the [bias] table into a sizes file, leaving every other table as it was."""
    path = Path(path) if path else sizes.DEFAULT
    text = path.read_text() if path.exists() else ""
    kept, skipping = [], False
    for line in text.splitlines():
        header = re.match(r"^\s*\[+\s*([^\]]+?)\s*\]+", line)
        if header:
            skipping = header.group(1) == TABLE
        if not skipping and line.strip() != MARK:
            kept.append(line)
    while kept and not kept[-1].strip():
        kept.pop()
    path.write_text("\n".join(kept) + ("\n\n" if kept else "") + bias.to_table())


# rppd as the kit models it

@dataclasses.dataclass(frozen=True)
class Rppd:
    sheet: float         # ohm per square at res_typ
    end: float           # ohm um at each of the two contacts
    width_offset: float  # um added to the drawn width
    min_w: float
    min_l: float

    def ohms(self, w: float, l: float) -> float:
        return 2 * self.end / w + self.sheet * l / (w + self.width_offset)

    def length(self, ohms: float, w: float) -> float:
        return (ohms - 2 * self.end / w) * (w + self.width_offset) / self.sheet


@functools.cache
def rppd() -> Rppd:
    """rppd's sheet, end resistance and least size as the kit's models and PCell limits give them.

    The width grows twice, once in the subcircuit (weff) and once in the r3_cmc card (xw), so we add both. With only
    the first a 0.5 x 50 um resistor came out 1.2 % above what ngspice gives.
    """
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerRES.lib").read_text()
    typical = re.search(r"^\.LIB\s+res_typ\s*$(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
    sheet = typical and re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", typical.group(1))
    text = (models / "resistors_mod.lib").read_text()
    device = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    end = device and re.search(r"rzspec\s*=\s*([0-9.eE+-]+)", device.group(1))
    offset = device and re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", device.group(1))
    card = device and re.search(r"^\.model\s+res_rppd\b(.*?)(?=^\s*[^+\s]|\Z)", device.group(1), re.MULTILINE | re.DOTALL)
    narrowing = card and re.search(r"\bxw\s*=\s*([0-9.eE+-]+)", card.group(1))
    if not (sheet and end and offset and narrowing):
        raise tech.TechError("can't read rppd's sheet, end resistance or width offsets from the kit's models")
    limits = tech.device_limits()
    return Rppd(sheet=float(sheet.group(1)), end=float(end.group(1)) * 1e6,
                width_offset=float(offset.group(1)) * 1e6 + float(narrowing.group(1)),
                min_w=tech.micron(limits["rppd_minW"]), min_l=tech.micron(limits["rppd_minL"]))


def resistor(name: str, plus: str, minus: str, w: float, l: float, body: str = "VSS") -> str:
    """An rppd line as the kit's xschem symbol writes it, straight (no bends)."""
    kit = rppd()
    if w < kit.min_w or l < kit.min_l:
        raise ParameterError(f"{name}: rppd of w {w:g} um and l {l:g} um is under the kit's least "
                             f"{kit.min_w:g} x {kit.min_l:g} um")
    return f"{name} {plus} {minus} {body} rppd w={w:.6g}e-6 l={l:.6g}e-6 m=1 b=0"


def transistor(name: str, drain: str, gate: str, source: str, device: str, w: float, l: float, fingers: int) -> str:
    bulk = "VDD" if device == "sg13_lv_pmos" else "VSS"
    return f"{name} {drain} {gate} {source} {bulk} {device} w={w * fingers:.6g}u l={l:.6g}u ng={fingers} m=1"


def mirror_ohms(bias: Bias, m1_fingers: int, tap_ohms: float, half_ohms: float) -> float:
    """The mirror device's source resistor, so that it sits at M1's source voltage at 1/ratio of its current.

    The tap resistor carries both sides, so each side sees twice its value.
    """
    return m1_fingers / bias.mirror_fingers * (2 * tap_ohms + half_ohms)


def netlist(bias: Bias, m1_fingers: int, finger_w: float, finger_l: float = 0.13,
            tap_ohms: float = 20.0, half_ohms: float = 1.0) -> list[str]:
    """The bias block as kit device lines between VDD, VSS, ga and gb."""
    if m1_fingers < bias.mirror_fingers:
        raise ParameterError(f"mirror_fingers {bias.mirror_fingers}: more than M1's {m1_fingers} fingers")
    kit = rppd()
    mirror_l = kit.length(mirror_ohms(bias, m1_fingers, tap_ohms, half_ohms), bias.mirror_r_w)
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"

    lines = [
        # reference
        transistor("XMbn1", "bias_amp", "bias_ref", "VSS", nmos, bias.ref_w, bias.ref_l, bias.ref_fingers),
        resistor("XRbr", "bias_ref", "VSS", bias.ref_r_w, bias.ref_r_l),
        transistor("XMbn2", "bias_p", "bias_amp", "VSS", nmos, bias.amp_w, bias.amp_l, bias.amp_fingers),
        transistor("XMbp1", "bias_amp", "bias_p", "VDD", pmos, bias.load_w, bias.load_l, bias.load_fingers),
        transistor("XMbp2", "bias_p", "bias_p", "VDD", pmos, bias.load_w, bias.load_l, bias.load_fingers),
        transistor("XMbp4", "bias_ref", "bias_p", "VDD", pmos, bias.load_w, bias.load_l, bias.load_fingers),
        transistor("XMbc", "VSS", "bias_amp", "VSS", nmos, bias.compensation_w, bias.compensation_l,
                   bias.compensation_fingers),

        # start-up
        transistor("XMbs1", "bias_st", "VSS", "VDD", pmos, bias.start_pull_w, bias.start_pull_l, 1),
        transistor("XMbs2", "bias_st", "vbias", "VSS", nmos, bias.start_sense_w, bias.start_sense_l, 1),
        transistor("XMbs3", "bias_p", "bias_st", "VSS", nmos, bias.start_kick_w, bias.start_kick_l, 1),

        # mirror device and supply trim
        transistor("XMbp3", "vbias", "bias_p", "VDD", pmos, bias.load_w, bias.load_l, bias.out_fingers),
        transistor("XMbt", "vbias", "VDD", "VSS", nmos, bias.trim_w, bias.trim_l, 1),
    ]
    # The mirror device is written like M1, one RF-form instance a finger, so that both carry the same model.
    for finger in range(bias.mirror_fingers):
        lines.append(f"XMbm{finger} vbias vbias bias_m VSS {nmos} w={finger_w:.6g}u l={finger_l:.6g}u "
                     f"ng=1 m=1 rfmode=1 pre_layout=0")
    lines += [
        resistor("XRbm", "bias_m", "VSS", bias.mirror_r_w, mirror_l),
        resistor("XRfa", "vbias", "ga", bias.feed_w, bias.feed_l),
        resistor("XRfb", "vbias", "gb", bias.feed_w, bias.feed_l),
    ]
    return lines
