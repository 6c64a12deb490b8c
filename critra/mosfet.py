"""Multi-finger MOSFET of the kit's low-voltage devices."""

import dataclasses
import math

import klayout.db as db

from . import draw, tech
from .primitive import ParameterError, Primitive, Terminal, fmt, um

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def _limits(device: str) -> tuple[float, float]:
    prefix = "nmos" if device.endswith("nmos") else "pmos"
    limits = tech.device_limits()
    return tech.micron(limits[f"{prefix}_minW"]), tech.micron(limits[f"{prefix}_minL"])


def widened(left: float, right: float, low: float, high: float, area: float) -> tuple[float, float, float, float]:
    """A horizontal strap, lengthened about its centre to the least metal area."""
    need = tech.snap_up(area / (high - low))
    if right - left < need:
        grow = tech.snap_up((need - (right - left)) / 2)
        left, right = left - grow, right + grow
    return (round(left, 6), round(low, 6), round(right, 6), round(high, 6))


@dataclasses.dataclass(frozen=True)
class Mosfet(Primitive):
    """Fingers side by side in x, gates joined by a contacted poly bar above the diffusion.

    Sources are strapped in Metal1 below the diffusion, drains in Metal2 across it.
    With joined=True every diffusion column reaches the Metal2 strap, so drain and
    source are one net (the replica capacitor).
    """

    device: str = "sg13_lv_nmos"
    w: float = 1.0  # um per finger
    l: float = 0.13  # um
    nf: int = 1
    joined: bool = False
    label: str = ""

    ports = ("D", "G", "S", "B")

    # Checks

    def check(self) -> None:
        if self.device not in DEVICES:
            raise ParameterError(f"device {self.device}: not a kit device this generator draws (one of {', '.join(DEVICES)})")
        if not isinstance(self.nf, int) or isinstance(self.nf, bool) or self.nf < 1:
            raise ParameterError(f"nf {self.nf}: the finger count must be a whole number of at least 1")
        min_w, min_l = _limits(self.device)
        contact_w = 2 * tech.rule("Cnt_c") + tech.rule("Cnt_a")
        if self.w < min_w - 1e-9:
            raise ParameterError(f"w {self.w:g} um: below the kit's least finger width of {min_w:g} um")
        if self.w < contact_w - 1e-9:
            raise ParameterError(f"w {self.w:g} um: a finger narrower than {contact_w:g} um (Cnt.a plus twice Cnt.c) cannot hold its source and drain contacts")
        if self.l < min_l - 1e-9:
            raise ParameterError(f"l {self.l:g} um: below the kit's least gate length of {min_l:g} um")
        for field, value in (("w", self.w), ("l", self.l)):
            if not tech.on_grid(value):
                raise ParameterError(f"{field} {value:g} um: not on the {tech.rule('grid'):g} um grid")
        x1, y1, x2, y2 = self.drain_box()
        if min(x2 - x1, y2 - y1) > tech.rule("Slt_c") + 1e-9:
            raise ParameterError(f"w {self.w:g} um with {self.nf} fingers in one unit: its Metal2 drain strap of {x2 - x1:g} by "
                                 f"{y2 - y1:g} um is wider than the {tech.rule('Slt_c'):g} um that needs no slit (Slt.c); "
                                 "use fewer fingers in a unit or a narrower w")

    @property
    def name(self) -> str:
        kind = self.device.removeprefix("sg13_lv_")
        joined = "cn_" if self.joined else ""
        return self.label or f"{joined}{kind}_w{fmt(self.w)}_l{fmt(self.l)}_nf{self.nf}"

    @property
    def device_kind(self) -> str:
        return self.device

    @property
    def total_width(self) -> float:
        return round(self.w * self.nf, 6)

    # Geometry, all in um with the diffusion's lower left corner at the origin

    @property
    def inner(self) -> float:
        """Diffusion between two gates: a contact and its space to each gate."""
        return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_f")

    @property
    def end(self) -> float:
        return tech.rule("Cnt_c") + tech.rule("Cnt_a") + tech.rule("Cnt_f")

    @property
    def pitch(self) -> float:
        return round(self.l + self.inner, 6)

    @property
    def length(self) -> float:
        return round(2 * self.end + self.nf * self.l + (self.nf - 1) * self.inner, 6)

    def gate_x(self, finger: int) -> float:
        return round(self.end + finger * self.pitch, 6)

    def gate_centre(self, finger: int) -> float:
        """Centre of a finger's gate contact: the gate's middle, on the grid below it where l is an odd number of grid steps."""
        grid = tech.rule("grid")
        return round(math.floor((self.gate_x(finger) + self.l / 2) / grid + 1e-9) * grid, 6)

    def column_x(self, column: int) -> float:
        """Centre of diffusion column 0 .. nf (even ones are sources)."""
        if column == 0:
            return round(tech.rule("Cnt_c") + tech.rule("Cnt_a") / 2, 6)
        return round(self.gate_x(column - 1) + self.l + tech.rule("Cnt_f") + tech.rule("Cnt_a") / 2, 6)

    @property
    def column_width(self) -> float:
        """Metal1 over a contact column, wide enough for a Via1 with its side enclosure."""
        return tech.snap_up(max(tech.rule("Cnt_a"), tech.rule("V1_a") + 2 * tech.rule("V1_c")))

    @property
    def contact_span(self) -> tuple[float, float]:
        enclosure = tech.rule("Cnt_c")
        return (enclosure, round(self.w - enclosure, 6))

    @property
    def metal_span(self) -> tuple[float, float]:
        """Metal1 of a diffusion column: the contacts plus the endcap."""
        size, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
        low, high = self.contact_span
        count = draw.cut_count(high - low, size, space)
        height = count * size + (count - 1) * space
        bottom = tech.snap((low + high - height) / 2)
        endcap = tech.rule("M1_c1")
        low, high = bottom - endcap, bottom + height + endcap
        need = max(tech.rule("V1_a") + 2 * tech.rule("V1_c1"), tech.rule("M1_d") / self.column_width)
        if high - low < need:
            grow = tech.snap_up((need - (high - low)) / 2)
            low, high = low - grow, high + grow
        return (round(low, 6), round(high, 6))

    @property
    def gate_bar(self) -> tuple[float, float]:
        """Poly bar above the diffusion; its contacts keep Cnt.e from Activ and its metal M1.b from the drains."""
        contact_low = max(tech.rule("Cnt_e"), self.metal_span[1] + tech.rule("M1_b") + tech.rule("M1_c1") - self.w)
        contact_low = tech.snap_up(self.w + contact_low)
        return (round(contact_low - tech.rule("Cnt_d"), 6), round(contact_low + tech.rule("Cnt_a") + tech.rule("Cnt_d"), 6))

    @property
    def gate_metal(self) -> tuple[float, float]:
        low, high = self.gate_bar
        return (round(low + tech.rule("Cnt_d") - tech.rule("M1_c1"), 6), round(high - tech.rule("Cnt_d") + tech.rule("M1_c1"), 6))

    @property
    def source_strap(self) -> tuple[float, float]:
        top = tech.snap(-tech.rule("Gat_c") - tech.rule("M1_b"))
        return (round(top - self.strap_width, 6), top)

    @property
    def strap_width(self) -> float:
        return tech.snap_up(max(tech.rule("M1_a"), tech.rule("V1_a") + 2 * tech.rule("V1_c1")))

    @property
    def drain_strap(self) -> tuple[float, float]:
        return self.metal_span

    @property
    def metal_left(self) -> float:
        return round(self.column_x(0) - self.column_width / 2, 6)

    @property
    def metal_right(self) -> float:
        return round(self.column_x(self.nf) + self.column_width / 2, 6)

    def gate_box(self) -> tuple[float, float, float, float]:
        reach = tech.rule("Cnt_a") / 2 + tech.rule("M1_c1")
        left = self.gate_centre(0) - reach
        right = self.gate_centre(self.nf - 1) + reach
        return widened(left, right, *self.gate_metal, tech.rule("M1_d"))

    def drain_box(self) -> tuple[float, float, float, float]:
        """Metal2 strap over the drain columns, lengthened where it would fall under the least area."""
        half = self.column_width / 2
        drains = [column for column in range(self.nf + 1) if self.joined or not self.is_source(column)]
        left, right = self.column_x(drains[0]) - half, self.column_x(drains[-1]) + half
        return widened(left, right, *self.drain_strap, tech.rule("Mn_d"))

    def is_source(self, column: int) -> bool:
        return column % 2 == 0

    def draw(self, cell: db.Cell) -> None:
        size = tech.rule("Cnt_a")
        draw.rect(cell, "Activ", 0, 0, self.length, self.w)
        bar_low, bar_high = self.gate_bar
        poly_bottom = -tech.rule("Gat_c")

        # fingers and the poly bar
        for finger in range(self.nf):
            x = self.gate_x(finger)
            draw.rect(cell, "GatPoly", x, poly_bottom, x + self.l, bar_high)
        reach = size / 2 + tech.rule("Cnt_d")
        draw.rect(cell, "GatPoly", min(self.gate_x(0), self.gate_centre(0) - reach), bar_low,
                  max(self.gate_x(self.nf - 1) + self.l, self.gate_centre(self.nf - 1) + reach), bar_high)
        for finger in range(self.nf):
            centre = self.gate_centre(finger)
            low = bar_low + tech.rule("Cnt_d")
            draw.rect(cell, "Cont", centre - size / 2, low, centre + size / 2, low + size)
        gate_high = self.gate_metal[1]
        draw.rect(cell, "Metal1", *self.gate_box())

        # diffusion columns
        contact_low, contact_high = self.contact_span
        metal_low, metal_high = self.metal_span
        strap_low, strap_high = self.source_strap
        half = self.column_width / 2
        for column in range(self.nf + 1):
            x = self.column_x(column)
            draw.cuts(cell, "Cont", x - size / 2, contact_low, x + size / 2, contact_high)
            low = strap_low if self.is_source(column) else metal_low
            draw.rect(cell, "Metal1", x - half, low, x + half, metal_high)
            if self.joined or not self.is_source(column):
                endcap = tech.rule("V1_c1")
                draw.cuts(cell, "Via1", x - tech.rule("V1_a") / 2, metal_low + endcap, x + tech.rule("V1_a") / 2, metal_high - endcap)

        # straps
        draw.rect(cell, "Metal1", self.metal_left, strap_low, self.metal_right, strap_high)
        drains = [column for column in range(self.nf + 1) if self.joined or not self.is_source(column)]
        draw.rect(cell, "Metal2", *self.drain_box())

        # implant and well of the p device
        if self.device == "sg13_lv_pmos":
            margin = tech.rule("pSD_i")
            draw.rect(cell, "pSD", -margin, poly_bottom - margin, self.length + margin, self.w + margin)
            well = tech.rule("NW_c")
            draw.rect(cell, "NWell", -margin - well, strap_low - well, self.length + margin + well, gate_high + well)

    def terminals(self) -> dict[str, Terminal]:
        half = self.column_width / 2
        drains = [column for column in range(self.nf + 1) if self.joined or not self.is_source(column)]
        return {
            "G": Terminal("Metal1", self.gate_box()),
            "S": Terminal("Metal1", (self.metal_left, *self.source_strap[:1], self.metal_right, self.source_strap[1])),
            "D": Terminal("Metal2", self.drain_box()),
        }

    def bbox(self) -> tuple[float, float, float, float]:
        x1, y1 = min(0.0, self.metal_left), self.source_strap[0]
        x2, y2 = max(self.length, self.metal_right), max(self.gate_bar[1], self.gate_metal[1])
        if self.device == "sg13_lv_pmos":
            grow = tech.rule("pSD_i") + tech.rule("NW_c")
            return (-grow, y1 - tech.rule("NW_c"), self.length + grow, y2 + tech.rule("NW_c"))
        return (x1, y1, x2, y2)

    def instance_line(self, name: str, drain: str, gate: str, source: str, bulk: str) -> str:
        return f"X{name} {drain} {gate} {source} {bulk} {self.device} w={um(self.total_width)} l={um(self.l)} ng={self.nf}"

    def device_lines(self, nets: dict[str, str]) -> list[str]:
        drain = nets["D"]
        source = drain if self.joined else nets["S"]
        return [self.instance_line("M1", drain, nets["G"], source, nets["B"])]

    def to_spice(self) -> str:
        if self.joined:
            body = self.instance_line("M1", "D", "G", "D", "B")
            return f".subckt {self.name} D G B\n{body}\n.ends {self.name}\n"
        body = self.instance_line("M1", "D", "G", "S", "B")
        return f".subckt {self.name} D G S B\n{body}\n.ends {self.name}\n"

    def readback(self, cell: db.Cell) -> dict:
        from . import readback

        return readback.mosfet(cell)
