"""What every primitive shares: placing, terminals and writing both views."""

import dataclasses
import errno
from pathlib import Path

import klayout.db as db

from . import tech


class ParameterError(ValueError):
    """Input that cannot be drawn: the message names the parameter and the limit."""


def within(table: str, check):
    """Run a check or build of a nested parameter set, naming its table in a refusal (w becomes m1.w)."""
    try:
        return check()
    except ParameterError as error:
        raise ParameterError(f"{table}.{error}") from None


@dataclasses.dataclass(frozen=True)
class Terminal:
    layer: str
    box: tuple[float, float, float, float]  # x1, y1, x2, y2 in um

    def moved(self, trans: db.DCplxTrans) -> "Terminal":
        moved = trans * db.DBox(*self.box)
        return Terminal(self.layer, (moved.left, moved.bottom, moved.right, moved.top))

    @property
    def center(self) -> tuple[float, float]:
        x1, y1, x2, y2 = self.box
        return ((x1 + x2) / 2, (y1 + y2) / 2)


@dataclasses.dataclass
class Placement:
    primitive: object
    instance: db.Instance
    trans: db.DCplxTrans

    def terminal(self, name: str) -> Terminal:
        return self.primitive.terminals()[name].moved(self.trans)

    def bbox(self) -> tuple[float, float, float, float]:
        box = self.instance.dbbox()
        return (box.left, box.bottom, box.right, box.top)


class Primitive:
    """Mixin for the frozen parameter dataclasses."""

    ports: tuple[str, ...] = ()

    @property
    def name(self) -> str:
        raise NotImplementedError

    def check(self) -> None:
        pass

    def draw(self, cell: db.Cell) -> None:
        raise NotImplementedError

    def terminals(self) -> dict[str, Terminal]:
        raise NotImplementedError

    def to_spice(self) -> str:
        raise NotImplementedError

    def layout(self, target: db.Layout | None = None) -> db.Cell:
        """This primitive's cell in target (a new layout if none), drawn once per layout."""
        self.check()
        target = target or tech.new_layout()
        found = target.cell(self.name)
        if found is not None:
            return found
        cell = target.create_cell(self.name)
        self.draw(cell)
        # klayout destroys the cells with their Layout object, so the cell keeps it alive
        cell.owner = target
        return cell

    def place(self, top: db.Cell, origin: tuple[float, float] = (0.0, 0.0), mirror: bool = False,
              rotation: float = 0.0) -> Placement:
        """Insert this primitive under top; mirror flips it about its own y axis, and rotation then turns it
        counter-clockwise by a multiple of 90 degrees."""
        if rotation % 90:
            raise ParameterError(f"rotation {rotation:g}: a multiple of 90 degrees, to keep the shapes on the grid")
        cell = self.layout(top.layout())
        trans = db.DCplxTrans(1.0, rotation + (180.0 if mirror else 0.0), mirror, origin[0], origin[1])
        instance = top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placement(self, instance, trans)

    def write(self, directory: str | Path) -> tuple[Path, Path]:
        """Write NAME.gds and NAME.spice; the top cell carries its port labels."""
        self.check()
        directory = Path(directory)
        layout = tech.new_layout()
        cell = self.layout(layout)
        spice = self.to_spice()
        directory.mkdir(parents=True, exist_ok=True)
        gds = directory / f"{self.name}.gds"
        netlist = directory / f"{self.name}.spice"
        try:
            layout.write(str(gds))
        except RuntimeError as error:
            if gds.is_file():
                gds.unlink()
            detail = (str(error).splitlines() or ["no detail"])[0]
            raise OSError(errno.EIO, f"the GDS writer failed: {detail}", str(gds)) from None

        # a GDS without its netlist would pass for a finished cell
        try:
            netlist.write_text(spice)
        except OSError:
            gds.unlink(missing_ok=True)
            raise
        return gds, netlist

    def readback(self, cell: db.Cell) -> dict:
        raise NotImplementedError


def fmt(value: float) -> str:
    """A size for a cell name: 2.8 gives 2p8."""
    return f"{value:g}".replace(".", "p").replace("-", "m")


def um(value: float) -> str:
    return f"{value:.4g}u"
