"""Floorplan of the LNA's four spirals about its axis, and the couplings between them for the benches.

The gate spirals sit left and right of the core as mirror images, Ls below it and Ld above it on the
axis, all with their ports toward the core, each pushed in as far as its clearances allow. We draw them
as placed, let critra.coupling read them back and sum their mutuals, and write K lines that reach the
spirals inside the testbench's LNA instance.
"""

import dataclasses
import math
import time
import tomllib
from pathlib import Path

import klayout.db as db

from . import coupling, tech
from .builders import build_spiral
from .primitive import ParameterError
from .spiral import Spiral

ROLES = ("Lga", "Lgb", "Ls", "Ld")
TAPPED = {"Lga": False, "Lgb": False, "Ls": True, "Ld": True}
CELL_KEYS = ("turns", "width", "space", "od", "centertap", "shape")

# the LNA's instance in every testbench
DUT = "xdut"

# twice the kit's grid, so that a spiral and its mirror image both land on it
STEP = 0.01

# stretch goal for the whole LNA, mm2
AREA_GOAL = 0.4

PARTNER = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp", "VDD": "VDD", "VSS": "VSS"}
SIDES = {"left": "right", "right": "left", "bottom": "bottom", "top": "top"}

# equal within this, um
TOLERANCE = 1e-6


class FloorplanError(ValueError):
    """A floorplan that cannot be built, read or coupled."""


def instance(name: str) -> str:
    """The spiral's instance in the LNA cell: Lga is XLga."""
    return "X" + name


@dataclasses.dataclass(frozen=True)
class Spacing:
    """Sizes that set the floorplan, um.

    clearance keeps every two spirals apart (marker and the strip out to the ptap bar) and keeps them off
    the core box. source_clearance and drain_clearance are the gaps from the gate spirals to Ls and to Ld,
    which set their couplings."""

    core: tuple[float, float] = (60.0, 40.0)
    clearance: float = 10.0
    source_clearance: float = 60.0
    drain_clearance: float = 10.0
    ring_clearance: float = 10.0
    ring_width: float = 2.0

    def check(self) -> None:
        if not (isinstance(self.core, (tuple, list)) and len(self.core) == 2):
            raise FloorplanError(f"core {self.core!r}: the core box's width and height in um")
        values = [("core width", self.core[0]), ("core height", self.core[1]), ("clearance", self.clearance),
                  ("source_clearance", self.source_clearance), ("drain_clearance", self.drain_clearance),
                  ("ring_clearance", self.ring_clearance), ("ring_width", self.ring_width)]
        for name, value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise FloorplanError(f"{name} {value!r}: a length above zero in um")


@dataclasses.dataclass(frozen=True)
class Site:
    """One spiral and its place: centre in um, a quarter-turn rotation, and whether it is first flipped
    about its own vertical axis (LA to the right), as Primitive.place flips."""

    name: str
    spiral: Spiral
    centre: tuple[float, float]
    rotation: int = 0
    mirrored: bool = False

    @property
    def trans(self) -> db.DCplxTrans:
        angle = self.rotation + (180 if self.mirrored else 0)
        return db.DCplxTrans(1.0, angle, self.mirrored, self.centre[0], self.centre[1])

    def footprint(self) -> db.DPolygon:
        """The marker and the strip below it out to the ptap bar, in the LNA's frame."""
        spiral = self.spiral
        x1, y1, x2, _ = spiral.tie().box
        strip = db.DBox(x1, y1, x2, -spiral.marker_edge)
        region = db.Region(spiral.marker_outline().to_itype(tech.DBU)) + db.Region(strip.to_itype(tech.DBU))
        [polygon] = list(region.merged().each())
        return polygon.to_dtype(tech.DBU).transformed(self.trans)

    def ring_distance(self, ring: tuple[float, float, float, float]) -> float:
        """From the outer metal (collar included) to the nearest inner edge of the ring, um."""
        x1, y1, x2, y2 = ring
        outline = self.spiral.marker_outline().transformed(self.trans)
        nearest = min(min(point.x - x1, x2 - point.x, point.y - y1, y2 - point.y) for point in outline.each_point_hull())
        return round(nearest + self.spiral.margin, 6)


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    side: str
    at: tuple[float, float]  # on the ring's outer edge


