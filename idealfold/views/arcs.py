"""Timing arcs, their side-input states and the measurement stimuli of a cell, from
its switch-level truth table (idealfold.views.function). No simulation here.

`analyse(netlist)` returns the pins, the Liberty `function` / `three_state` strings,
the leakage states, the arcs and the stimuli that idealfold.views.characterize
simulates:

- A pin in the support of the output function is a data pin; its arc is
  `combinational`. EVERY side-input state that sensitises it is an arc state: the
  output must follow the pin with the other inputs held. A stack can be fastest in
  one state and slowest in another, so the Liberty default arc carries the worst
  state per table point and each state is also written as a `when` arc.
- Outputs whose table holds 'z' get `function` (minimised with z/x as don't care)
  and `three_state`. A data edge may start from 'z': the output is first charged to
  the opposite value through single-input steps that never drive the new value (a
  held output, as in a C-element). Pins outside the function's support get
  `three_state_enable` arcs (z -> driven) and `three_state_disable` arcs (driven ->
  z). Edges that start or end in 'x' (contention) are not used.
- Input-pin internal power: for every pin, the first side state (binary order) in
  which the pin toggles and every output stays at the same 0 or 1 (the kit gives its
  multi-input cells these `power_inputs` tables; an inverter's or buffer's input
  always switches the output, so it has none, as in the kit). Cells with 'z' or 'x'
  outputs get none.

A stimulus is {"out", "pull", "v0", "events": [(pin, new value, kind, edge)]},
kind "main" (measured delay/transition/energy), "disable" (measured 10 % move) or
"step" (not measured); a power stimulus ("power_stims") toggles its pin up and down
with kind "power" (input energy only) and runs on a main stimulus's instance. An arc is
{"pin", "out", "type", "sense", "edges": {edge}, "states": [{"side", "when", "sense",
"edges": {edge: (stimulus, event)}}]}; "side" is the other inputs' bits (in input
order, the pin left out), "when" the Liberty condition (None for an arc with one state);
the arc's "sense" covers all its states, a state's "sense" that state alone (the
sense of its `when` group: S->X of mux2_1 is non_unate, positive_unate when !A0&A1).
"""
from __future__ import annotations

import itertools
from collections import deque

from .function import fmt, function as switch_function, load, truth_table


def _cubes(n):
    return ("".join(c) for c in itertools.product("01-", repeat=n))


def _covers(cube, m):
    return all(c == "-" or c == b for c, b in zip(cube, m))


def cover(names: list, ones: set, zeros: set):
    """Expression tree (function.fmt form) true on ones, false on zeros, the rest
    don't care: greedy cover by the largest cubes that hold no zero, in a fixed order."""
    if not ones:
        return ("const", "0")
    if not zeros:
        return ("const", "1")
    ok = [c for c in _cubes(len(names)) if not any(_covers(c, z) for z in zeros)]
    primes = [c for c in ok if not any(o != c and all(a == "-" or a == b for a, b in zip(o, c))
                                        for o in ok)]
    primes.sort(key=lambda c: (-c.count("-"), c))
    left, chosen = set(ones), []
    while left:
        best = min(primes, key=lambda c: (-sum(_covers(c, m) for m in left), -c.count("-"),
                                          [ch == "-" for ch in c], c))
        chosen.append(best)
        left -= {m for m in left if _covers(best, m)}
    prods = []
    for c in sorted(chosen):
        lits = [("var", v) if b == "1" else ("not", ("var", v))
                for b, v in zip(c, names) if b != "-"]
        prods.append(lits[0] if len(lits) == 1 else ("and", lits))
    return prods[0] if len(prods) == 1 else ("or", prods)


def _support(tree) -> set:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "not":
        return _support(tree[1])
    if tree[0] in ("and", "or"):
        return set().union(*(_support(x) for x in tree[1]))
    return set()


def when(side: str, pins: list) -> str:
    """Liberty condition of a side state: "A1&!A2&B1"."""
    return "&".join(p if b == "1" else "!" + p for p, b in zip(pins, side))


def sdf_cond(side: str, pins: list) -> str:
    """The same condition as SDF/Verilog writes it: "A1==1'b1 && A2==1'b0"."""
    return " && ".join(f"{p}==1'b{b}" for p, b in zip(pins, side))


