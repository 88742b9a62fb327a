"""Liberty characterisation of the sequential cells (latches and flip-flops) with
ngspice on their parasitic (or schematic) netlists.

    characterize_seq(netlist, spec, corner, width_um) -> result dict
    seq_cell_text(result) -> Liberty lines of the cell (latch/ff group, arcs,
                             constraints, power, leakage)

What the cell does comes from idealfold.views.seqmodel (SeqSpec, SeqModel): the
stimuli below are written as input events, and the model says what Q must do.

Indices. Delay, transition and power tables use the index_1 (input transition,
ns) and index_2 (load, pF) of the matching kit cell's CLK->Q table in the kit's
tt Liberty (dlxtp_1 for the latches, dfxtp_1/dfrtp_1/dfstp_1/edfxtp_1 for the
flip-flops), index_1 with the points of characterize.DENSE_SLEW added as the logic
cells' (without them hldut_1's clock arc at ff missed the interpolation in the
slowest-input, lightest-load table cell by 10.7 %: 30.0 ps against 33.6 ps);
constraint tables use that cell's vio_3_3_1 indices (related pin
transition x constrained pin transition) and min_pulse_width its
constraint_3_0_1 index, as the kit does.

Deck 1 (arcs, one ngspice process): one cell instance per stimulus, the slews and
loads `alter`ed, one transient each (as idealfold.views.characterize):
  - ff:    CLK->Q rise and fall (rising_edge, non_unate); RESET_B->Q fall (clear)
           and SET_B->Q rise (preset);
  - latch: GATE->Q rise and fall (rising_edge: the opening edge), D->Q rise and
           fall while open (combinational, positive_unate);
  - for each arc, every event's pin value and Q before and after it, at every table
    point (`moves`: what idealfold.views.sense judges the timing_sense against);
  - output internal power for each of these arcs: VPWR energy over the window minus
    C_load VDD^2 / 2 (the convention of idealfold.views.characterize); every delay
    and transition written as simulated, as the logic cells' (rows that dip as the
    load grows are counted in `dips`, not changed);
  - input pin internal power (power_inputs_1) with Q still (a deck of its own, at
    the smallest load only: a deck's time step follows all its instances): the clock pin both
    edges (mean over a stored 0 and 1, D equal to Q), D (and DE) toggling with
    the clock/enable closed for a latch, clock low for a flip-flop (master
    open), RESET_B/SET_B both edges with Q already at the forced value;
  - input capacitance: charge drawn by the pin over its edges at index_1[2]
    and the smallest load, / VDD, the greatest over the stimuli that move the pin
    (every state: a latch's D open and closed; characterize.greatest_caps);
  - leakage of every reachable (inputs, Q) state: one instance per state brought
    there by fast edges, then a transient with Gear integration, I(VPWR) at its
    end (trapezoidal integration rings at the uA level there; Gear gives the
    operating-point current to all printed digits; checked on tc_dlxtp_1), LEAK_QUIET_S
    after the last edge: the floating inner nodes of the clocked stages settle over
    microseconds (dfrtp_1 tt: 6-24 nW 10 ns after, 1.6-3.5 nW after 100 us and 1 ms,
    within 0.4 %; hldut_1 CLK&!D&!Q -34.9 nW at 10 ns, 0.56 nW at 100 us).
Decks 3.. (constraints; one ngspice process a search, `jobs` at a time): one instance
per (problem, slew pair), Q loaded with index_2[CONSTRAINT_LOAD_INDEX]; every problem
is a number x (setup, hold, recovery or removal offset, or pulse width) with the cell
passing for x above the constraint, searched on a grid of GRID steps over its bracket
(X_RANGE_NS). ngspice runs x = hi (the reference delay; must pass), then the ends of
a bracket (the upper must pass, the lower fail) and bisects it in its control block
to adjacent grid points. The bracket is the whole grid (14 transients), or, where the
last Liberty has the value (`guesses`), the two grid points at it (passing) and just
below it (failing): 3 transients when the value holds, the whole grid after it when
not. Both end on the same grid point wherever the verdict changes once over x, so the
result does not depend on the guess (dfxtp_1 tt, 42 searches: equal; 46.6 s on one
core over the whole grid, 29.6 s from brackets of 8 grid steps either side of the
guess). The accuracy gate's guesses are interpolated, off the grid: GATE_WINDOW_NS
either side (the table's bilinear value near its corners was within 1.3 ps of the
simulated setup/hold/recovery/removal and 7 ps of the pulse widths: dfrtp_1 tt).
Criterion (the kit's violation_delay_degrade_pct 10):
  - where the ideal outcome changes Q: Q crosses 50 % no later than
    t_ref + 1.1 x the reference delay (measured at x = hi, from the event that
    changes Q: the clock edge for a flip-flop, D for a latch's setup, the
    opening clock edge for a pulse) and ends within 10 % of VDD of its new rail;
  - where it keeps Q (latch hold, removal, DE setup to 0, DE hold to 1): V(Q)
    stays within 10 % of VDD of its rail for the whole run.
Setup: the constrained pin's 50 % point x before the clock's (positive:
before); hold: x after. Recovery/removal: the same for the release (rise) of
RESET_B/SET_B. min_pulse_width: 50 %-to-50 % width of a full-swing pulse (it is
searched from the full ramp, slew/0.6, upwards: a shorter pulse does not reach the
rails, as in the kit's tables, where it is the floor). Resolution: the bracket
X_RANGE_NS (5.5 ns) in GRID steps, 1.3 ps; the value written is the passing end. The
solver options are those of the arc deck (SPICE_OPTIONS): with ngspice's default
reltol a decision point was stepped over in 200 ps steps and the results changed with
the other instances of the deck (checked: with these options one search gives the same
value alone and in decks of 3 and 9; dfxtp_1's 42 searches alone and in decks of 2
differ by one grid step, 1.3 ps, in 6 of 42, by none in the rest); the largest step
(CONSTRAINT_TMAX 200 ps against 25 ps) changed no value by more than 2 ps.
Scans of x at 10-25 ps steps (setup and hold of tc_dfrtp_1, setup of tc_dlxtp_1)
found one pass/fail boundary each, at the bisected value.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..checks._common import CheckError, subckt_body
from ..checks.seqsim import pwl_text
from ..checks.bench import (CORNERS, SPICE_OPTIONS, canonical_pex, corner_header,
                            normalise_netlist, run_ngspice)
from .characterize import (DENSE_SLEW, FAST_RAMP, LEAK_FLOOR_A, TMAX, _dense, crossings,
                           dips, greatest_caps, negatives, window)
from .seqmodel import SeqModel, SeqSpec, spec_for

KIT_SEQ = {"dlxtp": "dlxtp_1", "hldut": "dlxtp_1", "hldutsq": "dlxtp_1",
           "dfxtp": "dfxtp_1", "dfrtp": "dfrtp_1", "dfstp": "dfstp_1", "edfxtp": "edfxtp_1"}
POWER_CONN = {"VPB": "vdd", "VGND": "0", "VNB": "0"}
PRE_NS = (0.2, 0.8, 1.4, 2.0)      # times of the fast set-up edges before a test
T_ARC_NS = 1.6                     # first test edge of the arc deck: this plus the
                                   # settling window of a fast edge at the load
T0_NS = 9.0                        # test clock edge of the constraint deck
X_RANGE_NS = (-2.5, 3.0)           # setup/hold/recovery/removal bracket
PULSE_EXTRA_NS = 2.0               # pulse width bracket: [full ramp, full ramp + this]
SETTLE_NS = 3.5                    # after the last constraint event: Q settles
STEADY_FROM_NS = 3.0               # steady criterion watched from here to the end
LEAK_QUIET_S, LEAK_TMAX_S = 1e-3, 1e-5   # leakage: quiet run after the last edge, its step
GRID = 2 ** 12                     # search grid: the bracket in 4096 steps (5.5 ns -> 1.3 ps)
WARM_STEPS = 0                     # a guess's bracket: grid steps either side of it
GATE_WINDOW_NS = 0.008             # the same for an interpolated guess (seqcheck), in ns
CONSTRAINT_TMAX = 200e-12          # largest time step of the constraint runs (s)
DEGRADE = 1.10                     # 10 % push-out
CAP_SLEW_INDEX, CAP_LOAD_INDEX = 2, 0
CONSTRAINT_LOAD_INDEX = 2          # load of the constraint runs: index_2[2]
# Where the arc deck's windows start (window(..., factor)): (cell, corner) -> factor; 1
# for any other. Each entry is a (cell, corner) whose arc deck at factor 1 left Q short of
# its rail at some point, so that the characterisation ran it again at factor 2 (the
# retry below): the factors each arc deck was built with, printed by a run of the
# characterisation on ddf8656's cells (hldut_1 tt: that first run took 58 s of the
# cell's 167; the decks are the same up to 57d165b, whose `make views` regenerated lib/
# identical from them). Starting at 2 builds the same deck as that retry did, so the
# same numbers; a start that is still too short doubles again (twice at most), as from 1.
WINDOW_START = {("if12t__hldut_1", "tt"): 2.0, ("if12t__hldut_1", "ss"): 2.0,
                ("if12t__hldut_1", "ff"): 2.0, ("if12t__edfxtp_1", "tt"): 2.0,
                ("if12t__edfxtp_1", "ss"): 2.0, ("if12t__dfstp_1", "tt"): 2.0}


def short(name: str) -> str:
    return name.split("__", 1)[1] if "__" in name else name


def kit_seq_indices(spec: SeqSpec) -> dict:
    """{"delay": (index_1, index_2), "constraint": (i1, i2), "pulse": i1} from the
    kit cell that matches the spec (by name, else dfxtp_1 / dlxtp_1)."""
    from .liberty import kit_cell, table
    base = short(spec.name).removeprefix("tc_").rsplit("_", 1)[0]
    k = KIT_SEQ.get(base, "dlxtp_1" if spec.kind == "latch" else "dfxtp_1")
    kc = kit_cell(f"sky130_fd_sc_hd__{k}", "tt")
    out = {}
    for pin in kc.sub("pin"):
        for t in pin.sub("timing"):
            tt = t.attrs.get("timing_type")
            if tt == "rising_edge" and "delay" not in out:
                i1, i2, _ = table(t.sub("cell_rise")[0])
                out["delay"] = (_dense(i1, DENSE_SLEW), i2)
            elif tt and tt.startswith("setup") and "constraint" not in out:
                i1, i2, _ = table(t.sub("rise_constraint")[0])
                out["constraint"] = (i1, i2)
            elif tt == "min_pulse_width" and "pulse" not in out:
                g = (t.sub("rise_constraint") or t.sub("fall_constraint"))[0]
                out["pulse"] = table(g)[0]
    if set(out) != {"delay", "constraint", "pulse"}:
        raise CheckError(f"kit cell {k}: found only {sorted(out)} tables")
    return out


# ------------------------------------------------------------------ the netlist

def _netlist(netlist, cell: str, spec: SeqSpec):
    text = canonical_pex(Path(netlist).read_text())
    ports, _ = subckt_body(text, cell)
    norm, _ = normalise_netlist(text)
    want = set(spec.inputs) | {spec.out, "VPWR", "VPB", "VGND", "VNB"}
    if set(ports) != want:
        raise CheckError(f"{cell}: ports {ports} differ from {sorted(want)}")
    return ports, norm


def _inst(name: str, ports: list, conn: dict, cell: str) -> str:
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def _setq(spec: SeqSpec, q: int) -> tuple[dict, list]:
    """(start values, fast events [(t_ns, pin, v)]) that leave Q = q with the
    clock low (enable closed) and the asynchronous pins released."""
    start = {**spec.inactive(), spec.data: q}
    if spec.kind == "latch":
        start[spec.clock] = 1
        return start, [(PRE_NS[0], spec.clock, 0)]
    return start, [(PRE_NS[0], spec.clock, 1), (PRE_NS[1], spec.clock, 0)]


# ------------------------------------------------------------------ deck 1: arcs

@dataclass
class Stim:
    key: str
    start: dict
    pre: list                       # [(t_ns, pin, value)], fast edges
    tests: list                     # [(pin, value)] at the swept slew, one per window
    arc: str | None = None          # Liberty arc the first test edge times (or None)
    wants: list = field(default_factory=list)   # Q after each test edge (model)
    q_before: list = field(default_factory=list)


def arc_stims(spec: SeqSpec, model: SeqModel) -> list[Stim]:
    C, D = spec.clock, spec.data
    st = []
    for q in (0, 1):   # clock (opening) edge that changes Q from q to 1 - q
        start, pre = _setq(spec, q)
        pre = pre + [(PRE_NS[2], D, 1 - q)]
        st.append(Stim(f"ck{1 - q}", start, pre, [(C, 1)], f"{C}:{'rise' if q == 0 else 'fall'}"))
    for q in (0, 1):   # clock pin power with Q still
        start, pre = _setq(spec, q)
        st.append(Stim(f"cks{q}", start, pre, [(C, 1), (C, 0)]))
    if spec.kind == "latch":   # D->Q while open
        start, pre = _setq(spec, 0)
        st.append(Stim("dq", {**start}, pre + [(PRE_NS[2], C, 1)], [(D, 1), (D, 0)],
                       f"{D}:both"))
    start, pre = _setq(spec, 0)   # D pin power with Q still: closed latch / CLK low
    st.append(Stim("ds", start, pre, [(D, 1), (D, 0)]))
    if spec.enable:
        st.append(Stim("es", start, pre, [(spec.enable, 0), (spec.enable, 1)]))
    for pin, forced in ((spec.clear, 0), (spec.preset, 1)):
        if not pin:
            continue
        start, pre = _setq(spec, 1 - forced)
        st.append(Stim(f"as{pin}", start, pre + [(PRE_NS[2], D, 1 - forced)], [(pin, 0)],
                       f"{pin}:{'fall' if forced == 0 else 'rise'}"))
        start, pre = _setq(spec, forced)
        st.append(Stim(f"aq{pin}", start, pre + [(PRE_NS[2], D, forced)], [(pin, 0), (pin, 1)]))
    for s in st:   # what Q does, from the model
        q = model.final(s.start, [(p, v) for _, p, v in sorted(s.pre)])
        vals = dict(s.start)
        for _, p, v in sorted(s.pre):
            vals[p] = v
        s.wants, s.q_before = [], []
        for p, v in s.tests:
            prev = dict(vals)
            vals[p] = v
            s.q_before.append(q)
            q = model.step(q, prev, vals)
            s.wants.append(q)
        if "x" in s.wants + s.q_before:
            raise CheckError(f"{spec.name}: stimulus {s.key} leaves Q unknown")
        if s.arc and s.wants[0] == s.q_before[0]:
            raise CheckError(f"{spec.name}: stimulus {s.key} does not switch Q")
    return st


def leakage_states(spec: SeqSpec, model: SeqModel) -> list[tuple[dict, list, str]]:
    """[(start, fast events, when)] for every reachable (inputs, Q) state: Q is
    set first, then the clock, then D/DE, then the asynchronous pins."""
    out, seen = [], set()
    ins = spec.inputs
    order = [spec.clock] + [p for p in (spec.data, spec.enable) if p] + spec.asyncs
    for q in (0, 1):
        for bits in range(2 ** len(ins)):
            target = {p: (bits >> (len(ins) - 1 - i)) & 1 for i, p in enumerate(ins)}
            start, pre = _setq(spec, q)
            vals, t, events = dict(start), PRE_NS[2], list(pre)
            for _, p, v in pre:
                vals[p] = v
            for p in order:
                if vals[p] != target[p]:
                    events.append((t, p, target[p]))
                    vals[p] = target[p]
                    t += 0.4
            if model.final(start, [(p, v) for _, p, v in events]) != str(q):
                continue
            when = "&".join((p if target[p] else "!" + p) for p in ins) + \
                f"&{spec.out if q else '!' + spec.out}"
            if when not in seen:
                seen.add(when)
                out.append((start, events, when))
    return out


def _edges_of(start: dict, pre: list, tests: list, t0: float, gap: float, ramp: float):
    """{pin: [(t50_s, ramp_s, value)]} of fast pre-edges and test edges."""
    edges = {p: [] for p in start}
    for t, p, v in pre:
        edges[p].append((t * 1e-9, FAST_RAMP, v))
    for e, (p, v) in enumerate(tests):
        edges[p].append((t0 + e * gap + ramp / 2, ramp, v))
    return edges


def build_arc_deck(norm, ports, cell, spec, stims, corner, i1, i2, factor=1.0, only=None):
    """One instance per stimulus (of the indices `only`, default all); for every
    (slew, load) the sources and the load are `alter`ed and one short transient runs
    them all (their edges aligned)."""
    _, _, vdd = CORNERS[corner]
    L = [corner_header(corner, norm), f".option {SPICE_OPTIONS}"]
    names, plan, windows = [], [], {}
    use = sorted(range(len(stims)) if only is None else only)
    for j in use:
        s = stims[j]
        conn = {**POWER_CONN, "VPWR": f"p{j}", spec.out: f"o{j}"}
        for p in spec.inputs:
            conn[p] = f"i{j}_{p.lower()}"
            L.append(f"Vi{j}_{p.lower()} {conn[p]} 0 PWL(0 0 1 0)")
        L += [f"CL{j} o{j} 0 {i2[0]}p", f"Vm{j} vdd p{j} 0", _inst(f"c{j}", ports, conn, cell),
              f".save v(o{j}) i(vm{j}) " + " ".join(f"i(vi{j}_{p.lower()})" for p in spec.inputs)]
    ctrl = ["set noaskquit"]
    for k, slew in enumerate(i1):
        ramp = slew * 1e-9 / 0.6
        for li, load in enumerate(i2):
            gap = window(corner, slew, load, 1, factor)
            t0 = T_ARC_NS * 1e-9 + window(corner, i1[0], load, 1, factor)
            windows[(k, li)] = gap
            tstop = 0.0
            live = {j: stims[j].arc is not None or li == CAP_LOAD_INDEX for j in use}
            for j in use:
                s = stims[j]
                edges = _edges_of(s.start, s.pre, s.tests, t0, gap, ramp)
                for p in spec.inputs:   # pin-power stimuli idle (still) but at one load
                    pts = pwl_text(s.start[p], edges[p], vdd) if live[j] else \
                        f"0 {vdd * s.start[p]} 1 {vdd * s.start[p]}"
                    ctrl.append(f"alter @vi{j}_{p.lower()}[pwl] = [ {pts} ]")
                ctrl.append(f"alter CL{j} = {load * 1e-12:.6g}")
                tstop = max(tstop, t0 + len(s.tests) * gap)
            ctrl.append(f"tran 1e-12 {tstop:.6g} 0 {min(gap / 20, TMAX):.3g}")
            for j in use:
                s = stims[j]
                if not live[j]:
                    continue
                for e, (p, v) in enumerate(s.tests):
                    ts = t0 + e * gap
                    m = f"a{li}_{k}_{j}_{e}"
                    ms = [(f"{m}e", f"integ i(vm{j}) from={ts:.6g} to={ts + gap:.6g}"),
                          (f"{m}v", f"find v(o{j}) at={ts:.6g}"),
                          (f"{m}f", f"find v(o{j}) at={ts + gap - 2e-12:.6g}")]
                    if s.wants[e] != s.q_before[e]:
                        ms += crossings(m, f"o{j}", vdd, "rise" if s.wants[e] == "1"
                                        else "fall", ts)
                    if li == CAP_LOAD_INDEX and k == CAP_SLEW_INDEX:
                        ms.append((f"{m}q", f"integ i(vi{j}_{p.lower()}) from={ts:.6g} "
                                            f"to={ts + gap:.6g}"))
                    for nm, sp in ms:
                        ctrl += [f"meas tran {nm} {sp}", f"echo IDF {nm} $&{nm}"]
                        names.append(nm)
                    plan.append((li, k, j, e, ts, ramp))
            ctrl.append("destroy all")
    return "\n".join(L + [".control"] + ctrl + [".endc", ".end"]) + "\n", names, plan, windows


def build_leak_deck(norm, ports, cell, spec, states, corner):
    """One instance per state, brought there by fast edges; then Gear integration
    and I(VPWR) at the end of the quiet run (see the module text)."""
    _, _, vdd = CORNERS[corner]
    L = [corner_header(corner, norm), f".option {SPICE_OPTIONS} method=gear"]
    last = max((t for _, ev, _ in states for t, _, _ in ev), default=0.0)
    tstop = last * 1e-9 + LEAK_QUIET_S
    names = []
    ctrl = ["set noaskquit", f"tran 1e-12 {tstop:.9g} 0 {LEAK_TMAX_S:.3g}"]
    for n, (start, events, _) in enumerate(states):
        conn = {**POWER_CONN, "VPWR": f"pl{n}", spec.out: f"lo{n}"}
        edges = {p: [] for p in spec.inputs}
        for t, p, v in events:
            edges[p].append((t * 1e-9, FAST_RAMP, v))
        for p in spec.inputs:
            conn[p] = f"l{n}_{p.lower()}"
            L.append(f"Vl{n}_{p.lower()} {conn[p]} 0 PWL({pwl_text(start[p], edges[p], vdd)})")
        L += [f"Vlk{n} vdd pl{n} 0", _inst(f"lk{n}", ports, conn, cell),
              f".save i(vlk{n}) v(lo{n})"]
        for nm, what in ((f"lk{n}", f"i(vlk{n})"), (f"lq{n}", f"v(lo{n})")):
            ctrl += [f"meas tran {nm} find {what} at={tstop - 1e-9:.9g}",
                     f"echo IDF {nm} $&{nm}"]
            names.append(nm)
    return "\n".join(L + [".control"] + ctrl + [".endc", ".end"]) + "\n", names


def _collect_arcs(spec, stims, got, plan, windows, vdd, i1, i2,
                  need_caps: bool = True) -> tuple[dict, list]:
    n1, n2 = len(i1), len(i2)

    def grid():
        return [[None] * n2 for _ in range(n1)]
    tabs: dict = {}       # (j, e) -> {"delay", "slew", "power"}
    pin_e: dict = {}      # (pin, edge) -> [[energy per slew]] (Q still, load 0 only)
    caps: dict = {}
    bad = []
    for li, k, j, e, ts, ramp in plan:
        s = stims[j]
        m = f"a{li}_{k}_{j}_{e}"
        p, v = s.tests[e]
        energy, v0, fin = got[f"{m}e"], got[f"{m}v"], got[f"{m}f"]
        gap = windows[(k, li)]
        if None in (energy, v0, fin):
            bad.append(f"{s.key} slew {k} load {li}: missing measure")
            continue
        want, before = s.wants[e], s.q_before[e]
        rail = vdd if want == "1" else 0.0
        if abs(v0 - (vdd if before == "1" else 0.0)) > 0.1 * vdd:
            raise CheckError(f"{spec.name}: {s.key} edge {e} starts with Q at {v0:.3f} V, "
                             f"want {before}")
        if abs(fin - rail) > 0.02 * vdd:
            bad.append(f"{s.key} slew {k} load {li}: Q ends at {fin:.3f} V, want {want}")
            continue
        q = got.get(f"{m}q")
        if q is not None:
            caps.setdefault(p, {"rise": [], "fall": []})["rise" if v else "fall"].append(
                abs(q) / vdd * 1e12)
        e_pj = energy * vdd * 1e12
        if want == before:
            if li == 0:
                pin_e.setdefault((p, "rise" if v else "fall"), {}).setdefault(k, []).append(e_pj)
            continue
        t50, t20, t80 = got[f"{m}d"], got[f"{m}a"], got[f"{m}b"]
        if None in (t50, t20, t80) or max(t50, t20, t80) > ts + gap:
            bad.append(f"{s.key} slew {k} load {li}: Q does not switch in its window")
            continue
        slot = tabs.setdefault((j, e), {"delay": grid(), "slew": grid(), "power": grid(),
                                        "moves": []})
        slot["moves"].append((v, v0, fin))   # pin's new value, Q before and after
        slot["delay"][k][li] = (t50 - ts - ramp / 2) * 1e9
        slot["slew"][k][li] = abs(t80 - t20) * 1e9
        slot["power"][k][li] = e_pj - 0.5 * i2[li] * vdd * vdd
    if bad:
        return {}, bad
    arcs = []
    for j, s in enumerate(stims):
        if not s.arc:
            continue
        pin, _ = s.arc.split(":")
        a = {"pin": pin, "delay": {}, "slew": {}, "power": {}, "moves": []}
        for e in range(len(s.tests)):
            if (j, e) not in tabs:
                continue
            edge = "rise" if s.wants[e] == "1" else "fall"
            for kk in ("delay", "slew", "power"):
                a[kk][edge] = tabs[(j, e)][kk]
            a["moves"] += tabs[(j, e)]["moves"]
        if pin == spec.clock:
            a["type"], a["sense"] = "rising_edge", "non_unate"
        elif pin == spec.data:
            a["type"], a["sense"] = "combinational", "positive_unate"
        elif pin == spec.clear:
            a["type"], a["sense"] = "clear", "positive_unate"
        else:
            a["type"], a["sense"] = "preset", "negative_unate"
        prev = next((x for x in arcs if x["pin"] == pin), None)
        if prev:
            for kk in ("delay", "slew", "power"):
                prev[kk].update(a[kk])
            prev["moves"] += a["moves"]
        else:
            arcs.append(a)
    counts = {"negative": 0, "dips": 0}
    for a in arcs:
        for kk in ("delay", "slew", "power"):
            for edge, g in a[kk].items():
                if any(x is None for row in g for x in row):
                    return {}, [f"{a['pin']} {kk} {edge}: missing table values"]
                if kk != "power":   # counted as the logic cells', written as simulated
                    counts["negative"] += negatives(g) if kk == "delay" else 0
                    counts["dips"] += dips(g)
    pin_power = {}
    for (p, edge), per in pin_e.items():
        if len(per) != n1:
            return {}, [f"pin power {p} {edge}: {len(per)} of {n1} slews"]
        pin_power.setdefault(p, {})[edge] = [sum(per[k]) / len(per[k]) for k in range(n1)]
    pin_cap = {}
    for p in spec.inputs:
        c = caps.get(p)
        if not need_caps:
            continue
        if not c or not (c["rise"] or c["fall"]):
            raise CheckError(f"{spec.name}: pin {p} has no measured edge")
        pin_cap[p] = greatest_caps(c)
    return {"arcs": arcs, "pin_power": pin_power, "pin_cap": pin_cap, **counts}, []


def _collect_leak(spec, states, got, vdd) -> dict:
    leak = {}
    for n, (_, _, when) in enumerate(states):
        i, vq = got[f"lk{n}"], got[f"lq{n}"]
        if i is None or vq is None:
            raise CheckError(f"{spec.name}: no leakage value for {when}")
        want_q = not when.endswith("!" + spec.out)
        if abs(vq - (vdd if want_q else 0.0)) > 0.1 * vdd:
            raise CheckError(f"{spec.name}: leakage state {when} holds Q at {vq:.3f} V")
        leak[when] = 0.0 if abs(i) < LEAK_FLOOR_A else i * vdd * 1e9   # nW
    return leak


# ------------------------------------------------------------------ deck 2: constraints

@dataclass
class Problem:
    """A constraint search: the cell passes for x >= the constraint."""
    key: str                 # e.g. setup_rising:D:rise
    ttype: str               # setup_rising, hold_falling, recovery_rising, min_pulse_width ...
    pin: str                 # constrained pin (min_pulse_width: the pulsed pin)
    edge: str                # rise_constraint / fall_constraint
    related: str             # related (clock) pin
    start: dict
    pre: list                # [(t_ns, pin, v)] fast edges
    tests: list              # [(pin, v, a_ns, b, slew role "rel"|"con")]: t50 = a + b x
    lo: float = X_RANGE_NS[0]
    hi: float = X_RANGE_NS[1]
    floor: bool = False      # pulse width: passing at lo gives lo
    # filled from the model
    q0: str = ""
    q1: str = ""
    ref: int = -1            # index into tests of the event that changes Q (delay criterion)


def _problems(spec: SeqSpec, model: SeqModel) -> list[Problem]:
    C, D, T = spec.clock, spec.data, T0_NS
    P = []
    latch = spec.kind == "latch"
    tedge = "falling" if latch else "rising"
    clk_test = 0 if latch else 1

    def base(q, statics):
        start, pre = _setq(spec, q)
        if latch:    # stay open: the closing edge is the test
            pre = []
        vals, t = dict(start), PRE_NS[2]
        for p, v in statics.items():
            if vals[p] != v:
                pre.append((t, p, v))
                vals[p] = v
                t += 0.3
        return start, pre

    for con_edge, (a, b) in (("rise", (0, 1)), ("fall", (1, 0))):
        # setup: D goes a -> b x before the test edge; Q ends b
        start, pre = base(a, {D: a})
        P.append(Problem(f"setup_{tedge}:{D}:{con_edge}", f"setup_{tedge}", D,
                         f"{con_edge}_constraint", C, start, pre,
                         [(D, b, T, -1, "con"), (C, clk_test, T, 0, "rel")]))
        # hold: D has the value a at the edge and goes to b x after it
        q = a if latch else b
        start, pre = base(q, {D: a})
        P.append(Problem(f"hold_{tedge}:{D}:{con_edge}", f"hold_{tedge}", D,
                         f"{con_edge}_constraint", C, start, pre,
                         [(C, clk_test, T, 0, "rel"), (D, b, T, 1, "con")]))
    if spec.enable:
        E = spec.enable
        for con_edge, (a, b) in (("rise", (0, 1)), ("fall", (1, 0))):
            start, pre = base(0, {D: 1, E: a})
            P.append(Problem(f"setup_rising:{E}:{con_edge}", "setup_rising", E,
                             f"{con_edge}_constraint", C, start, pre,
                             [(E, b, T, -1, "con"), (C, 1, T, 0, "rel")]))
            P.append(Problem(f"hold_rising:{E}:{con_edge}", "hold_rising", E,
                             f"{con_edge}_constraint", C, start, pre,
                             [(C, 1, T, 0, "rel"), (E, b, T, 1, "con")]))
    for pin, forced in ((spec.clear, 0), (spec.preset, 1)):
        if not pin:
            continue
        start, pre = base(forced, {D: 1 - forced, pin: 0})
        P.append(Problem(f"recovery_rising:{pin}:rise", "recovery_rising", pin,
                         "rise_constraint", C, start, pre,
                         [(pin, 1, T, -1, "con"), (C, 1, T, 0, "rel")]))
        P.append(Problem(f"removal_rising:{pin}:rise", "removal_rising", pin,
                         "rise_constraint", C, start, pre,
                         [(C, 1, T, 0, "rel"), (pin, 1, T, 1, "con")]))
    # minimum pulse widths: full swing pulses, searched from the full ramp up
    if latch:
        start, pre = _setq(spec, 0)
        pre = pre + [(PRE_NS[2], D, 1)]
        P.append(Problem(f"min_pulse_width:{C}:rise", "min_pulse_width", C,
                         "rise_constraint", C, start, pre,
                         [(C, 1, T, 0, "rel"), (C, 0, T, 1, "rel")], floor=True))
    else:
        start, pre = base(0, {D: 1})
        P.append(Problem(f"min_pulse_width:{C}:rise", "min_pulse_width", C,
                         "rise_constraint", C, start, pre,
                         [(C, 1, T, 0, "rel"), (C, 0, T, 1, "rel")], floor=True))
        start, pre = base(0, {D: 0})
        pre = pre + [(PRE_NS[3], C, 1), (PRE_NS[3] + 0.5, D, 1)]
        P.append(Problem(f"min_pulse_width:{C}:fall", "min_pulse_width", C,
                         "fall_constraint", C, start, pre,
                         [(C, 0, T, -1, "rel"), (C, 1, T, 0, "rel")], floor=True))
        for pin, forced in ((spec.clear, 0), (spec.preset, 1)):
            if not pin:
                continue
            start, pre = base(1 - forced, {D: 1 - forced})
            P.append(Problem(f"min_pulse_width:{pin}:fall", "min_pulse_width", pin,
                             "fall_constraint", pin, start, pre,
                             [(pin, 0, T, 0, "rel"), (pin, 1, T, 1, "rel")], floor=True))
    for p in P:
        _ideal(spec, model, p)
    return P


def _ideal(spec, model, p: Problem):
    """Q before the test events and after them (events in their order at x = hi),
    and the event that changes Q."""
    q0 = model.final(p.start, [(pin, v) for _, pin, v in sorted(p.pre)])
    vals = dict(p.start)
    for _, pin, v in sorted(p.pre):
        vals[pin] = v
    order = sorted(range(len(p.tests)), key=lambda i: p.tests[i][2] + p.tests[i][3] * p.hi)
    q, ref = q0, -1
    for i in order:
        pin, v = p.tests[i][0], p.tests[i][1]
        prev = dict(vals)
        vals[pin] = v
        nq = model.step(q, prev, vals)
        if nq != q:
            ref = i
        q = nq
    if "x" in (q0, q):
        raise CheckError(f"{spec.name}: {p.key}: Q unknown in the ideal outcome")
    p.q0, p.q1, p.ref = q0, q, ref


def _times(p: Problem, x: float, ramps: dict) -> dict:
    """{pin: [(t50_s, ramp_s, v)]} at offset x (ns)."""
    edges = {pin: [] for pin in p.start}
    for t, pin, v in p.pre:
        edges[pin].append((t * 1e-9, FAST_RAMP, v))
    for pin, v, a, b, role in p.tests:
        edges[pin].append(((a + b * x) * 1e-9, ramps[role], v))
    return edges


def grid_step(p: Problem) -> float:
    """ns per grid step of a search: the bracket [lo, hi] in GRID steps."""
    return (p.hi - p.lo) / GRID


def grid_x(p: Problem, n: int) -> float:
    """x (ns) of grid index n of a search."""
    return p.lo + n * grid_step(p)


def grid_index(p: Problem, x: float) -> int:
    """The grid index nearest x (ns), inside the bracket."""
    return min(GRID, max(0, round((x - p.lo) / grid_step(p))))


def build_constraint_deck(norm, ports, cell, spec, item, corner, load_pf,
                          window: tuple | None = None):
    """One search, item = (Problem, rel slew ns, con slew ns), as one ngspice process:
    a run at x = hi (the reference delay; must pass), runs at the ends of the bracket
    `window` (grid indices (lower, upper); default the whole grid, whose upper end is
    hi), then its bisection to adjacent grid points. Returns (deck, names)."""
    p, rs, cs = item
    _, _, vdd = CORNERS[corner]
    L = [corner_header(corner, norm), f".option {SPICE_OPTIONS}"]
    ramps = {"rel": rs * 1e-9 / 0.6, "con": cs * 1e-9 / 0.6}
    tstop = 0.0
    for x in (p.lo, p.hi):   # edges in order over the whole bracket (else raises)
        for pin, e in _times(p, x, ramps).items():
            pwl_text(p.start[pin], e, vdd)
        last = max(a + b * x for _, _, a, b, _ in p.tests)
        tstop = max(tstop, (last + SETTLE_NS) * 1e-9 + max(ramps.values()))
    conn = {**POWER_CONN, "VPWR": "vdd", spec.out: "q"}
    for pin in spec.inputs:
        conn[pin] = f"n_{pin.lower()}"
        L.append(f"V_{pin.lower()} {conn[pin]} 0 "
                 f"PWL({pwl_text(p.start[pin], _times(p, p.hi, ramps)[pin], vdd)})")
    L += [f"CL q 0 {load_pf}p", _inst("k", ports, conn, cell), ".save v(q)"]
    end = tstop - 2e-12

    def alter():
        """control lines: the PWL sources at x = the vector x (ns)."""
        out = []
        for pin in spec.inputs:
            pts = [f"0 {vdd if p.start[pin] else 0}"]
            cur = p.start[pin]
            evs = [((t * 1e-9, 0.0), FAST_RAMP, v) for t, pp, v in p.pre if pp == pin]
            evs += [((a * 1e-9, b * 1e-9), ramps[role], v)
                    for pp, v, a, b, role in p.tests if pp == pin]
            evs.sort(key=lambda e: e[0][0] + e[0][1] * p.hi)
            if not any(b for (_, b), _, _ in evs):
                continue   # this pin's edges do not move with x
            for n, ((a, b), r, v) in enumerate(evs):
                for side, sgn, val in (("s", -1, cur), ("e", 1, v)):
                    nm = f"t{pin.lower()}{n}{side}"
                    out.append(f"let {nm} = {a + sgn * r / 2:.9g} + {b:.6g}*x")
                    pts.append(f"$&{nm} {vdd if val else 0}")
                cur = v
            out.append(f"alter @v_{pin.lower()}[pwl] = [ {' '.join(pts)} ]")
        return out

    def judge():
        """control lines: measure the run and set ok (1 pass / 0 fail)."""
        if p.q0 != p.q1:
            pin, v, a, b, role = p.tests[p.ref]
            rail_hi = p.q1 == "1"
            return [f"let tm = {a * 1e-9:.9g} + {b * 1e-9:.6g}*x + {DEGRADE}*$ref",
                    "meas tran vm find v(q) at=$&tm",
                    f"meas tran ve find v(q) at={end:.6g}",
                    f"let ok = (vm {'gt' if rail_hi else 'lt'} {vdd / 2:.6g}) and "
                    f"(ve {'gt' if rail_hi else 'lt'} {(0.9 if rail_hi else 0.1) * vdd:.6g})"]
        hi = p.q1 == "1"
        return [f"meas tran vx {'min' if hi else 'max'} v(q) "
                f"from={STEADY_FROM_NS * 1e-9:.6g} to={end:.6g}",
                f"let ok = vx {'gt' if hi else 'lt'} {(0.9 if hi else 0.1) * vdd:.6g}"]

    def simulate(index) -> list:
        """control lines: the transient at grid index `index` (a number or a vector)."""
        return [f"let x = {p.lo:.9g} + {index} * {grid_step(p):.9g}"] + alter() + \
            [f"tran 1e-12 {tstop:.6g} 0 {CONSTRAINT_TMAX:.3g}"]

    def run(index) -> list:
        """control lines: simulate at `index`, judged into the vector ok."""
        return simulate(index) + judge()

    ctl = ["set noaskquit"] + simulate(GRID)
    names = ["hi", "pa", "ib"]
    if p.q0 != p.q1:   # x = hi: the reference delay, measured before the judgement
        pin, v, a, b, role = p.tests[p.ref]
        t50 = (a + b * p.hi) * 1e-9
        d = "rise" if p.q1 == "1" else "fall"
        ctl += ["let tr = 1", f"meas tran tr when v(q)={vdd / 2:.6g} {d}=1 "
                              f"td={t50 - ramps[role] / 2:.6g}",
                f"let rf = tr - {t50:.9g}", "set ref = \"$&rf\"", "echo IDF ref $&rf"]
        names.append("ref")
    ctl += judge() + ["echo IDF hi $&ok", "destroy all"]
    # the bracket's ends (the lower must fail, the upper pass), then its bisection
    ia, ib = (0, GRID) if window is None else window
    if ib < GRID:
        ctl += run(ib) + ["echo IDF pb $&ok", "destroy all"]
        names.append("pb")
    ctl += run(ia) + ["echo IDF pa $&ok", "destroy all", f"set ia = {ia}", f"set ib = {ib}",
                      f"repeat {max(0, ib - ia - 1).bit_length()}",
                      "let m = floor(($ia + $ib) / 2)"] + run("m") + \
        ["if ok", 'set ib = "$&m"', "else", 'set ia = "$&m"', "end", "destroy all", "end",
         "echo IDF ib $ib"]
    return "\n".join(L + [".control"] + ctl + [".endc", ".end"]) + "\n", names


def solve_constraint(norm, ports, cell, spec, item, corner, load_pf, cache=None,
                     guess: float | None = None, steps: int = WARM_STEPS) -> float:
    """The constraint (ns) of one search: the passing end of a bracket bisected to
    adjacent grid points. With a guess (ns), first the bracket from `steps` + 1 grid
    steps below it to `steps` above, which must pass at its upper end and fail at its
    lower end; else (or when it does not) the whole bracket [lo, hi] (build_constraint_deck).
    Both give the same grid point wherever the verdict changes once over x."""
    p, rs, cs = item
    what = f"{cell} {corner} {p.key} (slews {rs}, {cs})"

    def search(window=None) -> dict:
        """One deck's numbers, its run at x = hi checked (every deck has it)."""
        got = run_ngspice(*build_constraint_deck(norm, ports, cell, spec, item, corner,
                                                 load_pf, window), cache=cache)
        if p.q0 != p.q1:
            ref = got["ref"]
            if ref is None or not 0 < ref < SETTLE_NS * 1e-9:
                raise CheckError(f"{what}: Q does not switch at x = {p.hi} ns "
                                 f"(reference delay {ref})")
        if got["hi"] != 1:
            raise CheckError(f"{what}: fails at x = {p.hi} ns, the easy end")
        return got
    if guess is not None:
        c = grid_index(p, guess)
        got = search((max(0, c - steps - 1), min(GRID, c + steps)))
        if got.get("pb", 1) == 1 and got["pa"] == 0:
            return grid_x(p, int(got["ib"]))
    got = search()
    if got["pa"] == 1:
        if not p.floor:
            raise CheckError(f"{what}: passes at x = {p.lo} ns: bracket too small")
        return p.lo
    if got["ib"] is None:
        raise CheckError(f"{what}: no search result")
    return grid_x(p, int(got["ib"]))


