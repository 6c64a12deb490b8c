"""Bulk tie, shared well and guard ring around devices of one kind."""

import dataclasses
import math

import klayout.db as db

from . import draw, tech
from .guardring import KINDS, GuardRing, TieStrip
from .primitive import ParameterError, Terminal

# bulk tie and its net for each device kind
BULK = {"sg13_lv_nmos": ("ptap", "VSS"), "sg13_lv_pmos": ("ntap", "VDD")}
NETS = {"ptap": "VSS", "ntap": "VDD"}
STRIP_GAP = 0.6  # um from the devices and their wiring to a tie strip
BAR = 0.3  # um, Metal1 that joins end dummies to a tie strip


@dataclasses.dataclass(frozen=True)
class Body:
    """How devices of one kind reach their bulk, and what guard ring encloses them.

    A ring of the devices' own bulk kind (ptap around n devices, ntap around p
    devices) is the bulk tie itself. With the other kind of ring, or none, a tie
    strip below the devices is the bulk tie. P devices then share one NWell over
    the devices and the strip, and a ptap ring lies outside that well. An ntap
    ring around n devices carries its NWell on the ring band alone.
    """

    device: str = "sg13_lv_nmos"
    ring: str = ""
    width: float = 0.5
    gap: float | None = None

    def check(self) -> None:
        if self.device not in BULK:
            raise ParameterError(f"device {self.device}: not a kit device this generator draws (one of {', '.join(BULK)})")
        if self.ring not in KINDS + ("",):
            raise ParameterError(f"ring {self.ring}: one of {', '.join(KINDS)}, or none")
        self.strip_at((0.0, 0.0, 1.0, 1.0)).check()
        if self.ring:
            self.guard((0.0, 0.0, 1.0, 1.0)).check()

    def reach(self, core, devices) -> float:
        """How far the farthest point of the devices' diffusion (a box in um) lies from their bulk tie."""
        if self.strip:
            return round(devices[3] - self.strip_at(core).box[3], 6)
        x1, y1, x2, y2 = self.guard(core).inner
        worst = []
        for low, high, start, stop in ((x1, x2, devices[0], devices[2]), (y1, y2, devices[1], devices[3])):
            middle = min(max((low + high) / 2, start), stop)
            worst.append(min(middle - low, high - middle))
        return round(min(worst), 6)

    def check_reach(self, core, devices) -> None:
        """Refuse devices whose diffusion reaches farther from the bulk tie than latch-up allows."""
        rule = "LU_b" if self.bulk_kind == "ptap" else "LU_a"
        limit = tech.rule(rule)
        reach = self.reach(core, devices)
        if reach <= limit + 1e-9:
            return
        name = rule.replace("_", ".")
        if self.strip:
            w = devices[3] - devices[1]
            most = math.floor((w - (reach - limit)) / tech.rule("grid") + 1e-9) * tech.rule("grid")
            raise ParameterError(f"w {w:g} um: the top of the diffusion lies {reach:g} um from the {self.bulk_kind} strip "
                                 f"that ties its bulk, past the {limit:g} um of {name}; use w of at most {most:g} um "
                                 f"or --ring {self.bulk_kind}")
        raise ParameterError(f"w {devices[3] - devices[1]:g} um: the middle of the diffusion lies {reach:g} um from the "
                             f"{self.ring} ring that ties its bulk, past the {limit:g} um of {name}; use a smaller w or fewer fingers")

    @property
    def bulk_kind(self) -> str:
        return BULK[self.device][0]

    @property
    def bulk_net(self) -> str:
        return BULK[self.device][1]

    @property
    def ring_net(self) -> str:
        return NETS[self.ring] if self.ring else ""

    @property
    def strip(self) -> bool:
        """Whether a tie strip, not the ring, is the bulk tie."""
        return self.ring != self.bulk_kind

    @property
    def ports(self) -> tuple[str, ...]:
        if self.ring and self.ring_net != self.bulk_net:
            return (self.bulk_net, self.ring_net)
        return (self.bulk_net,)

    @property
    def well(self) -> str:
        return "filled" if self.device == "sg13_lv_pmos" else "band"

    def guard(self, around) -> GuardRing:
        trial = GuardRing(around=around, kind=self.ring, width=self.width, net=self.ring_net, well=self.well)
        gap = self.gap if self.gap is not None else max(0.5, trial.least_gap[0])
        return dataclasses.replace(trial, gap=gap)

    def strip_at(self, core) -> TieStrip:
        """The tie strip below a core box, reaching past it far enough for the dummy bars."""
        x1, y1, x2, _ = core
        reach = tech.rule("M1_b") + BAR
        top = tech.snap(y1 - STRIP_GAP)
        return TieStrip(box=(tech.snap(x1 - reach), round(top - self.width, 6), tech.snap(x2 + reach), top),
                        kind=self.bulk_kind, net=self.bulk_net)

    def draw(self, cell: db.Cell, core) -> dict:
        """Draw the bulk tie, well and ring around core (x1, y1, x2, y2 in um).

        Returns the terminals of the bulk and ring nets, and what end dummies tie to:
        the ring or the strip.
        """
        terminals = {}
        tie = None
        if self.strip:
            strip = self.strip_at(core)
            strip.place(cell)
            terminals[self.bulk_net] = strip.terminals()[self.bulk_net]
            tie = ("strip", strip)
            if self.device == "sg13_lv_pmos":
                grow = tech.rule("NW_e")
                box = db.DBox(*core) + db.DBox(*strip.box).enlarged(grow, grow)
                draw.rect(cell, "NWell", box.left, box.bottom, box.right, box.top)
        if self.ring:
            around = cell.dbbox() if self.strip else db.DBox(*core)
            ring = self.guard((around.left, around.bottom, around.right, around.top))
            placed = ring.place(cell)
            terminals[self.ring_net] = placed.terminal(self.ring_net)
            if not self.strip:
                tie = ("ring", ring)
        return {"terminals": terminals, "tie": tie}


def bar_to_strip(cell: db.Cell, terminals: list[Terminal], strip: TieStrip, left: bool) -> None:
    """Metal1 from each terminal out to a bar at one end of the strip, and the bar down to the strip."""
    x1, y1, x2, _ = strip.box
    bar_left, bar_right = (x1, x1 + BAR) if left else (x2 - BAR, x2)
    top = max(terminal.box[3] for terminal in terminals)
    draw.rect(cell, "Metal1", bar_left, y1, bar_right, top)
    for terminal in terminals:
        tx1, ty1, tx2, ty2 = terminal.box
        if left:
            draw.rect(cell, "Metal1", bar_left, ty1, tx2, ty2)
        else:
            draw.rect(cell, "Metal1", tx1, ty1, bar_right, ty2)
