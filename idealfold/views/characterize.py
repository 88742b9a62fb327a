"""NLDM characterisation of the if12t cells with ngspice on Magic parasitic netlists.

Flow for one library corner (`characterize_library`):
1. Extract every cell with devices (idealfold.checks.extract.extract_pex: C and
   coupling C), in a process pool.
2. For every (cell, corner), in a process pool (largest decks first), ONE ngspice
   process: model load once, then
   - `op` over one instance per input state: leakage (VPWR current x VDD);
   - for each of the 7 output loads (`alter` of the load capacitors), one `tran` with
     one cell instance per (stimulus, input slew): all 7 slews and all arcs at once.
   Each instance has its own VPWR source (energy) and own input sources (charge).
3. Tables: cell_rise/fall (50 %-50 %), rise/fall_transition (20-80 %),
   internal energy (VPWR energy minus C_load VDD^2 / 2, as the kit), input pin
   capacitance (charge drawn by the input over its rising / falling edge at the
   third slew and the smallest load, / VDD), leakage per input state.

Index values are the kit's: index_1 (input transition, ns) and index_2 (load, pF)
of the matching sky130_fd_sc_hd cell in the kit's tt Liberty (KIT_MATCH; cells
without a match use sky130_fd_sc_hd__inv_1's).

Arcs come from the switch-level truth table (idealfold.views.function):
- A pin in the support of the output function is a data pin. Its arc is
  `combinational`; the side inputs are the first vector (in binary order) that
  makes the output follow the pin, with both edges in one instance when possible.
- Outputs whose table holds 'z' get `function` (minimised with z/x as don't
  care) and `three_state` (= not driven). For them a data edge may start from 'z':
  the output is first charged to the opposite value through a path of
  single-input steps that never drives the new value (a held output, as in a
  C-element). Pins outside the function's support get `three_state_enable` arcs
  (z -> driven, held output charged the other way first) and
  `three_state_disable` arcs (driven -> z). A disable delay is measured with a
  10 kOhm pull to the other rail at the smallest load: input 50 % to the output
  moving 10 % of VDD; it is load-independent (a constant row), transitions 0, as in
  the kit's ebufn tables. Edges that start or end in 'x' (contention) are not used.
- Leakage states with 'x' (contention) are left out.

Every event window is checked: the output must cross 50 % inside its window and
settle within 2 % of the rail before the next event; otherwise the window is
doubled and the deck run again (twice at most), then it is an error.
"""
from __future__ import annotations

import argparse
import itertools
import json
import os
import sys
import tempfile
import time
from collections import deque
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..checks._common import CheckError, SPICE_LIB, subckt_body
from ..checks.sim import CORNERS as SIM_CORNERS, normalise_netlist, _run_ngspice
from .function import fmt, load, truth_table, function as switch_function

CORNER_INFO = {k: SIM_CORNERS[k] for k in ("tt", "ss")}
MODEL_NOTE = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
POWER = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
LEAK_FLOOR_A = 1e-15   # |I(VPWR)| below this is solver residue, not leakage
FAST_RAMP = 20e-12          # 0-100 % ramp of the stimulus steps that are not measured
PULL_OHM = 10e3             # disable-arc pull to the other rail
TMAX = 50e-12              # largest transient time step (s)
SPICE_OPTIONS = "trtol=0.5 reltol=1e-4"   # tighter than default: delays within 0.7 %, slews
                                           # within 3 % of a 1 ps-step run (nand2_1, all points)
CAP_SLEW_INDEX = 2          # pin capacitance: measured at index_1[2] (53 ps)...
CAP_LOAD_INDEX = 0          # ... and the smallest load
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
INDEX_FALLBACK = "inv_1"
INDEX_TRISTATE = "ebufn_1"


def short(name: str) -> str:
    return name.split("__", 1)[1] if "__" in name else name


def kit_name(cell: str) -> str | None:
    k = KIT_MATCH.get(short(cell))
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


# ------------------------------------------------------------------ logic analysis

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


