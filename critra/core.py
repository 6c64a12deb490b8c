"""The LNA's core cell: the input pair and its two cross-coupled replica capacitors in one ptap ring."""

import dataclasses
import math

import klayout.db as db

from . import draw, sizes, tech
from .body import Body
from .capreplica import CapReplica
from .diffpair import STUB, TRACK, TRACK_SPACE, DiffPair, Row, Stub, check_pattern, drain_via, pin, stub_to_track, tie_dummies
from .guardring import GuardRing
from .mosfet import Mosfet
from .primitive import ParameterError, Primitive, Terminal, within

CLEAR = 0.6  # um between the centres of a replica stub and any pair stub on the same metal
SLIDE = 10.0  # um the replica row may move off the pair's centre


@dataclasses.dataclass(frozen=True)
class LnaCore(Primitive):
    m1: Mosfet = Mosfet(w=2.8, l=0.13, nf=32)
    cn_fingers: int = 16
    pattern: str = "ABBA"
    dummies: int = 2
    label: str = "lna_core"

    ports = ("ga", "gb", "da", "db", "sa", "sb", "VSS")

    @classmethod
    def from_sizes(cls, path=None) -> "LnaCore":
        table = sizes.load(path)
        core = table.get("core", {})
        return cls(m1=sizes.device("M1", path), cn_fingers=int(table["CN"]["fingers"]),
                   pattern=str(core.get("pattern", "ABBA")), dummies=int(core.get("dummies", 2)))

    @property
    def name(self) -> str:
        return self.label

    def check(self) -> None:
        if self.m1.device != "sg13_lv_nmos":
            raise ParameterError(f"m1.device {self.m1.device}: the core is drawn for sg13_lv_nmos in a ptap ring")
        nf = self.m1.nf
        if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
            raise ParameterError(f"m1.nf {nf}: the finger count must be a whole number of at least 1")
        # the pair is drawn in units, so the finger count is checked by the pattern, not as one device
        within("m1", dataclasses.replace(self.m1, nf=1).check)
        check_pattern(self.pattern, nf, "m1.nf")
        check_pattern(self.pattern, self.cn_fingers, "cn_fingers")
        self.pair.check()
        self.replica_unit.check()

        # latch-up reach of both rows to the ring drawn around them
        probe = tech.new_layout()
        frame = self.frame(probe.create_cell(self.name))
        body = Body(device=self.m1.device, ring="ptap")
        for row in frame["rows"]:
            body.check_reach(frame["box"], row.box())

    @property
    def pair(self) -> DiffPair:
        m1 = self.m1
        # the pair's bulk is the core's own ptap ring, drawn around both rows
        return DiffPair(device=m1.device, w=m1.w, l=m1.l, nf=m1.nf, pattern=self.pattern, dummies=self.dummies, ring="ptap")

    @property
    def replica_unit(self) -> Mosfet:
        per_unit = self.cn_fingers // max(1, self.pattern.count("A"))
        return Mosfet(device=self.m1.device, w=self.m1.w, l=self.m1.l, nf=max(1, per_unit), joined=True)

    @property
    def replica_dummy(self) -> Mosfet | None:
        if not self.dummies:
            return None
        return Mosfet(device=self.m1.device, w=self.m1.w, l=self.m1.l, nf=self.dummies, joined=True)

    def frame(self, cell: db.Cell) -> dict:
        """Draw both rows and their wiring; return the ports and the box the ring must enclose."""
        frame = self.pair.draw_row(cell)
        gates = frame["gates"]
        x1, y1, x2, y2 = frame["box"]

        # replica row above the channel, flipped so its gate bars face the tracks
        unit, dummy = self.replica_unit, self.replica_dummy
        width = Row.width(unit, self.pattern, dummy)
        left = tech.snap((x1 + x2 - width) / 2)
        base = tech.snap(y2 + TRACK_SPACE + unit.bbox()[3])
        taken = {"Metal1": [stub.x for stub in frame["stubs"] if stub.layer == "Metal1"],
                 "Metal3": [stub.x for stub in frame["stubs"] if stub.layer == "Metal3"]}

        # The replica row keeps its own common centroid wherever it sits, so it is slid
        # sideways in grid steps until each of its stubs clears the pair's.
        for shift in shifts(SLIDE):
            trial = Row(None, unit, self.pattern, dummy, base, True, tech.snap(left + shift))
            try:
                stubs = replica_stubs(trial, taken)
            except ParameterError:
                continue
            break
        else:
            raise ParameterError(f"cn_fingers {self.cn_fingers}: no place within {SLIDE:g} um of the centre lets the replica stubs clear the pair's")

        row_cell = cell.layout().create_cell(f"{self.name}_cn")
        cell.insert(db.DCellInstArray(row_cell.cell_index(), db.DCplxTrans()))
        replicas = Row(row_cell, unit, self.pattern, dummy, base, True, tech.snap(left + shift))

        # CNa: gate on ga, plate on db; CNb: gate on gb, plate on da
        other = {"A": "B", "B": "A"}
        for (role, placed), (gate_x, plate_x) in zip([entry for entry in replicas.units if entry[0] != "dummy"], stubs):
            gate = placed.terminal("G")
            plate = placed.terminal("D")
            stub_to_track(cell, Stub("Metal1", gate_x, gates[role], gate.box[3]), gates[role], "Metal2")
            target = gates[other[role]]
            stub_to_track(cell, Stub("Metal3", plate_x, target, plate.box[3]), target, "Metal4")
            drain_via(cell, Terminal("Metal2", (plate_x - STUB / 2, plate.box[1], plate_x + STUB / 2, plate.box[3])))

        # tracks reach past the outermost replica stub where the replica row overhangs the pair
        reach = STUB / 2 + tech.cut_rules("Via1")["above"]
        track_left = min([x1] + [x - reach for pair in stubs for x in pair])
        track_right = max([x2] + [x + reach for pair in stubs for x in pair])
        for y in gates.values():
            for metal in ("Metal2", "Metal4"):
                if track_left < x1:
                    draw.rect(cell, metal, track_left, y - TRACK / 2, x1, y + TRACK / 2)
                if track_right > x2:
                    draw.rect(cell, metal, x2, y - TRACK / 2, track_right, y + TRACK / 2)
        x1, x2 = min(x1, track_left), max(x2, track_right)

        rx1, ry1, rx2, ry2 = replicas.box()
        box = (min(x1, rx1), y1, max(x2, rx2), ry2)
        return {"tracks": frame["tracks"], "rows": [frame["row"], replicas], "box": box}

    def draw(self, cell: db.Cell) -> None:
        frame = self.frame(cell)
        ring = GuardRing(around=frame["box"], kind="ptap", net="VSS")
        placed = ring.place(cell)
        for row in frame["rows"]:
            tie_dummies(cell, row, ring)
        terminals = dict(frame["tracks"])
        terminals["VSS"] = placed.terminal("VSS")
        for name in self.ports:
            pin(cell, name, terminals[name])

    def bbox(self):
        box = self.layout().dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def readback(self, cell: db.Cell) -> dict:
        from . import readback

        return readback.units(cell)

    @property
    def replica(self) -> CapReplica:
        return CapReplica(like=self.m1, fingers=self.cn_fingers)

    def to_spice(self) -> str:
        # rfmode=1 makes signoff simulate the extracted fingers in the kit's RF form, as the LNA's benches do;
        # LVS compares sizes only, so the schematic keeps one device per side
        m1, cn = self.m1, self.replica
        rf = " rfmode=1"
        lines = [
            f".subckt {self.name} {' '.join(self.ports)}",
            m1.instance_line("M1a", "da", "ga", "sa", "VSS") + rf,
            m1.instance_line("M1b", "db", "gb", "sb", "VSS") + rf,
            cn.instance_line("CNa", "db", "ga", "VSS") + rf,
            cn.instance_line("CNb", "da", "gb", "VSS") + rf,
            f".ends {self.name}",
        ]
        return "\n".join(lines) + "\n"