@dataclasses.dataclass(frozen=True)
class Floorplan:
    sites: tuple[Site, ...]  # Lga, Lgb, Ls, Ld
    ring: tuple[float, float, float, float]  # inner edge of the ring's Activ
    ring_width: float
    core: tuple[float, float, float, float]
    ports: tuple[Port, ...]

    def site(self, name: str) -> Site:
        return {site.name: site for site in self.sites}[name]

    @property
    def outline(self) -> tuple[float, float, float, float]:
        x1, y1, x2, y2 = self.ring
        width = self.ring_width
        return (round(x1 - width, 6), round(y1 - width, 6), round(x2 + width, 6), round(y2 + width, 6))

    @property
    def area(self) -> float:
        """Inside the ring's outer edge, mm2."""
        x1, y1, x2, y2 = self.outline
        return (x2 - x1) * (y2 - y1) * 1e-6

    def ring_distances(self) -> dict[str, float]:
        return {site.name: site.ring_distance(self.ring) for site in self.sites}

    def check(self) -> None:
        names = [site.name for site in self.sites]
        if sorted(names) != sorted(ROLES):
            raise FloorplanError(f"spirals {', '.join(names) or 'none'}: the LNA has exactly {', '.join(ROLES)}")
        for site in self.sites:
            _check_site(site)
        _check_symmetry(self)

        # overlaps
        shapes = [(site.name, site.footprint()) for site in self.sites]
        core = db.DPolygon(db.DBox(*self.core))
        for index, (name, shape) in enumerate(shapes):
            for other, other_shape in shapes[index + 1:]:
                if _overlap(shape, other_shape):
                    raise FloorplanError(f"spirals {name} and {other} overlap")
            if _overlap(shape, core):
                raise FloorplanError(f"spiral {name} overlaps the core box")

        # the ring round everything
        x1, y1, x2, y2 = self.ring
        if not (x1 < x2 and y1 < y2):
            raise FloorplanError(f"ring {list(self.ring)}: an empty box")
        inside = db.DBox(*self.ring)
        for name, shape in [*shapes, ("the core box", core)]:
            if not inside.contains(shape.bbox().p1) or not inside.contains(shape.bbox().p2):
                raise FloorplanError(f"{name} reaches past the ring's inner edge")
        if not (isinstance(self.ring_width, (int, float)) and self.ring_width > 0):
            raise FloorplanError(f"ring width {self.ring_width!r}: a length above zero in um")
        _check_ports(self)


def _check_tap(name: str, spiral: Spiral) -> None:
    if spiral.centertap != TAPPED[name]:
        kind = "inductor3, with a centre tap" if TAPPED[name] else "inductor, without a centre tap"
        raise FloorplanError(f"spiral {name}: the LNA places it as the kit's {kind}")


def _check_gates(first: Spiral, second: Spiral) -> None:
    if first != second:
        raise FloorplanError("spirals Lga and Lgb: Lgb is Lga's mirror image, so they must have the same turns, "
                             "width, space, od, tap and shape")


def _check_site(site: Site) -> None:
    try:
        site.spiral.check()
    except ParameterError as error:
        raise FloorplanError(f"spiral {site.name}: {error}") from None
    _check_tap(site.name, site.spiral)
    if site.rotation not in (0, 90, 180, 270):
        raise FloorplanError(f"spiral {site.name}: rotation {site.rotation!r} is not 0, 90, 180 or 270")


