"""timing_sense of every delay timing group of a Liberty file, judged two ways.

A timing group's `timing_sense` says which way the output moves when the related pin
moves: positive_unate (with it), negative_unate (against it), non_unate (either,
depending on the other inputs). For a three-state arc it is the pin's own direction
(positive_unate: the pin rising enables, or disables, the output), as in the kit's
libraries. The writer takes the senses from the switch-level truth table
(idealfold.views.arcs) or, for latches and flip-flops, from the pin's role
(idealfold.views.sequential); neither check below reads them from there.

The groups judged: every timing group whose timing_type is a delay arc
(`combinational`, also when the type is left out, `three_state_enable`,
`three_state_disable`, `rising_edge`, `falling_edge`, `clear`, `preset`), the default
group (no `when`) and every `when` group. Constraint groups (setup, hold, recovery,
removal, min_pulse_width) carry no sense and are not judged; any other timing_type is
an error. A group without timing_sense, with a value other than the three, or one
whose sense cannot be derived (the pin never moves the output, no simulation of it, a
simulated output that did not move rail to rail) is an error too, never a pass.

1. `function_problems(path, cell)` (the Liberty lint, idealfold.views.lint): the sense
   the cell's own Boolean description in the file gives. A logic cell: its output's
   `function` and `three_state`, every state of the other inputs that the group's
   `when` allows; the pin rising and falling in each (a data arc: the output driven
   after the edge and different before, 'z' or the other value: positive where it
   moves with the pin; three_state_enable/disable: 'z' before / after). A latch or
   flip-flop: its `ff`/`latch` group (clocked_on or enable, next_state or data_in,
   clear, preset) and the output's function (IQ or IQ_N): on a rising_edge or
   falling_edge arc the pin's active edge must be that edge, and the output moves
   wherever next_state / data_in differs from IQ; a clear drives IQ to 0 and a preset
   to 1 on the pin edge that makes their condition true; a latch's data arc follows
   data_in while enabled.
2. `sim_rows(lib_text, results)` (views-check, after the accuracy gate): the sense the
   characterisation's simulations show (idealfold.views.characterize, sequential).
   Logic cells: every state of every arc at the accuracy gate's five off-grid points,
   both edges: the pin's new value and the output's voltage at the edge's start and at
   the end of its window (a move of at least VDD / 2 either way, else the event is
   not classified); latches and flip-flops: every arc event of the arc deck at every
   table point (Q before and after). A state's sense is positive where every event of
   it moves the output with the pin, negative where every one moves it against, else
   non_unate; a `when` group must carry its state's, the default group the union of
   all states (all positive: positive_unate, all negative: negative_unate, else
   non_unate). A rising_edge / falling_edge group must also be simulated on that pin
   edge only. Every delay group of the file must be matched by a simulated arc (by
   related pin, timing_type and `when`), and every simulated arc state by a group.

    python3 -m idealfold.views.sense lib/*.lib     (the function term alone)
    python3 -m idealfold.views accuracy --lib lib/if12t__tt_025C_1v80.lib --corner tt
                                                  (the accuracy gate, then the simulation term)
"""
from __future__ import annotations

import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .function import eval_expr
from .liberty import Group, cell_block, parse

SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TYPES = ("combinational", "three_state_enable", "three_state_disable", "rising_edge",
               "falling_edge", "clear", "preset")
CONSTRAINT = re.compile(r"^(setup|hold|recovery|removal)_(rising|falling)$|^min_pulse_width$")
_EXPR = re.compile(r"^[A-Za-z0-9_!&|^()\s]+$")


def union(signs) -> str | None:
    """Sense of a set of event signs (True: the output moved with the pin): all True
    positive_unate, all False negative_unate, both non_unate, none None."""
    s = set(signs)
    if not s:
        return None
    return "positive_unate" if s == {True} else "negative_unate" if s == {False} \
        else "non_unate"


def timing_type(t: Group) -> str:
    return t.attrs.get("timing_type", "combinational")


def delay_groups(cell: Group) -> tuple[list, list]:
    """([(output pin, timing group)] of the delay arcs, [(arc label, problem)]) of a
    cell: a timing_type neither a delay arc nor a constraint is a problem."""
    out, bad = [], []
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            ty = timing_type(t)
            if ty in DELAY_TYPES:
                out.append((pin.args[0], t))
            elif not CONSTRAINT.match(ty):
                bad.append((label(pin.args[0], t), f"unknown timing_type {ty!r}"))
    return out, bad


def label(out: str, t: Group) -> str:
    """'B->Y combinational, default group' / '... group when "A&!C"'."""
    w = t.attrs.get("when")
    return (f"{t.attrs.get('related_pin')}->{out} {timing_type(t)}, "
            + (f'group when "{w}"' if w is not None else "default group"))


