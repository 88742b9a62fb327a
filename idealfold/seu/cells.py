"""What the bench needs to know of a latch: its data and clock pins, the level
of the clock that makes it transparent, its output, and its storage nodes with
their stored level relative to D ("~N": the node holds the complement of D).

Presets for the library's latches; any other cell is described on the command
line the same way (--data D --clock CLK --output Q --nodes S1,~S2,...)."""
from __future__ import annotations

import itertools
from dataclasses import dataclass


@dataclass(frozen=True)
class LatchSpec:
    cell: str
    data: str
    clock: str
    output: str
    nodes: tuple            # node names
    inverted: frozenset     # nodes holding the complement of D
    transparent: int = 1    # clock level that opens the latch

    def level(self, node: str, stored: int) -> int:
        """The level node holds while the latch stores `stored`."""
        return 1 - stored if node in self.inverted else stored


def parse_nodes(text: str) -> tuple[tuple, frozenset]:
    """'S1,~S2,Q' -> (('S1', 'S2', 'Q'), {'S2'})."""
    names, inv = [], set()
    for tok in (t.strip() for t in text.split(",")):
        if not tok:
            continue
        name = tok.lstrip("~")
        if not name or name in names:
            raise ValueError(f"bad or repeated node {tok!r} in {text!r}")
        names.append(name)
        if tok.startswith("~"):
            inv.add(name)
    if not names:
        raise ValueError("no nodes given")
    return tuple(names), frozenset(inv)


def _spec(cell, data, clock, nodes) -> LatchSpec:
    names, inv = parse_nodes(nodes)
    return LatchSpec(cell, data, clock, "Q", names, inv)


_HLDUT_NODES = "S1,~S2,S3,~S4,S5,~S6,Q"
PRESETS = {
    "if12t__hldut_1": _spec("if12t__hldut_1", "D", "CLK", _HLDUT_NODES),
    "if12t__hldutsq_1": _spec("if12t__hldutsq_1", "D", "CLK", _HLDUT_NODES),
    "if12t__dlxtp_1": _spec("if12t__dlxtp_1", "D", "GATE", "n1,~n2,n3,Q"),
}


def strike_sets(nodes: tuple) -> list[tuple]:
    """Every node alone, then every pair of nodes at once."""
    return [(n,) for n in nodes] + list(itertools.combinations(nodes, 2))