def analyse(netlist) -> dict:
    """Pins, functions, three_state strings, arcs with their states, and stimuli."""
    sub = load(netlist)
    ins, outs = sub.inputs, sub.outputs
    tt = truth_table(sub)
    F = {o: {bits: v[o] for bits, v in tt.rows} for o in outs}
    funcs = switch_function(sub) if ins else {o: tt.rows[0][1][o] if tt.rows else None
                                              for o in outs}
    three, data = {}, {}
    for o in outs:
        col = F[o]
        if funcs.get(o) is None:
            ones = {b for b, v in col.items() if v == "1"}
            zeros = {b for b, v in col.items() if v == "0"}
            tree = cover(ins, ones, zeros)
            funcs[o] = fmt(tree)
            driven = cover(ins, ones | zeros, {b for b, v in col.items() if v == "z"})
            three[o] = "!(" + fmt(driven) + ")"
            # data pins: the function's support, and every pin that alone explains
            # the driven values (Y = P or Y = !P on all of them), e.g. A, B, C of
            # the C-element; the other pins only enable or disable the output
            data[o] = _support(tree) | {
                p for i, p in enumerate(ins)
                if all(b[i] == v for b, v in col.items() if v in "01")
                or all(b[i] != v for b, v in col.items() if v in "01")}
        else:
            data[o] = set(ins)
    stims, arcs = [], []
    for o in outs:
        for p in ins:
            arcs += _pin_arcs(ins, F[o], p, o, p in data[o], stims)
    states = [b for b, _ in tt.rows if all(F[o][b] != "x" for o in outs)] if ins else [""]
    lead = max([sum(1 for e in st["events"] if e[2] == "step") for st in stims] or [0])
    for st in stims:
        st["lead"] = lead
    return {"name": sub.name, "inputs": ins, "outputs": outs, "function": funcs,
            "three_state": three, "stims": stims, "arcs": arcs, "states": states,
            "power_stims": _power_stims(ins, F),
            "levels": {b: {o: F[o][b] for o in outs} for b in states}}


def _flip(bits: str, i: int) -> str:
    return bits[:i] + ("1" if bits[i] == "0" else "0") + bits[i + 1:]


def _side(bits: str, k: int) -> str:
    return bits[:k] + bits[k + 1:]


def _precharge(col: dict, before: str, held: str):
    """Single-input steps from a vector that drives `held` to `before` (a 'z'
    vector), through 'z' vectors only. None if there is no such path."""
    if col[before] == held:
        return [before]
    prev = {before: None}
    q = deque([before])
    while q:
        u = q.popleft()
        for i in range(len(u)):
            v = _flip(u, i)
            if v in prev:
                continue
            if col[v] == held:
                prev[v] = u
                path = [v]
                while path[-1] != before:
                    path.append(prev[path[-1]])
                return path
            if col[v] == "z":
                prev[v] = u
                q.append(v)
    return None


def _candidates(ins, col, p, is_data):
    """{(type, out edge): {side: (rank, path, after, pin rises)}} and the senses seen:
    every side state, each with its best stimulus (direct toggle first, then the
    shortest precharge path)."""
    k = ins.index(p)
    cands, sense = {}, set()
    for bits in sorted(col):
        if bits[k] != "0":
            continue
        for a, b in ((bits, _flip(bits, k)), (_flip(bits, k), bits)):
            before, after = col[a], col[b]
            pin_rise = b[k] == "1"
            if "x" in (before, after) or before == after:
                continue
            if is_data and after in "01":
                typ = "combinational"
                if before not in ("z", "1" if after == "0" else "0"):
                    continue
                sense.add("positive" if (after == "1") == pin_rise else "negative")
                edge = "rise" if after == "1" else "fall"
                held = "0" if after == "1" else "1"
            elif not is_data and before == "z" and after in "01":
                typ, edge = "three_state_enable", "rise" if after == "1" else "fall"
                held = "0" if after == "1" else "1"
            elif not is_data and after == "z":
                typ, edge, held = "three_state_disable", "rise" if before == "0" else "fall", None
            else:
                continue
            direct = before != "z"
            path = [a] if direct or held is None else _precharge(col, a, held)
            if path is None:
                continue
            side = _side(a, k)
            rank = (0 if direct else 1, len(path), side)
            got = cands.setdefault((typ, edge), {})
            if side not in got or rank < got[side][0]:
                got[side] = (rank, path, b, pin_rise)
    return cands, sense


