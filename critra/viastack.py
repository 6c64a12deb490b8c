"""Stack of metals over one box, joined by the largest legal cut array at each level."""

import dataclasses

import klayout.db as db

from . import draw, tech
from .primitive import ParameterError, Primitive, Terminal, fmt

BASES = ("Activ", "GatPoly")


def _base_rules(name: str) -> dict[str, float]:
    if name == "Activ":
        return {"width": tech.rule("Act_a"), "area": tech.rule("Act_d"), "enclosure": tech.rule("Cnt_c")}
    return {"width": tech.rule("Gat_a"), "area": tech.rule("Gat_e"), "enclosure": tech.rule("Cnt_d")}


@dataclasses.dataclass(frozen=True)
class ViaStack(Primitive):
    """Every layer from bottom to top covers the whole box (width by height, lower left at the origin)."""

    bottom: str = "Metal1"
    top: str = "Metal3"
    width: float = 1.0  # um
    height: float = 1.0  # um
    net: str = "A"
    label: str = ""

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.net,)

    @property
    def layers(self) -> list[str]:
        """Conductors from bottom to top."""
        start = 0 if self.bottom in BASES else tech.METALS.index(self.bottom)
        metals = tech.METALS[start:tech.METALS.index(self.top) + 1]
        return ([self.bottom] if self.bottom in BASES else []) + metals

    @property
    def cuts(self) -> list[str]:
        return [tech.CUTS[metal] for metal in self.layers[1:]]

    def _conductor(self, name: str) -> dict[str, float]:
        return _base_rules(name) if name in BASES else tech.metal_rules(name)

    def margin(self, cut: str) -> float:
        """Distance from the box edge to the cut array: the larger of the two enclosures."""
        index = self.cuts.index(cut)
        lower = self.layers[index]
        values = tech.cut_rules(cut)
        below = _base_rules(lower)["enclosure"] if lower in BASES else values["below"]
        return max(below, values["above"])

    def least_side(self) -> tuple[float, str]:
        """The least width (and height) of the box, and the layer or cut that sets it."""
        needs = [(self._conductor(name)["width"], name) for name in self.layers]
        needs += [(tech.cut_rules(cut)["size"] + 2 * self.margin(cut), f"one {cut} with its enclosures") for cut in self.cuts]
        side, reason = max(needs)
        return tech.snap_up(side), reason

    # Checks

    def check(self) -> None:
        known = (*BASES, *tech.METALS)
        if self.bottom not in known:
            raise ParameterError(f"bottom {self.bottom}: not a layer of the stack (one of {', '.join(known)})")
        if self.top not in tech.METALS:
            raise ParameterError(f"top {self.top}: not a metal of the stack (one of {', '.join(tech.METALS)})")
        if known.index(self.top) <= known.index(self.bottom):
            raise ParameterError(f"top {self.top}: must lie above bottom {self.bottom}")
        for field, value in (("width", self.width), ("height", self.height)):
            if not tech.on_grid(value):
                raise ParameterError(f"{field} {value:g} um: not on the {tech.rule('grid'):g} um grid")

        least, reason = self.least_side()
        for field, value in (("width", self.width), ("height", self.height)):
            if value < least - 1e-9:
                raise ParameterError(f"{field} {value:g} um: below the least {least:g} um that {reason} needs")
        area, name = max((self._conductor(name)["area"], name) for name in self.layers)
        if self.width * self.height < area - 1e-9:
            need = tech.snap_up(area / self.height)
            raise ParameterError(f"width {self.width:g} um: {name} of {self.width:g} by {self.height:g} um is below its "
                                 f"least area of {area:g} um2, so at this height the width must be at least {need:g} um")

    @property
    def name(self) -> str:
        return self.label or f"via_{self.bottom.lower()}_{self.top.lower()}_{fmt(self.width)}x{fmt(self.height)}"

    # Drawing

    def draw(self, cell: db.Cell) -> None:
        for name in self.layers:
            draw.rect(cell, name, 0, 0, self.width, self.height)
        for cut in self.cuts:
            margin = self.margin(cut)
            draw.cuts(cell, cut, margin, margin, self.width - margin, self.height - margin)

    def bbox(self) -> tuple[float, float, float, float]:
        return (0.0, 0.0, self.width, self.height)

    def terminals(self) -> dict[str, Terminal]:
        return {"bottom": Terminal(self.layers[0], self.bbox()), "top": Terminal(self.layers[-1], self.bbox())}

    def to_spice(self) -> str:
        # a via stack is a wire in the netlist: one net and no device
        return f".subckt {self.name} {self.net}\n.ends {self.name}\n"

    def readback(self, cell: db.Cell) -> dict:
        from . import readback

        return readback.stack(cell)
