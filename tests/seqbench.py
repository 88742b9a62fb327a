"""Schematic-level bench of the composed flip-flops (cells, pieces in
cells/pieces): flattening, functional check against a cycle model, CLK->Q, and
setup/hold by sweep, with ngspice at tt and ss.

    python3 tests/seqbench.py [--corner tt ss] [--timing]

Netlists: each composed cell is flattened to transistors (pieces from cells/pieces or
library cells from cells/), every device given the sizer's layout-like diffusion
estimate (idealfold.sizing.cellsim.device_card; piece ports count as contacted nets).
No wiring parasitics: the delays are schematic-level and optimistic.

Functional: one transient per corner holds every flip-flop, each with its own seeded
random D (and DE, RESET_B, SET_B) and one shared clock (5 ns period, 53 ps slews). D and
DE change just after a falling edge, far from the rising edge; reset/set pulses start
in the low phase, in the high phase and 20 ps before a rising edge (the pulse then
covers the edge: it must win), and end in a low phase 1.5 ns before the next rising
edge. Q is read at 0.4 of a period after every rising edge (clock high), just before
every rising edge (clock low, master transparent with new D) and 0.6 ns into every
reset/set pulse, and compared with the model (Q = D at a rising edge; DE=0 keeps Q;
RESET_B=0 forces 0 and SET_B=0 forces 1 at once, whatever the clock). A '1' must be
>= 0.9 VDD and a '0' <= 0.1 VDD.

Timing (per corner, 9.5 fF on Q, 53 ps slews): CLK->Q rise/fall with D settled 1 ns
before the edge, RESET_B->Q / SET_B->Q. Setup: the least time D may change before
the edge for the flip-flop to capture the new value with CLK->Q within 10 % of the
settled value; hold: the least time the value to capture must stay after the edge
for the same (negative: D may leave it before the edge). Swept in 50 ps, then 10 ps
and 2 ps steps inside the bracket found, one small ngspice deck per sweep.
"""
from __future__ import annotations

import argparse
import random
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.checks.bench import CORNERS, run_ngspice  # noqa: E402
from idealfold.checks.models import include_line  # noqa: E402
from idealfold.sizing.cellsim import device_card  # noqa: E402
from idealfold.netlist.model import NetlistError  # noqa: E402
from idealfold.netlist.reader import subckt_cards  # noqa: E402
from idealfold.sizing.spice import Device, Subckt, parse  # noqa: E402

COMPOSED = REPO / "cells"
PIECES = REPO / "cells" / "pieces"
CELLS = REPO / "cells"
RAILS = ("VGND", "VNB", "VPB", "VPWR")
SLEW_PS = 53.0
RAMP = SLEW_PS * 1e-12 / 0.6     # 0-100 % ramp of a 53 ps 20-80 % edge
LOAD_FF = 9.5
JOBS = 2                       # ngspice processes at a time in the timing sweeps

# cell: (control pin, kind) - kind: plain, reset, set, enable
FLOPS = {
    "if12t__dfxtp_1": (None, "plain"),
    "if12t__dfxtp_2": (None, "plain"),
    "if12t__dfrtp_1": ("RESET_B", "reset"),
    "if12t__dfrtp_2": ("RESET_B", "reset"),
    "if12t__dfstp_1": ("SET_B", "set"),
    "if12t__edfxtp_1": ("DE", "enable"),
}


# ------------------------------------------------------------------ netlists

class ComposedError(ValueError):
    pass


def read_composed(path: Path, text: str | None = None) -> tuple[str, list, list]:
    """(name, ports, [(instance, [nets], piece)]) of a composed cell netlist (from
    text if given, path naming it in messages)."""
    text = Path(path).read_text() if text is None else text
    try:
        name, ports, cards = subckt_cards(text, str(path), heads="x")
    except NetlistError as e:
        raise ComposedError(str(e)) from None
    insts = []
    for no, tok in cards:
        if any("=" in t for t in tok):
            raise ComposedError(f"{path}:{no}: a composed cell holds piece instances "
                                "only, not transistors")
        insts.append((tok[0], tok[1:-1], tok[-1]))
    return name, ports, insts


def piece(name: str) -> Subckt:
    for d in (PIECES, CELLS):
        f = d / f"{name}.spice"
        if f.is_file():
            return parse(f)
    raise ComposedError(f"piece {name}: not in {PIECES} or {CELLS}")


