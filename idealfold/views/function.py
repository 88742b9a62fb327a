"""Switch-level evaluation of a transistor netlist.

Each transistor is a switch: an nfet conducts when its gate is 1, a pfet when
its gate is 0; an unknown gate ('x' or 'z') makes it "maybe" conducting.
A node's value is decided by the fixed nets (rails, inputs) it reaches through
conducting channels:

  '1' / '0'  only VPWR / only VGND is reachable (and no other through "maybe" switches)
  'x'        both rails are reachable (contention) or a maybe-path leads to the other value
  'z'        nothing is reachable (high impedance)

Internal nets are relaxed to a fixed point.  Nets that stay unknown because
they feed back on themselves (the cross-coupled tie in conb_1) are resolved by
trying every 0/1 assumption and keeping those where each assumed net is driven
strongly to its assumed value; a unique such state is taken.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from idealfold.sizing.spice import GROUND, POWER, RAILS, Subckt, parse, parse_text
from idealfold.sizing.topology import networks

RAIL_VALUES = {"VPWR": "1", "VPB": "1", "VGND": "0", "VNB": "0"}


def load(cell) -> Subckt:
    """A Subckt from a Subckt, a path, or netlist text."""
    if isinstance(cell, Subckt):
        return cell
    s = str(cell)
    if "\n" in s or s.lstrip().lower().startswith(".subckt"):
        return parse_text(s)
    return parse(Path(s))


def _conducts(kind, g):
    if g in ("x", "z"):
        return "maybe"
    on = (g == "1") if kind == "n" else (g == "0")
    return "on" if on else "off"


def _solve(sub: Subckt, fixed: dict, gates: dict) -> dict:
    """Value of every non-fixed channel net, given the gate values."""
    adj = {}
    for d in sub.devices:
        c = _conducts(d.kind, gates.get(d.gate, "x"))
        if c == "off":
            continue
        for a, b in ((d.drain, d.source), (d.source, d.drain)):
            adj.setdefault(a, []).append((b, c))
    nets = {n for d in sub.devices for n in (d.drain, d.source)} - set(fixed)
    res = {}
    for n in nets:
        strong, weak = set(), set()
        for want, bag in (("on", strong), (None, weak)):
            seen, stack = {n}, [n]
            while stack:
                u = stack.pop()
                for v, c in adj.get(u, ()):
                    if want and c != want:
                        continue
                    if v in fixed:
                        bag.add(fixed[v])
                        continue
                    if v not in seen:
                        seen.add(v)
                        stack.append(v)
        if not weak:
            res[n] = "z"
        elif len(strong) == 1 and weak == strong and strong <= {"0", "1"}:
            res[n] = next(iter(strong))
        else:
            res[n] = "x"
    return res


def evaluate(sub: Subckt, vector: dict) -> dict:
    """Values of all channel nets for one input vector {input: '0'/'1'}."""
    fixed = {r: RAIL_VALUES[r] for r in RAILS}
    fixed.update(vector)
    vals = {}
    for _ in range(len(sub.devices) + 2):
        new = _solve(sub, fixed, {**vals, **fixed})
        if new == vals:
            break
        vals = new
    # feedback nets that stayed unknown: try 0/1 assumptions
    gate_nets = {d.gate for d in sub.devices}
    loose = sorted(n for n, v in vals.items() if v == "x" and n in gate_nets)
    if loose:
        states = []
        for bits in itertools.product("01", repeat=len(loose)):
            guess = dict(zip(loose, bits))
            got = vals
            for _ in range(len(sub.devices) + 2):
                new = _solve(sub, fixed, {**got, **guess, **fixed})
                if new == got:
                    break
                got = new
            if all(got[n] == guess[n] for n in loose):
                states.append(got)
        if len(states) == 1:
            vals = states[0]
    return vals


@dataclass
class TruthTable:
    cell: str
    inputs: list
    outputs: list
    rows: list  # [(input bits str, {output: value})] in binary order, first input = MSB

    def __getitem__(self, bits: str) -> dict:
        return dict(self.rows)[bits]

    def column(self, out: str) -> str:
        return "".join(r[1][out] for r in self.rows)

    def is_combinational(self, out: str) -> bool:
        return set(self.column(out)) <= {"0", "1"}

    def format(self) -> str:
        head = " ".join(self.inputs) + " | " + " ".join(self.outputs)
        lines = [head]
        for bits, o in self.rows:
            lines.append(" ".join(b.rjust(len(n)) for b, n in zip(bits, self.inputs))
                         + " | " + " ".join(o[n].rjust(len(n)) for n in self.outputs))
        return "\n".join(lines)


def truth_table(subckt) -> TruthTable:
    sub = load(subckt)
    ins, outs = sub.inputs, sub.outputs
    rows = []
    for bits in itertools.product("01", repeat=len(ins)):
        vals = evaluate(sub, dict(zip(ins, bits)))
        rows.append(("".join(bits), {o: vals.get(o, "z") for o in outs}))
    return TruthTable(sub.name, ins, outs, rows)


# ------------------------------------------------------------ expressions
# Liberty-style strings: names, !, &, |, parentheses, constants 0/1.

def _simplify(e):
    op = e[0]
    if op == "not":
        inner = _simplify(e[1])
        return inner[1] if inner[0] == "not" else ("not", inner)
    if op in ("and", "or"):
        return (op, [_simplify(x) for x in e[1]])
    return e


def _subst(e, env):
    op = e[0]
    if op == "var":
        return _subst(env[e[1]], env) if e[1] in env else e
    if op == "not":
        return ("not", _subst(e[1], env))
    if op in ("and", "or"):
        return (op, [_subst(x, env) for x in e[1]])
    return e


def fmt(e, neg="!", and_="&", or_="|") -> str:
    op = e[0]
    if op == "var":
        return e[1]
    if op == "const":
        return e[1]
    if op == "not":
        s = fmt(e[1], neg, and_, or_)
        return neg + (s if e[1][0] in ("var", "const") else f"({s})")
    sep = and_ if op == "and" else or_
    parts = []
    for x in e[1]:
        s = fmt(x, neg, and_, or_)
        parts.append(f"({s})" if x[0] in ("and", "or") else s)
    return sep.join(sorted(parts, key=lambda p: (p.lstrip("!~("), p)))


_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def eval_expr(expr: str, env: dict) -> str:
    """Evaluate a Liberty-style expression (!, &, |, ^, ()) on 0/1 values."""
    py = []
    for name, const, op in _TOK.findall(expr):
        if name:
            py.append(f"({env[name] == '1'})")
        elif const:
            py.append("True" if const == "1" else "False")
        else:
            py.append({"!": " not ", "&": " and ", "|": " or ", "^": " != ",
                       "(": "(", ")": ")", "'": ""}.get(op, op) if op.strip() else "")
    return "1" if eval("".join(py), {"__builtins__": {}}) else "0"


def _qm_cover(ins, ones):
    """Sum-of-products for the minterm strings in ones (Quine-McCluskey + greedy)."""
    if not ones:
        return None
    n = len(ins)
    terms = set(ones)
    primes = set()
    while terms:
        nxt, used = set(), set()
        tl = sorted(terms)
        for a, b in itertools.combinations(tl, 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                nxt.add(a[:diff[0]] + "-" + a[diff[0] + 1:])
                used |= {a, b}
        primes |= terms - used
        terms = nxt

    def covers(p, m):
        return all(c == "-" or c == d for c, d in zip(p, m))

    left, chosen = set(ones), []
    for p in sorted(primes, key=lambda p: (-p.count("-"), p)):
        if any(covers(p, m) for m in left):
            chosen.append(p)
            left -= {m for m in left if covers(p, m)}
    # drop redundant primes
    for p in list(chosen):
        rest = [q for q in chosen if q != p]
        if all(any(covers(q, m) for q in rest) for m in ones):
            chosen = rest
    prods = []
    for p in chosen:
        lits = [("var", v) if c == "1" else ("not", ("var", v))
                for c, v in zip(p, ins) if c != "-"]
        prods.append(("const", "1") if not lits else lits[0] if len(lits) == 1 else ("and", lits))
    return prods[0] if len(prods) == 1 else ("or", prods)


def condition(table: TruthTable, out: str, value: str):
    """Expression tree true exactly for the input vectors where out == value."""
    ones = [b for b, o in table.rows if o[out] == value]
    if not table.inputs:
        return ("const", "1") if ones else None
    if len(ones) == len(table.rows):
        return ("const", "1")
    return _qm_cover(table.inputs, ones)


def function(subckt) -> dict:
    """{output: Liberty-style function string} for combinational outputs
    (those whose table holds only 0 and 1); None for the others.

    The string is derived structurally (output = !(pull-down condition), with
    internal stages substituted) and checked against the switch-level table;
    if that fails a minimised sum of products of the table is used."""
    sub = load(subckt)
    table = truth_table(sub)
    pd, pu = {}, {}
    for kind, _rail, node, _depth, expr in networks(sub, with_expr=True):
        (pd if kind == "n" else pu)[node] = expr
    env = {node: ("not", e) for node, e in pd.items() if node not in sub.inputs}
    res = {}
    for out in table.outputs:
        if not table.is_combinational(out):
            res[out] = None
            continue
        col = set(table.column(out))
        if not table.inputs or len(col) == 1:
            res[out] = col.pop()
            continue
        cand = None
        if out in pd:
            cand = fmt(_simplify(_subst(("not", pd[out]), env)))
            if any(eval_expr(cand, dict(zip(table.inputs, b))) != o[out]
                   for b, o in table.rows):
                cand = None
        res[out] = cand or fmt(_simplify(condition(table, out, "1")))
    return res