def constraint_items(spec, model, ci1, ci2, pi1, only=None):
    """[(Problem, rel slew, con slew, (table key, row, col))] for all table points."""
    items = []
    for p in _problems(spec, model):
        if only and p.key not in only:
            continue
        if p.ttype == "min_pulse_width":
            for k, rs in enumerate(pi1):
                r = rs / 0.6 + 0.001   # the two ramps may not touch
                q = Problem(**{**p.__dict__, "lo": r, "hi": r + PULSE_EXTRA_NS})
                items.append((q, rs, rs, (p.key, k, None)))
        else:
            for k, rs in enumerate(ci1):
                for m, cs in enumerate(ci2):
                    items.append((p, rs, cs, (p.key, k, m)))
    return items


def constraint_groups(lc) -> dict:
    """{problem key (ttype:pin:edge): table group} of a parsed Liberty cell."""
    out = {}
    for pin in lc.sub("pin"):
        for t in pin.sub("timing"):
            ttype = t.attrs.get("timing_type", "")
            if ttype.startswith(("setup", "hold", "recovery", "removal", "min_pulse")):
                for edge in ("rise_constraint", "fall_constraint"):
                    for g in t.sub(edge):
                        out[f"{ttype}:{pin.args[0]}:{edge.split('_')[0]}"] = g
    return out