def flatten(cell: str, text: str | None = None) -> tuple[Subckt, set]:
    """The composed cell (cells/<cell>.spice, or that text) as one flat
    transistor Subckt, and the set of nets that are piece ports (contacted in any
    layout)."""
    name, ports, insts = read_composed(COMPOSED / f"{cell}.spice", text)
    flat = Subckt(name, ports, [])
    contacted = set(ports)
    for inst, nets, pname in insts:
        p = piece(pname)
        if len(nets) != len(p.ports):
            raise ComposedError(f"{cell} {inst}: {len(nets)} nets for the "
                                f"{len(p.ports)} ports of {pname}")
        m = dict(zip(p.ports, nets))
        contacted |= set(nets)

        def net(x):
            return m.get(x, f"{inst}.{x}")
        for d in p.devices:
            flat.devices.append(Device(f"{inst}.{d.name}", net(d.drain), net(d.gate),
                                       net(d.source), net(d.body), d.model, dict(d.params)))
    return flat, contacted


def flat_subckt_text(cell: str, name: str | None = None, text: str | None = None,
                     diffusion: bool = True) -> str:
    """Flat subckt: with diffusion estimates for simulation, or plain X cards
    (w, l only) for LVS."""
    flat, contacted = flatten(cell, text)
    lines = [f".subckt {name or cell} " + " ".join(flat.ports)]
    for k, d in enumerate(flat.devices):
        if diffusion:
            lines.append(device_card(f"X{k}", d.drain, d.gate, d.source, d.body, d.kind,
                                     d.w, sorted(contacted)))
        else:
            lines.append(f"X{k} {d.drain} {d.gate} {d.source} {d.body} {d.model} "
                         f"w={d.w:.2f} l={d.l:.2f}")
    lines.append(".ends")
    return "\n".join(lines)


# ------------------------------------------------------------------ stimulus

def pwl(edges: list[tuple[float, int]], vdd: float, init: int) -> str:
    """PWL text of a logic signal: edges [(50 % time s, new level)], linear ramps."""
    pts, cur = [(0.0, init * vdd)], init
    for t, v in sorted(edges):
        if v == cur:
            continue
        t0 = t - RAMP / 2
        if t0 <= pts[-1][0]:
            raise ValueError(f"edges too close at {t}")
        pts += [(t0, cur * vdd), (t0 + RAMP, v * vdd)]
        cur = v
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def _header(corner: str) -> list:
    section, temp, vdd = CORNERS[corner]
    return [f"* idealfold flip-flop bench {corner}", include_line(section),
            f".temp {temp}", f"VDD vdd 0 {vdd}"]


def _inst(tag: str, cell: str, ports: list, conn: dict) -> str:
    pm = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", **conn}
    return f"X{tag} " + " ".join(pm[p] for p in ports) + f" {cell}"


# ------------------------------------------------------------------ functional

PERIOD = 5e-9
CYCLES = 40


def _plan(cell: str, rng: random.Random) -> dict:
    """Random stimulus of one flop: per-cycle D (and DE), control pulses, samples."""
    ctrl, kind = FLOPS[cell]
    d = [rng.randint(0, 1) for _ in range(CYCLES)]
    de = [rng.randint(0, 1) for _ in range(CYCLES)] if kind == "enable" else None
    pulses = []     # (assert t, release t)
    if kind in ("reset", "set"):
        # cycle 0: the initial pulse; then pulses of the three kinds, one in ~5 cycles
        pulses.append((0.2e-9, 0.25 * PERIOD + 1 * PERIOD))
        k = 3
        variants = ["low", "high", "edge"]
        while k < CYCLES - 3:
            v = variants[len(pulses) % 3]
            rise = (k + 0.5) * PERIOD
            start = {"low": k * PERIOD + 0.3 * PERIOD, "high": rise + 0.2 * PERIOD,
                     "edge": rise - 20e-12}[v]
            end = (k + 1 + rng.randint(0, 1)) * PERIOD + 0.2 * PERIOD
            pulses.append((start, end))
            k += rng.randint(4, 6)
    return {"d": d, "de": de, "pulses": pulses, "kind": kind, "ctrl": ctrl}


