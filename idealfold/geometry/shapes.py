"""Shapes, cells and hierarchy, stored in integer nanometres on the 5 nm grid."""
from __future__ import annotations

from dataclasses import dataclass, field

GRID_NM = 5


class GridError(ValueError):
    """A coordinate is off the manufacturing grid."""


def um(value: float) -> int:
    """Micrometres to integer nanometres, snapped to the 5 nm grid when exact to 1 nm."""
    n = round(value * 1000)
    if abs(n - value * 1000) > 1e-6 or n % GRID_NM:
        raise GridError(f"{value} um is off the {GRID_NM} nm grid")
    return n


def nm_to_um(n: int) -> float:
    return n / 1000.0


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        for v in (self.x0, self.y0, self.x1, self.y1):
            if v % GRID_NM:
                raise GridError(f"{self.layer} rect {self.bbox} off grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rect {self.bbox}")

    @property
    def bbox(self):
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def touches(self, o: "Rect") -> bool:
        """Overlap or share an edge segment (not only a corner)."""
        ox = min(self.x1, o.x1) - max(self.x0, o.x0)
        oy = min(self.y1, o.y1) - max(self.y0, o.y0)
        return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)

    def distance(self, o: "Rect") -> float:
        """Euclidean gap between two rectangles (0 when they touch or overlap)."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0)
        return (dx * dx + dy * dy) ** 0.5

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

    def mirrored_y(self, height: int) -> "Rect":
        """Mirror about the horizontal line y = height / 2 (MX then shift up)."""
        return Rect(self.layer, self.x0, height - self.y1, self.x1, height - self.y0, self.net)


@dataclass(frozen=True)
class Label:
    layer: str
    x: int
    y: int
    text: str
    pin: bool = False  # also a port (drawn on the pin purpose)


@dataclass
class Instance:
    cell: "Cell"
    x: int = 0
    y: int = 0
    mirror_x: bool = False  # MX: y -> -y before translation
    mirror_y: bool = False  # MY: x -> -x before translation
    name: str = ""

    def place(self, r: Rect) -> Rect:
        """A rectangle of the instance's cell in the parent's coordinates."""
        if self.mirror_x:
            r = Rect(r.layer, r.x0, -r.y1, r.x1, -r.y0, r.net)
        if self.mirror_y:
            r = Rect(r.layer, -r.x1, r.y0, -r.x0, r.y1, r.net)
        return r.moved(self.x, self.y)


@dataclass
class Cell:
    name: str
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    width: int = 0
    height: int = 0

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Rect:
        r = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(r)
        return r

    def label(self, layer: str, x: int, y: int, text: str, pin: bool = True) -> None:
        self.labels.append(Label(layer, x, y, text, pin))

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def flat_rects(self) -> list[Rect]:
        """All rectangles of this cell and its instances, in this cell's coordinates."""
        out = list(self.rects)
        for inst in self.instances:
            out += [inst.place(r) for r in inst.cell.flat_rects()]
        return out
