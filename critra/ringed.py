"""A primitive with its own bulk tie and guard ring, the form in which a lone device is signed off."""

import dataclasses

import klayout.db as db

from .body import Body
from .diffpair import pin
from .primitive import ParameterError, Primitive, fmt


@dataclasses.dataclass(frozen=True)
class Ringed(Primitive):
    """The inner primitive's bulk (B) becomes the net of its bulk tie, a ring of the same kind or a strip."""

    inner: Primitive = None
    kind: str = "ptap"  # guard ring: ptap, ntap, or "" for none
    width: float = 0.5
    gap: float | None = None
    label: str = ""

    def check(self) -> None:
        if not isinstance(self.inner, Primitive) or not hasattr(self.inner, "device_kind"):
            raise ParameterError("inner: a ring needs a transistor or a replica to enclose")
        self.inner.check()
        self.body.check()
        self.body.check_reach(self.inner.bbox(), (0.0, 0.0, self.inner.length, self.inner.w))

    @property
    def body(self) -> Body:
        return Body(device=self.inner.device_kind, ring=self.kind, width=self.width, gap=self.gap)

    @property
    def net(self) -> str:
        return self.body.bulk_net

    @property
    def name(self) -> str:
        ring = f"_{self.kind}" if self.kind else "_tie"
        gap = f"_g{fmt(self.gap)}" if self.gap is not None else ""
        return self.label or f"{self.inner.name}{ring}_w{fmt(self.width)}{gap}"

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(port for port in self.inner.ports if port != "B") + self.body.ports

    def nets(self) -> dict[str, str]:
        return {port: (self.net if port == "B" else port) for port in self.inner.ports}

    def draw(self, cell: db.Cell) -> None:
        inner = self.inner.place(cell)
        drawn = self.body.draw(cell, self.inner.bbox())
        for port in self.inner.ports:
            if port != "B":
                pin(cell, port, inner.terminal(port))
        for net, terminal in drawn["terminals"].items():
            pin(cell, net, terminal)

    def bbox(self):
        box = self.layout().dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def device_lines(self, nets: dict[str, str]) -> list[str]:
        inner = {port: nets.get(name, name) for port, name in self.nets().items()}
        return self.inner.device_lines(inner)

    def to_spice(self) -> str:
        nets = {port: port for port in self.ports}
        lines = [f".subckt {self.name} {' '.join(self.ports)}"] + self.device_lines(nets) + [f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def readback(self, cell: db.Cell) -> dict:
        return self.inner.readback(cell)
