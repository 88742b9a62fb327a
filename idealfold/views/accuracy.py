"""Accuracy gate: every arc of every cell re-simulated off the table grid, against the
Liberty file's interpolation.

The characterisation (idealfold.views.characterize) simulates every stimulus also at
five off-grid (input slew, load) points, each the middle of a table cell
(`accuracy_points`): one in the middle of the table and one in each of its four corner
cells, so that the gate reaches the slowest and the fastest input and the smallest
and the largest load. `rows(lib_text, results)` compares, at every point, for every arc
of every cell and every edge:

- the default arc's cell_rise/cell_fall and rise/fall_transition, interpolated
  bilinearly at that point as STA tools do, with the WORST state's simulated value
  (the default arc must cover every state);
- each state's `when` arc with that state's own simulated value (a state whose
  `when` arc is missing from the file is a failure).

The error is (table - simulated) / simulated; a row fails when |table - simulated| is
above max(`tol` x |simulated|, `abs_ns`): 10 % either way, and at least 2 ps. The floor
is for the slow-input, light-load corner, where delays cross 0 (the output crosses 50 %
before the input does; written negative, as simulated) and 10 % of a 1-4 ps delay is
below what the table can hold between its points (ff, 37 logic cells: up to 1.6 ps
there, 0.5-1.5 ps off at 10-56 %); no middle point's simulated value is below 20 ps
(ff: 29.5 ps at the least), so there the floor changes no verdict. Disable arcs are
load-independent by construction (measured at the smallest load), so theirs is
compared at the point's slew and the smallest load. A disable delay falls through 0
as the input slows (a slow input releases the output before its own 50 % crossing), so
near that point a ratio to the simulated value means nothing: a disable row's error is
taken relative to the arc's delay at the fastest input (the table's first value)
instead.

    python3 -m idealfold.views accuracy --lib lib/if12t__tt_025C_1v80.lib --corner tt
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor

from dataclasses import dataclass

from .liberty import Group, bilinear, cell_block, parse, table

TOL = 0.10
ABS_NS = 0.002   # 2 ps: the floor where a delay crosses 0 (see the module notes)


@dataclass
class Row:
    cell: str
    arc: str         # "C1->Y" (combinational) or "CLK->Y three_state_enable"
    when: str        # "" for the default arc
    table: str       # cell_fall, rise_transition, ...
    sim: float | None
    lib: float | None
    problem: str = ""
    point: tuple = ()            # (input transition ns, load pF) where it was simulated
    scale: float | None = None   # the error's denominator, if not the simulated value
    judged: bool = False         # the row carries its own verdict (problem or none):
                                 # a latch's or flip-flop's table (idealfold.views.seqcheck)

    @property
    def err(self) -> float | None:
        if self.sim is None or self.lib is None:
            return None
        d = self.scale if self.scale is not None else self.sim
        if d == 0:
            return 0.0 if self.lib == self.sim else None
        return (self.lib - self.sim) / d

    def failed(self, tol: float = TOL, abs_ns: float = ABS_NS) -> bool:
        """Beyond max(tol x |denominator|, abs_ns) either way, or not compared."""
        if self.judged:
            return bool(self.problem)
        if self.problem or self.sim is None or self.lib is None:
            return True
        d = self.scale if self.scale is not None else self.sim
        return abs(self.lib - self.sim) > max(tol * abs(d), abs_ns)


def _groups(pin: Group, arc: dict) -> dict:
    """{when or "": timing group} of one arc in a Liberty pin group."""
    out = {}
    for t in pin.sub("timing"):
        if (t.attrs.get("related_pin") == arc["pin"]
                and t.attrs.get("timing_type", "combinational") == arc["type"]):
            out.setdefault(t.attrs.get("when", ""), t)
    return out


def cell_rows(lib_text: str, r: dict) -> list:
    """Rows of one characterised cell (a characterize result) against a library text."""
    name, out = r["name"], []
    if not r.get("accuracy"):
        return out
    block = cell_block(lib_text, name)
    if block is None:
        return [Row(name, "-", "", "-", None, None, "cell missing from the library")]
    cell = parse(block)
    i2 = r["index_2"]
    for n, (x1, x2) in enumerate(r["accuracy_points"]):
        for acc in r["accuracy"]:
            label = f"{acc['pin']}->{acc['out']}" + (
                "" if acc["type"] == "combinational" else f" {acc['type']}")
            pins = cell.sub("pin", acc["out"])
            groups = _groups(pins[0], acc) if pins else {}
            load = i2[0] if acc["type"] == "three_state_disable" else x2
            kinds = (("delay", "cell_{}"),) if acc["type"] == "three_state_disable" else (
                ("delay", "cell_{}"), ("slew", "{}_transition"))
            for kind, fmt in kinds:
                edges = sorted({e for st in acc["states"] for e in st[kind]})
                for edge in edges:
                    tab = fmt.format(edge)
                    sims = [st[kind][edge][n] for st in acc["states"] if edge in st[kind]]
                    worst = None if None in sims else max(sims)
                    scaled = acc["type"] == "three_state_disable"
                    out.append(_row(name, label, "", tab, worst, groups.get(""), x1, load,
                                    scaled))
                    for st in acc["states"]:
                        if st["when"] and edge in st[kind]:
                            out.append(_row(name, label, st["when"], tab, st[kind][edge][n],
                                            groups.get(st["when"]), x1, load, scaled))
    return out


def _row(cell, arc, when, tab, sim, group, x1, x2, scaled=False) -> Row:
    pt = (x1, x2)
    if group is None:
        return Row(cell, arc, when, tab, sim, None,
                   f"no {'`when : ' + when + '`' if when else 'default'} timing group", pt)
    g = group.sub(tab)
    if not g:
        return Row(cell, arc, when, tab, sim, None, f"no {tab} table", pt)
    if sim is None:
        return Row(cell, arc, when, tab, None, None, "not measured at the point", pt)
    i1, i2, rows = table(g[0])
    return Row(cell, arc, when, tab, sim, bilinear(i1, i2, rows, x1, x2), point=pt,
               scale=rows[0][0] if scaled else None)


def seq_rows(lib_text: str, r: dict, cache=None) -> list:
    """Rows of a latch or flip-flop: its clock->Q and constraint tables re-simulated
    off the grid and its Liberty group played against the sign-off sequence
    (idealfold.views.seqcheck, which judges each row with its own tolerances)."""
    from .seqcheck import check_seq_rows
    return [Row(cell, what, "", tab, sim, lib, err or "", judged=True)
            for cell, what, tab, sim, lib, err in
            check_seq_rows(lib_text, r["pex"], r["name"], r["corner"], cache=cache)]


def gate_rows(lib_texts: dict, results: dict, jobs: int = 1, cache=None) -> dict:
    """{corner: rows} of every cell of every corner. The combinational rows come from
    the characterisation's own off-grid runs; the latches' and flip-flops'
    re-simulations, the bulk of the time, run `jobs` processes at a time over all
    corners (cache: bench.run_ngspice's, so a second gate on the same files is quick)."""
    seq = [(c, i) for c in results for i, r in enumerate(results[c]) if "seq" in r]
    with ProcessPoolExecutor(max(1, min(jobs, len(seq) or 1))) as ex:
        futs = {k: ex.submit(seq_rows, lib_texts[k[0]], results[k[0]][k[1]], cache)
                for k in seq}
        return {c: [row for i, r in enumerate(results[c])
                    for row in (futs[(c, i)].result() if (c, i) in futs
                                else cell_rows(lib_texts[c], r))]
                for c in results}


def rows(lib_text: str, results: list, jobs: int = 1, cache=None) -> list:
    """Rows of one Liberty file's cells (gate_rows for one corner)."""
    return gate_rows({"": lib_text}, {"": results}, jobs, cache)[""]


def report(rs: list, corner: str, tol: float = TOL, states: bool = False) -> tuple[list, list]:
    """(lines to print, failed rows). Every default-arc row is printed (the `when`
    rows with states=True, and always when they fail), then per cell the largest and
    the mean |error| of all its rows, and the largest overall."""
    lines = [f"{'cell':20} {'arc @ input transition/load':44} {'table':16} {'sim ns':>9} {'lib ns':>9} {'err':>7}"]
    fails = [r for r in rs if r.failed(tol)]
    for r in rs:
        if r.when and not states and r not in fails:
            continue
        err = "" if r.err is None else f"{100 * r.err:+.1f}%"
        arc = r.arc + (f" [{r.when}]" if r.when else "") + (
            f" @{r.point[0]:.4g}ns/{1000 * r.point[1]:.3g}fF" if r.point else "")
        lines.append(f"{r.cell:20} {arc:44} {r.table:16} "
                     f"{'-' if r.sim is None else format(r.sim, '9.4f')} "
                     f"{'-' if r.lib is None else format(r.lib, '9.4f')} {err:>7}"
                     + (f"  FAIL {r.problem}" if r in fails else ""))
    lines.append(f"per cell ({corner}): largest and mean |error| over all arcs, states, "
                 "tables")
    by: dict = {}
    for r in rs:
        if r.err is not None:
            by.setdefault(r.cell, []).append(abs(r.err))
    for c, v in by.items():
        lines.append(f"  {c:20} max {100 * max(v):5.1f} %  mean {100 * sum(v) / len(v):5.1f} %"
                     f"  ({len(v)} values)")
    allv = [x for v in by.values() for x in v]
    lines.append(f"accuracy gate ({corner}, bound {100 * tol:.0f} % or {1000 * ABS_NS:g} ps): "
                 f"{len(rs)} values, "
                 + (f"largest {100 * max(allv):.1f} %, mean {100 * sum(allv) / len(allv):.1f} %"
                    if allv else "none")
                 + (": clean" if not fails else f": {len(fails)} FAIL"))
    return lines, fails
