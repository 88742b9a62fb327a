"""Switch-level evaluation of a transistor netlist, and port directions from it.

Each transistor is a switch: an nfet conducts when its gate is 1, a pfet when
its gate is 0; an unknown gate ('x' or 'z') makes it "maybe" conducting.
A node's value is decided by the fixed nets (rails, inputs) it reaches through
conducting channels:

  '1' / '0'  only VPWR / only VGND is reachable (and no other through "maybe" switches)
  'x'        both rails are reachable (contention) or a maybe-path leads to the other value
  'z'        nothing is reachable (high impedance)

Internal nets are relaxed to a fixed point.  Nets that stay unknown because
they feed back on themselves (the cross-coupled tie in conb_1, a latch's
loop) are resolved by trying every 0/1 assumption and keeping those where each
assumed net is driven strongly to its assumed value; a unique such state is taken.

Devices are anything with .kind ('n'/'p'), .drain, .gate and .source.
"""
from __future__ import annotations

import itertools

from ..limits import Count

RAIL_VALUES = {"VPWR": "1", "VPB": "1", "VGND": "0", "VNB": "0"}
MAX_LOOSE = 12   # feedback nets tried exhaustively (2**12 assumptions)
DIRECTION_STEPS = 131_072  # relaxations for the port directions of one netlist (README "Limits")


def _conducts(kind, g):
    if g in ("x", "z"):
        return "maybe"
    on = (g == "1") if kind == "n" else (g == "0")
    return "on" if on else "off"


def _solve(devices, fixed: dict, gates: dict) -> dict:
    """Value of every non-fixed channel net, given the gate values."""
    adj = {}
    for d in devices:
        c = _conducts(d.kind, gates.get(d.gate, "x"))
        if c == "off":
            continue
        for a, b in ((d.drain, d.source), (d.source, d.drain)):
            adj.setdefault(a, []).append((b, c))
    nets = {n for d in devices for n in (d.drain, d.source)} - set(fixed)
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


def _relax(devices, fixed: dict, start: dict, guess: dict | None = None,
           count=None) -> dict:
    """Iterate the channel values to a fixed point; `guess` pins some gate values.
    `count` (a limits.Count), if given, counts one step."""
    if count is not None:
        count.spend()
    vals, guess = start, guess or {}
    for _ in range(len(devices) + 2):
        new = _solve(devices, fixed, {**vals, **guess, **fixed})
        if new == vals:
            break
        vals = new
    return vals


def evaluate_devices(devices, vector: dict, count=None) -> dict:
    """Values of all channel nets for one input vector {input: '0'/'1'}; each
    relaxation is a step of `count` (a limits.Count), if given."""
    fixed = dict(RAIL_VALUES)
    fixed.update(vector)
    vals = _relax(devices, fixed, {}, count=count)
    # feedback nets that stayed unknown: try 0/1 assumptions
    gate_nets = {d.gate for d in devices}
    loose = sorted(n for n, v in vals.items() if v == "x" and n in gate_nets)
    if loose and len(loose) <= MAX_LOOSE:
        states = []
        for bits in itertools.product("01", repeat=len(loose)):
            guess = dict(zip(loose, bits))
            got = _relax(devices, fixed, vals, guess, count)
            if all(got.get(n) == guess[n] for n in loose):
                states.append(got)
        if len(states) == 1:
            vals = states[0]
    return vals


def _reaches_rail(devices, start: str, values: dict, stops: set) -> bool:
    """Is a rail reachable from `start` through channels that may conduct, without
    passing through a net of `stops` (the other signal ports, driven from outside)?"""
    seen, todo = {start}, [start]
    while todo:
        u = todo.pop()
        for d in devices:
            if u not in (d.drain, d.source) or _conducts(d.kind, values.get(d.gate, "x")) == "off":
                continue
            v = d.source if u == d.drain else d.drain
            if v in RAIL_VALUES:
                return True
            if v not in seen and v not in stops:
                seen.add(v)
                todo.append(v)
    return False


def port_directions(ports, devices, limit: int | None = None) -> tuple[list, list]:
    """(inputs, outputs) among the signal ports, decided by the switch-level model.

    A port is an output when, for some assignment of the other signal ports, a
    rail reaches it through channels that conduct (or may), not through another
    port; otherwise it is an input, whatever it touches: a gate (as in static
    CMOS) or only diffusion (the data pin of a transmission gate, the D of a
    latch).  A port that touches no diffusion is an input without evaluation.
    The assignments grow as 2**(signal ports - 1) a port: past `limit` relaxations
    in all (default DIRECTION_STEPS), limits.SearchLimit.
    """
    count = Count(DIRECTION_STEPS if limit is None else limit,
                  "the port-direction search (netlist.switch)", "relaxations",
                  "DIRECTION_STEPS")
    signal = [p for p in ports if p not in RAIL_VALUES]
    diff = {t for d in devices for t in (d.drain, d.source)}
    outputs = []
    for p in signal:
        if p not in diff:
            continue
        others = [q for q in signal if q != p]
        for bits in itertools.product("01", repeat=len(others)):
            vec = dict(zip(others, bits))
            values = {**RAIL_VALUES, **evaluate_devices(devices, vec, count), **vec}
            if _reaches_rail(devices, p, values, set(others)):
                outputs.append(p)
                break
    return [p for p in signal if p not in outputs], outputs