def analyse(netlist) -> dict:
    """Pins, functions, three_state strings and the measurement stimuli of a cell."""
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
    return {"name": sub.name, "inputs": ins, "outputs": outs, "function": funcs,
            "three_state": three, "stims": stims, "arcs": arcs, "states": states}


def _flip(bits: str, i: int) -> str:
    return bits[:i] + ("1" if bits[i] == "0" else "0") + bits[i + 1:]


def _precharge(col: dict, before: str, held: str):
    """Single-input steps from a vector that drives `held` to `before` (a 'z'
    vector), through 'z' vectors only. [] if before already drives held."""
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


def _pin_arcs(ins, col, p, o, is_data, stims) -> list:
    """Arcs of pin p to output o; appends their stimuli to stims."""
    k = ins.index(p)
    cands = {}  # (type, out edge) -> (side key, stimulus vectors, pin edge)
    sense = set()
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
            key = (typ, edge)
            rank = (0 if direct else 1, len(path), a[:k] + a[k + 1:])
            if key not in cands or rank < cands[key][0]:
                cands[key] = (rank, path, b, pin_rise, after if after != "z" else before)
    out = []
    for typ in ("combinational", "three_state_enable", "three_state_disable"):
        edges = {e: cands[(typ, e)] for e in ("rise", "fall") if (typ, e) in cands}
        if not edges:
            continue
        pin_edges = {c[3] for c in edges.values()}
        if typ == "combinational":
            s = sense.pop() + "_unate" if len(sense) == 1 else "non_unate"
        else:
            s = ("positive_unate" if pin_edges == {True} else "negative_unate"
                 if pin_edges == {False} else "non_unate")
        arc = {"pin": p, "out": o, "type": typ, "sense": s, "edges": {}}
        r, f = edges.get("rise"), edges.get("fall")
        # one instance for both edges when both are direct toggles of the same vector
        if (typ == "combinational" and r and f and len(r[1]) == 1 and len(f[1]) == 1
                and r[1][0] == f[2] and f[1][0] == r[2]):
            first, second = (r, f) if r[3] else (f, r)   # input rising first
            idx = len(stims)
            stims.append({"out": o, "pull": None, "v0": first[1][0], "events": [
                (p, first[2][k], "main", "rise" if first is r else "fall"),
                (p, second[2][k], "main", "rise" if second is r else "fall")]})
            arc["edges"] = {"rise": (idx, 0 if first is r else 1),
                            "fall": (idx, 0 if first is f else 1)}
        else:
            for e, c in edges.items():
                _, path, after_vec, _, _ = c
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
                arc["edges"][e] = (idx, len(events) - 1)
        out.append(arc)
    return out


# ------------------------------------------------------------------ deck

def run_ngspice(deck: str, expect: list, timeout: int = 1800) -> dict:
    """One single-threaded ngspice batch run; the sign-off's runner (checks.sim)."""
    return _run_ngspice(deck, expect, timeout)


def canonical_pex(text: str) -> str:
    """Magic writes the coupling capacitors of a .pex netlist in an order (and with node
    pairs in an orientation) that changes from run to run; the simulated numbers then
    differ in their last digits. Sort them (nodes of each pair sorted), renumber them,
    and sort the device cards too, so that the same layout gives the same deck."""
    from ..checks._common import spice_lines
    head, devs, caps, tail = [], [], [], []
    for l in spice_lines(text):
        tok = l.split()
        k = tok[0][0].upper()
        if k == "C" and len(tok) >= 4:
            a, b = sorted(tok[1:3])
            caps.append((a, b, " ".join(tok[3:])))
        elif k in "XMR":
            devs.append((k, " ".join(tok[1:])))
        elif tok[0].lower().startswith(".ends"):
            tail.append(l)
        elif tok[0].lower() == ".subckt":   # ports in a fixed order too
            ports = sorted(t for t in tok[2:] if "=" not in t)
            head.append(" ".join(tok[:2] + ports + [t for t in tok[2:] if "=" in t]))
        else:
            (head if not devs and not caps else tail).append(l)
    devs.sort()
    caps.sort()
    body = [f"{k}{i} {rest}" for i, (k, rest) in enumerate(devs)]
    body += [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)]
    return "\n".join(head + body + tail) + "\n"


