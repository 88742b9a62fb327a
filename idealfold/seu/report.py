"""reports/seu.md: the soft-error tables, written whole (atomic) and with no
date or run time in it, so a rerun on the same inputs leaves it unchanged."""
from __future__ import annotations

from idealfold.writers.atomic import atomic_write
from . import cost, deck, pulse
from .bench import CONDITIONS, storage_corrupt


def _fc(q: float) -> str:
    return f"{q:.0f}" if q >= 10 else f"{q:.1f}"


def cell_entry(r, job, judge) -> str:
    """'>cap' if Q held at every ladder charge; else the critical charge (fC) found by
    bisection (at the job's bisection judge) or the first failing ladder charge
    ('<=x', other judges); '*' if Q held again at a higher ladder charge."""
    ladder, vdd = job.ladder, job.vdd
    ups = r.survived_up_to(ladder, judge, vdd)
    if ups == ladder[-1]:
        return f">{_fc(ladder[-1])}"
    first = next(q for q in ladder if q > ups)
    again = "*" if any(r.held(q, judge, vdd) for q in ladder if q > first) else ""
    if judge != job.bisect_judge or not r.qcrit:
        return f"<={_fc(first)}{again}"
    floor = job.floor or ladder[0] / 4
    return (f"{_fc(r.qcrit)}" if r.lo > floor * 1.0001 else f"<{_fc(r.hi)}") + again


def _cases_table(cell, results, vdd_of) -> list[str]:
    """One row per struck node/pair; columns condition x window x stored value."""
    cols, head = [], ["node(s)"]
    for jr in results:
        for t in (jr.job.judges[0], jr.job.judges[-1]) if jr.job.long else jr.job.judges:
            for v in (0, 1):
                cols.append((jr, t, v))
                head.append(f"{jr.job.condition} {_win(t)} D={v}")
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    labels = []
    for c in results[0].job.cases:
        if c.label not in labels:
            labels.append(c.label)
    for lab in labels:
        row = [lab]
        for jr, t, v in cols:
            r = next(x for x in jr.cases if x.case.label == lab and x.case.stored == v)
            row.append(cell_entry(r, jr.job, t))
        rows.append("| " + " | ".join(row) + " |")
    return rows


def _when(x) -> str:
    if x is None:
        return "-"
    return f"{x * 1e9:.2f} ns" if x < 1e-6 else f"{x * 1e6:.2f} us"


def _win(t: float) -> str:
    return f"{t * 1e9:.0f} ns" if t < 1e-6 else f"{t * 1e6:.0f} us"


def _type_table(spec, jr) -> list[str]:
    """Storage state 10 ns after the strike at the cap (a short job)."""
    cap, vdd = jr.job.ladder[-1], jr.job.vdd
    rows = ["| node(s) | D=0: storage nodes wrong at 10 ns | D=1: storage nodes wrong at 10 ns |",
            "|---|---|---|"]
    labels = []
    for c in jr.job.cases:
        if c.label not in labels:
            labels.append(c.label)
    for lab in labels:
        row = [lab]
        for v in (0, 1):
            r = next(x for x in jr.cases if x.case.label == lab and x.case.stored == v)
            bad = storage_corrupt(r, spec, cap, vdd)
            row.append(("type 2: " + " ".join(bad)) if bad else "recovered")
        rows.append("| " + " | ".join(row) + " |")
    return rows


def _long_table(jr) -> list[str]:
    """Cases whose Q turned wrong during the hold: when, at each ladder charge."""
    vdd, last = jr.job.vdd, jr.job.judges[-1]
    rows = [f"| node(s) | D | Q at {', '.join(_win(t) for t in jr.job.judges)} (cap) | "
            "Q last crossed VDD/2, after the strike (cap) |", "|---|---|---|---|"]
    n = 0
    for r in jr.cases:
        cap = jr.job.ladder[-1]
        if r.held(cap, last, vdd):
            continue
        n += 1
        qs = ", ".join(f"{r.q[(cap, t)]:.2f}" for t in jr.job.judges)
        x = r.cross.get(cap)
        rows.append(f"| {r.case.label} | {r.case.stored} | {qs} V | "
                    f"{_when(x)} |")
    return rows if n else ["(none: Q held in every case at the cap charge)"]


# Table 1 (section 3) of PAPER_TITLE (110 nm, 1.5 V): delay ps, power uW, area in unit-size
# transistors
PAPER = {"traditional latch": (84.99, 2.91, 49.6), "HLDUT": (29.19, 3.91, 179.3)}
PAPER_TITLE = '"A Novel High-Performance Low-Cost Double-Upset Tolerant Latch Design"'


