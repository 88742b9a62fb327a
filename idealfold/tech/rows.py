"""The split of a cell's diffusion height between its n and p rows.

The template's default split (N_MAX / P_MAX) suits no cell in particular: a
cell with wide nfets and narrow pfets folds nfets while its p row is half
empty.  A Rows moves the band of gate pads (and the npc over it) up or down
inside the cell; the diffusion rows keep their outer edges (N_Y0, P_Y1), and
the nwell edge and the implant boundary stay at NWELL_Y0 in every cell, so any
two cells still abut.  The range of n_max is where both rows keep their well
rules (difftap.9 / difftap.8) against that fixed edge.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import template as T
from .sky130 import rule

GRID = 5


@dataclass(frozen=True)
class Rows:
    n_max: int = T.N_MAX          # widest n finger (nm); the p row gets the rest

    def __post_init__(self):
        if not (T.N_MAX_LO <= self.n_max <= T.N_MAX_HI) or self.n_max % GRID:
            raise ValueError(f"row split n_max={self.n_max} nm outside "
                             f"{T.N_MAX_LO}..{T.N_MAX_HI} or off the {GRID} nm grid")

    @property
    def p_max(self) -> int:
        return T.DIFF_SPAN - self.n_max

    @property
    def shift(self) -> int:       # band offset from the template's default
        return self.n_max - T.N_MAX

    @property
    def pad_lo(self) -> int:
        return T.PAD_LO + self.shift

    @property
    def pad_hi(self) -> int:
        return T.PAD_HI + self.shift

    @property
    def npc(self) -> tuple[int, int]:
        return T.NPC_Y0 + self.shift, T.NPC_Y1 + self.shift

    def limits(self) -> dict[str, int]:
        return {"n": self.n_max, "p": self.p_max}


DEFAULT = Rows()


def all_splits() -> list[Rows]:
    lo = -(-T.N_MAX_LO // GRID) * GRID
    return [Rows(n) for n in range(lo, T.N_MAX_HI + 1, GRID)]


def _check() -> None:
    # the derived band keeps the template's stand-offs at both ends of the range
    for n in (T.N_MAX_LO, T.N_MAX_HI):
        top, bot = T.N_Y0 + n, T.P_Y1 - (T.DIFF_SPAN - n)
        assert top + round(rule("difftap.9") * 1000) <= T.NWELL_Y0
        assert T.NWELL_Y0 + round(rule("difftap.8") * 1000) <= bot
        assert T.NPC_Y0 + n - T.N_MAX - top >= round(rule("npc.4") * 1000)


_check()