def liberty_constraints(lib_text: str, cell: str) -> dict:
    """{problem key: table rows} of a cell's constraint tables in a Liberty text ({}
    when the cell is not in it): the guesses of a new search."""
    from .liberty import cell_block, parse, table
    block = cell_block(lib_text, cell)
    return {k: table(g)[2] for k, g in constraint_groups(parse(block)).items()} if block else {}


def _guess(tables: dict, key: str, k: int, m: int | None) -> float | None:
    rows = tables.get(key)
    try:
        return rows[0][k] if m is None else rows[k][m]
    except (TypeError, IndexError):
        return None


# ------------------------------------------------------------------ one cell

def characterize_seq(netlist, spec: SeqSpec | None = None, corner: str = "tt",
                     width_um: float = 0.0, height_um: float = 4.08, cell: str | None = None,
                     jobs: int = 1, indices: dict | None = None,
                     cache: str | Path | None = None, guesses: dict | None = None) -> dict:
    """Characterise a sequential cell at one corner. netlist: its pex (or schematic)
    .subckt; spec: default spec_for(cell). The arc deck, the pin-power deck, the
    leakage deck and one deck per constraint search run as separate ngspice
    processes, `jobs` of them at a time; cache: a folder of earlier runs' numbers
    (bench.run_ngspice), so that `make views` and `make views-check` simulate once;
    guesses: {problem key: table rows} (liberty_constraints of the last Liberty)
    where the searches start (the result does not depend on them)."""
    t_all = time.perf_counter()
    cell = cell or (spec.name if spec else Path(netlist).stem)
    spec = spec or spec_for(cell)
    if spec is None:
        raise CheckError(f"{cell}: not a known sequential cell; give a SeqSpec")
    model = SeqModel(spec.group())
    idx = indices or kit_seq_indices(spec)
    i1, i2 = idx["delay"]
    ci1, ci2 = idx["constraint"]
    pi1 = idx["pulse"]
    _, _, vdd = CORNERS[corner]
    ports, norm = _netlist(netlist, cell, spec)
    stims = arc_stims(spec, model)
    states = leakage_states(spec, model)
    items = constraint_items(spec, model, ci1, ci2, pi1)
    load_pf = i2[CONSTRAINT_LOAD_INDEX]
    res = {"name": cell, "pex": str(netlist), "seq": spec.group(), "kind": spec.kind,
           "clock": spec.clock,
           "inputs": spec.inputs, "outputs": [spec.out], "corner": corner,
           "area": round(width_um * height_um, 4), "width": width_um,
           "index_1": i1, "index_2": i2, "cindex_1": ci1, "cindex_2": ci2, "pindex": pi1,
           "constraint_load_pf": load_pf, "times": {}}
    timed = res["times"]
    # the arcs at every (slew, load); the pin-power and capacitance stimuli, which do
    # not switch Q, in a deck of their own at the smallest load (CAP_LOAD_INDEX, 0)
    arc_ids = {j for j, s in enumerate(stims) if s.arc}
    decks = ((arc_ids, i2), (set(range(len(stims))) - arc_ids, i2[:1]))

    def arcs_job(factor):
        got, plan, windows = {}, [], {}
        for only, loads in decks:
            deck, names, pl, win = build_arc_deck(norm, ports, cell, spec, stims, corner,
                                                  i1, loads, factor, only)
            got.update(run_ngspice(deck, names, cache=cache))
            plan += pl
            windows.update(win)
        return _collect_arcs(spec, stims, got, plan, windows, vdd, i1, i2)

    def arcs_run():
        t, factor = time.perf_counter(), WINDOW_START.get((cell, corner), 1.0)
        for _ in range(3):
            out, bad = arcs_job(factor)
            if not bad:
                timed["arcs_s"] = round(time.perf_counter() - t, 1)
                return out
            factor *= 2
        raise CheckError(f"{cell} {corner}: {bad[:3]}")

    def search(item):
        p, rs, cs, (key, k, m) = item
        t = time.perf_counter()
        v = solve_constraint(norm, ports, cell, spec, (p, rs, cs), corner, load_pf, cache,
                             _guess(guesses or {}, key, k, m))
        timed.setdefault("constraint_searches_s", []).append(round(time.perf_counter() - t, 2))
        return v

    def leak():
        t = time.perf_counter()
        deck, names = build_leak_deck(norm, ports, cell, spec, states, corner)
        out = _collect_leak(spec, states, run_ngspice(deck, names, cache=cache), vdd)
        timed["leakage_s"] = round(time.perf_counter() - t, 1)
        return out
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        fa = ex.submit(arcs_run)
        fl = ex.submit(leak)
        fcs = [ex.submit(search, it) for it in items]
        arcs = fa.result()
        arcs["leakage"] = fl.result()
        vals = [f.result() for f in fcs]
    res.update(arcs)
    cons: dict = {}
    for (p, rs, cs, (key, k, m)), v in zip(items, vals):
        ent = cons.setdefault(key, {"type": p.ttype, "pin": p.pin, "related": p.related,
                                    "edge": p.edge, "values": {}})
        if m is None:
            ent["values"].setdefault(0, {})[k] = v * 1.0
        else:
            ent["values"].setdefault(k, {})[m] = v
    res["constraints"] = {}
    for key, ent in cons.items():
        rows = [[ent["values"][k][m] for m in sorted(ent["values"][k])]
                for k in sorted(ent["values"])]
        res["constraints"][key] = {**{x: ent[x] for x in ("type", "pin", "related", "edge")},
                                   "values": rows}
    res["times"]["total_s"] = round(time.perf_counter() - t_all, 1)
    return res


