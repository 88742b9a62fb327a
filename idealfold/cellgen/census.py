"""python -m idealfold.cellgen.census NETLIST... [-j N]: generate each netlist (in
memory, nothing written) and print one table row each: devices, the deepest series
stack (stack_depth), outputs, the steps
of the largest search of each limit (README "Limits"), how many searches of that
kind ran (a composed cell: one a piece build), the result and the seconds.  The
figures of the README's "Limits" section come from this command."""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import limits
from ..netlist import NetlistError

HEAD = ("| netlist | devices | stack | outputs | gate-order states (largest search / "
        "searches) | port-direction relaxations | result | s |\n"
        "| --- | --- | --- | --- | --- | --- | --- | --- |")
RAILS = {"VPWR", "VGND", "VPB", "VNB"}


def stack_depth(sub) -> int:
    """The most transistors of one row in series from a stage's output to a rail,
    through nets that are not ports and drive no gate (a stack's inner nodes)."""
    gates = {d.gate for d in sub.devices}
    inner = {n for d in sub.devices for n in (d.drain, d.source)} - set(sub.ports) - gates

    def longest(net, kind, used) -> int:
        best = 0
        for d in sub.devices:
            if d.kind != kind or d.name in used or net not in (d.drain, d.source):
                continue
            other = d.source if net == d.drain else d.drain
            if other in RAILS:
                best = max(best, 1)
            elif other in inner:
                deeper = longest(other, kind, used | {d.name})
                best = max(best, 1 + deeper if deeper else 0)
        return best
    starts = {n for d in sub.devices for n in (d.drain, d.source)} - inner - RAILS
    return max((longest(n, k, frozenset()) for n in starts for k in "np"), default=0)


def census(path: str) -> str:
    from ..compose import is_composed, read_composed
    from ..netlist import read_subckt
    from .generate import make_cell
    limits.RECORD = []
    t0 = time.perf_counter()
    try:
        make_cell(path)
        result = "layout"
    except NetlistError as e:
        stop = next((c.name for c in limits.RECORD if c.steps > c.limit), None)
        result = f"stops: `{stop}`" if stop else f"error: {e.reason}"
    seconds = time.perf_counter() - t0
    counts, limits.RECORD = limits.RECORD, None
    sub = read_composed(path).flat() if is_composed(path) else read_subckt(path)
    try:
        outputs = str(len(sub.outputs))
    except NetlistError:
        outputs = "?"

    def largest(name):
        steps = [c.steps for c in counts if c.name == name]
        return f"{max(steps)} / {len(steps)}" if steps else "0 / 0"
    return (f"| `{Path(path).stem}` | {len(sub.devices)} | {stack_depth(sub)} | {outputs} | "
            f"{largest('ORDER_STATES')} | {largest('DIRECTION_STEPS')} | {result} | "
            f"{seconds:.2f} |")


def main(argv=None) -> int:
    from ..checks._common import usable_cores
    ap = argparse.ArgumentParser(prog="python -m idealfold.cellgen.census")
    ap.add_argument("netlists", nargs="+")
    ap.add_argument("-j", "--jobs", type=int, default=usable_cores())
    a = ap.parse_args(argv)
    print(HEAD)
    with ProcessPoolExecutor(max_workers=a.jobs) as pool:
        for row in pool.map(census, a.netlists):
            print(row, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
