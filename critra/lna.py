"""The LNA cell as a netlist of kit devices, written from the sizes file.

The same sizes feed the xschem schematic and, later, the layout. M1 and the replicas are written one
`rfmode=1` instance per finger, because a single RF instance adds its fixed gate resistance once for
the whole device, and with `pre_layout=0`, because the benches take the drawn wiring from the
extracted core instead."""

import dataclasses
import math
from pathlib import Path

from . import sizes as sizes_file
from .primitive import ParameterError
from .spiral import Spiral

PORTS = ("inp", "inn", "outp", "outn", "VDD", "VSS")

# cap_cmim as the kit computes it at typical (cornerCAP.lib); rppd values come from critra.bias.rppd()
CMIM_AREA = 1.5e-15  # F/um2
CMIM_EDGE = 40e-18  # F/um


@dataclasses.dataclass(frozen=True)
class Cap:
    """cap_cmim units of w x l um, repeated count times in parallel."""

    w: float
    l: float
    count: int = 1

    @property
    def value(self) -> float:
        return self.count * (CMIM_AREA * self.w * self.l + CMIM_EDGE * 2 * (self.w + self.l))

    def lines(self, name: str, plus: str, minus: str) -> list[str]:
        names = [name] if self.count == 1 else [f"{name}[{index}]" for index in range(self.count - 1, -1, -1)]
        return [f"X{each} {plus} {minus} cap_cmim w={self.w:g}u l={self.l:g}u m=1" for each in names]


@dataclasses.dataclass(frozen=True)
class Res:
    """A straight rppd of w x l um; b stays 0, because neither the value nor the line models a bend."""

    w: float
    l: float
    b: int = 0

    def __post_init__(self):
        if self.b != 0:
            raise ParameterError(f"rppd b {self.b!r}: the LNA's resistors are drawn straight (b = 0)")

    @property
    def value(self) -> float:
        from .bias import rppd

        return rppd().ohms(self.w, self.l)

    def line(self, name: str, first: str, second: str, body: str = "VSS") -> str:
        from .bias import resistor

        return resistor(f"X{name}", first, second, self.w, self.l, body)


def rppd_for(value: float, w: float) -> Res:
    """The rppd of width w (um) closest to value ohm, its length on the kit's 5 nm grid."""
    from .bias import rppd

    kit = rppd()
    if value <= 2 * kit.end / w:
        raise ParameterError(f"rppd of {value:g} ohm: w {w:g} um leaves no body past its two heads; take it narrower")
    length = round(kit.length(value, w) / 0.005) * 0.005
    if length < kit.min_l:
        raise ParameterError(f"rppd of {value:g} ohm at w {w:g} um needs l {length:g} um, under the kit's {kit.min_l:g} um")
    return Res(w, round(length, 3))


def cmim_for(value: float, side_max: float = 60.0) -> Cap:
    """The square cap_cmim (split into equal units of at most side_max um) closest to value F."""
    count = 1
    while True:
        unit = value / count
        side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * unit)) / (2 * CMIM_AREA)
        if side <= side_max:
            break
        count += 1
    side = max(round(side / 0.005) * 0.005, 2.0)
    return Cap(round(side, 3), round(side, 3), count)


@dataclasses.dataclass(frozen=True)
class Design:
    """Every size of the LNA, as design/lna/sizes.toml holds it."""

    finger_w: float
    l: float
    fingers: int
    replica_fingers: int
    lg: dict
    ls: dict
    ld: dict
    cin: Cap
    cout: Cap
    cd: Cap | None
    rcs: Res
    rcd: Res
    rfeed: Res | None
    cbyp: Cap
    rbyp: Res
    mirror_fingers: int | None
    rmirror: Res | None
    bias: object | None = None

    def __post_init__(self):
        # the bare mirror serves the width sweep, which feeds it from the bench; the cell's reference has its own
        bare = (self.mirror_fingers, self.rmirror, self.rfeed)
        if self.bias is None and None in bare:
            raise ParameterError("sizes: without a [bias] table the cell needs mirror_fingers, rmirror and rfeed")
        if self.bias is not None and any(item is not None for item in bare):
            raise ParameterError("sizes: mirror_fingers, rmirror and rfeed belong to the bare mirror, and the "
                                 "[bias] table brings its own mirror and feed resistors")

    @property
    def width(self) -> float:
        return self.finger_w * self.fingers

    def spiral(self, role: str) -> Spiral:
        from .builders import build_spiral

        values = getattr(self, role)
        return build_spiral({"kind": "spiral", "metal": "TopMetal2", **values})


