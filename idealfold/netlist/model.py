"""Transistor-level cell description."""
from __future__ import annotations

from dataclasses import dataclass, field

POWER_PORTS = ("VGND", "VNB", "VPB", "VPWR")


class NetlistError(ValueError):
    """Bad input netlist: message names file, line and reason."""

    def __init__(self, path: str, line: int, reason: str):
        self.path, self.line, self.reason = path, line, reason
        super().__init__(f"{path}:{line}: {reason}")

    def __reduce__(self):  # picklable across a process pool
        return (NetlistError, (self.path, self.line, self.reason))


@dataclass(frozen=True)
class Device:
    name: str
    kind: str       # 'n' or 'p'
    drain: str
    gate: str
    source: str
    body: str
    w: float        # total width, um
    l: float        # length, um
    line: int = 0   # source line (for error messages)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    path: str = "<string>"
    line: int = 0

    @property
    def nets(self) -> set[str]:
        s = set(self.ports)
        for d in self.devices:
            s |= {d.drain, d.gate, d.source, d.body}
        return s

    def _directions(self) -> tuple:
        from ..limits import stops_for
        from .switch import port_directions
        key = (tuple(self.ports), len(self.devices))
        if getattr(self, "_dir_key", None) != key:
            with stops_for(self):
                self._dir = port_directions(self.ports, self.devices)
            self._dir_key = key
        return self._dir

    @property
    def inputs(self) -> list[str]:
        """Signal ports the cell does not drive: gate inputs, and pass-gate data inputs
        (decided by the switch-level model, idealfold.netlist.switch)."""
        return self._directions()[0]

    @property
    def outputs(self) -> list[str]:
        """Signal ports the cell drives from a rail under some input assignment."""
        return self._directions()[1]