def _pin_arcs(ins, col, p, o, is_data, stims) -> list:
    """Arcs of pin p to output o, one state per sensitising side state; appends the
    stimuli to stims."""
    k = ins.index(p)
    others = [q for q in ins if q != p]
    cands, sense = _candidates(ins, col, p, is_data)
    out = []
    for typ in ("combinational", "three_state_enable", "three_state_disable"):
        edges = {e: cands[(typ, e)] for e in ("rise", "fall") if (typ, e) in cands}
        if not edges:
            continue
        pin_edges = {c[3] for v in edges.values() for c in v.values()}
        if typ == "combinational":
            s = sense.pop() + "_unate" if len(sense) == 1 else "non_unate"
        else:
            s = ("positive_unate" if pin_edges == {True} else "negative_unate"
                 if pin_edges == {False} else "non_unate")
        sides = sorted({sd for v in edges.values() for sd in v})
        arc = {"pin": p, "out": o, "type": typ, "sense": s, "edges": set(edges),
               "states": []}
        for side in sides:
            r, f = edges.get("rise", {}).get(side), edges.get("fall", {}).get(side)
            st = {"side": side, "when": None, "edges": {},
                  "sense": _state_sense(typ, [(e, c) for e, c in (("rise", r), ("fall", f))
                                              if c is not None])}
            # one instance for both edges when both are direct toggles of one vector
            if (typ == "combinational" and r and f and len(r[1]) == 1 and len(f[1]) == 1
                    and r[1][0] == f[2] and f[1][0] == r[2]):
                first, second = (r, f) if r[3] else (f, r)   # input rising first
                idx = len(stims)
                stims.append({"out": o, "pull": None, "v0": first[1][0], "events": [
                    (p, first[2][k], "main", "rise" if first is r else "fall"),
                    (p, second[2][k], "main", "rise" if second is r else "fall")]})
                st["edges"] = {"rise": (idx, 0 if first is r else 1),
                               "fall": (idx, 0 if first is f else 1)}
            else:
                for e, c in (("rise", r), ("fall", f)):
                    if c is None:
                        continue
                    _, path, after_vec, _ = c
                    events = []
                    for u, v in zip(path, path[1:]):
                        i = next(j for j in range(len(u)) if u[j] != v[j])
                        events.append((ins[i], v[i], "step", None))
                    events.append((p, after_vec[k], "disable" if typ == "three_state_disable"
                                   else "main", e))
                    pull = None
                    if typ == "three_state_disable":
                        pull = "0" if e == "fall" else "1"   # 1->Z pulled down, 0->Z pulled up
                    idx = len(stims)
                    stims.append({"out": o, "pull": pull, "v0": path[0], "events": events})
                    st["edges"][e] = (idx, len(events) - 1)
            arc["states"].append(st)
        if len(arc["states"]) > 1:
            for st in arc["states"]:
                st["when"] = when(st["side"], others)
        out.append(arc)
    return out


def _state_sense(typ: str, got: list) -> str:
    """The sense of one side state from its (output edge, candidate) pairs: a data arc
    is positive where the output moves with the pin, a three-state arc where the pin
    rises; both ways in one state (not seen in a binary truth table) is non_unate."""
    pos = {(e == "rise") == c[3] if typ == "combinational" else c[3] for e, c in got}
    return ("positive_unate" if pos == {True} else "negative_unate" if pos == {False}
            else "non_unate")


def _power_stims(ins, F) -> list:
    """Stimuli for the input-pin internal power: for each pin, the first side state (in
    binary order) in which the pin toggles and every output holds the same 0 or 1.
    Only for cells whose outputs are always driven (no 'z' or 'x' anywhere)."""
    if not ins or any(v not in "01" for col in F.values() for v in col.values()):
        return []
    got = []
    for k, p in enumerate(ins):
        for side in ("".join(b) for b in itertools.product("01", repeat=len(ins) - 1)):
            lo, hi = side[:k] + "0" + side[k:], side[:k] + "1" + side[k:]
            if all(F[o][lo] == F[o][hi] for o in F):
                got.append({"pin": p, "side": side, "out": None, "pull": None, "v0": lo,
                            "events": [(p, "1", "power", "rise"), (p, "0", "power", "fall")]})
                break
    return got