def _edges(plan: dict) -> dict:
    """{pin: (init, [(t, level)])} of one flop's inputs."""
    out = {"D": (plan["d"][0], [(k * PERIOD + 0.05 * PERIOD + RAMP, v)
                                for k, v in enumerate(plan["d"]) if k])}
    if plan["de"]:
        out["DE"] = (plan["de"][0], [(k * PERIOD + 0.05 * PERIOD + RAMP, v)
                                     for k, v in enumerate(plan["de"]) if k])
    if plan["kind"] in ("reset", "set"):
        ev = []
        for a, r in plan["pulses"]:
            ev += [(a, 0), (r, 1)]
        out[plan["ctrl"]] = (0 if plan["pulses"][0][0] < 1e-9 else 1, ev[1:])
    return out


def clock_edges() -> list:
    ev = []
    for k in range(CYCLES):
        ev += [((k + 0.5) * PERIOD, 1), ((k + 1) * PERIOD, 0)]
    return ev


def expected(plan: dict, t: float) -> int | None:
    """Model Q at time t (None: not known yet). Events in time order: a pulse's
    start forces Q; a rising edge captures D (or keeps Q if DE=0) unless a pulse
    is active at the edge; while a pulse is active Q is forced."""
    force = 0 if plan["kind"] == "reset" else 1

    def forced(x):
        return any(a <= x <= r for a, r in plan["pulses"])
    events = [(a, "pulse", None) for a, _ in plan["pulses"]]
    events += [((k + 0.5) * PERIOD, "edge", k) for k in range(CYCLES)]
    q = None
    for when, what, k in sorted(events):
        if when > t:
            break
        if what == "pulse" or forced(when):
            q = force
        elif plan["de"] is None or plan["de"][k]:
            q = plan["d"][k]
    return force if forced(t) else q


def samples(plan: dict) -> list:
    ts = []
    for k in range(CYCLES - 1):
        rise = (k + 0.5) * PERIOD
        ts += [rise + 0.4 * PERIOD, rise + PERIOD - 0.05 * PERIOD]
    ts += [a + 0.6e-9 for a, _ in plan["pulses"]]
    return sorted(t for t in ts if expected(plan, t) is not None)


def functional(corner: str, seed: int = 11, extra: dict | None = None) -> dict:
    """{cell: {"checked": n, "mismatches": [...]}} of one corner. extra: {name:
    (cell, composed netlist text)}: variants (damaged copies) simulated in the same
    run against the model of `cell`."""
    rng = random.Random(seed)
    vdd = CORNERS[corner][2]
    lines = _header(corner)
    duts = {c: (c, None) for c in FLOPS}
    duts.update(extra or {})
    for name, (cell, text) in duts.items():
        lines.append(flat_subckt_text(cell, name, text))
    lines.append(f"VCLK clk 0 {pwl(clock_edges(), vdd, 0)}")
    meas, plans = [], {}
    for i, (name, (cell, text)) in enumerate(duts.items()):
        plan = _plan(cell, rng)
        plans[name] = plan
        flat, _ = flatten(cell, text)
        conn = {"CLK": "clk", "Q": f"q{i}"}
        for pin, (init, ev) in _edges(plan).items():
            lines.append(f"V{pin}{i} {pin.lower()}{i} 0 {pwl(ev, vdd, init)}")
            conn[pin] = f"{pin.lower()}{i}"
        lines.append(_inst(f"F{i}", name, flat.ports, conn))
        lines.append(f"CL{i} q{i} 0 {LOAD_FF}f")
        for j, t in enumerate(samples(plan)):
            meas.append((name, t, f"s{i}_{j}", f"q{i}"))
    lines += [f".tran 20p {CYCLES * PERIOD:.6e}", ".control", "run"]
    for _c, t, name, node in meas:
        lines += [f"meas tran {name} find v({node}) at={t:.6e}",
                  f'echo "IDF {name} $&{name}"']
    lines += [".endc", ".end", ""]
    got = run_ngspice("\n".join(lines), [m[2] for m in meas], timeout=1800)
    res = {c: {"checked": 0, "mismatches": []} for c in duts}
    for cell, t, name, _node in meas:
        want = expected(plans[cell], t)
        v = got[name]
        level = None if v is None else (1 if v >= 0.9 * vdd else 0 if v <= 0.1 * vdd else None)
        res[cell]["checked"] += 1
        if level != want:
            res[cell]["mismatches"].append({"t_ns": round(t * 1e9, 3), "want": want,
                                            "v": v})
    return res


# ------------------------------------------------------------------ timing