def written(t: Group) -> tuple[str | None, str | None]:
    """(the group's timing_sense, a problem): missing or unknown is a problem."""
    s = t.attrs.get("timing_sense")
    if s is None:
        return None, "has no timing_sense"
    if s not in SENSES:
        return None, f"has an unknown timing_sense {s!r}"
    return s, None


# ------------------------------------------------------------ 1. the function

def _ev(expr: str, env: dict) -> str:
    if not _EXPR.match(expr):
        raise ValueError(f"expression {expr!r} cannot be read")
    try:
        return eval_expr(expr, env)
    except KeyError as e:
        raise ValueError(f"expression {expr!r} names {e.args[0]}, not an input") from None
    except SyntaxError:
        raise ValueError(f"expression {expr!r} cannot be read") from None


def _sides(inputs: list, pin: str, when: str | None):
    """Every assignment of the inputs but pin that `when` allows."""
    others = [q for q in inputs if q != pin]
    for bits in itertools.product("01", repeat=len(others)):
        env = dict(zip(others, bits))
        if when is None or _ev(when, {**env, pin: "0"}) == "1":
            yield env


def _logic_signs(out: Group, inputs: list, pin: str, ty: str, when) -> set:
    f, z = out.attrs.get("function"), out.attrs.get("three_state")
    if f is None:
        raise ValueError("the output has no function")

    def value(env):
        return "z" if z is not None and _ev(z, env) == "1" else _ev(f, env)
    signs = set()
    for env in _sides(inputs, pin, when):
        lo, hi = value({**env, pin: "0"}), value({**env, pin: "1"})
        for before, after, rising in ((lo, hi, True), (hi, lo, False)):
            if ty == "combinational":
                if after in "01" and before != after:
                    signs.add((after == "1") == rising)
            elif ty == "three_state_enable":
                if before == "z" and after in "01":
                    signs.add(rising)
            elif ty == "three_state_disable":
                if before in "01" and after == "z":
                    signs.add(rising)
            else:
                raise ValueError(f"a {ty} arc in a cell without an ff or latch group")
    return signs


def _flips(expr: str, env: dict, pin: str) -> set:
    """The pin edges (True: rising) that make expr go from 0 to 1 in state env."""
    lo, hi = _ev(expr, {**env, pin: "0"}), _ev(expr, {**env, pin: "1"})
    return set() if lo == hi else {hi == "1"}


def _seq_signs(cell: Group, out: Group, inputs: list, pin: str, ty: str, when) -> set:
    groups = cell.sub("ff") + cell.sub("latch")
    if len(groups) != 1 or len(groups[0].args) != 2:
        raise ValueError(f"{len(groups)} ff/latch groups")
    g = groups[0]
    var, var_n = g.args
    pol = {var: True, var_n: False}.get(out.attrs.get("function", "").strip())
    if pol is None:
        raise ValueError(f"the output's function {out.attrs.get('function')!r} is neither "
                         f"{var} nor {var_n}")
    clock = g.attrs.get("clocked_on" if g.kind == "ff" else "enable")
    data = g.attrs.get("next_state" if g.kind == "ff" else "data_in")
    if clock is None or data is None:
        raise ValueError(f"the {g.kind} group has no clock or data expression")
    clear, preset = g.attrs.get("clear"), g.attrs.get("preset")

    def idle(env):    # neither clear nor preset active
        return all(e is None or _ev(e, env) == "0" for e in (clear, preset))
    signs = set()
    for env in _sides(inputs, pin, when):
        if ty in ("rising_edge", "falling_edge"):
            edges = _flips(clock, env, pin)
            if edges - {ty == "rising_edge"}:
                raise ValueError(f"the {g.kind}'s clock expression {clock!r} is active on "
                                 f"the other edge of {pin}")
            if not edges:
                continue
            after = {**env, pin: "1" if ty == "rising_edge" else "0"}
            for q in "01":
                nxt = _ev(data, {**after, var: q, var_n: "1" if q == "0" else "0"})
                if idle(after) and nxt != q:
                    # IQ goes to nxt on the pin's active edge; the output follows IQ
                    # (pol) or its inverse
                    signs.add(((nxt == "1") == pol) == (ty == "rising_edge"))
        elif ty in ("clear", "preset"):
            expr = clear if ty == "clear" else preset
            if expr is None:
                raise ValueError(f"a {ty} arc, and the {g.kind} group has no {ty}")
            for rising in _flips(expr, env, pin):
                # IQ to 0 (clear) or 1 (preset) on that pin edge
                signs.add(((ty == "preset") == pol) == rising)
        elif ty == "combinational" and g.kind == "latch":
            for q in "01":
                lo = {**env, pin: "0", var: q, var_n: "1" if q == "0" else "0"}
                hi = {**lo, pin: "1"}
                if all(_ev(clock, e) == "1" and idle(e) for e in (lo, hi)):
                    a, b = _ev(data, lo), _ev(data, hi)
                    if a != b:
                        signs.add((b == "1") == pol)
        else:
            raise ValueError(f"a {ty} arc in a cell with an {g.kind} group")
    return signs