def _check_symmetry(floorplan: Floorplan) -> None:
    """The mirror image about x = 0 of Lga is Lgb, and Ls and Ld are their own images."""
    gate, image = floorplan.site("Lga"), floorplan.site("Lgb")
    _check_gates(gate.spiral, image.spiral)
    if gate.centre[0] >= 0:
        raise FloorplanError(f"spiral Lga at x {gate.centre[0]:g} um: it sits left of the axis")

    # Flipping the whole about x = 0 turns a rotation r into -r and toggles the spiral's own flip.
    expected = ((-gate.centre[0], gate.centre[1]), (-gate.rotation) % 360, not gate.mirrored)
    found = (image.centre, image.rotation, image.mirrored)
    if (not _same(expected[0], found[0])) or expected[1:] != found[1:]:
        raise FloorplanError(f"spiral Lgb at ({image.centre[0]:g}, {image.centre[1]:g}) um, rotation {image.rotation}, "
                             f"{'mirrored' if image.mirrored else 'not mirrored'}: not the mirror image of Lga, which "
                             f"puts it at ({expected[0][0]:g}, {expected[0][1]:g}) um, rotation {expected[1]}, "
                             f"{'mirrored' if expected[2] else 'not mirrored'}")
    for name in ("Ls", "Ld"):
        site = floorplan.site(name)
        if abs(site.centre[0]) > TOLERANCE or site.rotation not in (0, 180):
            raise FloorplanError(f"spiral {name} at x {site.centre[0]:g} um, rotation {site.rotation}: its own axis "
                                 "must lie on the LNA's axis x = 0 (centre at x 0, rotation 0 or 180)")

    x1, _, x2, _ = floorplan.ring
    if abs(x1 + x2) > TOLERANCE:
        raise FloorplanError(f"ring from x {x1:g} to {x2:g} um: not symmetric about x = 0")
    x1, _, x2, _ = floorplan.core
    if abs(x1 + x2) > TOLERANCE:
        raise FloorplanError(f"core box from x {x1:g} to {x2:g} um: not symmetric about x = 0")


def _check_ports(floorplan: Floorplan) -> None:
    x1, y1, x2, y2 = floorplan.outline
    lines = {"left": (0, x1), "right": (0, x2), "bottom": (1, y1), "top": (1, y2)}
    given = {(port.name, port.side, round(port.at[0], 6), round(port.at[1], 6)) for port in floorplan.ports}
    missing = sorted(set(PARTNER) - {port.name for port in floorplan.ports})
    if missing:
        raise FloorplanError(f"ports: no {', '.join(missing)}")
    for port in floorplan.ports:
        if port.name not in PARTNER or port.side not in SIDES:
            raise FloorplanError(f"port {port.name} on side {port.side!r}: the LNA's ports are {', '.join(PARTNER)}, "
                                 f"each on one of the sides {', '.join(SIDES)}")
        axis, value = lines[port.side]
        if abs(port.at[axis] - value) > TOLERANCE or not (x1 <= port.at[0] <= x2 and y1 <= port.at[1] <= y2):
            raise FloorplanError(f"port {port.name} at ({port.at[0]:g}, {port.at[1]:g}) um: not on the ring's "
                                 f"{port.side} edge")
        image = (PARTNER[port.name], SIDES[port.side], round(-port.at[0] + 0.0, 6), round(port.at[1], 6))
        if image not in given:
            raise FloorplanError(f"port {port.name} at ({port.at[0]:g}, {port.at[1]:g}) um: no {image[0]} at its "
                                 f"mirror image ({image[2]:g}, {image[3]:g}) um")


def _xy(point: db.DPoint) -> tuple[float, float]:
    return (point.x, point.y)


def _same(first, second) -> bool:
    return all(abs(a - b) <= TOLERANCE for a, b in zip(first, second))


def _overlap(first: db.DPolygon, second: db.DPolygon) -> bool:
    return not (db.Region(first.to_itype(tech.DBU)) & db.Region(second.to_itype(tech.DBU))).is_empty()


