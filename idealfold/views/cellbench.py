"""The one ngspice deck of a cell at a corner that the sign-off and the views share.

`build(...)` puts on one bench (idealfold.checks.bench): the sign-off's functional
check and delays (idealfold.checks.sim, arcs from idealfold.checks.signoff.find_arcs,
53 ps / 9.5 fF) and the characterisation (idealfold.views.characterize: leakage,
tables of every arc state, input power, accuracy points). The deck text depends only
on the cell, its layout and the code, so `make check` (the sign-off, which runs first)
and `make views` build the same deck and the second reads the first one's numbers
from build/sim (bench.run_ngspice's cache): one model load and one simulation per
cell and corner for both.
"""
from __future__ import annotations

from pathlib import Path

from ..checks._common import CheckError
from ..checks.bench import Bench
from .arcs import analyse
from .characterize import (accuracy_points, add_characterisation, bench_width, finish,
                           table_index)
from .function import truth_table


def build(netlist: str | Path, pex: str | Path, corner: str, factor: float = 1.0,
          every_point: bool = False):
    """(bench, sign-off evaluator, characterisation plan, info, (i1, i2, points))."""
    from ..checks.signoff import LOAD_FF, SLEW_PS, find_arcs
    from ..checks.sim import simulate
    info = analyse(netlist)
    table = truth_table(netlist)
    so_arcs = find_arcs(table)[0] if table.inputs else []
    i1, i2 = table_index(info["name"], bool(info["three_state"]))
    points = accuracy_points(i1, i2, every_point)
    b = Bench(pex, info["name"], info["inputs"], info["outputs"], corner,
              width=max(2, len(so_arcs), bench_width(info)))

    def truth(vec):
        return table["".join(str(vec[i]) for i in table.inputs)]
    so_eval = simulate(None, info["name"], info["inputs"], info["outputs"], truth,
                       [(a["group"], a["out"], a["side"]) for a in so_arcs], corner,
                       slew_ps=SLEW_PS, load_ff=LOAD_FF, bench=b)
    plan = add_characterisation(b, info, i1, i2, points, factor)
    return b, so_eval, plan, info, (i1, i2, points)


def run_cell(netlist: str | Path, pex: str | Path, corner: str, cache=None,
             width_um: float | None = None, height_um: float = 4.08,
             characterise: bool = True, every_point: bool = False) -> dict:
    """{"signoff": {"functional", "delays"}, "char": result or None}. With a window too
    short for some point, the characterisation runs again with windows doubled
    (twice at most), then it is an error."""
    factor, bad = 1.0, []
    sign = None
    for _ in range(3):
        b, so_eval, plan, info, (i1, i2, points) = build(netlist, pex, corner, factor,
                                                          every_point)
        got = b.run(cache)
        if sign is None:
            sign = so_eval(got)
        if not characterise:
            return {"signoff": sign, "char": None}
        char, bad = finish(info, got, plan, corner, i1, i2, points, width_um or 0.0,
                           height_um)
        if not bad:
            return {"signoff": sign, "char": char}
        factor *= 2
    raise CheckError(f"{info['name']} {corner}: {bad[:3]}")
