"""Common-centroid transistor pair in one row, with dummies and an optional ring."""

import dataclasses

import klayout.db as db

from . import draw, tech
from .body import Body, bar_to_strip
from .guardring import GuardRing
from .mosfet import Mosfet
from .primitive import ParameterError, Primitive, Terminal, fmt

ROLE = 1  # GDS property key of a unit's role: "A", "B" or "dummy"
UNIT_GAP = 1.0
TRACK = 0.5
TRACK_SPACE = 0.6
STUB = 0.3


def check_pattern(pattern: str, nf: int, count: str = "nf") -> int:
    """Fingers per unit for nf fingers on each of A and B; count names the finger parameter in a refusal."""
    if not pattern or set(pattern) - {"A", "B"}:
        raise ParameterError(f"pattern {pattern!r}: use only the letters A and B")
    count_a, count_b = pattern.count("A"), pattern.count("B")
    if count_a != count_b:
        raise ParameterError(f"pattern {pattern}: A appears {count_a} times and B {count_b}; a pair needs equal counts")
    if nf % count_a:
        raise ParameterError(f"{count} {nf}: does not split evenly over the {count_a} units of each device in pattern {pattern}")
    return nf // count_a


def row_order(pattern: str, dummies: bool) -> list[str]:
    """Roles of a row's units from left to right: a dummy unit at each end."""
    ends = ["dummy"] if dummies else []
    return ends + list(pattern) + ends


@dataclasses.dataclass
class Stub:
    layer: str
    x: float
    y1: float
    y2: float


class Row:
    """Units of one row placed left to right, dummies at both ends."""

    def __init__(self, cell: db.Cell | None, unit: Mosfet, pattern: str, dummy: Mosfet | None, y: float, flip: bool, x: float = 0.0):
        """With no cell the row is only laid out on paper, to try a position."""
        self.cell = cell
        self.units: list[tuple[str, "object"]] = []
        for role in row_order(pattern, dummy is not None):
            device = dummy if role == "dummy" else unit
            x1, y1, x2, y2 = device.bbox()
            # flipping about the x axis puts the gate bar below the diffusion
            trans = db.DCplxTrans(1.0, 0.0, flip, x - x1, y)
            if cell is not None:
                instance = cell.insert(db.DCellInstArray(device.layout(cell.layout()).cell_index(), trans))
                instance.set_property(ROLE, role)
            self.units.append((role, Placed(device, trans)))
            x += (x2 - x1) + UNIT_GAP
        self.right = x - UNIT_GAP

    @staticmethod
    def width(unit: Mosfet, pattern: str, dummy: Mosfet | None) -> float:
        devices = [unit] * len(pattern) + ([dummy, dummy] if dummy else [])
        return sum(device.bbox()[2] - device.bbox()[0] for device in devices) + UNIT_GAP * (len(devices) - 1)

    def box(self) -> tuple[float, float, float, float]:
        boxes = [placed.bbox() for _, placed in self.units]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


@dataclasses.dataclass
class Placed:
    device: Mosfet
    trans: db.DCplxTrans

    def terminal(self, name: str) -> Terminal:
        return self.device.terminals()[name].moved(self.trans)

    def bbox(self) -> tuple[float, float, float, float]:
        box = self.trans * db.DBox(*self.device.bbox())
        return (box.left, box.bottom, box.right, box.top)


def via_at(cell: db.Cell, cut: str, x: float, y: float, half_w: float, half_h: float) -> None:
    """Cuts filling a box centred on (x, y) less the endcap on every side."""
    endcap = tech.cut_rules(cut)["below"]
    draw.cuts(cell, cut, x - half_w + endcap, y - half_h + endcap, x + half_w - endcap, y + half_h - endcap)


def stub_to_track(cell: db.Cell, stub: Stub, track_y: float, track_layer: str) -> None:
    """A vertical stub on its own metal, with the cuts that land it on a horizontal track."""
    half = STUB / 2
    low, high = min(stub.y1, track_y - TRACK / 2), max(stub.y2, track_y + TRACK / 2)
    draw.rect(cell, stub.layer, stub.x - half, low, stub.x + half, high)
    layers = tech.METALS
    start, stop = sorted((layers.index(stub.layer), layers.index(track_layer)))
    for level in range(start, stop):
        if level > start:
            draw.rect(cell, layers[level], stub.x - half, track_y - TRACK / 2, stub.x + half, track_y + TRACK / 2)
        via_at(cell, tech.CUTS[layers[level + 1]], stub.x, track_y, half, TRACK / 2)


