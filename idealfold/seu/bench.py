"""Run the soft-error bench: build the jobs, run them (one ngspice process
each, in parallel), read every case back."""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from idealfold.checks._common import CheckError
from idealfold.checks.sim import header, run_ngspice
from . import deck
from .cells import LatchSpec, strike_sets
from .deck import Case, Job
from .netlist import injectable

# name: (model section, temperature C, VDD V)
CONDITIONS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "tt_027C_1v80": ("tt", 27.0, 1.80),
    "tt_100C_1v80": ("tt", 100.0, 1.80),
    "ff_100C_1v95": ("ff", 100.0, 1.95),
}
SHORT = (10e-9,)
LONG = (10e-9, 1e-6, 10e-6, 100e-6)
LADDER = (30, 300, 1000)   # fC; the last is the cap
# A 100 us hold costs a long transient per charge: it is run at the cap only, then
# (cases that failed) bisected from LONG_FLOOR in LONG_STEPS geometric steps.
LONG_FLOOR, LONG_STEPS = LADDER[0] / 4, 7


@dataclass
class CaseResult:
    case: Case
    q: dict = field(default_factory=dict)        # (charge, judge) -> V(Q)
    nodes: dict = field(default_factory=dict)    # cap -> {node: V} at the last judge
    cross: dict = field(default_factory=dict)    # charge -> s after strike Q crossed VDD/2
    lo: float = 0.0                              # bisection bracket, fC
    hi: float = 0.0                              # 0: no failure on the ladder

    def held(self, charge: float, judge: float, vdd: float) -> bool:
        v = self.q[(charge, judge)]
        if v is None:
            return False
        return v >= (1 - deck.VALID) * vdd if self.case.stored else v <= deck.VALID * vdd

    def survived_up_to(self, ladder, judge, vdd) -> float:
        """The highest ladder charge below which (and at which) Q held; 0 if none."""
        best = 0.0
        for c in ladder:
            if not self.held(c, judge, vdd):
                break
            best = c
        return best

    @property
    def qcrit(self) -> float | None:
        """Critical charge (fC, geometric middle of the bracket), None if > cap."""
        return math.sqrt(self.lo * self.hi) if self.hi else None


@dataclass
class JobResult:
    job: Job
    cases: list
    seconds: float


def make_job(spec, condition, judges, ladder=LADDER, steps=4, tau_r=None, tau_f=None,
             floor=0.0):
    sec, temp, vdd = CONDITIONS[condition]
    j = Job(spec, condition, sec, temp, vdd, tuple(judges), tuple(ladder), steps, floor)
    if tau_r:
        j.tau_r = tau_r
    if tau_f:
        j.tau_f = tau_f
    j.cases = [Case(s, v) for v in (0, 1) for s in strike_sets(spec.nodes)]
    return j


def _level_ok(v, level, vdd) -> bool:
    return v is not None and (v > vdd / 2) == bool(level)


def deck_text(netlist, job: Job, brackets=None) -> tuple[str, list]:
    """(deck, names it echoes) of one job (idealfold.checks.corners reads its conditions)."""
    text, ports = injectable(netlist, job.spec.cell, list(job.spec.nodes))
    ctl, names = deck.control_part(job, brackets)
    src = header(job.section, job.temp, job.vdd, text + deck.netlist_part(job, ports),
                 f"seu {job.spec.cell} {job.condition}", bins=True)
    return src + ctl, names


def _run_deck(netlist, job: Job, brackets=None) -> dict:
    text, names = deck_text(netlist, job, brackets)
    got = run_ngspice(text, names, timeout=3600)
    sp = job.spec
    for k, c in enumerate(job.cases):
        for i, n in enumerate(sp.nodes):
            v = got[f"pre_{k}_{i}"]
            if not _level_ok(v, sp.level(n, c.stored), job.vdd):
                raise CheckError(f"{netlist}: {sp.cell} did not store {c.stored}: "
                                 f"V({n}) = {v} before the strike ({job.condition})")
    return got


def run_job(netlist: str | Path, job: Job) -> JobResult:
    """The ladder on every case in one process; then, in a second process holding
    only the cases that failed on the ladder, the bisection of their bracket."""
    t0 = time.time()
    ladder = replace(job, bisect_steps=0)
    got = _run_deck(netlist, ladder)
    sp, out = job.spec, []
    for k, c in enumerate(job.cases):
        r = CaseResult(c, lo=got[f"lo_{k}"] or 0.0, hi=got[f"hi_{k}"] or 0.0)
        for j, q in enumerate(job.ladder):
            for w, t in enumerate(job.judges):
                r.q[(q, t)] = got[f"l{j}_{k}_{w}"]
            if j == len(job.ladder) - 1:
                r.nodes[q] = {n: got[f"s{j}_{k}_{i}"] for i, n in enumerate(sp.nodes)}
            if job.long:
                x = got[f"x{j}_{k}"]
                r.cross[q] = x - deck.T_STRIKE if x is not None and x > deck.T_STRIKE else None
        out.append(r)
    failed = [r for r in out if r.hi > 0]
    if failed and job.bisect_steps:
        bis = replace(job, ladder=(), cases=[r.case for r in failed])
        got = _run_deck(netlist, bis, [(r.lo, r.hi) for r in failed])
        for k, r in enumerate(failed):
            r.lo, r.hi = got[f"lo_{k}"], got[f"hi_{k}"]
    return JobResult(job, out, time.time() - t0)


def run_all(netlist_of: dict, jobs: list, workers: int = 2) -> list:
    """netlist_of: {cell: path}; jobs run concurrently (one ngspice each)."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        return list(ex.map(lambda j: run_job(netlist_of[j.spec.cell], j), jobs))


def storage_corrupt(r: CaseResult, spec: LatchSpec, charge: float, vdd: float) -> list:
    """Storage nodes (not the output) at the wrong level at the last judge."""
    return [n for n, v in r.nodes[charge].items()
            if n != spec.output and not _level_ok(v, spec.level(n, r.case.stored), vdd)]
