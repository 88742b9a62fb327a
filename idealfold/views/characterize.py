"""NLDM characterisation of the if12t cells with ngspice on Magic parasitic netlists.

Everything a cell needs at one corner runs in ONE ngspice process, on the bench of
cell instances that the sign-off shares (idealfold.checks.bench; the deck is built
by idealfold.views.cellbench, so `make check` and `make views` simulate it once):

- leakage: one `op` per group of input states (an instance per state);
- tables: for every (input slew, load) point of the table, one `tran` with one
  instance per stimulus (idealfold.views.arcs): every side-input state of every
  arc, both edges in one instance where they share a vector;
- input-pin internal power: one `tran` per slew, a toggle of each pin in a state
  that holds the output;
- accuracy points: the same stimuli at off-grid (slew, load) points, for the
  accuracy gate (idealfold.views.accuracy).

Tables: cell_rise/fall (50 %-50 %), rise/fall_transition (20-80 %; on a held output
that charge sharing may have moved before the edge, twice the 50 %-to-far-threshold
time, at every point of that stimulus), internal energy (VPWR energy minus
C_load VDD^2 / 2, as the kit), input pin capacitance (charge drawn by the input over
its edges at CAP_SLEW_INDEX and the smallest load, / VDD, in every state in which the
pin switches an output; rise_ and fall_capacitance the greatest of each edge over
those states, capacitance the greater of the two: `greatest_caps`), input internal
power (VPWR energy of a pin edge that does not switch the output), leakage per input
state.

Each arc state gets its own tables; the arc's default tables take, point by point,
the worst (largest) state of each table separately (delay, transition and energy).
Each state's accuracy record also keeps, for both edges at every accuracy point, the
pin's new value and the output's voltage at the edge's start and at the end of its
window (`moves`, a three-state disable: the pin's value alone): the way the output
moved in simulation, against which idealfold.views.sense judges the timing_sense.
Every value is written as simulated. A delay below 0 (at a slow input edge and a
light load the output crosses 50 % before the input does, as in the kit's own tables)
stays negative, and a row that dips as the load grows stays as it dipped; the result
counts both (`negative`, `dips`: information, printed by `make views`; the Liberty
lint judges the written tables, idealfold.views.lint).
A three_state_disable delay is measured with a 10 kOhm pull to the other rail at the
smallest load: input 50 % to the output moving 10 % of VDD; load-independent (a
constant row), transitions 0, as in the kit's ebufn tables. A slow input releases the
output before its own 50 % crossing, so these delays fall to 0 as the input slows.

Table indices (`table_index`): the kit's index_1 (input transition, ns) and index_2
(load, pF) of the matching sky130_fd_sc_hd cell (KIT_MATCH; inv_1's, or ebufn_1's for
a tri-state output, without a match), with the points of DENSE_SLEW and DENSE_LOAD
added where the tables curve most (see the accuracy gate).

Every event window is checked: the output must cross 50 % inside its window and
settle within 2 % of the rail before the next event; otherwise the window is
doubled and the deck run again (twice at most), then it is an error.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..checks._common import CheckError
from ..checks.bench import CORNERS as CORNER_INFO, Bench, Slot
from .arcs import analyse  # noqa: F401 (re-exported)
from .function import load

MODEL_NOTE = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
LEAK_FLOOR_A = 1e-15   # |I(VPWR)| below this is solver residue, not leakage
FAST_RAMP = 20e-12          # 0-100 % ramp of the stimulus steps that are not measured
PULL_OHM = 10e3             # disable-arc pull to the other rail
TMAX = 50e-12              # largest transient time step (s)
T0 = 0.1e-9                # first event
STEP_GAP = 0.25e-9         # window of a step (held output: only internal nodes move)
CAP_SLEW_INDEX = 2          # pin capacitance: measured at index_1[2] (53 ps)...
CAP_LOAD_INDEX = 0          # ... and the smallest load
# points added to the kit's indices: the arithmetic midpoints of these intervals
# (counted in the kit's 7-point index), where linear interpolation was farthest off
DENSE_SLEW = (3, 4, 5)
DENSE_LOAD = (2, 3, 4)
KIT_MATCH = {
    "inv_1": "inv_1", "inv_2": "inv_2", "inv_4": "inv_4", "inv_8": "inv_8",
    "buf_2": "buf_2", "buf_4": "buf_4", "buf_8": "buf_8",
    "nand2_1": "nand2_1", "nand3_1": "nand3_1", "nand4_1": "nand4_1",
    "nor2_1": "nor2_1", "nor3_1": "nor3_1",
    "nand2_2": "nand2_2", "nand2_4": "nand2_4", "nand2_8": "nand2_8",
    "nor2_2": "nor2_2", "nor2_4": "nor2_4", "nor2_8": "nor2_8",
    "aoi21_1": "a21oi_1", "aoi22_1": "a22oi_1", "aoi211_1": "a211oi_1",
    "oai21_1": "o21ai_1", "oai22_1": "o22ai_1", "oai211_1": "o211ai_1",
    "conb_1": "conb_1",
}
# cells of later releases with a kit cell of the same name and pins: their kit
# counterpart (datasheets, density report); their table indices are not the kit
# cell's (KIT_MATCH alone gives those), so pairing them changed no Liberty table
KIT_SAME = ("clkbuf_1", "clkbuf_2", "clkbuf_4", "clkbuf_8", "clkinv_1", "clkinv_2",
            "clkinv_4", "dlygate4sd3_1", "mux2_1", "mux2i_1", "dlxtp_1", "dfxtp_1",
            "dfxtp_2", "dfrtp_1", "dfrtp_2", "dfstp_1", "edfxtp_1", "diode_2", "xor2_1",
            "xnor2_1")
INDEX_FALLBACK = "inv_1"
INDEX_TRISTATE = "ebufn_1"


def short(name: str) -> str:
    return name.split("__", 1)[1] if "__" in name else name


def kit_name(cell: str) -> str | None:
    """The sky130_fd_sc_hd cell of the same function and drive, or None."""
    k = KIT_MATCH.get(short(cell)) or (short(cell) if short(cell) in KIT_SAME else None)
    return f"sky130_fd_sc_hd__{k}" if k else None


def kit_indices(cell: str, tristate: bool = False) -> tuple[list, list]:
    """(index_1, index_2) of the first cell_rise table of the matching kit cell (tt).
    Unmatched cells: inv_1, or ebufn_1 (the kit's tri-state buffer, smallest load
    2.8 fF) for cells with a high-impedance output."""
    from .liberty import kit_cell, table
    k = KIT_MATCH.get(short(cell))
    if not k or k == "conb_1":
        k = INDEX_TRISTATE if tristate else INDEX_FALLBACK
    kc = kit_cell(f"sky130_fd_sc_hd__{k}", "tt")
    for pin in kc.sub("pin"):
        for t in pin.sub("timing"):
            for tab in t.sub("cell_rise"):
                i1, i2, _ = table(tab)
                return i1, i2
    raise CheckError(f"no cell_rise table in the kit cell for {cell}")


def _dense(xs: list, spans) -> list:
    return sorted(xs + [round((xs[k] + xs[k + 1]) / 2, 7) for k in spans])


def table_index(cell: str, tristate: bool = False) -> tuple[list, list]:
    """The characterisation's (index_1, index_2): the kit's, densified."""
    i1, i2 = kit_indices(cell, tristate)
    return _dense(i1, DENSE_SLEW), _dense(i2, DENSE_LOAD)


def accuracy_points(i1: list, i2: list, every: bool = False) -> list:
    """Off-grid (slew, load) points for the accuracy gate: the middle of a table cell.
    By default five: the cell at the upper end of both axes' middle, then the four
    corner cells of the table (slowest input with the smallest and the largest load,
    fastest input with the smallest and the largest load), so that the gate reaches
    the table's edges; every=True: every table cell."""
    a1, b1 = len(i1) - 2, len(i2) - 2
    cells = ([(a, b) for a in range(len(i1) - 1) for b in range(len(i2) - 1)] if every
             else [(len(i1) // 2, len(i2) // 2), (a1, 0), (a1, b1), (0, 0), (0, b1)])
    return [(round((i1[a] + i1[a + 1]) / 2, 7), round((i2[b] + i2[b + 1]) / 2, 7))
            for a, b in cells]


def window(corner: str, slew_ns: float, load_pf: float, drive: int, factor: float = 1.0) -> float:
    """Seconds per event: the input ramp plus a generous settling time for the load."""
    t = 0.3e-9 + 1.2 * slew_ns * 1e-9 / 0.6 + 30e-9 * load_pf / drive
    return t * (1.7 if corner == "ss" else 1.0) * factor


def _drive(name: str) -> int:
    try:
        return int(short(name).rsplit("_", 1)[1])
    except (IndexError, ValueError):
        return 1


def _level(v: str, vdd: float) -> float:
    return vdd if v == "1" else 0.0


def event_times(st: dict, gap: float) -> list:
    """Start of each event of a stimulus, and the end of the last one. A step (which
    never switches the output) gets STEP_GAP, every other event a window of gap. The
    steps end at T0 + STEP_GAP * st["lead"] (the most steps of the cell's stimuli), so
    the measured edges of all stimuli coincide and share their time steps."""
    steps = sum(1 for e in st["events"] if e[2] == "step")
    t, out = T0 + STEP_GAP * (st.get("lead", steps) - steps), []
    for _, _, kind, _ in st["events"]:
        out.append(t)
        t += STEP_GAP if kind == "step" else gap
    return out + [t]


def _waves(b: Bench, st: dict, slew: float, gap: float) -> dict:
    """PWL points per input of a stimulus: v0, then each event at its time."""
    ramp = slew * 1e-9 / 0.6
    cur = dict(zip(b.inputs, st["v0"]))
    pts = {p: [(0.0, _level(cur[p], b.vdd))] for p in b.inputs}
    times = event_times(st, gap)
    for e, (p, val, kind, _) in enumerate(st["events"]):
        t = times[e]
        r = FAST_RAMP if kind == "step" else ramp
        pts[p] += [(t, _level(cur[p], b.vdd)), (t + r, _level(val, b.vdd))]
        cur[p] = val
    return pts


def _idle(b: Bench, st: dict) -> Slot:
    return Slot({p: [(0.0, _level(v, b.vdd))] for p, v in zip(b.inputs, st["v0"])})


def bench_width(info: dict) -> int:
    return max(1, len(info["stims"]))


class Plan:
    """What was measured where: the names of each (point, stimulus, event)."""

    def __init__(self):
        self.windows: dict = {}     # point key -> gap (s)
        self.events: list = []      # (point key, slot, stimulus index, event, kind, name)
        self.leak: list = []        # (state bits, name)


def add_characterisation(b: Bench, info: dict, i1: list, i2: list, points: list,
                         factor: float = 1.0) -> Plan:
    """Leakage, tables, input power and the accuracy points of one cell on bench b.
    points: [(slew ns, load pF)] off the grid."""
    plan = Plan()
    drive = _drive(info["name"])
    stims, vdd = info["stims"], b.vdd
    outs = info["outputs"]
    # leakage: one op per group of states, pulls off at each output's expected level
    tt, states = info["levels"], info["states"]
    for k in range(0, len(states), b.width):
        group = states[k:k + b.width]
        b.op([Slot({p: [(0.0, _level(v, vdd))] for p, v in zip(b.inputs, bits)},
                   level={o: _level(tt[bits].get(o, "0"), vdd) for o in outs})
              for bits in group])
        for j, bits in enumerate(group):
            name = f"lk{k + j}"
            b.let(name, f"i({b.vpwr(j)})")
            plan.leak.append((bits, name))
    if not stims:
        return plan
    # table points, then the accuracy points
    grid = [(f"t{s}_{li}", slew, load_, li == 0) for s, slew in enumerate(i1)
            for li, load_ in enumerate(i2)]
    grid += [(f"g{n}", slew, load_, None) for n, (slew, load_) in enumerate(points)]
    for key, slew, load_, first in grid:
        gap = window(b.corner, slew, load_, drive, factor)
        plan.windows[key] = gap
        slots, tstop, meas = [], T0 + gap, []
        for j, st in enumerate(stims):
            disable = st["pull"] is not None
            if disable and first is False:      # disable arcs: at the smallest load only
                slots.append(_idle(b, st))
                continue
            ld = i2[0] if disable else load_
            pull = {st["out"]: (PULL_OHM, _level(st["pull"], vdd))} if disable else {}
            slots.append(Slot(_waves(b, st, slew, gap), load={o: ld * 1e-12 for o in outs},
                              pull=pull))
            tstop = max(tstop, event_times(st, gap)[-1])
            meas.append((key, j, j, st, gap, first and slew == i1[CAP_SLEW_INDEX]))
        b.tran(slots, tstop, 1e-12, min(gap / 20, TMAX))
        for m in meas:
            _measure_stim(b, plan, *m)
    # input-pin internal power: each pin's toggle on an instance without a pull
    free = [j for j, st in enumerate(stims) if st["pull"] is None]
    pw = info.get("power_stims", [])
    if pw and not free:
        raise CheckError(f"{info['name']}: no instance without a pull for the input power")
    for s, slew in enumerate(i1 if pw else []):
        gap = window(b.corner, slew, i2[0], drive, factor)
        key = f"p{s}"
        for k in range(0, len(pw), len(free)):
            slots, meas = [_idle(b, st) for st in stims], []
            for n, st in enumerate(pw[k:k + len(free)]):
                j = free[n]
                slots[j] = Slot(_waves(b, st, slew, gap), load={o: i2[0] * 1e-12 for o in outs})
                meas.append((f"{key}_{k}", j, ("power", k + n), st, gap, False))
            plan.windows[f"{key}_{k}"] = gap
            b.tran(slots, T0 + 2 * gap, 1e-12, min(gap / 20, TMAX))
            for m in meas:
                _measure_stim(b, plan, *m)
    return plan


def _measure_stim(b: Bench, plan: Plan, key: str, j: int, sid, st: dict, gap: float,
                  caps: bool) -> None:
    vdd = b.vdd
    out = b.node_out(j, st["out"]) if st["out"] else None
    times = event_times(st, gap)
    for e, (p, val, kind, edge) in enumerate(st["events"]):
        if kind == "step":
            continue
        ts = times[e]
        m = f"x{key}_{j}_{e}"
        if kind == "power":
            b.measure(f"{m}e", f"integ i({b.vpwr(j)}) from={ts:.6g} to={ts + gap:.6g}")
        elif kind == "disable":
            sign = "-" if edge == "fall" else "+"
            b.control += [f"meas tran {m}s find v({out}) at={ts:.6g}",
                          f"let {m}t = {m}s {sign} {0.1 * vdd:.6g}"]
            b.measure(f"{m}d", f"when v({out})=$&{m}t cross=1 td={ts:.6g}")
        else:
            for nm, spec in crossings(m, out, vdd, edge, ts) + [
                    (f"{m}e", f"integ i({b.vpwr(j)}) from={ts:.6g} to={ts + gap:.6g}"),
                    (f"{m}f", f"find v({out}) at={ts + gap - 2e-12:.6g}"),
                    (f"{m}v", f"find v({out}) at={ts:.6g}")]:
                b.measure(nm, spec)
            if caps:
                b.measure(f"{m}q", f"integ i({b.src_in(j, p)}) from={ts:.6g} "
                                   f"to={ts + gap:.6g}")
        plan.events.append((key, j, sid, e, kind, m))


def crossings(m: str, node: str, vdd: float, edge: str, ts: float) -> list:
    """ngspice measures of an output edge that starts at ts: {m}d its 50 % crossing,
    {m}a and {m}b its 20 % and 80 % crossings. The far threshold is its first crossing
    after ts; the near one its LAST crossing between ts and the 50 % crossing: an input
    edge couples into the output and can push it just past the near threshold before the
    edge proper (xnor2_1 B->Y fall, A=1, ff, fastest input and smallest load: 1.55 V
    against 1.56 V at 0.451 ns, back to 1.62 V, then the fall through 1.56 V at 0.490 ns),
    and the first crossing would time that bump (77 ps against 38 ps)."""
    d = "rise" if edge == "rise" else "fall"
    near, far = ("a", "b") if edge == "rise" else ("b", "a")
    level = {"a": 0.2 * vdd, "b": 0.8 * vdd}
    return [(f"{m}d", f"when v({node})={vdd / 2:.6g} {d}=1 td={ts:.6g}"),
            (f"{m}{near}", f"when v({node})={level[near]:.6g} {d}=last from={ts:.6g} "
                           f"to=$&{m}d"),
            (f"{m}{far}", f"when v({node})={level[far]:.6g} {d}=1 td={ts:.6g}")]


def greatest_caps(c: dict) -> tuple:
    """(rise, fall) pF of a pin from the charges of its measured edges ({"rise": [..],
    "fall": [..]}, one value per state and stimulus): the greatest of each edge, the
    load the pin puts on its driver in its heaviest state (a transparent latch's D
    drives the storage node through the pass gate: dlxtp_1 7.7 fF against 2.0 fF
    closed); an edge never measured takes the other's."""
    r = max(c["rise"]) if c.get("rise") else None
    f = max(c["fall"]) if c.get("fall") else None
    if r is None and f is None:
        raise CheckError("a pin with no measured edge")
    return (r if r is not None else f, f if f is not None else r)


def dips(g: list) -> int:
    """How many rows of a table (one input slew each) fall somewhere as the load grows
    (counted, not changed: every value is written as simulated)."""
    return sum(1 for row in g if None not in row and any(b < a for a, b in zip(row, row[1:])))


def negatives(g: list) -> int:
    """How many values of a table are below 0 (written as simulated)."""
    return sum(1 for row in g for v in row if v is not None and v < 0)


def _grid(n1, n2):
    return [[None] * n2 for _ in range(n1)]


def collect(info: dict, got: dict, plan: Plan, vdd: float, i1: list, i2: list,
            points: list) -> tuple[dict, list]:
    """(results, problems) from the measured numbers; problems name windows too short."""
    n1, n2 = len(i1), len(i2)
    bad = []
    vals = {}   # (point key, stimulus, event) -> {"delay", "slew", "power"}
    caps = {}   # pin -> {"rise": [..], "fall": [..]}
    stims = info["stims"]
    power = {}  # pin -> {edge: [per slew]}
    for key, j, sid, e, kind, m in plan.events:
        gap = plan.windows[key]
        if kind == "power":
            st = info["power_stims"][sid[1]]
            v = got[f"{m}e"]
            if v is None:
                bad.append(f"power {st['pin']} point {key}: no energy")
                continue
            s = int(key[1:].split("_")[0])
            power.setdefault(st["pin"], {"rise": [None] * n1, "fall": [None] * n1})[
                st["events"][e][3]][s] = v * vdd * 1e12
            continue
        st = stims[sid]
        ts = event_times(st, gap)[e]
        p, val, _, edge = st["events"][e]
        slew = _point_slew(key, i1, points)
        ramp = slew * 1e-9 / 0.6
        if kind == "disable":
            t = got[f"{m}d"]
            if t is None or t > ts + gap:
                bad.append(f"{st['out']} {p} disable {key}: no 10 % move")
                continue
            # the move: the pin's new value; the output's levels are not kept (the
            # 10 % move toward the pull is the event)
            vals[(key, sid, e)] = {"delay": (t - ts - ramp / 2) * 1e9,
                                   "move": (val, None, None)}
            continue
        t50, t20, t80 = got[f"{m}d"], got[f"{m}a"], got[f"{m}b"]
        fin, energy, v0 = got[f"{m}f"], got[f"{m}e"], got[f"{m}v"]
        rise = edge == "rise"
        if None in (t50, fin, energy, v0) or t50 > ts + gap:
            bad.append(f"{st['out']} from {p} {key}: no {edge} crossing in window")
            continue
        if (v0 >= 0.5 * vdd) if rise else (v0 <= 0.5 * vdd):
            # the output has not settled from the previous event (a window too short
            # for a slow cell, e.g. the ~0.7 ns delay cell: run_cell retries with a
            # longer one) or a held value was lost; still so at 4x the window: an error
            bad.append(f"{st['out']} starts at {v0:.3f} V before its {edge} from {p} "
                       f"({key}): not settled or held value lost")
            continue
        if abs(fin - (vdd if rise else 0.0)) > 0.02 * vdd:
            bad.append(f"{st['out']} from {p} {key}: ends at {fin:.3f} V")
            continue
        near, far = (t20, t80) if rise else (t80, t20)
        if far is None or far > ts + gap:
            bad.append(f"{st['out']} from {p} {key}: no far slew crossing")
            continue
        held = any(ev[2] == "step" for ev in st["events"][:e])
        if held:
            # a held output may have moved past the near threshold by charge sharing
            # before the edge: the same measure (2 x 50 % -> far) at every point
            slew_ns = 2 * (far - t50) * 1e9
        elif near is None or (v0 >= 0.2 * vdd if rise else v0 <= 0.8 * vdd):
            bad.append(f"{st['out']} from {p} {key}: no near slew crossing")
            continue
        else:
            slew_ns = (far - near) * 1e9
        load_ = _point_load(key, i2, points)
        vals[(key, sid, e)] = {"delay": (t50 - ts - ramp / 2) * 1e9,
                               "slew": slew_ns,
                               "power": energy * vdd * 1e12 - 0.5 * load_ * vdd * vdd,
                               "move": (val, v0, fin)}
        q = got.get(f"{m}q")
        if q is not None:
            caps.setdefault(p, {"rise": [], "fall": []})["rise" if val == "1" else "fall"].append(
                abs(q) / vdd * 1e12)
    if bad:
        return {}, bad
    res = {"arcs": [], "pin_cap": {}, "pin_power": power, "accuracy": [],
           "negative": 0, "dips": 0}

    def tables(sid_e, kinds):
        out = {}
        for k in kinds:
            g = _grid(n1, n2)
            for s in range(n1):
                for li in range(n2):
                    v = vals.get((f"t{s}_{li}", *sid_e))
                    if v is None and stims[sid_e[0]]["pull"] is not None:
                        v = vals.get((f"t{s}_0", *sid_e))    # disable: load-independent
                    g[s][li] = None if v is None else v.get(k)
            if k in ("delay", "slew"):
                res["negative"] += negatives(g) if k == "delay" else 0
                res["dips"] += dips(g)
            out[k] = g
        return out

    def at_points(sid_e, k):   # one value of each accuracy point (None: not measured)
        return [(vals.get((f"g{n}", *sid_e)) or {}).get(k) for n in range(len(points))]
    for arc in info["arcs"]:
        kinds = ("delay",) if arc["type"] == "three_state_disable" else ("delay", "slew", "power")
        a = {"pin": arc["pin"], "out": arc["out"], "type": arc["type"], "sense": arc["sense"],
             "delay": {}, "slew": {}, "power": {}, "states": []}
        acc = {"pin": arc["pin"], "out": arc["out"], "type": arc["type"], "states": []}
        for st in arc["states"]:
            s = {"side": st["side"], "when": st["when"], "sense": st["sense"], "delay": {},
                 "slew": {}, "power": {}}
            sa = {"side": st["side"], "when": st["when"], "delay": {}, "slew": {}, "moves": {}}
            for edge, sid_e in sorted(st["edges"].items()):
                t = tables(sid_e, kinds)
                for k in kinds:
                    if any(x is None for row in t[k] for x in row):
                        return {}, [f"{arc['pin']}->{arc['out']} {edge}: missing {k} values"]
                    s[k][edge] = t[k]
                for k in ("delay", "slew"):
                    if k in kinds:
                        sa[k][edge] = at_points(sid_e, k)
                sa["moves"][edge] = at_points(sid_e, "move")
            a["states"].append(s)
            acc["states"].append(sa)
        for k in kinds:   # the default arc: the worst state, point by point
            for edge in sorted({e for s in a["states"] for e in s[k]}):
                grids = [s[k][edge] for s in a["states"] if edge in s[k]]
                a[k][edge] = [[max(g[i][j] for g in grids) for j in range(n2)]
                              for i in range(n1)]
        res["arcs"].append(a)
        res["accuracy"].append(acc)
    for p in info["inputs"]:
        c = caps.get(p)
        if not c:
            raise CheckError(f"{info['name']}: pin {p} has no measured edge (no arc)")
        res["pin_cap"][p] = greatest_caps(c)
    for p, v in power.items():
        if any(x is None for e in v.values() for x in e):
            return {}, [f"input power of {p}: missing values"]
    return res, []


def _point_slew(key: str, i1: list, points: list) -> float:
    if key[0] == "g":
        return points[int(key[1:])][0]
    return i1[int(key[1:].split("_")[0])]


def _point_load(key: str, i2: list, points: list) -> float:
    if key[0] == "g":
        return points[int(key[1:])][1]
    return i2[int(key[1:].split("_")[1])] if key[0] == "t" else i2[0]


def finish(info: dict, got: dict, plan: Plan, corner: str, i1, i2, points,
           width_um: float, height_um: float) -> tuple[dict, list]:
    """The characterisation result of one cell at one corner (or problems)."""
    vdd = CORNER_INFO[corner][2]
    res = {"name": info["name"], "inputs": info["inputs"], "outputs": info["outputs"],
           "function": info["function"], "three_state": info["three_state"],
           "area": round(width_um * height_um, 4), "width": width_um,
           "index_1": i1, "index_2": i2, "leakage": {}, "pin_cap": {}, "pin_power": {},
           "arcs": [], "accuracy": [], "accuracy_points": points, "negative": 0, "dips": 0,
           "kit": kit_name(info["name"]), "corner": corner}
    if info["stims"]:
        tabs, bad = collect(info, got, plan, vdd, i1, i2, points)
        if bad:
            return res, bad
        res.update(tabs)
    for bits, name in plan.leak:
        v = got[name]
        if v is None:
            raise CheckError(f"{info['name']}: no leakage value for {bits}")
        # below 1 fA the operating point carries only solver residue (ngspice's
        # abstol is 1 pA): such a current, of either sign, is leakage 0
        res["leakage"][bits] = 0.0 if abs(v) < LEAK_FLOOR_A else v * vdd * 1e9   # nW
    return res, []


def characterize_cell(netlist: str | Path, pex: str | Path | None, corner: str,
                      width_um: float, height_um: float = 4.08,
                      cache: str | Path | None = None, every_point: bool = False,
                      guesses: dict | None = None) -> dict:
    """One cell at one corner (the shared bench of idealfold.views.cellbench). guesses:
    where a latch's or flip-flop's constraint searches start (sequential.characterize_seq).
    The input capacitances take the greater of the stimuli's and of every static state's
    (with_static_caps)."""
    r = _characterize(netlist, pex, corner, width_um, height_um, cache, every_point, guesses)
    return with_static_caps(r, pex, corner, cache)


def with_static_caps(r: dict, pex, corner: str, cache=None) -> dict:
    """r with each input's (rise, fall) capacitance the greater of the characterisation
    stimuli's (kept as r["pin_cap_stimuli"]) and of the greatest state on the bench of
    idealfold.views.pincheck (every state of the other inputs held, outputs unloaded;
    kept as r["pin_cap_states"]). Either bench alone misses loads the other sees: the
    stimuli never hold dfrtp_1's CLK=0, D=1 while RESET_B rises (8.2 fF against 7.5 at
    tt), and a static state never opens dlxtp_1's latch on a Q that differs from D
    (GATE 6.2 fF against 5.7)."""
    if pex is None or not r.get("inputs"):
        return r
    from .pincheck import measure
    got = measure(pex, r["name"], r["inputs"], corner, cache=cache)
    states = {p: (max(x[1] for x in got[p]), max(x[2] for x in got[p])) for p in r["inputs"]}
    stim = dict(r["pin_cap"])
    return {**r, "pin_cap_stimuli": stim, "pin_cap_states": states,
            "pin_cap": {p: (max(stim[p][0], states[p][0]), max(stim[p][1], states[p][1]))
                        for p in r["inputs"]}}


def _characterize(netlist, pex, corner: str, width_um: float, height_um: float, cache,
                  every_point: bool, guesses) -> dict:
    from .cellbench import run_cell
    from .seqmodel import spec_for
    spec = spec_for(Path(netlist).stem)
    if spec is not None:   # latch or flip-flop (idealfold.views.sequential)
        from .sequential import characterize_seq
        return characterize_seq(pex, spec, corner, width_um, height_um, cache=cache,
                                guesses=guesses)
    if pex is not None and not load(netlist).devices:   # a drawn device: the antenna diode
        info = analyse(netlist)
        i1, i2 = table_index(info["name"])
        return {"name": info["name"], "inputs": info["inputs"], "outputs": [],
                "function": {}, "three_state": {},
                "area": round(width_um * height_um, 4), "width": width_um,
                "index_1": i1, "index_2": i2, "leakage": {"": 0.0},
                "pin_cap": pin_caps(info, pex, corner, i1[CAP_SLEW_INDEX], cache),
                "pin_power": {}, "arcs": [], "accuracy": [], "accuracy_points": [],
                "kit": kit_name(info["name"]), "corner": corner}
    if pex is None:   # no devices (tap, fill)
        info = analyse(netlist)
        i1, i2 = table_index(info["name"])
        return {"name": info["name"], "inputs": [], "outputs": info["outputs"],
                "function": info["function"], "three_state": {},
                "area": round(width_um * height_um, 4), "width": width_um,
                "index_1": i1, "index_2": i2, "leakage": {"": 0.0}, "pin_cap": {},
                "pin_power": {}, "arcs": [], "accuracy": [], "accuracy_points": [],
                "kit": kit_name(info["name"]), "corner": corner}
    return run_cell(netlist, pex, corner, cache, width_um, height_um,
                    every_point=every_point)["char"]


def _diode_units(text: str) -> str:
    """A transistor-free pex netlist for ngspice: Magic writes a diode's area and
    perimeter as area(um^2) x 1e12 and perim(um) x 1e6 (the kit's extraction rule,
    right for netgen); the kit's diode subckts take um^2 and um (scale=1u)."""
    import re
    from ..checks._common import spice_lines
    out = []
    for line in spice_lines(text):
        tok = line.split()
        if tok[0][0] in "XxMm" and len(tok) > 3 and "diode" in tok[3]:
            kv = dict(t.lower().split("=", 1) for t in tok[4:] if "=" in t)
            if set(kv) != {"area", "perim"}:
                raise CheckError(f"diode card without area/perim: {line}")
            line = " ".join(tok[:4]) + (f" area={float(kv['area']) / 1e12:.6g}"
                                        f" perim={float(kv['perim']) / 1e6:.6g}")
        elif tok[0][0] in "XxMm":
            raise CheckError(f"pin_caps: only diodes expected, not {line}")
        out.append(re.sub(r"\s+", " ", line))
    return "\n".join(out)


def pin_caps(info: dict, pex: str | Path, corner: str, slew_ns: float, cache=None) -> dict:
    """{pin: (rise, fall) pF} of a cell's inputs from the charge each draws: the pin
    ramps 0 -> VDD -> 0 (slew_ns 20-80 %), the other inputs at 0; C = Q / VDD. For
    a cell with inputs and no arcs (the antenna diode: junction capacitance), on the
    bench of idealfold.views.pincheck."""
    from .pincheck import measure
    got = measure(pex, info["name"], info["inputs"], corner, states=False, slew_ns=slew_ns,
                  cache=cache)
    return {pin: (v[0][1], v[0][2]) for pin, v in got.items()}


# ------------------------------------------------------------------ library

def _cell_width(gds: Path) -> tuple[float, float]:
    from .lef import read_layout
    lay = read_layout(gds, gds.stem)
    return lay.width / 1000, lay.height / 1000


def _char_job(args):
    netlist, pex, corner, w, h, cache, every, guesses = args
    t = time.perf_counter()
    r = characterize_cell(netlist, pex, corner, w, h, cache, every, guesses)
    return r, time.perf_counter() - t


def _pex_job(args):
    from ..checks.extract import shared_pex
    return str(shared_pex(*args))


def characterize_library(build: str | Path, cells_dir: str | Path, corners: list,
                         jobs: int = os.cpu_count() or 2, log=print,
                         every_point: bool = False, lib_dir: str | Path | None = None) -> dict:
    """{corner: [cell results]} for every build/gds/*.gds. Parasitic netlists come from
    build/pex (written by the sign-off; extracted here if missing or stale) and the
    simulated numbers from build/sim where the same deck ran before; lib_dir: the last
    Liberty files, whose constraint tables are where the searches start."""
    from ..checks.corners import require
    from .liberty import LIB_NAMES
    from .seqmodel import spec_for
    from .sequential import liberty_constraints
    require()       # every corner's conditions as the specification states them
    build, cells_dir = Path(build).resolve(), Path(cells_dir).resolve()
    gds = sorted(Path(build, "gds").glob("*.gds"))
    if not gds:
        raise CheckError(f"no GDS in {build / 'gds'}")
    cells = []
    for g in gds:
        net = cells_dir / f"{g.stem}.spice"
        if not net.is_file():
            raise CheckError(f"no netlist {net}")
        sub = load(net)
        # extracted: every cell with transistors, and one with an input but no
        # transistors (its device is drawn: the antenna diode)
        cells.append((g, net, bool(sub.devices or sub.inputs)))
    t0 = time.perf_counter()
    with ProcessPoolExecutor(jobs) as pool:
        pex = dict(zip([g.stem for g, _, d in cells if d],
                       pool.map(_pex_job, [(g, g.stem, build) for g, _, d in cells if d])))
        log(f"parasitic netlists of {len(pex)} cells in {time.perf_counter() - t0:.1f} s")
        last = {}   # corner -> the last Liberty text
        for c in corners if lib_dir else ():
            f = Path(lib_dir, f"{LIB_NAMES[c]}.lib")
            if f.is_file():
                last[c] = f.read_text()
        tasks = []
        for g, net, _ in cells:
            w, h = _cell_width(g)
            seq = spec_for(g.stem) is not None
            for c in corners:
                guesses = liberty_constraints(last[c], g.stem) if seq and c in last else None
                tasks.append((str(net), pex.get(g.stem), c, w, h, str(build / "sim"),
                              every_point, guesses))
        tasks.sort(key=lambda t: (-_cost(t[0]), t[0], t[2]))   # biggest decks first
        out = {c: [] for c in corners}
        for r, sec in pool.map(_char_job, tasks):
            out[r["corner"]].append(r)
            log(f"  {r['name']} {r['corner']}: {len(r['arcs'])} arcs, {sec:.1f} s")
    for c in corners:
        out[c].sort(key=lambda r: r["name"])
    return out


def _cost(netlist: str) -> int:
    sub = load(netlist)
    return len(sub.devices) * (2 ** len(sub.inputs)) + 10 * len(sub.inputs) * len(sub.devices)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="characterise the library; print JSON or time it")
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--corner", action="append", choices=sorted(CORNER_INFO))
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--json", help="write the raw results here")
    a = ap.parse_args(argv)
    t = time.perf_counter()
    res = characterize_library(a.build, a.cells, a.corner or sorted(CORNER_INFO), a.jobs)
    if a.json:
        Path(a.json).write_text(json.dumps(res, indent=1, sort_keys=True))
    print(f"timing: characterised {sum(len(v) for v in res.values())} cell corners in "
          f"{time.perf_counter() - t:.1f} s with {a.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
