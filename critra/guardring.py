"""Closed ptap or ntap ring around a cell or a box."""

import dataclasses

import klayout.db as db

from . import draw, tech
from .primitive import ParameterError, Primitive, Terminal, fmt

KINDS = ("ptap", "ntap")
WELLS = ("filled", "band")


def _box_of(around) -> tuple[float, float, float, float]:
    if isinstance(around, db.Cell):
        box = around.dbbox()
        return (box.left, box.bottom, box.right, box.top)
    if hasattr(around, "bbox") and callable(around.bbox):
        return tuple(around.bbox())
    if isinstance(around, (tuple, list)) and len(around) == 4:
        return tuple(float(value) for value in around)
    raise ParameterError("around: give a klayout cell, a placed primitive or a box (x1, y1, x2, y2) in um")


@dataclasses.dataclass(frozen=True)
class GuardRing(Primitive):
    """Substrate (ptap) or well (ntap) tie drawn as one closed ring.

    The ring's Activ starts gap um outside the box it encloses. An ntap ring
    draws its NWell either over the ring and all it encloses (filled, around
    p devices) or over the ring band alone (band, around n devices and their
    substrate tie, which stay outside the well).
    """

    around: object = (0.0, 0.0, 1.0, 1.0)
    kind: str = "ptap"
    width: float = 0.5
    gap: float = 0.5
    net: str = ""
    well: str = "filled"
    label: str = ""

    def __post_init__(self):
        object.__setattr__(self, "around", tuple(round(value, 6) for value in _box_of(self.around)))

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.net_name,)

    @property
    def net_name(self) -> str:
        return self.net or ("VSS" if self.kind == "ptap" else "VDD")

    def check(self) -> None:
        if self.kind not in KINDS:
            raise ParameterError(f"kind {self.kind}: a guard ring is one of {', '.join(KINDS)}")
        least = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
        if self.width < least - 1e-9:
            raise ParameterError(f"width {self.width:g} um: a ring narrower than {least:g} um cannot hold its contacts")
        if self.width > tech.rule("Slt_c") + 1e-9:
            raise ParameterError(f"width {self.width:g} um: a ring's Metal1 wider than {tech.rule('Slt_c'):g} um needs slits (Slt.c)")
        if self.well not in WELLS:
            raise ParameterError(f"well {self.well}: an ntap ring's NWell is one of {', '.join(WELLS)}")
        least_gap, reason = self.least_gap
        if self.gap < least_gap - 1e-9:
            raise ParameterError(f"gap {self.gap:g} um: below the {least_gap:g} um {reason}")
        x1, y1, x2, y2 = self.around
        if x2 <= x1 or y2 <= y1:
            raise ParameterError(f"around {self.around}: the enclosed box is empty")
        for field, value in (("width", self.width), ("gap", self.gap)):
            if not tech.on_grid(value):
                raise ParameterError(f"{field} {value:g} um: not on the {tech.rule('grid'):g} um grid")

    @property
    def least_gap(self) -> tuple[float, str]:
        if self.kind == "ptap":
            return round(tech.rule("pSD_j") + tech.rule("pSD_c1"), 6), "the ring's implant needs to the devices (pSD.j, pSD.c1)"
        if self.well == "band":
            return round(tech.rule("NW_e") + tech.rule("NW_d"), 6), "the ring's NWell band needs to the n devices inside (NW.e, NW.d)"
        return tech.rule("NW_c"), "the ring's NWell needs around the p devices (NW.c)"

    @property
    def contact_pitch(self) -> float:
        """Centre to centre of the contacts along a side, as draw.cuts places them in one row."""
        span = self.width - 2 * tech.rule("Cnt_c")
        rows = draw.cut_count(span, tech.rule("Cnt_a"), tech.rule("Cnt_b"))
        space = tech.rule("Cnt_b1") if rows > 4 else tech.rule("Cnt_b")
        return round(tech.rule("Cnt_a") + space, 6)

    @property
    def name(self) -> str:
        # the place is part of the name, because two rings of one size elsewhere are different cells
        x1, y1, x2, y2 = self.around
        band = "_band" if self.kind == "ntap" and self.well == "band" else ""
        return self.label or f"{self.kind}{band}_ring_{fmt(x1)}_{fmt(y1)}_{fmt(x2 - x1)}x{fmt(y2 - y1)}_w{fmt(self.width)}_g{fmt(self.gap)}"

    @property
    def inner(self) -> tuple[float, float, float, float]:
        """The ring's inside edge, snapped outward to the grid."""
        x1, y1, x2, y2 = self.around
        grid = tech.rule("grid")
        snap_down = lambda value: round((value // grid) * grid, 6)
        return (snap_down(x1 - self.gap), snap_down(y1 - self.gap), tech.snap_up(x2 + self.gap), tech.snap_up(y2 + self.gap))

    @property
    def outer(self) -> tuple[float, float, float, float]:
        x1, y1, x2, y2 = self.inner
        return (round(x1 - self.width, 6), round(y1 - self.width, 6), round(x2 + self.width, 6), round(y2 + self.width, 6))

    def sides(self) -> list[tuple[float, float, float, float]]:
        """Bottom and top run full length; left and right fit between them."""
        ox1, oy1, ox2, oy2 = self.outer
        ix1, iy1, ix2, iy2 = self.inner
        return [(ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)]

    def draw(self, cell: db.Cell) -> None:
        enclosure = tech.rule("Cnt_c")
        space = tech.rule("Cnt_b")
        for index, (x1, y1, x2, y2) in enumerate(self.sides()):
            draw.rect(cell, "Activ", x1, y1, x2, y2)
            draw.rect(cell, "Metal1", x1, y1, x2, y2)
            if index < 2:
                draw.cuts(cell, "Cont", x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)
            else:
                # keep a contact space clear of the corner contacts of the long sides
                draw.cuts(cell, "Cont", x1 + enclosure, y1 + space, x2 - enclosure, y2 - space)
        ox1, oy1, ox2, oy2 = self.outer
        ix1, iy1, ix2, iy2 = self.inner
        if self.kind == "ptap":
            grow = tech.rule("pSD_c1")
            ring = db.Region(db.DBox(ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow).to_itype(tech.DBU))
            ring -= db.Region(db.DBox(ix1 + grow, iy1 + grow, ix2 - grow, iy2 - grow).to_itype(tech.DBU))
            cell.shapes(draw.index(cell.layout(), "pSD")).insert(ring)
        elif self.well == "filled":
            grow = tech.rule("NW_e")
            draw.rect(cell, "NWell", ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
        else:
            grow = tech.rule("NW_e")
            band = db.Region(db.DBox(ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow).to_itype(tech.DBU))
            band -= db.Region(db.DBox(ix1 + grow, iy1 + grow, ix2 - grow, iy2 - grow).to_itype(tech.DBU))
            cell.shapes(draw.index(cell.layout(), "NWell")).insert(band)

    def terminals(self) -> dict[str, Terminal]:
        return {self.net_name: Terminal("Metal1", self.sides()[0])}

    def bbox(self) -> tuple[float, float, float, float]:
        grow = tech.rule("pSD_c1") if self.kind == "ptap" else tech.rule("NW_e")
        x1, y1, x2, y2 = self.outer
        return (x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    def to_spice(self) -> str:
        # a tie is a wire in the netlist: the ring is only its net
        return f".subckt {self.name} {self.net_name}\n.ends {self.name}\n"

    def readback(self, cell: db.Cell) -> dict:
        from . import readback

        return readback.ring(cell, self.kind, self.around)


@dataclasses.dataclass(frozen=True)
class TieStrip(Primitive):
    """A straight ptap or ntap bar, the bulk tie of devices that no ring of their own kind encloses."""

    box: tuple = (0.0, 0.0, 1.0, 0.5)
    kind: str = "ptap"
    net: str = ""
    label: str = ""

    def __post_init__(self):
        object.__setattr__(self, "box", tuple(round(float(value), 6) for value in self.box))

    @property
    def net_name(self) -> str:
        return self.net or ("VSS" if self.kind == "ptap" else "VDD")

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.net_name,)

    def check(self) -> None:
        if self.kind not in KINDS:
            raise ParameterError(f"kind {self.kind}: a tie is one of {', '.join(KINDS)}")
        x1, y1, x2, y2 = self.box
        least = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
        if min(x2 - x1, y2 - y1) < least - 1e-9:
            raise ParameterError(f"box {self.box}: a tie narrower than {least:g} um cannot hold its contacts")
        if min(x2 - x1, y2 - y1) > tech.rule("Slt_c") + 1e-9:
            raise ParameterError(f"box {self.box}: a tie's Metal1 wider than {tech.rule('Slt_c'):g} um needs slits (Slt.c)")

    @property
    def name(self) -> str:
        x1, y1, x2, y2 = self.box
        return self.label or f"{self.kind}_tie_{fmt(x1)}_{fmt(y1)}_{fmt(x2 - x1)}x{fmt(y2 - y1)}"

    def draw(self, cell: db.Cell) -> None:
        x1, y1, x2, y2 = self.box
        enclosure = tech.rule("Cnt_c")
        draw.rect(cell, "Activ", x1, y1, x2, y2)
        draw.rect(cell, "Metal1", x1, y1, x2, y2)
        draw.cuts(cell, "Cont", x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)
        if self.kind == "ptap":
            grow = tech.rule("pSD_c1")
            draw.rect(cell, "pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        else:
            grow = tech.rule("NW_e")
            draw.rect(cell, "NWell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    def terminals(self) -> dict[str, Terminal]:
        return {self.net_name: Terminal("Metal1", self.box)}

    def bbox(self) -> tuple[float, float, float, float]:
        grow = tech.rule("pSD_c1") if self.kind == "ptap" else tech.rule("NW_e")
        x1, y1, x2, y2 = self.box
        return (x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    def to_spice(self) -> str:
        return f".subckt {self.name} {self.net_name}\n.ends {self.name}\n"