def _finger(name: str, drain: str, gate: str, source: str, finger_w: float, l: float) -> str:
    return f"X{name} {drain} {gate} {source} VSS sg13_lv_nmos w={finger_w:g}u l={l:g}u ng=1 m=1 rfmode=1 pre_layout=0"


def fingers(name: str, count: int, drain: str, gate: str, source: str, finger_w: float, l: float) -> list[str]:
    """One instance per finger, numbered as xschem numbers an instance array name[count-1:0]."""
    return [_finger(f"{name}[{index}]", drain, gate, source, finger_w, l) for index in range(count - 1, -1, -1)]


def netlist(design: Design, name: str = "lna") -> str:
    """The cell as a subcircuit of kit devices and the project's spirals."""
    w, l = design.finger_w, design.l
    lines = [f".subckt {name} {' '.join(PORTS)}"]

    # input pair and cross-coupled replicas
    lines += fingers("M1a", design.fingers, "da", "ga", "sa", w, l)
    lines += fingers("M1b", design.fingers, "db", "gb", "sb", w, l)
    lines += fingers("CNa", design.replica_fingers, "db", "ga", "db", w, l)
    lines += fingers("CNb", design.replica_fingers, "da", "gb", "da", w, l)

    # spirals
    for instance, role, nets in (("XLga", "lg", {"LA": "ina", "LB": "ga", "SUB": "VSS"}),
                                 ("XLgb", "lg", {"LA": "inb", "LB": "gb", "SUB": "VSS"}),
                                 ("XLs", "ls", {"LA": "sa", "LC": "stap", "LB": "sb", "SUB": "VSS"}),
                                 ("XLd", "ld", {"LA": "da", "LC": "dtap", "LB": "db", "SUB": "VSS"})):
        lines.append(design.spiral(role).instance_line(nets, instance))

    # taps, blocks and match
    lines.append(design.rcs.line("Rcs", "stap", "VSS"))
    lines.append(design.rcd.line("Rcd", "dtap", "VDD"))
    lines += design.cin.lines("Cina", "inp", "ina")
    lines += design.cin.lines("Cinb", "inn", "inb")
    lines += design.cout.lines("Couta", "da", "outp")
    lines += design.cout.lines("Coutb", "db", "outn")
    if design.cd is not None:
        lines += design.cd.lines("Cd", "da", "db")

    # supply bypass
    lines += design.cbyp.lines("Cbyp", "VDD", "byp")
    lines.append(design.rbyp.line("Rbyp", "byp", "VSS"))

    # gate bias: the cell's reference, or for the width sweep a bare mirror device fed from the bench
    if design.bias is not None:
        from . import bias as biasing

        lines += biasing.netlist(design.bias, design.fingers, w, l, tap_ohms=design.rcs.value,
                                 half_ohms=source_half_ohms(design))
    else:
        lines += fingers("Mb", design.mirror_fingers, "vbias", "vbias", "bias_s", w, l)
        lines.append(design.rmirror.line("Rmb", "bias_s", "VSS"))
        lines.append(design.rfeed.line("Rfa", "vbias", "ga"))
        lines.append(design.rfeed.line("Rfb", "vbias", "gb"))

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _bias(table: dict):
    if "bias" not in table:
        return None
    from . import bias as biasing

    return biasing.Bias.from_table(table["bias"])