def free_x(taken: list[float], low: float, high: float) -> float:
    """The grid point of [low, high] nearest its middle that keeps CLEAR from every taken stub; the lower x on a tie."""
    if high < low:
        raise ParameterError(f"no room for a replica stub between x = {low:g} and {high:g} um")
    middle = (low + high) / 2
    grid = tech.rule("grid")
    snap_down = lambda value: round(math.floor(value / grid + 1e-9) * grid, 6)

    # the answer is the middle, or it lies just CLEAR from a taken stub, or at an end
    candidates = {tech.snap(middle), tech.snap_up(low), snap_down(high)}
    for other in taken:
        candidates |= {snap_down(other - CLEAR), tech.snap_up(other + CLEAR)}
    legal = [x for x in candidates if low - 1e-9 <= x <= high + 1e-9 and all(abs(x - other) >= CLEAR - 1e-9 for other in taken)]
    if not legal:
        raise ParameterError(f"no room for a replica stub between x = {low:g} and {high:g} um clear of the pair's stubs")
    return min(legal, key=lambda x: (round(abs(x - middle), 6), x))


def shifts(limit: float, step: float = 0.05):
    yield 0.0
    for index in range(1, int(limit / step) + 1):
        yield index * step
        yield -index * step


def replica_stubs(row: Row, taken: dict[str, list[float]]) -> list[tuple[float, float]]:
    """Gate and plate stub positions of each replica unit, clear of what is taken and of each other."""
    taken = {layer: list(values) for layer, values in taken.items()}
    found = []
    for role, placed in row.units:
        if role == "dummy":
            continue
        gate = placed.terminal("G")
        plate = placed.terminal("D")
        gate_x = free_x(taken["Metal1"], gate.box[0] + STUB / 2, gate.box[2] - STUB / 2)
        taken["Metal1"].append(gate_x)
        plate_x = free_x(taken["Metal3"], plate.box[0] + STUB / 2, plate.box[2] - STUB / 2)
        taken["Metal3"].append(plate_x)
        found.append((gate_x, plate_x))
    return found