def _pwl(v0, changes, vdd):
    """PWL point list (vector form for `alter`). changes: [(t_start, ramp, new 0/1)];
    every change gives two points, so all decks of a stimulus have the same length."""
    pts, cur = [(0.0, v0)], v0
    for t, r, new in changes:
        pts += [(t, cur), (t + r, new)]
        cur = new
    return " ".join(f"{t:.6g} {vdd if v == '1' else 0}" for t, v in pts)


def window(corner: str, slew_ns: float, load_pf: float, drive: int, factor: float = 1.0) -> float:
    """Seconds per event: the input ramp plus a generous settling time for the load."""
    t = 0.3e-9 + 1.2 * slew_ns * 1e-9 / 0.6 + 30e-9 * load_pf / drive
    return t * (1.7 if corner == "ss" else 1.0) * factor


def build_deck(info: dict, pex: Path, corner: str, i1: list, i2: list, factor: float = 1.0):
    """One ngspice deck for a cell and corner.

    One leakage instance (inputs from DC sources, `alter`ed per state, one `op` each)
    and one instance per stimulus. Then for every (slew, load) point the stimulus
    sources and load capacitors are `alter`ed and one short `tran` runs all
    stimuli side by side (their events are aligned, so they share time steps).
    Returns (deck, plan, names, t0, windows) with windows[(s, l)] in seconds."""
    text = canonical_pex(Path(pex).read_text())
    cell = info["name"]
    ports, _ = subckt_body(text, cell)
    norm, _ = normalise_netlist(text)
    known = set(POWER) | set(info["inputs"]) | set(info["outputs"])
    if set(ports) != known:
        raise CheckError(f"{cell}: pex ports {ports} differ from {sorted(known)}")
    section, temp, vdd = CORNER_INFO[corner]
    L = [f"* idealfold characterisation {cell} {corner}", f".lib {SPICE_LIB} {section}",
         f".temp {temp}", norm, f"VDD vdd 0 {vdd}"]
    if SPICE_OPTIONS:
        L.append(f".option {SPICE_OPTIONS}")
    t0 = 0.1e-9
    plan, names = [], []
    ins = info["inputs"]
    drive = _drive(cell)

    def inst(name, conn):
        return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"

    # leakage instance
    conn = {"VPWR": "pl", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    for p in ins:
        conn[p] = f"l_{p.lower()}"
        L.append(f"Vl_{p.lower()} l_{p.lower()} 0 0")
    conn.update({o: f"l_{o.lower()}" for o in info["outputs"]})
    L += ["Vlk vdd pl 0", inst("lk", conn)]
    ctrl = ["set noaskquit"]
    for n, bits in enumerate(info["states"]):
        for p, b in zip(ins, bits):
            ctrl.append(f"alter vl_{p.lower()} = {vdd if b == '1' else 0}")
        ctrl += ["op", f"let lk{n} = i(vlk)", f"echo IDF lk{n} $&lk{n}", "destroy all"]
        names.append(f"lk{n}")
    # stimulus instances
    stims = info["stims"]
    for j, st in enumerate(stims):
        conn = {"VPWR": f"p{j}", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        for p in ins:
            conn[p] = f"i{j}_{p.lower()}"
            L.append(f"Vi{j}_{p.lower()} i{j}_{p.lower()} 0 PWL({_pwl('0', [], vdd)})")
        for o in info["outputs"]:
            conn[o] = f"o{j}_{o.lower()}"
            L.append(f"CL{j}_{o.lower()} o{j}_{o.lower()} 0 {i2[0]}p")
        if st["pull"] is not None:
            L.append(f"RP{j} o{j}_{st['out'].lower()} {'vdd' if st['pull'] == '1' else '0'} "
                     f"{PULL_OHM:g}")
        L += [f"Vm{j} vdd p{j} 0", inst(f"c{j}", conn)]
    windows = {}
    for s, slew in enumerate(i1 if stims else []):
        ramp = slew * 1e-9 / 0.6
        for li, load in enumerate(i2):
            gap = window(corner, slew, load, drive, factor)
            windows[(s, li)] = gap
            tstop = 0.0
            for j, st in enumerate(stims):
                cur = dict(zip(ins, st["v0"]))
                changes = {p: [] for p in ins}
                # disable arcs are measured at the first load only: elsewhere their
                # events move past the end of the run (same PWL length, no switching)
                idle = st["pull"] is not None and li != 0
                for e, (p, val, kind, _) in enumerate(st["events"]):
                    t = t0 + e * gap + (1.0 if idle else 0.0)
                    changes[p].append((t, ramp if kind != "step" else FAST_RAMP, val))
                if not idle:
                    tstop = max(tstop, t0 + len(st["events"]) * gap)
                for p in ins:
                    ctrl.append(f"alter @vi{j}_{p.lower()}[pwl] = [ "
                                f"{_pwl(cur[p], changes[p], vdd)} ]")
                for o in info["outputs"]:
                    ctrl.append(f"alter CL{j}_{o.lower()} = {load * 1e-12:.6g}")
            tstop = tstop or t0 + gap
            tmax = min(gap / 20, TMAX)
            ctrl.append(f"tran 1e-12 {tstop:.6g} 0 {tmax:.3g}")
            for j, st in enumerate(stims):
                out = f"o{j}_{st['out'].lower()}"
                for e, (p, val, kind, edge) in enumerate(st["events"]):
                    if kind == "step" or (kind == "disable" and li != 0):
                        continue
                    ts = t0 + e * gap
                    m = f"x{s}_{li}_{j}_{e}"
                    if kind == "disable":
                        sign = "-" if edge == "fall" else "+"
                        ctrl += [f"meas tran {m}s find v({out}) at={ts:.6g}",
                                 f"let {m}t = {m}s {sign} {0.1 * vdd:.6g}",
                                 f"meas tran {m}d when v({out})=$&{m}t cross=1 td={ts:.6g}",
                                 f"echo IDF {m}d $&{m}d"]
                        names.append(f"{m}d")
                        plan.append((s, li, j, e, "disable"))
                        continue
                    d = "rise" if edge == "rise" else "fall"
                    ms = [(f"{m}d", f"when v({out})={vdd / 2:.6g} {d}=1 td={ts:.6g}"),
                          (f"{m}a", f"when v({out})={0.2 * vdd:.6g} {d}=1 td={ts:.6g}"),
                          (f"{m}b", f"when v({out})={0.8 * vdd:.6g} {d}=1 td={ts:.6g}"),
                          (f"{m}e", f"integ i(vm{j}) from={ts:.6g} to={ts + gap:.6g}"),
                          (f"{m}f", f"find v({out}) at={ts + gap - 2e-12:.6g}"),
                          (f"{m}v", f"find v({out}) at={ts:.6g}")]
                    if li == CAP_LOAD_INDEX and s == CAP_SLEW_INDEX:
                        ms.append((f"{m}q", f"integ i(vi{j}_{p.lower()}) from={ts:.6g} "
                                            f"to={ts + gap:.6g}"))
                    for nm, spec in ms:
                        ctrl += [f"meas tran {nm} {spec}", f"echo IDF {nm} $&{nm}"]
                        names.append(nm)
                    plan.append((s, li, j, e, "main"))
            ctrl.append("destroy all")
    L += [".control"] + ctrl + [".endc", ".end"]
    return "\n".join(L) + "\n", plan, names, t0, windows


def characterize_cell(netlist: str | Path, pex: str | Path | None, corner: str,
                      width_um: float, height_um: float = 4.08) -> dict:
    from .seqmodel import spec_for
    if spec_for(Path(netlist).stem) is not None:   # latch or flip-flop
        from .sequential import characterize_seq
        return characterize_seq(pex, spec_for(Path(netlist).stem), corner, width_um, height_um)
    info = analyse(netlist)
    i1, i2 = kit_indices(info["name"], bool(info["three_state"]))
    _, _, vdd = CORNER_INFO[corner]
    res = {"name": info["name"], "inputs": info["inputs"], "outputs": info["outputs"],
           "function": info["function"], "three_state": info["three_state"],
           "area": round(width_um * height_um, 4), "width": width_um,
           "index_1": i1, "index_2": i2, "leakage": {}, "pin_cap": {}, "arcs": [],
           "kit": kit_name(info["name"]), "corner": corner}
    if pex is None:   # no devices (tap, fill)
        res["leakage"] = {"": 0.0}
        return res
    if not load(netlist).devices:   # no transistors, a drawn device: the antenna diode
        res["leakage"] = {"": 0.0}
        res["pin_cap"] = pin_caps(info, pex, corner, i1[CAP_SLEW_INDEX])
        return res
    factor = 1.0
    for attempt in range(3):
        deck, plan, names, t0, windows = build_deck(info, pex, corner, i1, i2, factor)
        got = run_ngspice(deck, names)
        bad = _collect(info, got, plan, t0, windows, vdd, i1, i2, res)
        if not bad:
            break
        factor *= 2
    else:
        raise CheckError(f"{info['name']} {corner}: {bad[:3]}")
    for n, bits in enumerate(info["states"]):
        v = got[f"lk{n}"]
        if v is None:
            raise CheckError(f"{info['name']}: no leakage value for {bits}")
        # below 1 fA the operating point carries only solver residue (ngspice's
        # abstol is 1 pA): such a current, of either sign, is leakage 0
        res["leakage"][bits] = 0.0 if abs(v) < LEAK_FLOOR_A else v * vdd * 1e9   # nW
    return res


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


def pin_caps(info: dict, pex: str | Path, corner: str, slew_ns: float) -> dict:
    """{pin: (rise, fall) pF} of a cell's inputs from the charge each draws: the pin
    ramps 0 -> VDD -> 0 (slew_ns 20-80 %), the other inputs at 0; C = Q / VDD. For
    a cell with inputs and no arcs (the antenna diode: junction capacitance)."""
    text = canonical_pex(Path(pex).read_text())
    cell = info["name"]
    ports, _ = subckt_body(text, cell)
    norm = _diode_units(text)
    section, temp, vdd = CORNER_INFO[corner]
    ramp, t1, t2, stop = slew_ns * 1e-9 / 0.6, 0.1e-9, 2e-9, 4e-9
    L = [f"* idealfold pin capacitance {cell} {corner}", f".lib {SPICE_LIB} {section}",
         f".temp {temp}", norm, f"VDD vdd 0 {vdd}"]
    names, ctrl = [], [f"tran 1e-12 {stop:.6g} 0 {TMAX:.3g}"]
    for k, pin in enumerate(info["inputs"]):
        conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        for q in info["inputs"]:
            conn[q] = f"c{k}_{q.lower()}"
            wave = (f"PWL(0 0 {t1:.6g} 0 {t1 + ramp:.6g} {vdd} {t2:.6g} {vdd} "
                    f"{t2 + ramp:.6g} 0)" if q == pin else "0")
            L.append(f"Vc{k}_{q.lower()} c{k}_{q.lower()} 0 {wave}")
        L.append(f"Xc{k} " + " ".join(conn[q] for q in ports) + f" {cell}")
        src = f"vc{k}_{pin.lower()}"
        ctrl += [f"meas tran q{k}r integ i({src}) from=0 to={t2:.6g}",
                 f"meas tran q{k}f integ i({src}) from={t2:.6g} to={stop:.6g}",
                 f"echo IDF q{k}r $&q{k}r", f"echo IDF q{k}f $&q{k}f"]
        names += [f"q{k}r", f"q{k}f"]
    got = run_ngspice("\n".join(L + [".control"] + ctrl + [".endc", ".end"]) + "\n", names)
    caps = {}
    for k, pin in enumerate(info["inputs"]):
        qr, qf = got[f"q{k}r"], got[f"q{k}f"]
        if qr is None or qf is None:
            raise CheckError(f"{cell} {corner}: no charge measured on {pin}")
        # the source current flows into its + node: charge delivered is -integral
        caps[pin] = (abs(qr) / vdd * 1e12, abs(qf) / vdd * 1e12)
    return caps


def _drive(name: str) -> int:
    s = short(name)
    try:
        return int(s.rsplit("_", 1)[1])
    except (IndexError, ValueError):
        return 1


def _collect(info, got, plan, t0, windows, vdd, i1, i2, res, need_caps=True) -> list:
    """Fill res with tables; return a list of problems (window too short)."""
    n1, n2 = len(i1), len(i2)
    bad = []
    stim_vals = {}   # (j, e) -> {"delay": grid, "slew": grid, "power": grid}
    caps = {}        # pin -> {"rise": [..], "fall": [..]}
    res["arcs"], res["pin_cap"], res["half_slew"] = [], {}, 0
    for s, li, j, e, kind in plan:
        st = info["stims"][j]
        p, val, _, edge = st["events"][e]
        gap = windows[(s, li)]
        ts = t0 + e * gap
        slot = stim_vals.setdefault((j, e), {"delay": [[None] * n2 for _ in range(n1)],
                                             "slew": [[None] * n2 for _ in range(n1)],
                                             "power": [[None] * n2 for _ in range(n1)]})
        m = f"x{s}_{li}_{j}_{e}"
        ramp = i1[s] * 1e-9 / 0.6
        if kind == "disable":
            t = got[f"{m}d"]
            if t is None or t > ts + gap:
                bad.append(f"{st['out']} {p} disable slew {s}: no 10 % move")
                continue
            for l2 in range(n2):
                slot["delay"][s][l2] = (t - ts - ramp / 2) * 1e9
            continue
        t50, t20, t80 = got[f"{m}d"], got[f"{m}a"], got[f"{m}b"]
        fin, energy, v0 = got[f"{m}f"], got[f"{m}e"], got[f"{m}v"]
        rise = edge == "rise"
        if None in (t50, fin, energy, v0) or t50 > ts + gap:
            bad.append(f"{st['out']} from {p} slew {s} load {li}: no {edge} crossing in window")
            continue
        if (v0 >= 0.5 * vdd) if rise else (v0 <= 0.5 * vdd):
            # the output has not settled from the previous event (a window too short
            # for a slow cell, e.g. the ~0.7 ns delay cell: the caller retries with a
            # longer one) or a held value was lost; still so at 4x the window: an error
            bad.append(f"{st['out']} starts at {v0:.3f} V before its {edge} from {p} "
                       f"(slew {s}, load {li}): not settled or held value lost")
            continue
        want = vdd if edge == "rise" else 0.0
        if abs(fin - want) > 0.02 * vdd:
            bad.append(f"{st['out']} from {p} slew {s} load {li}: ends at {fin:.3f} V")
            continue
        # a held output (C-element) may already have moved past the first slew
        # threshold by charge sharing before the edge: then 2 x (50 % -> far threshold)
        near, far = (t20, t80) if rise else (t80, t20)
        started = (v0 >= 0.2 * vdd) if rise else (v0 <= 0.8 * vdd)
        if far is None or far > ts + gap:
            bad.append(f"{st['out']} from {p} slew {s} load {li}: no far slew crossing")
            continue
        if started:
            slew_ns = 2 * (far - t50) * 1e9
            res["half_slew"] += 1
        elif near is None:
            bad.append(f"{st['out']} from {p} slew {s} load {li}: no near slew crossing")
            continue
        else:
            slew_ns = (far - near) * 1e9
        slot["delay"][s][li] = (t50 - ts - ramp / 2) * 1e9
        slot["slew"][s][li] = slew_ns
        load = i2[li]
        slot["power"][s][li] = energy * vdd * 1e12 - 0.5 * load * vdd * vdd
        q = got.get(f"{m}q")
        if q is not None:
            caps.setdefault(p, {"rise": [], "fall": []})["rise" if val == "1" else "fall"].append(
                abs(q) / vdd * 1e12)
    if bad:
        return bad
    for arc in info["arcs"]:
        a = {"pin": arc["pin"], "out": arc["out"], "type": arc["type"], "sense": arc["sense"],
             "delay": {}, "slew": {}, "power": {}}
        for edge, (j, e) in sorted(arc["edges"].items()):
            v = stim_vals[(j, e)]
            a["delay"][edge] = v["delay"]
            if arc["type"] != "three_state_disable":
                a["slew"][edge] = v["slew"]
                a["power"][edge] = v["power"]
        for tab in (a["delay"], a["slew"], a["power"]):
            for edge, grid in tab.items():
                if any(x is None for row in grid for x in row):
                    return [f"{arc['pin']}->{arc['out']} {edge}: missing table values"]
        res["arcs"].append(a)
    for p in info["inputs"]:
        c = caps.get(p)
        if not c and not need_caps:
            continue
        if not c:
            raise CheckError(f"{info['name']}: pin {p} has no measured edge (no arc)")
        r = sum(c["rise"]) / len(c["rise"]) if c["rise"] else None
        f = sum(c["fall"]) / len(c["fall"]) if c["fall"] else None
        r = r if r is not None else f
        f = f if f is not None else r
        res["pin_cap"][p] = (r, f)
    return []


# ------------------------------------------------------------------ library

def _cell_width(gds: Path) -> float:
    from .lef import read_layout
    lay = read_layout(gds, gds.stem)
    return lay.width / 1000, lay.height / 1000


def _extract_job(args):
    from ..checks.extract import extract_pex
    gds, cell, work = args
    return str(extract_pex(gds, cell, work))


def _char_job(args):
    netlist, pex, corner, w, h = args
    t = time.perf_counter()
    r = characterize_cell(netlist, pex, corner, w, h)
    return r, time.perf_counter() - t


def characterize_library(build: str | Path, cells_dir: str | Path, corners: list,
                         jobs: int = os.cpu_count() or 2, work: str | Path | None = None,
                         log=print) -> dict:
    """{corner: [cell results]} for every build/gds/*.gds."""
    build, cells_dir = Path(build).resolve(), Path(cells_dir).resolve()
    gds = sorted(Path(build, "gds").glob("*.gds"))
    if not gds:
        raise CheckError(f"no GDS in {build / 'gds'}")
    tmp = tempfile.TemporaryDirectory(prefix="idf_char_") if work is None else None
    work = Path(tmp.name if tmp else work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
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
                           pool.map(_extract_job, [(g, g.stem, work) for g, _, d in cells if d])))
            log(f"extracted {len(pex)} cells in {time.perf_counter() - t0:.1f} s")
            tasks = []
            for g, net, _ in cells:
                w, h = _cell_width(g)
                for c in corners:
                    tasks.append((str(net), pex.get(g.stem), c, w, h))
            # biggest decks first
            tasks.sort(key=lambda t: (-_cost(t[0]), t[0], t[2]))
            out = {c: [] for c in corners}
            for r, sec in pool.map(_char_job, tasks):
                out[r["corner"]].append(r)
                log(f"  {r['name']} {r['corner']}: {len(r['arcs'])} arcs, {sec:.1f} s")
        for c in corners:
            out[c].sort(key=lambda r: r["name"])
        return out
    finally:
        if tmp:
            tmp.cleanup()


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
    res = characterize_library(a.build, a.cells, a.corner or ["tt", "ss"], a.jobs)
    if a.json:
        Path(a.json).write_text(json.dumps(res, indent=1, sort_keys=True))
    print(f"timing: characterised {sum(len(v) for v in res.values())} cell corners in "
          f"{time.perf_counter() - t:.1f} s with {a.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ------------------------------------------------------------------ interpolation check

def _mid(xs, k):
    return (xs[k] + xs[k + 1]) / 2


def _interp_job(args):
    netlist, pex, corner, lib_cell_text, k1, k2 = args
    from .seqmodel import spec_for
    if spec_for(Path(netlist).stem) is not None:   # latch or flip-flop
        from .seqcheck import check_seq_rows
        return [r + ("sequential",) for r in check_seq_rows(lib_cell_text, pex,
                                                            Path(netlist).stem, corner, (k1, k2))]
    from .liberty import bilinear, parse, table
    info = analyse(netlist)
    lc = parse(lib_cell_text)
    arcs = [a for a in info["arcs"] if a["type"] != "three_state_disable"]
    if not arcs:
        return []
    arc = arcs[0]
    # only this arc's stimuli, renumbered
    js = sorted({j for j, _ in arc["edges"].values()})
    sub = dict(info, stims=[info["stims"][j] for j in js],
               arcs=[dict(arc, edges={e: (js.index(j), ev) for e, (j, ev) in arc["edges"].items()})],
               states=[])
    timing = None
    for t in lc.one("pin", arc["out"]).sub("timing"):
        if t.attrs.get("related_pin") == arc["pin"] and t.attrs.get("timing_type") == arc["type"]:
            timing = t
    if timing is None:
        return [(info["name"], f"{arc['pin']}->{arc['out']}", "-", None, None, "no timing group")]
    i1, i2, _ = table(timing.sub(f"cell_{next(iter(arc['edges']))}")[0])
    x1, x2 = _mid(i1, k1), _mid(i2, k2)
    _, _, vdd = CORNER_INFO[corner]
    for factor in (1.0, 2.0, 4.0):     # longer windows for a slow cell, as characterize_cell
        deck, plan, names, t0, windows = build_deck(sub, pex, corner, [x1], [x2], factor)
        got = run_ngspice(deck, names)
        res = {}
        bad = _collect(sub, got, plan, t0, windows, vdd, [x1], [x2], res, need_caps=False)
        if not bad:
            break
    else:
        raise CheckError(f"{info['name']}: {bad[:2]}")
    out = []
    a = res["arcs"][0]
    for edge in sorted(a["delay"]):
        for kind, tab in (("cell", a["delay"]), ("transition", a["slew"])):
            g = timing.sub(f"cell_{edge}" if kind == "cell" else f"{edge}_transition")
            if not g:
                continue
            lib_v = bilinear(*table(g[0]), x1, x2)
            sim_v = tab[edge][0][0]
            out.append((info["name"], f"{arc['pin']}->{arc['out']}",
                        f"{kind}_{edge}" if kind == "cell" else f"{edge}_transition",
                        sim_v, lib_v, None))
    return out


def check_interpolation(lib: str | Path, build: str | Path, cells_dir: str | Path, corner: str,
                        jobs: int = os.cpu_count() or 2, tol: float = 0.10,
                        k1: int = 3, k2: int = 3) -> tuple[list, list]:
    """Re-simulate the first arc of every cell at the midpoint of index_1[k1..k1+1]
    and index_2[k2..k2+1] (slew and load halfway between the 4th and 5th table
    points) and compare with the bilinear interpolation of the Liberty tables.
    Returns (rows, failures); a row is (cell, arc, table, simulated ns, Liberty ns, error)."""
    from .liberty import cell_block
    text = Path(lib).read_text()
    build, cells_dir = Path(build).resolve(), Path(cells_dir).resolve()
    with tempfile.TemporaryDirectory(prefix="idf_interp_") as tmp:
        tasks = []
        for g in sorted(Path(build, "gds").glob("*.gds")):
            net = cells_dir / f"{g.stem}.spice"
            if not load(net).devices:
                continue
            block = cell_block(text, g.stem)
            if block is None:
                raise CheckError(f"{g.stem} is not in {lib}")
            tasks.append((g, net, block))
        with ProcessPoolExecutor(jobs) as pool:
            pex = list(pool.map(_extract_job, [(g, g.stem, tmp) for g, _, _ in tasks]))
            rows = [r for rs in pool.map(_interp_job, [
                (str(net), p, corner, block, k1, k2) for (g, net, block), p in zip(tasks, pex)])
                for r in rs]
    fails = []
    for r in rows:
        if len(r) > 6:   # a latch's or flip-flop's row, judged by seqcheck.check_seq_tables
            if r[5] is not None:
                fails.append(r[:6])
        elif r[5] is not None or r[3] is None or r[4] is None:
            fails.append(r)
        elif abs(r[4] - r[3]) > tol * abs(r[3]):
            fails.append(r)
    return [r[:6] for r in rows], fails
