"""python -m idealfold.seu: the soft-error bench on one or more latch netlists.

    python -m idealfold.seu --netlist if12t__hldut_1=build/pex/if12t__hldut_1.pex.spice \\
        [--netlist CELL=PATH ...] [--spec CELL:DATA:CLOCK:OUT:S1,~S2,...] \\
        [--short tt_025C_1v80,ss_100C_1v60] [--long tt_027C_1v80,tt_100C_1v80] \\
        [--ladder 10,30,100,300,1000] [--steps 4] [--tau-rise 50e-12 --tau-fall 164e-12] \\
        [--expect CELL=survive|upset] [--report build/reports/seu.md] \\
        [--compare reports/seu.md] [--build build] [--json out.json] [-j 2]

PATH `pex` stands for the cell's parasitic extraction (BUILD/pex, made from
BUILD/gds/CELL.gds if it is not there yet). --compare fails unless the report
written equals the committed one (the report has no dates or run times).

A cell with a preset (idealfold.seu.cells.PRESETS) needs only --netlist; any other
needs --spec (its data, clock and output pins and its storage nodes, '~' on the
nodes that hold the complement of D).  --expect makes the exit status a check:
'survive' = Q held in every case, window and condition up to the cap; 'upset' =
at least one storage node (alone) has a critical charge below the cap.
Exit 0: every expectation met; 1: one was not; 2: the bench could not run.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from idealfold.checks._common import CheckError, cli, differences
from idealfold.writers.atomic import atomic_write
from concurrent.futures import ThreadPoolExecutor

from . import bench, cost, pulse, report
from .cells import PRESETS, LatchSpec, parse_nodes


def _spec(text: str) -> LatchSpec:
    try:
        cell, data, clock, out, nodes = text.split(":")
        names, inv = parse_nodes(nodes)
    except ValueError as e:
        raise CheckError(f"--spec {text!r}: want CELL:DATA:CLOCK:OUT:N1,~N2,... ({e})") from None
    return LatchSpec(cell, data, clock, out, names, inv)


def _pairs(items, what) -> dict:
    out = {}
    for it in items or []:
        k, sep, v = it.partition("=")
        if not sep or not k or not v:
            raise CheckError(f"{what} {it!r}: want CELL=VALUE")
        out[k] = v
    return out


def verdict(spec: LatchSpec, jrs: list, expect: str) -> tuple[bool, str]:
    if expect == "survive":
        bad = [f"{r.case.label} D={r.case.stored} {jr.job.condition} {t:g}s"
               for jr in jrs for r in jr.cases for t in jr.job.judges
               if not r.held(jr.job.ladder[-1], t, jr.job.vdd)
               or r.survived_up_to(jr.job.ladder, t, jr.job.vdd) < jr.job.ladder[-1]]
        return not bad, f"Q held in every case up to the cap" if not bad else \
            f"Q NOT held in {len(bad)} case(s), e.g. {bad[:4]}"
    if expect == "upset":
        up = [r for jr in jrs for r in jr.cases
              if len(r.case.nodes) == 1 and r.case.nodes[0] != spec.output and r.qcrit]
        return bool(up), (f"upset: {len(up)} single-node case(s) with a critical charge"
                          if up else "NOT upset by any single-node strike up to the cap")
    raise CheckError(f"--expect {expect!r}: want survive or upset")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", action="append", required=True, help="CELL=PATH, or CELL=pex (its extracted layout)")
    ap.add_argument("--spec", action="append", default=[], help="CELL:DATA:CLOCK:OUT:NODES")
    ap.add_argument("--short", default="tt_025C_1v80,ss_100C_1v60",
                    help="conditions judged 10 ns after the strike")
    ap.add_argument("--long", default="tt_027C_1v80,tt_100C_1v80",
                    help="conditions judged at 10 ns, 1 us, 10 us and 100 us ('' for none)")
    ap.add_argument("--ladder", default=",".join(f"{q:g}" for q in bench.LADDER))
    ap.add_argument("--steps", type=int, default=4, help="bisection steps")
    ap.add_argument("--long-ladder", default=f"{bench.LADDER[-1]:g}",
                    help="charges of the long holds (default: the cap only)")
    ap.add_argument("--long-steps", type=int, default=bench.LONG_STEPS,
                    help=f"bisection steps of the long holds, from {bench.LONG_FLOOR:g} fC")
    ap.add_argument("--tau-rise", type=float, default=pulse.TAU_RISE)
    ap.add_argument("--tau-fall", type=float, default=pulse.TAU_FALL)
    ap.add_argument("--expect", action="append", default=[], help="CELL=survive|upset")
    ap.add_argument("--cost", action="store_true",
                    help="also measure D->Q delay, power and area of every cell (tt)")
    ap.add_argument("--build", default="build",
                    help="with CELL=pex: the parasitic extraction of BUILD/gds/CELL.gds "
                         "(BUILD/pex, shared with the sign-off)")
    ap.add_argument("--report")
    ap.add_argument("--compare", metavar="COMMITTED",
                    help="fail unless the written --report equals this file")
    ap.add_argument("--json")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    netlists = {c: _extracted(c, a.build) if p == "pex" else p
                for c, p in _pairs(a.netlist, "--netlist").items()}
    if a.compare and not a.report:
        raise CheckError("--compare needs --report")
    expect = _pairs(a.expect, "--expect")
    specs = {s.cell: s for s in map(_spec, a.spec)}
    for cell in netlists:
        if cell not in specs:
            if cell not in PRESETS:
                raise CheckError(f"{cell}: no preset; give --spec {cell}:DATA:CLOCK:OUT:NODES")
            specs[cell] = PRESETS[cell]
    for cell in expect:
        if cell not in netlists:
            raise CheckError(f"--expect {cell}: no --netlist for it")
    ladder, long_ladder = (tuple(sorted(float(x) for x in t.split(",") if x))
                           for t in (a.ladder, a.long_ladder))
    if not ladder or ladder[0] <= 0 or not long_ladder or long_ladder[0] <= 0:
        raise CheckError(f"--ladder {a.ladder!r} / --long-ladder {a.long_ladder!r}: "
                         f"positive charges in fC")
    for c in [c for c in a.short.split(",") + a.long.split(",") if c]:
        if c not in bench.CONDITIONS:
            raise CheckError(f"condition {c!r}: one of {sorted(bench.CONDITIONS)}")
    jobs = []
    for cell in netlists:
        jobs += [bench.make_job(specs[cell], c, bench.SHORT, ladder, a.steps, a.tau_rise,
                                a.tau_fall) for c in a.short.split(",") if c]
        jobs += [bench.make_job(specs[cell], c, bench.LONG, long_ladder, a.long_steps,
                                a.tau_rise, a.tau_fall, floor=min(ladder) / 4)
                 for c in a.long.split(",") if c]
    # longest first, so two workers finish together; cost runs are short, last
    order = sorted(range(len(jobs)), key=lambda i: (-jobs[i].long, -len(jobs[i].cases)))
    tasks = [(lambda j=jobs[i]: bench.run_job(netlists[j.spec.cell], j)) for i in order]
    if a.cost:
        tasks += [(lambda c=cell: cost.cost(netlists[c], specs[c])) for cell in netlists]
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        done = list(ex.map(lambda f: f(), tasks))
    results = [None] * len(jobs)
    for i, r in zip(order, done):
        results[i] = r
    costs = done[len(jobs):]
    for r in results:
        print(f"seu job {r.job.spec.cell} {r.job.condition}: {r.seconds:.1f} s")
    cells = {cell: (specs[cell], [r for r in results if r.job.spec.cell == cell])
             for cell in netlists}
    rc = 0
    for cell, want in expect.items():
        ok, msg = verdict(specs[cell], cells[cell][1], want)
        print(f"{cell}: expect {want}: {'PASS' if ok else 'FAIL'} ({msg})")
        rc |= 0 if ok else 1
    if a.report:
        report.write(a.report, cells, netlists, a.tau_rise, a.tau_fall, costs)
        print(f"wrote {a.report}")
    if a.compare:
        diff = differences(Path(a.compare), Path(a.report).read_text(), a.report, limit=30,
                           hint="; `make reports` rewrites the committed report")
        print("\n".join(diff) if diff else f"seu: {a.report} equals {a.compare}")
        rc |= 1 if diff else 0
    if a.json:
        with atomic_write(a.json) as tmp:
            tmp.write_text(json.dumps(_as_json(results), indent=1))
    print(f"seu: {len(jobs)} jobs, {time.time() - t0:.1f} s")
    return rc


def _extracted(cell: str, build: str) -> str:
    """The parasitic netlist of the cell's layout in BUILD (extracted once, shared)."""
    from idealfold.checks.extract import shared_pex
    gds = Path(build) / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise CheckError(f"{cell}=pex: no layout {gds} (run `make cells`)")
    return str(Path(build) / "pex" / shared_pex(gds, cell, build).name)


def _as_json(results) -> list:
    out = []
    for jr in results:
        for r in jr.cases:
            out.append({"cell": jr.job.spec.cell, "condition": jr.job.condition,
                        "nodes": list(r.case.nodes), "stored": r.case.stored,
                        "qcrit_fc": r.qcrit, "bracket_fc": [r.lo, r.hi],
                        "q": {f"{q:g}fC@{t:g}s": v for (q, t), v in r.q.items()},
                        "cross_s": {f"{q:g}": v for q, v in r.cross.items()}})
    return out


if __name__ == "__main__":
    sys.exit(cli(main))