def source_half_ohms(design: Design) -> float:
    """DC resistance of one half of the degeneration spiral, LA to its tap (ohm)."""
    from . import spiralmodel

    model = spiralmodel.from_cell({"kind": "spiral", "metal": "TopMetal2", **design.ls})
    return spiralmodel.series(spiralmodel.without(model.section_network(True), "C"), 1e3).real / 2


def load(path: str | Path | None = None) -> Design:
    table = sizes_file.load(path)
    try:
        m1, lna = table["M1"], table["lna"]

        def cap(key: str, optional: bool = False) -> Cap | None:
            if optional and key not in lna:
                return None
            entry = lna[key]
            return Cap(float(entry["w"]), float(entry["l"]), int(entry.get("count", 1)))

        bias = _bias(table)
        bare = bias is None

        def res(key: str, needed: bool = True) -> Res | None:
            if not needed:
                if key in lna:
                    raise ParameterError(f"sizes file {path or sizes_file.DEFAULT}: {key} belongs to the bare "
                                         "mirror, and the [bias] table brings its own")
                return None
            entry = lna[key]
            return Res(float(entry["w"]), float(entry["l"]), int(entry.get("b", 0)))

        return Design(finger_w=float(m1["w"]), l=float(m1["l"]), fingers=int(m1["nf"]),
                      replica_fingers=int(table["CN"]["fingers"]), lg=dict(lna["lg"]), ls=dict(lna["ls"]),
                      ld=dict(lna["ld"]), cin=cap("cin"), cout=cap("cout"), cd=cap("cd", optional=True), rcs=res("rcs"),
                      rcd=res("rcd"), rfeed=res("rfeed", bare), cbyp=cap("cbyp"), rbyp=res("rbyp"),
                      mirror_fingers=int(lna["mirror_fingers"]) if bare else None, rmirror=res("rmirror", bare),
                      bias=bias)
    except KeyError as error:
        raise ParameterError(f"sizes file {path or sizes_file.DEFAULT}: no {error.args[0]} entry") from None
    except ParameterError:
        raise
    except (TypeError, ValueError) as error:
        raise ParameterError(f"sizes file {path or sizes_file.DEFAULT}: {error}") from None


def _table(values: dict) -> str:
    def text(value) -> str:
        if isinstance(value, bool):
            return "true" if value else "false"
        if isinstance(value, str):
            return f'"{value}"'
        return f"{value:g}" if isinstance(value, float) else str(value)

    return "\n".join(f"{key} = {text(value)}" for key, value in values.items())


def dump(design: Design, comment: str) -> str:
    """The sizes file for a design, as load() reads it; comment heads the file, one line per item."""
    parts = ["".join(f"# {line}\n" for line in comment.splitlines()).rstrip("\n"),
             "[M1]\n" + _table({"device": "sg13_lv_nmos", "w": design.finger_w, "l": design.l, "nf": design.fingers}),
             "[CN]\n" + _table({"fingers": design.replica_fingers}),
             "[core]\n" + _table({"pattern": "ABBA", "dummies": 2}),
             "[lna]" + (f"\n{_table({'mirror_fingers': design.mirror_fingers})}" if design.bias is None else "")]
    for key in ("lg", "ls", "ld"):
        parts.append(f"[lna.{key}]\n" + _table(getattr(design, key)))
    for key in ("cin", "cout", "cd", "cbyp"):
        cap = getattr(design, key)
        if cap is not None:
            parts.append(f"[lna.{key}]\n" + _table({"w": cap.w, "l": cap.l, "count": cap.count}))
    for key in ("rcs", "rcd", "rfeed", "rbyp", "rmirror"):
        res = getattr(design, key)
        if res is None:
            continue
        parts.append(f"[lna.{key}]\n" + _table({"w": res.w, "l": res.l, "b": res.b}))
    if design.bias is not None:
        parts.append(design.bias.to_table().rstrip("\n"))
    return "\n\n".join(parts) + "\n"
