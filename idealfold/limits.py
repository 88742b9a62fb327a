"""Count limits of the generator's searches whose work grows exponentially with the
netlist (README "Limits").  A search counts its steps; one step past its limit it
stops with SearchLimit, which the stage that knows the netlist turns into a
NetlistError naming the file, the search and the limit (the command line prints it
and exits non-zero).  The limits themselves sit beside their searches:
placement.euler.ORDER_STATES and netlist.switch.DIRECTION_STEPS."""
from __future__ import annotations

from contextlib import contextmanager

from .netlist.model import NetlistError


class SearchLimit(RuntimeError):
    """A search needed more steps than its limit."""


RECORD: list | None = None   # every Count made while a list (cellgen.census: the counts)


class Count:
    """Steps of one search against its limit: `limit` steps pass, one more raises."""

    def __init__(self, limit: int, search: str, unit: str, name: str):
        self.limit, self.search, self.unit, self.name = limit, search, unit, name
        self.steps = 0
        if RECORD is not None:
            RECORD.append(self)

    def spend(self) -> None:
        self.steps += 1
        if self.steps > self.limit:
            raise SearchLimit(f"{self.search} stopped at its limit of {self.limit} "
                              f"{self.unit} ({self.name}, README \"Limits\")")


@contextmanager
def stops_for(sub):
    """Turn a SearchLimit inside into a NetlistError naming `sub`'s file and line."""
    try:
        yield
    except SearchLimit as e:
        raise NetlistError(sub.path, sub.line, f"{sub.name}: {e}") from None