# capture of the start value at EDGE0, the edge under test at EDGE1
EDGE0, FALL0, EDGE1, FALL1, T_END = 1e-9, 2.25e-9, 3.5e-9, 4.75e-9, 6e-9
D_EARLY = 2.5e-9          # hold cases: D takes the value to capture here


def _clock10(vdd: float) -> str:
    return pwl([(EDGE0, 1), (FALL0, 0), (EDGE1, 1), (FALL1, 0)], vdd, 0)


def _timing_deck(corner: str, cases: list) -> tuple[str, list]:
    """cases: [(tag, cell, d_init, [(t, level)] of D, ctrl edges or None)];
    measures CLK->Q of the test edge (rise or fall) and Q at the end."""
    vdd = CORNERS[corner][2]
    lines = _header(corner)
    for cell in sorted({c[1] for c in cases}):
        lines.append(flat_subckt_text(cell))
    lines.append(f"VCLK clk 0 {_clock10(vdd)}")
    names = []
    for i, (tag, cell, d0, dev, ctrl) in enumerate(cases):
        flat, _ = flatten(cell)
        pin, kind = FLOPS[cell]
        conn = {"CLK": "clk", "Q": f"q{i}", "D": f"d{i}"}
        lines.append(f"VD{i} d{i} 0 {pwl(dev, vdd, d0)}")
        if pin:
            cev = ctrl or []
            lines.append(f"VC{i} c{i} 0 {pwl(cev, vdd, 1)}")
            conn[pin] = f"c{i}"
        lines.append(_inst(f"F{i}", cell, flat.ports, conn))
        lines.append(f"CL{i} q{i} 0 {LOAD_FF}f")
        names.append(tag)
    lines += [f".tran 5p {T_END:.6e}", ".control", "run"]
    half = vdd / 2
    for i, tag in enumerate(names):
        lines += [f"meas tran cq{i} trig v(clk) val={half} td={EDGE1 - 0.2e-9:.6e} rise=1 "
                  f"targ v(q{i}) val={half} td={EDGE1 - 0.2e-9:.6e} cross=1",
                  f"meas tran qe{i} find v(q{i}) at={T_END - 0.1e-9:.6e}",
                  f'echo "IDF cq{i} $&cq{i}"', f'echo "IDF qe{i} $&qe{i}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [f"cq{i}" for i in range(len(cases))] + \
        [f"qe{i}" for i in range(len(cases))]


def _run_cases(corner, cases):
    deck, expect = _timing_deck(corner, cases)
    got = run_ngspice(deck, expect, timeout=3600)
    return [(got[f"cq{i}"], got[f"qe{i}"]) for i in range(len(cases))]


def _case(cell, kind, t):
    """One sweep point. kind: su_r / su_f (D changes t before EDGE1 to the new value),
    ho_r / ho_f (D leaves the captured value t after EDGE1). Returns (d0, D edges,
    wanted final Q)."""
    if kind == "su_r":
        return 0, [(EDGE1 - t, 1)], 1
    if kind == "su_f":
        return 1, [(EDGE1 - t, 0)], 0
    if kind == "ho_r":
        return 0, [(D_EARLY, 1), (EDGE1 + t, 0)], 1
    return 1, [(D_EARLY, 0), (EDGE1 + t, 1)], 0


def timing(corner: str, cells=None, log=print) -> dict:
    cells = list(cells or [c for c in FLOPS if c.endswith("_1")])
    vdd = CORNERS[corner][2]
    # settled CLK->Q and the set/reset arcs
    cases = []
    for c in cells:
        for k in ("su_r", "su_f"):
            d0, ev, _ = _case(c, k, 1e-9)
            cases.append((f"{c} {k} nominal", c, d0, ev, None))
    nominal = _run_cases(corner, cases)
    res = {}
    for i, c in enumerate(cells):
        r, f = nominal[2 * i][0], nominal[2 * i + 1][0]
        res[c] = {"clk_q_rise_ps": r * 1e12, "clk_q_fall_ps": f * 1e12}
    for c, v in _async(corner, cells).items():
        res[c].update(v)
    # sweeps, one small deck per (cell, kind), JOBS at a time: 50 ps steps, then
    # 10 ps and 2 ps steps inside the bracket found
    from concurrent.futures import ThreadPoolExecutor
    ranges = {"su_r": (-200e-12, 1000e-12), "su_f": (-200e-12, 1000e-12),
              "ho_r": (-800e-12, 400e-12), "ho_f": (-800e-12, 400e-12)}

    def sweep(job):
        c, kind = job
        lo, hi = ranges[kind]
        for rnd, step in enumerate((50e-12, 10e-12, 2e-12)):
            ts = [lo + j * step for j in range(int(round((hi - lo) / step)) + 1)]
            cases = []
            for t in ts:
                d0, ev, want = _case(c, kind, t)
                cases.append((f"{c} {kind} {t}", c, d0, ev, None))
            got = _run_cases(corner, cases)
            ref = res[c]["clk_q_rise_ps" if want else "clk_q_fall_ps"] * 1e-12
            oks = [qe is not None and (qe >= 0.9 * vdd if want else qe <= 0.1 * vdd)
                   and cq is not None and cq <= 1.1 * ref for cq, qe in got]
            # the least t from which every larger t passes
            first = None
            for t, ok in zip(reversed(ts), reversed(oks)):
                if not ok:
                    break
                first = t
            if first is None or (rnd == 0 and first == ts[0]):
                return c, kind, None      # never passes, or passes on the whole range
            lo, hi = first - step, first
        return c, kind, hi
    with ThreadPoolExecutor(JOBS) as pool:
        for c, kind, v in pool.map(sweep, [(c, k) for k in ranges for c in cells]):
            res[c][kind + "_ps"] = float("nan") if v is None else v * 1e12
    for kind in ranges:
        log(f"  {corner} {kind}: " + ", ".join(
            f"{c.split('__')[1]} {res[c][kind + '_ps']:.0f}" for c in cells))
    for c in cells:
        res[c]["setup_ps"] = max(res[c]["su_r_ps"], res[c]["su_f_ps"])
        res[c]["hold_ps"] = max(res[c]["ho_r_ps"], res[c]["ho_f_ps"])
    return res


def _async(corner: str, cells: list) -> dict:
    """RESET_B->Q (Q falls) and SET_B->Q (Q rises), asserted while the clock is high."""
    vdd = CORNERS[corner][2]
    todo = [c for c in cells if FLOPS[c][1] in ("reset", "set")]
    if not todo:
        return {}
    lines = _header(corner)
    for c in todo:
        lines.append(flat_subckt_text(c))
    lines.append(f"VCLK clk 0 {_clock10(vdd)}")
    half = vdd / 2
    ctl = []
    for i, c in enumerate(todo):
        pin, kind = FLOPS[c]
        flat, _ = flatten(c)
        d0 = 1 if kind == "reset" else 0          # Q holds the value the pulse changes
        lines.append(f"VD{i} d{i} 0 DC {d0 * vdd}")
        lines.append(f"VC{i} c{i} 0 {pwl([(FALL1 - 0.75e-9, 0), (T_END - 0.3e-9, 1)], vdd, 1)}")
        lines.append(_inst(f"F{i}", c, flat.ports, {"CLK": "clk", "D": f"d{i}",
                                                   pin: f"c{i}", "Q": f"q{i}"}))
        lines.append(f"CL{i} q{i} 0 {LOAD_FF}f")
        ctl += [f"meas tran a{i} trig v(c{i}) val={half} fall=1 "
                f"targ v(q{i}) val={half} td={FALL1 - 0.8e-9:.6e} cross=1", f'echo "IDF a{i} $&a{i}"']
    lines += [f".tran 5p {T_END:.6e}", ".control", "run"] + ctl + [".endc", ".end", ""]
    got = run_ngspice("\n".join(lines), [f"a{i}" for i in range(len(todo))])
    out = {}
    for i, c in enumerate(todo):
        key = "reset_q_ps" if FLOPS[c][1] == "reset" else "set_q_ps"
        out[c] = {key: None if got[f"a{i}"] is None else got[f"a{i}"] * 1e12}
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=["tt", "ss"])
    ap.add_argument("--timing", action="store_true", help="also CLK->Q, setup, hold")
    a = ap.parse_args(argv)
    bad = 0
    for corner in a.corner:
        for cell, r in functional(corner).items():
            bad += len(r["mismatches"])
            print(f"{corner} {cell}: {r['checked']} samples, {len(r['mismatches'])} "
                  f"mismatches {r['mismatches'][:3]}")
        if a.timing:
            t = timing(corner)
            for cell, r in t.items():
                print(f"{corner} {cell}: " + ", ".join(
                    f"{k} {v:.0f}" for k, v in r.items() if isinstance(v, float)))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
