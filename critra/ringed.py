"""A primitive inside its own guard ring, the form in which a lone device is signed off."""

import dataclasses

import klayout.db as db

from .diffpair import pin
from .guardring import KINDS, GuardRing
from .primitive import ParameterError, Primitive, fmt


@dataclasses.dataclass(frozen=True)
class Ringed(Primitive):
    """The inner primitive's bulk (B) becomes the ring's net."""

    inner: Primitive = None
    kind: str = "ptap"
    width: float = 0.5
    gap: float = 0.5
    label: str = ""

    def check(self) -> None:
        if not isinstance(self.inner, Primitive):
            raise ParameterError("inner: a ring needs a primitive to enclose")
        self.inner.check()
        self.ring.check()

    @property
    def ring(self) -> GuardRing:
        return GuardRing(around=self.inner.bbox(), kind=self.kind, width=self.width, gap=self.gap)

    @property
    def net(self) -> str:
        return self.ring.net_name

    @property
    def name(self) -> str:
        return self.label or f"{self.inner.name}_{self.kind}_w{fmt(self.width)}_g{fmt(self.gap)}"

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(port for port in self.inner.ports if port != "B") + (self.net,)

    def nets(self) -> dict[str, str]:
        return {port: (self.net if port == "B" else port) for port in self.inner.ports}

    def draw(self, cell: db.Cell) -> None:
        if self.kind not in KINDS:
            raise ParameterError(f"kind {self.kind}: one of {', '.join(KINDS)}")
        inner = self.inner.place(cell)
        ring = self.ring.place(cell)
        for port in self.inner.ports:
            if port != "B":
                pin(cell, port, inner.terminal(port))
        pin(cell, self.net, ring.terminal(self.net))

    def terminals(self):
        terminals = {port: terminal for port, terminal in self.inner.terminals().items()}
        terminals[self.net] = self.ring.terminals()[self.net]
        return terminals

    def bbox(self):
        return self.ring.bbox()

    def device_lines(self, nets: dict[str, str]) -> list[str]:
        inner = {port: nets.get(name, name) for port, name in self.nets().items()}
        return self.inner.device_lines(inner)

    def to_spice(self) -> str:
        nets = {port: port for port in self.ports}
        lines = [f".subckt {self.name} {' '.join(self.ports)}"] + self.device_lines(nets) + [f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def readback(self, cell: db.Cell) -> dict:
        return self.inner.readback(cell)