def _cost_table(costs: list) -> list[str]:
    ref = next((c for c in costs if c["cell"].endswith("hldut_1")), costs[0])
    rows = ["| cell | devices | total W (um) | W / 0.42 um | D->Q rise / fall (ps) | "
            "D->Q mean (ps) | power (uW) | delay x power x W | "
            f"vs {ref['cell']} (D, P, W, DPW) |",
            "|---|---|---|---|---|---|---|---|---|"]

    def rel(a, b):
        return f"{(a - b) / b * 100:+.1f} %" if a is not None and b else "-"
    def num(x, f="{:.1f}"):
        return f.format(x) if x is not None else "-"
    for c in costs:
        d = c["mean_ps"]
        rows.append(f"| {c['cell']} | {c['devices']} | {c['width_um']:.2f} | "
                    f"{c['min_width_units']:.1f} | {num(c['rise_ps'])} / {num(c['fall_ps'])} | "
                    f"{num(d)} | {c['power_uw']:.2f} | {num(c.get('dpap'), '{:.0f}')} | "
                    f"{rel(d, ref['mean_ps'])}, {rel(c['power_uw'], ref['power_uw'])}, "
                    f"{rel(c['width_um'], ref['width_um'])}, "
                    f"{rel(c.get('dpap'), ref.get('dpap'))} |")
    rows += ["", f"Table 1 (section 3) of {PAPER_TITLE} (110 nm, 1.5 V; area in unit-size "
             "transistors): " +
             "; ".join(f"{k} {d} ps, {p} uW, {a} UST" for k, (d, p, a) in PAPER.items()) +
             f". Ours: tt 25 C 1.80 V; delay with a 53 ps (20-80 %) D slew and 9.5 fF on Q; "
             f"power at {cost.CLK_MHZ:g} MHz clock, 50 % D activity (idealfold/seu/cost.py); "
             f"area proxy = device count and summed width of the netlist benched (at the top: "
             f"an extraction or a schematic)."]
    return rows


def write(path, cells: dict, netlists: dict, tau_r: float, tau_f: float,
          costs: list = ()) -> None:
    """cells: {cell: (spec, [JobResult])}; costs: [idealfold.seu.cost.cost(...)]."""
    L = ["# Soft-error bench: single and double upsets in hold mode",
         "",
         "Generated by `python -m idealfold.seu` (idealfold/seu). Netlists:"]
    for c, p in netlists.items():
        L.append(f"- `{c}`: `{p}`")
    jobs = [jr.job for _, jrs in cells.values() for jr in jrs]
    short_job = next(j for j in jobs if not j.long)
    long_job = next((j for j in jobs if j.long), None)
    L += ["",
          "## Conditions",
          "",
          f"- Models: `libs.tech/combined/sky130.lib.spice`; conditions "
          + ", ".join(f"{n} ({s}, {t:g} C, {v:.2f} V)" for n, (s, t, v) in CONDITIONS.items()
                      if any(jr.job.condition == n for _, jrs in cells.values() for jr in jrs))
          + ".",
          f"- Latch written transparent with D = stored value, clock closes at "
          f"{deck.T_CLOSE * 1e9:g} ns, D flips to the complement at {deck.T_DFLIP * 1e9:g} ns "
          f"(worst case for leakage through the off TGs), strike at {deck.T_STRIKE * 1e9:g} ns. "
          f"Q drives one if12t unit inverter (n {deck.LOAD_WN}, p {deck.LOAD_WP} um).",
          f"- Pulse: double exponential, tau_rise {tau_r * 1e12:g} ps, "
          f"tau_fall {tau_f * 1e12:g} ps "
          f"(the values of section 2.2 of {PAPER_TITLE}; why: idealfold/seu/pulse.py). "
          f"Polarity: a node at 1 is "
          f"discharged (current out of it into VNB), a node at 0 is charged (current into it "
          f"from VPB); a pair gets on each node the polarity that upsets that node; both "
          f"nodes of a pair get the same charge at the same time.",
          f"- Charges (short windows): ladder {', '.join(_fc(q) for q in short_job.ladder)} fC; "
          f"the sweep is capped at {_fc(short_job.ladder[-1])} fC. Critical charge: geometric "
          f"bisection ({short_job.bisect_steps} steps) inside the first failing ladder bracket, "
          f"run for the cases that failed on the ladder.",
          *([f"- Long holds (100 us; Q also read at "
             f"{', '.join(_win(t) for t in long_job.judges[:-1])}): each charge costs a long "
             f"transient, so they run at {', '.join(_fc(q) for q in long_job.ladder)} fC, and "
             f"the cases whose Q is wrong at 100 us are bisected from "
             f"{_fc(long_job.floor)} fC ({long_job.bisect_steps} geometric steps); the table "
             f"assumes Q holds below the critical charge (the short-window ladder shows the "
             f"same cases' storage state charge by charge)."] if long_job else []),
          f"- Judged at the end of each window after the strike: Q held iff "
          f">= {1 - deck.VALID:.1f} VDD (stored 1) or <= {deck.VALID:.1f} VDD (stored 0).",
          "- Table entries: `>1000` = Q held at every charge up to the cap; a number = the "
          "critical charge in fC (Q held below it); `<=x` = an intermediate judge of a long "
          "hold (no bisection there): first failing ladder charge; `*` = Q held again at a "
          "higher ladder charge (not monotonic).",
          ""]
    for cell, (spec, jrs) in cells.items():
        L += [f"## {cell}", "",
              "Storage nodes: "
              f"{', '.join(('~' if n in spec.inverted else '') + n for n in spec.nodes)} "
              f"(`~`: holds the complement of D). Every node alone, then every pair.", ""]
        L += _cases_table(cell, jrs, None)
        short = [jr for jr in jrs if not jr.job.long]
        if short:
            L += ["", f"Storage state at the cap ({_fc(short[0].job.ladder[-1])} fC), "
                  f"10 ns after the strike, {short[0].job.condition}:", ""]
            L += _type_table(spec, short[0])
        for jr in (j for j in jrs if j.job.long):
            L += ["", f"Long hold, {jr.job.condition}: cases whose Q is wrong at "
                  f"{_win(jr.job.judges[-1])}:", ""]
            L += _long_table(jr)
        L.append("")
    if costs:
        L += [f"## Cost (the form of Table 1 in section 3 of {PAPER_TITLE})", ""] + \
            _cost_table(list(costs)) + [""]
    with atomic_write(path) as tmp:
        tmp.write_text("\n".join(L) + "\n")