# ------------------------------------------------------------------ Liberty text

def _merge_constraints(r: dict) -> dict:
    """{(pin, type, related): {edge: table}} from the per-problem tables."""
    out: dict = {}
    for key in sorted(r["constraints"]):
        c = r["constraints"][key]
        out.setdefault((c["pin"], c["type"], c["related"]), {})[c["edge"]] = c["values"]
    return out


def seq_cell_text(r: dict) -> list:
    """Liberty lines of a characterised sequential cell, in the layout of
    idealfold.views.liberty.cell_text."""
    from .liberty import PG_PINS, _f, _g, _table
    I = "    "
    i1, i2 = r["index_1"], r["index_2"]
    g = r["seq"]
    L = [f'{I}cell ("{r["name"]}") {{', f'{I * 2}area : {r["area"]:.4f};',
         f'{I * 2}cell_footprint : "{r["name"].rsplit("_", 1)[0]}";']
    leak = r["leakage"]
    L.append(f'{I * 2}cell_leakage_power : {_g(sum(leak.values()) / len(leak))};')
    for when in sorted(leak):
        L += [f'{I * 2}leakage_power () {{', f'{I * 3}value : {_g(leak[when])};',
              f'{I * 3}when : "{when}";', f'{I * 2}}}']
    L.append(f'{I * 2}{g["kind"]} ("IQ", "IQ_N") {{')
    for k in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
              "clear_preset_var1", "clear_preset_var2"):
        if k in g:
            v = g[k]
            L.append(f'{I * 3}{k} : ' + (v if k.startswith("clear_preset") else f'"{v}"') + ";")
    L.append(f'{I * 2}}}')
    for name, kind, bias in PG_PINS:
        L += [f'{I * 2}pg_pin ("{name}") {{', f'{I * 3}pg_type : "{kind}";',
              f'{I * 3}voltage_name : "{name}";',
              f'{I * 3}related_bias_pin : "{bias}";' if bias
              else f'{I * 3}physical_connection : "device_layer";', f'{I * 2}}}']
    cons = _merge_constraints(r)
    for p in r["inputs"]:
        c = r["pin_cap"][p]
        L += [f'{I * 2}pin ("{p}") {{', f'{I * 3}direction : "input";']
        if p == r["clock"]:
            L.append(f'{I * 3}clock : "true";')
        L += [f'{I * 3}capacitance : {_f(max(c))};',
              f'{I * 3}rise_capacitance : {_f(c[0])};', f'{I * 3}fall_capacitance : {_f(c[1])};',
              f'{I * 3}max_transition : 1.5;', f'{I * 3}related_ground_pin : "VGND";',
              f'{I * 3}related_power_pin : "VPWR";']
        pw = r["pin_power"].get(p)
        if pw:
            L.append(f'{I * 3}internal_power () {{')
            for edge in ("fall", "rise"):
                if edge in pw:
                    L += _table(f"{edge}_power", f"power_inputs_{len(i1)}", i1, [], [pw[edge]],
                               I * 4)
            L.append(f'{I * 3}}}')
        for (pin, ttype, rel), tabs in sorted(cons.items()):
            if pin != p:
                continue
            L += [f'{I * 3}timing () {{', f'{I * 4}related_pin : "{rel}";']
            if ttype == "min_pulse_width":
                L.append(f'{I * 4}related_output_pin : "{r["outputs"][0]}";')
            L.append(f'{I * 4}timing_type : "{ttype}";')
            for edge in ("fall_constraint", "rise_constraint"):
                if edge not in tabs:
                    continue
                if ttype == "min_pulse_width":
                    L += _table(edge, "constraint_3_0_1", r["pindex"], [], tabs[edge], I * 4)
                else:
                    L += _table(edge, "vio_3_3_1", r["cindex_1"], r["cindex_2"], tabs[edge],
                                I * 4)
            L.append(f'{I * 3}}}')
        L.append(f'{I * 2}}}')
    o = r["outputs"][0]
    L += [f'{I * 2}pin ("{o}") {{', f'{I * 3}direction : "output";',
          f'{I * 3}function : "IQ";', f'{I * 3}max_capacitance : {_f(i2[-1])};',
          f'{I * 3}related_ground_pin : "VGND";', f'{I * 3}related_power_pin : "VPWR";']
    for arc in r["arcs"]:
        L += [f'{I * 3}internal_power () {{', f'{I * 4}related_pin : "{arc["pin"]}";']
        for edge in ("fall", "rise"):
            if edge in arc["power"]:
                L += _table(f"{edge}_power", f"power_outputs_{len(i1)}_{len(i2)}", i1, i2,
                            arc["power"][edge], I * 4)
        L.append(f'{I * 3}}}')
    for arc in r["arcs"]:
        L += [f'{I * 3}timing () {{', f'{I * 4}related_pin : "{arc["pin"]}";',
              f'{I * 4}timing_sense : "{arc["sense"]}";',
              f'{I * 4}timing_type : "{arc["type"]}";']
        for edge in ("fall", "rise"):
            if edge in arc["delay"]:
                del_t = f"del_1_{len(i1)}_{len(i2)}"
                L += _table(f"cell_{edge}", del_t, i1, i2, arc["delay"][edge], I * 4)
                L += _table(f"{edge}_transition", del_t, i1, i2, arc["slew"][edge], I * 4)
        L.append(f'{I * 3}}}')
    L += [f'{I * 2}}}', f'{I}}}']
    return L


SEQ_TEMPLATES = [
    '    lu_table_template ("vio_3_3_1") {',
    '        variable_1 : related_pin_transition;',
    '        variable_2 : constrained_pin_transition;',
    '        index_1 ("1, 2, 3");',
    '        index_2 ("1, 2, 3");',
    '    }',
    '    lu_table_template ("constraint_3_0_1") {',
    '        variable_1 : related_pin_transition;',
    '        index_1 ("1, 2, 3");',
    '    }',
]


def is_sequential(r: dict) -> bool:
    return "seq" in r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="characterise one sequential cell; print JSON")
    ap.add_argument("netlist", help="pex or schematic netlist")
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--width", type=float, default=0.0, help="cell width (um)")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at a time")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    r = characterize_seq(a.netlist, None, a.corner, a.width, cell=a.cell,
                         jobs=a.jobs)
    if a.json:
        Path(a.json).write_text(json.dumps(r, indent=1))
    print(f"timing: {a.cell} {a.corner} {r['times']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
