"""Series-parallel analysis of the pull-up / pull-down networks of a cell.

For each device we compute its *stack depth*: the number of devices in series
on the longest conducting path from its rail to the output node it drives,
counted through that device.  The networks are reduced by repeated series and
parallel merges; a network that does not reduce to a single rail-to-node edge
(a bridge) is rejected.
"""
from __future__ import annotations

from dataclasses import dataclass

from .spice import GROUND, POWER, RAILS, Subckt


@dataclass
class Edge:
    a: str
    b: str
    depth: dict  # device name -> depth within this edge
    length: int  # longest series length of the edge
    expr: tuple = None  # conduction condition: ('var',g) ('not',x) ('and',[..]) ('or',[..])

    @property
    def ends(self):
        return frozenset((self.a, self.b))


def _terminals(sub: Subckt) -> set:
    """Nets that must survive reduction: rails, ports, gate nets, and stage outputs
    (nets on both an nfet and a pfet channel, e.g. a keeper's output that only a
    transmission gate reads)."""
    t = set(RAILS) | set(sub.ports)
    t |= {d.gate for d in sub.devices}
    kinds = {}
    for d in sub.devices:
        for n in (d.drain, d.source):
            kinds.setdefault(n, set()).add(d.kind)
    t |= {n for n, k in kinds.items() if len(k) == 2}
    return t


def _join(op, parts):
    flat = []
    for p in parts:
        flat += p[1] if p[0] == op else [p]
    return (op, flat)


def _leaf(d):
    v = ("var", d.gate)
    return v if d.kind == "n" else ("not", v)


def _reduce(edges: list, terminals: set) -> list:
    changed = True
    while changed:
        changed = False
        # parallel merge
        groups = {}
        for e in edges:
            groups.setdefault(e.ends, []).append(e)
        if any(len(g) > 1 for g in groups.values()):
            edges = []
            for g in groups.values():
                e0 = g[0]
                if len(g) > 1:
                    depth = {}
                    for e in g:
                        depth.update(e.depth)
                    e0 = Edge(e0.a, e0.b, depth, max(e.length for e in g),
                              _join("or", [e.expr for e in g]))
                    changed = True
                edges.append(e0)
        # series merge at one internal node of degree 2
        deg = {}
        for e in edges:
            for n in (e.a, e.b):
                deg.setdefault(n, []).append(e)
        for node in sorted(deg):
            inc = deg[node]
            if node in terminals or len(inc) != 2 or inc[0] is inc[1]:
                continue
            e1, e2 = inc
            if e1.ends == e2.ends:
                continue  # a loop; parallel merge handles it next round
            o1 = e1.b if e1.a == node else e1.a
            o2 = e2.b if e2.a == node else e2.a
            depth = {k: v + e2.length for k, v in e1.depth.items()}
            depth.update({k: v + e1.length for k, v in e2.depth.items()})
            merged = Edge(o1, o2, depth, e1.length + e2.length,
                          _join("and", [e1.expr, e2.expr]))
            edges = [e for e in edges if e is not e1 and e is not e2] + [merged]
            changed = True
            break
    return edges


def networks(sub: Subckt, with_expr: bool = False) -> list:
    """Reduced networks as (kind, rail, node, {device: depth}) tuples
    (with a fifth element, the conduction expression, if with_expr).
    Pass devices between two driven nets come as (kind, None, None, {device: depth})
    (not with with_expr: they are not part of a rail-to-node function)."""
    terms = _terminals(sub)
    out = []
    for kind, rail in (("n", GROUND), ("p", POWER)):
        edges = [Edge(d.drain, d.source, {d.name: 1}, 1, _leaf(d))
                 for d in sub.devices if d.kind == kind]
        if not edges:
            continue
        red = _reduce(edges, terms)
        for e in red:
            if rail not in (e.a, e.b):
                # a pass device (transmission gate, pass transistor) joins two nets
                # that are ports, gate inputs or stage outputs; an edge between
                # internal stack nodes is a bridge that is not series-parallel
                if not all(x in terms for x in (e.a, e.b)):
                    raise ValueError(
                        f"{sub.name}: {kind}-network edge {e.a}-{e.b} "
                        f"({sorted(e.depth)}) is not series-parallel to {rail}")
                if with_expr:
                    continue
                item = (kind, None, None, dict(e.depth))
            else:
                node = e.b if e.a == rail else e.a
                item = (kind, rail, node, dict(e.depth))
            out.append(item + (e.expr,) if with_expr else item)
    return out


def stack_depths(sub: Subckt) -> dict:
    """device name -> stack depth between its rail and the node it drives."""
    res = {}
    for _kind, _rail, _node, depth in networks(sub):
        res.update(depth)
    missing = {d.name for d in sub.devices} - set(res)
    if missing:
        raise ValueError(f"{sub.name}: devices not on a rail path: {sorted(missing)}")
    return res


def driven_node(sub: Subckt) -> dict:
    """device name -> the (non-rail) node its network drives (None: a pass device)."""
    res = {}
    for _kind, _rail, node, depth in networks(sub):
        for k in depth:
            res[k] = node
    return res