def separation(first: db.DPolygon, second: db.DPolygon) -> float:
    """Least distance between two shapes, um; 0 where they overlap."""
    if _overlap(first, second):
        return 0.0
    edges = [list(first.each_edge()), list(second.each_edge())]
    points = [list(first.each_point_hull()), list(second.each_point_hull())]
    return min(min(edge.euclidian_distance(point) for edge in edges[1] for point in points[0]),
               min(edge.euclidian_distance(point) for edge in edges[0] for point in points[1]))


# Planning


def spirals_of(cells: dict) -> dict[str, Spiral]:
    """The four spirals from their cell parameters (as in a spiral cell file), keyed Lga, Lgb, Ls, Ld."""
    if not isinstance(cells, dict) or sorted(cells) != sorted(ROLES):
        given = ", ".join(cells) if isinstance(cells, dict) else repr(cells)
        raise FloorplanError(f"spirals {given or 'none'}: give exactly {', '.join(ROLES)}")
    found = {}
    for name in ROLES:
        values = cells[name]
        if not isinstance(values, dict):
            raise FloorplanError(f"spiral {name}: {values!r} is not a table of cell parameters")
        missing = [key for key in ("turns", "width", "space", "od") if key not in values]
        if missing:
            raise FloorplanError(f"spiral {name}: no {', '.join(missing)}")
        if not isinstance(values.get("centertap", False), bool) or not isinstance(values.get("shape", "octagon"), str):
            raise FloorplanError(f"spiral {name}: centertap is true or false and shape a name")
        try:
            spiral = build_spiral({key: values[key] for key in CELL_KEYS if key in values})
            spiral.check()
        except ParameterError as error:
            raise FloorplanError(f"spiral {name}: {error}") from None
        _check_tap(name, spiral)
        found[name] = spiral
    _check_gates(found["Lga"], found["Lgb"])
    return found


def _least(fits, what: str) -> float:
    """The least offset on the placement grid at which fits holds, for a fits that holds from some offset on."""
    if fits(0.0):
        return 0.0
    high = 1.0
    while not fits(high):
        high *= 2
        if high > 1e5:
            raise FloorplanError(f"{what}: no offset up to {high:g} um keeps the clearances")
    low, high = 0, math.ceil(high / STEP)
    while high - low > 1:
        middle = (low + high) // 2
        if fits(middle * STEP):
            high = middle
        else:
            low = middle
    return round(high * STEP, 6)


def plan(cells: dict, spacing: Spacing = Spacing()) -> Floorplan:
    """The most compact floorplan of the four spirals that keeps the spacing."""
    spacing.check()
    spirals = spirals_of(cells)
    width, height = spacing.core
    core = db.DPolygon(db.DBox(-width / 2, -height / 2, width / 2, height / 2))
    clear = spacing.clearance

    # gate spirals left and right, ports toward the axis
    def gates(x: float) -> tuple[Site, Site]:
        return (Site("Lga", spirals["Lga"], (-x, 0.0), 90), Site("Lgb", spirals["Lgb"], (x, 0.0), 270, True))

    def gates_fit(x: float) -> bool:
        left, right = (site.footprint() for site in gates(x))
        return separation(left, core) >= clear and separation(left, right) >= clear

    left, right = gates(_least(gates_fit, "Lga and Lgb"))
    gate = left.footprint()

    # Ls below the core, ports up; Ld above it, ports down
    def source(y: float) -> Site:
        return Site("Ls", spirals["Ls"], (0.0, -y), 180)

    def source_fits(y: float) -> bool:
        shape = source(y).footprint()
        return separation(shape, core) >= clear and separation(shape, gate) >= spacing.source_clearance

    low = source(_least(source_fits, "Ls"))

    def drain(y: float) -> Site:
        return Site("Ld", spirals["Ld"], (0.0, y), 0)

    def drain_fits(y: float) -> bool:
        shape = drain(y).footprint()
        return (separation(shape, gate) >= spacing.drain_clearance
                and all(separation(shape, other) >= clear for other in (core, low.footprint())))

    high = drain(_least(drain_fits, "Ld"))
    sites = (left, right, low, high)

    # ring round everything, symmetric about the axis and on the grid
    box = db.DBox(core.bbox())
    for site in sites:
        box += site.footprint().bbox()
    margin = spacing.ring_clearance
    half = _up(max(-box.left, box.right) + margin)
    ring = (-half, _down(box.bottom - margin), half, _up(box.top + margin))

    floorplan = Floorplan(sites, ring, float(spacing.ring_width), (-width / 2, -height / 2, width / 2, height / 2),
                          ports(sites, ring, spacing.ring_width))
    floorplan.check()
    return floorplan