def function_sense(cell: Group, out_name: str, t: Group) -> str:
    """The sense a delay group must carry by the cell's Boolean description (see the
    module notes); ValueError where it cannot be derived."""
    inputs = [p.args[0] for p in cell.sub("pin") if p.attrs.get("direction") == "input"]
    pin, ty, when = t.attrs.get("related_pin"), timing_type(t), t.attrs.get("when")
    if pin not in inputs:
        raise ValueError(f"related_pin {pin!r} is not an input")
    out = cell.one("pin", out_name)
    seq = bool(cell.sub("ff") or cell.sub("latch"))
    signs = (_seq_signs(cell, out, inputs, pin, ty, when) if seq
             else _logic_signs(out, inputs, pin, ty, when))
    s = union(signs)
    if s is None:
        raise ValueError(f"{pin} never moves the output "
                         + (f'when "{when}"' if when else "in any state"))
    return s


def function_problems(path, cell: Group) -> list:
    """Problems of one cell's delay groups against its Boolean description, each
    naming the file, cell, arc, group and both senses."""
    name = cell.args[0]
    where = f"{Path(path).name}: {name}"
    groups, bad = delay_groups(cell)
    out = [f"{where} {arc}: {b}" for arc, b in bad]
    for o, t in groups:
        got, prob = written(t)
        if prob:
            out.append(f"{where} {label(o, t)} {prob}")
            continue
        try:
            want = function_sense(cell, o, t)
        except (ValueError, KeyError) as e:
            out.append(f"{where} {label(o, t)}: timing_sense {got} cannot be judged "
                       f"against the function: {e}")
            continue
        if got != want:
            out.append(f"{where} {label(o, t)}: timing_sense {got}, the cell's function "
                       f"gives {want}")
    return out


def count_groups(lib: Group) -> tuple[int, int]:
    """(default, when) delay groups of a library."""
    d = w = 0
    for c in lib.sub("cell"):
        for _, t in delay_groups(c)[0]:
            if "when" in t.attrs:
                w += 1
            else:
                d += 1
    return d, w


# ------------------------------------------------------------ 2. the simulation

@dataclass
class Row:
    cell: str
    arc: str           # "B->Y combinational, default group"
    lib: str | None    # the timing_sense written
    sim: str | None    # the sense the simulation shows
    problem: str = ""
    events: int = 0    # simulated events behind sim

    @property
    def failed(self) -> bool:
        return bool(self.problem) or self.lib is None or self.sim is None or \
            self.lib != self.sim

    def text(self) -> str:
        if self.problem:
            return f"{self.cell} {self.arc}: {self.problem}"
        return (f"{self.cell} {self.arc}: timing_sense {self.lib}, simulation {self.sim} "
                f"({self.events} events)")


def move_sign(ty: str, move, vdd: float) -> bool | None:
    """True where one simulated event moves the output with the pin (a three-state
    arc: the pin rose), False against it; None where it cannot be classified (no
    record, a pin value that is no 0 or 1, an output that moved less than VDD / 2; a
    disable arc's record holds the pin alone: its event is the measured 10 % move
    toward the pull)."""
    if move is None or len(move) != 3:
        return None
    val, v0, v1 = move
    if str(val) not in ("0", "1"):
        return None
    rising = str(val) == "1"
    if ty == "three_state_disable":
        return rising
    if v0 is None or v1 is None or abs(v1 - v0) < 0.5 * vdd:
        return None
    return rising if ty == "three_state_enable" else (v1 > v0) == rising


def _sim_arcs(r: dict) -> list:
    """[(pin, out, type, [(when or None, [moves])])] of one characterised cell."""
    if "seq" in r:
        return [(a["pin"], r["outputs"][0], a["type"], [(None, a.get("moves"))])
                for a in r["arcs"]]
    out = []
    for acc in r.get("accuracy", []):
        states = [(st["when"], [m for e in sorted(st.get("moves") or {})
                                for m in st["moves"][e]] if st.get("moves") else None)
                  for st in acc["states"]]
        out.append((acc["pin"], acc["out"], acc["type"], states))
    return out