@dataclasses.dataclass(frozen=True)
class DiffPair(Primitive):
    """Two matched transistors A and B split into units along one row.

    Gates run to Metal2 tracks and drains to Metal4 tracks in a channel above the
    row, sources to Metal2 tracks below it. Dummies are joined to the ring's net.
    """

    device: str = "sg13_lv_nmos"
    w: float = 2.0
    l: float = 0.13
    nf: int = 16
    pattern: str = "ABBA"
    dummies: int = 2
    ring: str = "ptap"
    common_source: bool = False
    label: str = ""

    def check(self) -> None:
        if not isinstance(self.nf, int) or isinstance(self.nf, bool) or self.nf < 1:
            raise ParameterError(f"nf {self.nf}: the finger count of each device must be a whole number of at least 1")
        self.unit.check()
        check_pattern(self.pattern, self.nf)
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 0:
            raise ParameterError(f"dummies {self.dummies}: a whole number of fingers, 0 or more, at each end")
        self.body.check()
        self.body.check_reach(self.core_box(), (0.0, 0.0, Row.width(self.unit, self.pattern, self.dummy), self.w))

    @property
    def body(self) -> Body:
        return Body(device=self.device, ring=self.ring)

    @property
    def unit(self) -> Mosfet:
        per_unit = self.nf // max(1, self.pattern.count("A")) if self.pattern.count("A") else self.nf
        return Mosfet(device=self.device, w=self.w, l=self.l, nf=max(1, per_unit))

    @property
    def dummy(self) -> Mosfet | None:
        if not self.dummies:
            return None
        return Mosfet(device=self.device, w=self.w, l=self.l, nf=self.dummies, joined=True)

    @property
    def bulk(self) -> str:
        return self.body.bulk_net

    @property
    def ports(self) -> tuple[str, ...]:
        sources = ("s",) if self.common_source else ("sa", "sb")
        return ("ga", "gb", "da", "db") + sources + self.body.ports

    @property
    def name(self) -> str:
        kind = self.device.removeprefix("sg13_lv_")
        ring = f"_{self.ring}" if self.ring else ""
        common = "_cs" if self.common_source else ""
        return self.label or f"pair_{kind}_w{fmt(self.w)}_l{fmt(self.l)}_nf{self.nf}_{self.pattern}_d{self.dummies}{common}{ring}"

    # Geometry

    def core_box(self) -> tuple[float, float, float, float]:
        """The box draw_row returns, from the sizes alone: the row with its tracks above and below."""
        x1, y1, _, y2 = self.unit.bbox()
        width = Row.width(self.unit, self.pattern, self.dummy)
        return (0.0, self.source_channel(y1)["B"] - TRACK / 2, width, self.channel(y2)["B"] + TRACK / 2)

    def channel(self, row_top: float) -> dict[str, float]:
        """Track centres above the row: A's gate and drain share the first height, B's the second."""
        first = tech.snap(row_top + TRACK_SPACE + TRACK / 2)
        second = tech.snap(first + TRACK + TRACK_SPACE)
        return {"A": first, "B": second}

    def source_channel(self, row_bottom: float) -> dict[str, float]:
        first = tech.snap(row_bottom - TRACK_SPACE - TRACK / 2)
        second = tech.snap(first - TRACK - TRACK_SPACE)
        return {"A": first, "B": first if self.common_source else second}

    def draw(self, cell: db.Cell) -> None:
        for name, terminal in self.draw_all(cell).items():
            pin(cell, name, terminal)

    def draw_all(self, cell: db.Cell) -> dict[str, Terminal]:
        """The row, its bulk tie and ring, and the dummies tied to the bulk; returns the port terminals."""
        frame = self.draw_row(cell)
        terminals = dict(frame["tracks"])
        drawn = self.body.draw(cell, frame["box"])
        terminals.update(drawn["terminals"])
        kind, tie = drawn["tie"]
        if kind == "ring":
            tie_dummies(cell, frame["row"], tie)
        else:
            x1, _, x2, _ = frame["box"]
            for role, unit in frame["row"].units:
                if role == "dummy":
                    left = unit.bbox()[0] - x1 < x2 - unit.bbox()[2]
                    bar_to_strip(cell, [unit.terminal("G"), unit.terminal("S")], tie, left)
        return {name: terminals[name] for name in self.ports}

    def draw_row(self, cell: db.Cell) -> dict:
        row = Row(cell, self.unit, self.pattern, self.dummy, 0.0, False)
        x1, y1, x2, y2 = row.box()
        gates = self.channel(y2)
        sources = self.source_channel(y1)
        track_left, track_right = x1, x2

        stubs = []
        for role, placed in row.units:
            if role == "dummy":
                continue
            gate = placed.terminal("G")
            drain = placed.terminal("D")
            source = placed.terminal("S")
            stubs.append(Stub("Metal1", gate.box[0] + STUB, gate.box[1], gates[role]))
            stub_to_track(cell, stubs[-1], gates[role], "Metal2")
            stubs.append(Stub("Metal3", drain.center[0], drain.box[1], gates[role]))
            stub_to_track(cell, stubs[-1], gates[role], "Metal4")
            drain_via(cell, drain)
            stub_to_track(cell, Stub("Metal1", source.box[0] + STUB, source.box[1], source.box[3]), sources[role], "Metal2")

        tracks = {}
        for role in "AB":
            y = gates[role]
            draw.rect(cell, "Metal2", track_left, y - TRACK / 2, track_right, y + TRACK / 2)
            draw.rect(cell, "Metal4", track_left, y - TRACK / 2, track_right, y + TRACK / 2)
            tracks["g" + role.lower()] = Terminal("Metal2", (track_left, y - TRACK / 2, track_right, y + TRACK / 2))
            tracks["d" + role.lower()] = Terminal("Metal4", (track_left, y - TRACK / 2, track_right, y + TRACK / 2))
        for role in "AB":
            y = sources[role]
            draw.rect(cell, "Metal2", track_left, y - TRACK / 2, track_right, y + TRACK / 2)
            name = "s" if self.common_source else "s" + role.lower()
            tracks[name] = Terminal("Metal2", (track_left, y - TRACK / 2, track_right, y + TRACK / 2))

        top = gates["B"] + TRACK / 2
        bottom = sources["B"] - TRACK / 2
        return {"row": row, "tracks": tracks, "stubs": stubs, "gates": gates, "box": (track_left, bottom, track_right, top)}



    def terminals(self) -> dict[str, Terminal]:
        probe = tech.new_layout()
        return self.draw_all(probe.create_cell(self.name))

    def bbox(self) -> tuple[float, float, float, float]:
        box = self.layout().dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def device_lines(self, nets: dict[str, str]) -> list[str]:
        bulk = nets.get(self.bulk, self.bulk)
        total = Mosfet(device=self.device, w=self.w, l=self.l, nf=self.nf)
        source_a = nets.get("s" if self.common_source else "sa")
        source_b = nets.get("s" if self.common_source else "sb")
        return [
            total.instance_line("MA", nets["da"], nets["ga"], source_a, bulk),
            total.instance_line("MB", nets["db"], nets["gb"], source_b, bulk),
        ]

    def to_spice(self) -> str:
        nets = {port: port for port in self.ports}
        lines = [f".subckt {self.name} {' '.join(self.ports)}"] + self.device_lines(nets) + [f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def readback(self, cell: db.Cell) -> dict:
        from . import readback

        return readback.units(cell)

    def centroid_offset(self) -> float:
        return row_offset(self.unit, self.pattern)


def pattern_offset(pattern: str, pitch: float) -> float:
    """Mean position of the A units less that of the B units, for units pitch apart."""
    a = [index for index, role in enumerate(pattern) if role == "A"]
    b = [index for index, role in enumerate(pattern) if role == "B"]
    return round(pitch * (sum(a) / len(a) - sum(b) / len(b)), 6)


def row_offset(unit: Mosfet, pattern: str) -> float:
    """A's gate centroid less B's along a row of equal units, as Row places them."""
    return pattern_offset(pattern, unit.bbox()[2] - unit.bbox()[0] + UNIT_GAP)


def drain_via(cell: db.Cell, drain: Terminal) -> None:
    """Metal3 over the drain strap with a column of Via2 down to it."""
    x = drain.center[0]
    y1, y2 = drain.box[1], drain.box[3]
    draw.rect(cell, "Metal3", x - STUB / 2, y1, x + STUB / 2, y2)
    endcap = tech.cut_rules("Via2")["below"]
    draw.cuts(cell, "Via2", x - STUB / 2 + endcap, y1 + endcap, x + STUB / 2 - endcap, y2 - endcap)


def tie_dummies(cell: db.Cell, row: Row, ring: GuardRing) -> None:
    """Join each dummy's gate bar and source strap sideways in Metal1 to the nearer side of the ring."""
    inner_left, _, inner_right, _ = ring.inner
    for role, unit in row.units:
        if role != "dummy":
            continue
        for name in ("G", "S"):
            x1, y1, x2, y2 = unit.terminal(name).box
            if x1 - inner_left < inner_right - x2:
                draw.rect(cell, "Metal1", inner_left, y1, x2, y2)
            else:
                draw.rect(cell, "Metal1", x1, y1, inner_right, y2)


def pin(cell: db.Cell, name: str, terminal: Terminal) -> None:
    """A port: a drawn shape in this cell with its name on the metal's text purpose."""
    x1, y1, x2, y2 = terminal.box
    size = min(x2 - x1, y2 - y1)
    x, y = x1 + size / 2, (y1 + y2) / 2
    draw.rect(cell, terminal.layer, x1, y1, x1 + size, y2)
    draw.label(cell, terminal.layer, name, x, y)