def _up(value: float) -> float:
    return round(math.ceil(value / STEP - 1e-9) * STEP, 6)


def _down(value: float) -> float:
    return round(math.floor(value / STEP + 1e-9) * STEP, 6)


def ports(sites, ring, width) -> tuple[Port, ...]:
    """Inputs on the bottom edge below the gate spirals, outputs on the top edge above them, VDD on both
    sides at Ld's height and VSS at Ls's: the corners that the four spirals leave free."""
    named = {site.name: site for site in sites}
    gate, source, drain = named["Lga"], named["Ls"], named["Ld"]
    x1, y1, x2, y2 = ring
    bottom, top = round(y1 - width, 6), round(y2 + width, 6)
    left, right = round(x1 - width, 6), round(x2 + width, 6)
    x = gate.centre[0]
    return (Port("inp", "bottom", (x, bottom)), Port("inn", "bottom", (-x, bottom)),
            Port("outp", "top", (x, top)), Port("outn", "top", (-x, top)),
            Port("VDD", "left", (left, drain.centre[1])), Port("VDD", "right", (right, drain.centre[1])),
            Port("VSS", "left", (left, source.centre[1])), Port("VSS", "right", (right, source.centre[1])))


# The floorplan file


def _value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    if isinstance(value, (tuple, list)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return repr(round(float(value), 6) + 0.0)


def text(floorplan: Floorplan) -> str:
    floorplan.check()
    lines = ["# LNA spiral floorplan, generated by critra.floorplan; the LNA's axis is x = 0, lengths in um",
             "# A spiral is first flipped about its own vertical axis if mirrored, then turned by rotation (degrees,",
             "# counter-clockwise) and placed at centre. ring_distance runs from its outer metal to the ring.",
             "",
             "[ring]",
             f"inner = {_value(floorplan.ring)}",
             f"width = {_value(floorplan.ring_width)}",
             'net = "VSS"',
             "",
             "[core]",
             f"box = {_value(floorplan.core)}"]
    distances = floorplan.ring_distances()
    for site in floorplan.sites:
        spiral = site.spiral
        lines += ["", "[[spiral]]", f'name = "{site.name}"']
        lines += [f"{key} = {_value(value)}" for key, value in (
            ("turns", spiral.turns), ("width", spiral.width), ("space", spiral.space), ("od", spiral.od),
            ("centertap", spiral.centertap), ("shape", spiral.shape))]
        lines += [f"centre = {_value(site.centre)}", f"rotation = {site.rotation}",
                  f"mirrored = {_value(site.mirrored)}", f"ring_distance = {_value(distances[site.name])}"]
    for port in floorplan.ports:
        lines += ["", "[[port]]", f'name = "{port.name}"', f'side = "{port.side}"', f"at = {_value(port.at)}"]
    return "\n".join(lines) + "\n"


def write(floorplan: Floorplan, path) -> Path:
    path = Path(path)
    path.write_text(text(floorplan))
    return path


def read(path) -> Floorplan:
    """A floorplan file, refused when it is garbled, not mirror-symmetric, or places spirals over each other."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise FloorplanError(f"{path}: no such floorplan file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FloorplanError(f"{path}: not a readable floorplan ({error})") from None
    try:
        floorplan, distances = _parse(data)
        floorplan.check()
    except FloorplanError as error:
        raise FloorplanError(f"{path}: {error}") from None

    # a spiral moved by hand without its distance
    for name, distance in floorplan.ring_distances().items():
        if abs(distance - distances[name]) > TOLERANCE:
            raise FloorplanError(f"{path}: spiral {name} lies {distance:g} um from the ring, but the file gives "
                                 f"{distances[name]:g} um")
    return floorplan


def _table(data: dict, key: str, where: str) -> dict:
    value = data.get(key)
    if not isinstance(value, dict):
        raise FloorplanError(f"{where}: no [{key}] table")
    return value


def _number(table: dict, key: str, where: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FloorplanError(f"{where}: {key} {value!r} is not a finite number")
    return float(value)


def _numbers(table: dict, key: str, count: int, where: str) -> tuple[float, ...]:
    value = table.get(key)
    if not isinstance(value, list) or len(value) != count:
        raise FloorplanError(f"{where}: {key} {value!r} is not a list of {count} numbers")
    return tuple(_number({key: item}, key, where) for item in value)


def _parse(data: dict) -> tuple[Floorplan, dict[str, float]]:
    ring = _table(data, "ring", "floorplan")
    core = _table(data, "core", "floorplan")
    rows = data.get("spiral")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise FloorplanError("floorplan: no [[spiral]] tables")
    names = [row.get("name") for row in rows]
    if sorted(map(str, names)) != sorted(ROLES) or len(names) != len(ROLES):
        raise FloorplanError(f"spirals {', '.join(map(str, names)) or 'none'}: the LNA has exactly {', '.join(ROLES)}")
    spirals = spirals_of({row["name"]: {key: row[key] for key in CELL_KEYS if key in row} for row in rows})

    sites, distances = [], {}
    for row in sorted(rows, key=lambda row: ROLES.index(row["name"])):
        name = row["name"]
        where = f"spiral {name}"
        rotation, mirrored = row.get("rotation"), row.get("mirrored")
        if isinstance(rotation, bool) or not isinstance(rotation, int) or not isinstance(mirrored, bool):
            raise FloorplanError(f"{where}: rotation {rotation!r} is not a whole number of degrees or mirrored "
                                 f"{mirrored!r} is not true or false")
        sites.append(Site(name, spirals[name], _numbers(row, "centre", 2, where), rotation, mirrored))
        distances[name] = _number(row, "ring_distance", where)

    ports = []
    port_rows = data.get("port")
    if not isinstance(port_rows, list) or not all(isinstance(row, dict) for row in port_rows):
        raise FloorplanError("floorplan: no [[port]] tables")
    for row in port_rows:
        ports.append(Port(str(row.get("name")), str(row.get("side")), _numbers(row, "at", 2, f"port {row.get('name')}")))
    if ring.get("net") != "VSS":
        raise FloorplanError(f"ring: net {ring.get('net')!r}, but the LNA's ring is its one ground, VSS")
    floorplan = Floorplan(tuple(sites), _numbers(ring, "inner", 4, "ring"), _number(ring, "width", "ring"),
                          _numbers(core, "box", 4, "core"), tuple(ports))
    return floorplan, distances


# Couplings


def draw(floorplan: Floorplan, path) -> Path:
    """The four spirals alone, placed as the floorplan places them, each instance named as in the LNA cell."""
    layout = tech.new_layout()
    top = layout.create_cell("lna_spirals")
    for site in floorplan.sites:
        placed = site.spiral.place(top, site.centre, site.mirrored, site.rotation)
        placed.instance.set_property(coupling.NAME_KEY, instance(site.name))
    path = Path(path)
    layout.write(str(path))
    return path


def couplings(floorplan: Floorplan, folder) -> list[coupling.Pair]:
    """Every pair of the four spirals, section by section, strongest first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = coupling.find(draw(floorplan, folder / "lna_spirals.gds"))
        by_name = {placed.name: placed for placed in found}

        # the read-back must find each spiral where the floorplan put it, turned the same way
        for site in floorplan.sites:
            placed = by_name.get(instance(site.name))
            probes = [db.DPoint(0, 0), db.DPoint(1, 2)]
            if placed is None or not all(_same(_xy(placed.frame * point), _xy(site.trans * point)) for point in probes):
                raise FloorplanError(f"spiral {site.name}: not read back where the floorplan placed it")
        return coupling.mutuals(found)
    except coupling.CouplingError as error:
        raise FloorplanError(str(error)) from None


def include(pairs: list[coupling.Pair]) -> str:
    """The K lines between every section pair, reaching the spirals inside the testbench's LNA instance."""
    paths = {instance(name): f"{DUT}.{instance(name).lower()}" for name in ROLES}
    lines = ["* Couplings between the LNA's spirals, generated by critra.floorplan from the spiral floorplan",
             "* For testbenches only: the kit's LVS netlist reader rejects K lines, so this file must never be part",
             f"* of the schematic netlist. It reaches the spirals inside the LNA instance {DUT}.",
             "*",
             *(f"* {pair.first.name} {pair.second.name}: M {pair.total * 1e12:.2f} pH, k {pair.k:.5f}" for pair in pairs),
             ""]
    try:
        lines += coupling.coupling_lines(pairs, paths)
    except coupling.CouplingError as error:
        raise FloorplanError(str(error)) from None
    return "\n".join(lines) + "\n"


def source_coupling(pairs: list[coupling.Pair]) -> coupling.Pair:
    """The pair of a gate spiral with Ls that couples more strongly."""
    wanted = {frozenset((instance(gate), instance("Ls"))) for gate in ("Lga", "Lgb")}
    found = [pair for pair in pairs if frozenset((pair.first.name, pair.second.name)) in wanted]
    if len(found) != 2:
        raise FloorplanError("couplings: the pairs of Lga and Lgb with Ls are not both there")
    return max(found, key=lambda pair: abs(pair.k))


def check_source_coupling(pairs: list[coupling.Pair], limit: float) -> None:
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not (0 < limit < 1):
        raise FloorplanError(f"limit {limit!r}: a coupling factor between 0 and 1")
    worst = source_coupling(pairs)
    if abs(worst.k) > limit:
        raise FloorplanError(f"spirals {worst.first.name} and {worst.second.name} couple by k {worst.k:.5f}, above the "
                             f"{limit:g} allowed between a gate spiral and Ls; widen source_clearance")


def build(cells: dict, folder, floorplan_path, include_path, spacing: Spacing = Spacing(),
          limit: float = 0.01) -> tuple[Floorplan, list[coupling.Pair]]:
    """Plan the four spirals, couple them, print what came out, and write the floorplan and the include.

    folder takes the GDS of the spirals alone. Nothing is written when a gate spiral couples to Ls by
    more than limit."""
    floorplan = plan(cells, spacing)
    start = time.perf_counter()
    pairs = couplings(floorplan, folder)
    lines = include(pairs)
    elapsed = time.perf_counter() - start

    x1, y1, x2, y2 = floorplan.outline
    print(f"floorplan {x2 - x1:.2f} x {y2 - y1:.2f} um, {floorplan.area:.3f} mm2 inside the ring "
          f"(goal {AREA_GOAL:g} mm2 for the whole LNA)")
    for site in floorplan.sites:
        print(f"  {site.name:<4} at ({site.centre[0]:g}, {site.centre[1]:g}) um, rotation {site.rotation}"
              f"{', mirrored' if site.mirrored else ''}, {site.ring_distance(floorplan.ring):g} um from the ring")
    print(f"{'pair':<12} {'M (pH)':>9} {'k':>9}   couplings in {elapsed:.1f} s")
    for pair in pairs:
        print(f"{pair.first.name + ' ' + pair.second.name:<12} {pair.total * 1e12:>9.2f} {pair.k:>9.5f}")

    check_source_coupling(pairs, limit)
    write(floorplan, floorplan_path)
    Path(include_path).write_text(lines)
    return floorplan, pairs