def cell_rows(cell: Group | None, r: dict, vdd: float) -> list:
    name = r["name"]
    sims = _sim_arcs(r)
    if cell is None:
        return [Row(name, "-", None, None, "cell missing from the library")] if sims else []
    groups, bad = delay_groups(cell)
    rows = [Row(name, arc, None, None, b) for arc, b in bad]
    used = set()
    for pin, out, ty, states in sims:
        mine = [(o, t) for o, t in groups if o == out and t.attrs.get("related_pin") == pin
                and timing_type(t) == ty]
        all_signs = []
        per_state = []
        for when, moves in states:
            signs = [move_sign(ty, m, vdd) for m in (moves or [])]
            if not signs or None in signs:
                per_state.append((when, None, len(signs)))
            else:
                per_state.append((when, union(signs), len(signs)))
                all_signs += signs
            if ty in ("rising_edge", "falling_edge") and moves:
                edges = sorted({"rising" if str(m[0]) == "1" else "falling"
                                for m in moves if m is not None})
                if edges != [ty.split("_")[0]]:
                    rows.append(Row(name, f"{pin}->{out} {ty}", None, None,
                                    f"simulated on the pin's {' and '.join(edges)} edge, "
                                    f"the group is {ty}"))
        unclassified = [w for w, s, _ in per_state if s is None]
        want_default = None if unclassified else union(all_signs)
        targets = [(None, want_default, sum(n for _, _, n in per_state))] + [
            (w, s, n) for w, s, n in per_state if w is not None]
        for when, want, n in targets:
            got = [(o, t) for o, t in mine if t.attrs.get("when") == when]
            what = (f"{pin}->{out} {ty}, "
                    + (f'group when "{when}"' if when is not None else "default group"))
            if len(got) != 1:
                rows.append(Row(name, what, None, want, f"{len(got)} such timing groups"))
                continue
            used.add(id(got[0][1]))
            lib, prob = written(got[0][1])
            if prob is None and want is None:
                prob = ("the simulation cannot classify it: "
                        + ("no simulated event" if not n else "an event whose output did not "
                           "move rail to rail, or without a record")
                        + (f" (states {unclassified})" if when is None and unclassified
                           and unclassified != [None] else ""))
            rows.append(Row(name, what, lib, want, prob or "", n))
    for o, t in groups:
        if id(t) not in used:
            rows.append(Row(name, label(o, t), t.attrs.get("timing_sense"), None,
                            "no simulated arc or state of the characterisation matches it"))
    return rows


def sim_rows(lib_text: str, results: list) -> list:
    """Rows of every delay group of a library text against the characterisation
    results of its corner (one per group, and one per unmatched group or state);
    every cell of the text must be among the results."""
    from .characterize import CORNER_INFO
    names = set(re.findall(r'\bcell\s*\(\s*"([^"]+)"\s*\)', lib_text))
    rows = []
    for r in results:
        names.discard(r["name"])
        block = cell_block(lib_text, r["name"])
        vdd = CORNER_INFO[r["corner"]][2]
        rows += cell_rows(parse(block) if block else None, r, vdd)
    for n in sorted(names):
        cell = parse(cell_block(lib_text, n))
        for o, t in delay_groups(cell)[0]:
            rows.append(Row(n, label(o, t), t.attrs.get("timing_sense"), None,
                            "cell not characterised"))
    return rows


def report(rows: list, path) -> tuple[list, list]:
    """(lines to print, failed rows): each failure, then a count."""
    fails = [r for r in rows if r.failed]
    lines = [f"FAIL timing_sense {Path(path).name}: {r.text()}" for r in fails]
    d = sum(1 for r in rows if "default group" in r.arc)
    w = sum(1 for r in rows if "group when" in r.arc)
    lines.append(f"timing_sense against the simulation ({Path(path).name}): {len(rows)} "
                 f"groups judged ({d} default, {w} when), "
                 + ("clean" if not fails else f"{len(fails)} FAIL"))
    return lines, fails


def function_report(path) -> tuple[list, int]:
    """(lines, problems) of the function term on one file: each problem as a FAIL line,
    then the count of delay groups judged."""
    lib = parse(Path(path).read_text())
    probs = [x for c in lib.sub("cell") for x in function_problems(path, c)]
    d, w = count_groups(lib)
    return [f"FAIL {x}" for x in probs] + [
        f"timing_sense against the function ({Path(path).name}): {d + w} groups judged "
        f"({d} default, {w} when), " + ("clean" if not probs else f"{len(probs)} FAIL")], \
        len(probs)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="timing_sense of every delay group against "
                                             "the cells' functions (the lint's term)")
    ap.add_argument("lib", nargs="+")
    a = ap.parse_args(argv)
    bad = 0
    for p in a.lib:
        lines, n = function_report(p)
        print("\n".join(lines))
        bad += n
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
