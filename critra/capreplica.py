"""Neutralisation capacitor made from a replica of a given transistor."""

import dataclasses

import klayout.db as db

from .mosfet import Mosfet
from .primitive import ParameterError, Primitive, within


@dataclasses.dataclass(frozen=True)
class CapReplica(Primitive):
    """A Mosfet with the finger geometry of `like`, its own finger count, and drain joined to source.

    Biased with its gate below its joined drain and source there is no channel, so
    the capacitance from gate to diffusion is the two overlaps of every finger.
    """

    like: Mosfet = Mosfet()
    fingers: int = 1
    label: str = ""

    ports = ("D", "G", "B")

    def check(self) -> None:
        if not isinstance(self.like, Mosfet):
            raise ParameterError("like: a replica is drawn like a Mosfet")
        within("like", dataclasses.replace(self.like, nf=1, joined=True).check)
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise ParameterError(f"fingers {self.fingers}: the finger count must be a whole number of at least 1")
        self.device.check()

    @property
    def device(self) -> Mosfet:
        return Mosfet(device=self.like.device, w=self.like.w, l=self.like.l, nf=self.fingers, joined=True, label=self.label)

    @property
    def device_kind(self) -> str:
        return self.like.device

    @property
    def w(self) -> float:
        return self.like.w

    @property
    def length(self) -> float:
        return self.device.length

    @property
    def name(self) -> str:
        return self.device.name

    def draw(self, cell: db.Cell) -> None:
        self.device.draw(cell)

    def terminals(self):
        return self.device.terminals()

    def bbox(self):
        return self.device.bbox()

    def instance_line(self, name: str, plate: str, gate: str, bulk: str) -> str:
        return self.device.instance_line(name, plate, gate, plate, bulk)

    def device_lines(self, nets: dict[str, str]) -> list[str]:
        return [self.instance_line("CN", nets["D"], nets["G"], nets["B"])]

    def to_spice(self) -> str:
        return self.device.to_spice()

    def readback(self, cell: db.Cell) -> dict:
        return self.device.readback(cell)
