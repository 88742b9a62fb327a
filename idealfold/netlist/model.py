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

    @property
    def inputs(self) -> list[str]:
        """Ports that drive gates only (never a diffusion terminal)."""
        diff = {t for d in self.devices for t in (d.drain, d.source)}
        return [p for p in self.ports if p not in POWER_PORTS and p not in diff]

    @property
    def outputs(self) -> list[str]:
        diff = {t for d in self.devices for t in (d.drain, d.source)}
        return [p for p in self.ports if p not in POWER_PORTS and p in diff]
