"""Switch-level truth tables and Liberty-style functions of a transistor netlist.

The switch-level solver is idealfold.netlist.switch (shared with the netlist
stage, which decides port directions with it): a node is '1'/'0' when only
VPWR/VGND reaches it through conducting channels, 'x' on contention or doubt,
'z' when nothing reaches it; feedback loops are resolved by consistent guesses.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from idealfold.netlist.switch import RAIL_VALUES, evaluate_devices  # noqa: F401
from idealfold.sizing.spice import Subckt, parse, parse_text
from idealfold.sizing.topology import networks


def load(cell) -> Subckt:
    """A Subckt from a Subckt, a path, or netlist text; a composed cell's netlist
    (pieces) is flattened to its transistors."""
    if not isinstance(cell, (str, Path)):
        return cell
    s = str(cell)
    if "\n" in s or s.lstrip().lower().startswith(".subckt"):
        return parse_text(s)
    from idealfold.compose import is_composed, read_composed
    if is_composed(s):
        return read_composed(s).flat()
    return parse(Path(s))


def evaluate(sub: Subckt, vector: dict) -> dict:
    """Values of all channel nets for one input vector {input: '0'/'1'}."""
    return evaluate_devices(sub.devices, vector)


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
            try:
                if any(eval_expr(cand, dict(zip(table.inputs, b))) != o[out]
                       for b, o in table.rows):
                    cand = None
            except KeyError:    # an internal node reached through pass devices
                cand = None
        res[out] = cand or fmt(_simplify(condition(table, out, "1")))
    return res
