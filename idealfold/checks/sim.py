"""ngspice simulation of a Magic parasitic (pex) netlist with the kit models.

Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`
(the combined library, used for every run). The models set scale=1u, so device
geometry must be plain micrometres (w=1 is 1 um); netlists carrying SI units
(w=1u, w=1e-06) are rewritten to micrometres, and every W/L is checked sane.

Each call is ONE ngspice process on a bench of cell instances (idealfold.checks.bench),
so the ~5 s model load is paid once per call. simulate() runs the functional check
and every delay arc of a cell at one corner in one process (`op` per group of
vectors, then one `tran`); functional() and delays() are the same code with only one
part. With bench=..., simulate() only adds its analyses to a bench that other
analyses share (the sign-off and the characterisation: idealfold.views.cellbench).

Supplies: VPWR, VPB = VDD; VGND, VNB = 0. Port order is read from the .subckt line.

functional(): DC operating point for every input vector. Two instances of the
cell per vector, the output pulled through `pull_ohm` (1 MOhm) to 0 and to VDD;
their inputs are sources, and the control block sets as many vectors as the bench
has instance pairs (`alter`) and solves one `op` for them. A driven output must
stay >= 0.9 VDD ('1') or <= 0.1 VDD ('0') under both pulls; a 'z' output must follow the pull; 'x' is not checked.

The old plot is destroyed before each `op`, and the input levels of every
solution are read back and compared with the vector, so a failed `op` can never
pass on a stale solution.

delays(): one transient; each arc gets its own instance. The arc's input (one
pin, or a group of pins switched together, "A+B") rises then falls with a
linear ramp whose 20%-80% time is slew_ps (full 0-100% ramp = slew_ps / 0.6),
side inputs are held at the given values, and
the output drives load_ff to ground. tPLH / tPHL = output 50% crossing
(rising / falling) minus the latest input 50% crossing before it.
"""
from __future__ import annotations

import argparse
import itertools
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ._common import cli, CheckError
from .bench import (Bench, CORNERS, POWER, Slot, header, normalise_netlist,  # noqa: F401
                    run_ngspice)  # (re-exported: idealfold.seu)


@dataclass
class SimResult:
    ok: bool
    corner: str
    checked: int = 0
    mismatches: list[dict] = field(default_factory=list)
    levels: list[dict] = field(default_factory=list)  # per vector: inputs, V(out) per pull


def _vectors(inputs: list[str]) -> list[dict]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def add_functional(b: Bench, truth: Callable[[dict], dict], pull_ohm: float = 1e6):
    """Every input vector on the bench, each on two slots (output pulled down 'd' and
    up 'u' through pull_ohm), as many vectors per `op` as the bench has slot pairs.
    Returns the evaluator: got -> SimResult."""
    vecs = _vectors(b.inputs)
    per = max(1, b.width // 2)
    for k in range(0, len(vecs), per):
        slots = []
        for vec in vecs[k:k + per]:
            ins = {p: [(0.0, b.vdd if v else 0.0)] for p, v in vec.items()}
            slots += [Slot(ins, pull={o: (pull_ohm, 0.0) for o in b.outputs}),
                      Slot(ins, pull={o: (pull_ohm, b.vdd) for o in b.outputs})]
        b.op(slots)
        for n, vec in enumerate(vecs[k:k + per]):
            i = k + n
            for p in b.inputs:
                b.let(f"i{i}_{p}".lower(), f"v({b.node_in(2 * n, p)})")
            for s, pull in enumerate("du"):
                for o in b.outputs:
                    b.let(f"o{i}{pull}_{o}".lower(), f"v({b.node_out(2 * n + s, o)})")
    return lambda got: _func_eval(got, b.inputs, b.outputs, truth, b.corner)


def read_level(vd: float, vu: float, vdd: float) -> str:
    """An output's value from its voltages pulled down (vd) and up (vu): '1' / '0'
    if both are within 10 % of that rail, 'z' if each follows its pull, else 'x'."""
    hi, lo = 0.9 * vdd, 0.1 * vdd
    if vd >= hi and vu >= hi:
        return "1"
    if vd <= lo and vu <= lo:
        return "0"
    return "z" if vd <= lo and vu >= hi else "x"


def _func_eval(got, inputs, outputs, truth, corner) -> SimResult:
    vdd = CORNERS[corner][2]
    res = SimResult(True, corner)
    for i, vec in enumerate(_vectors(inputs)):
        for p, v in vec.items():  # the solution really is this vector's
            got_v = got[f"i{i}_{p}".lower()]
            if got_v is None or abs(got_v - (vdd if v else 0.0)) > 1e-6:
                raise CheckError(f"operating point of vector {vec} not solved "
                                 f"(V({p}) = {got_v})")
        want = {k: (v if isinstance(v, str) else str(int(v)))
                for k, v in truth(dict(vec)).items()}
        lev = {"inputs": vec}
        for o in outputs:
            vd, vu = got[f"o{i}d_{o}".lower()], got[f"o{i}u_{o}".lower()]
            lev[o] = (vd, vu)
            w = want.get(o, "x").lower()
            if vd is None or vu is None:
                raise CheckError(f"no DC value for {o} at {vec}")
            if w not in ("0", "1", "z", "x"):
                raise CheckError(f"truth gave {w!r} for {o}; use '0', '1', 'z' or 'x'")
            ok = w == "x" or read_level(vd, vu, vdd) == w
            if w != "x":
                res.checked += 1
            if not ok:
                res.ok = False
                res.mismatches.append({"inputs": vec, "output": o, "want": w,
                                       "v_pulled_down": vd, "v_pulled_up": vu})
        res.levels.append(lev)
    if res.checked == 0:
        raise CheckError("no output value was checked (all 'x')")
    return res


def _arc_pins(pin) -> tuple[str, ...]:
    """An arc's input: one pin name, or a group switched together ("A+B", [A, B])."""
    if isinstance(pin, str):
        return tuple(pin.split("+"))
    return tuple(pin)


def _arc_inputs(arcs: list) -> list[str]:
    return sorted({p for a in arcs for p in _arc_pins(a[0])} | {k for a in arcs for k in a[2]})


TMAX = 50e-12   # largest time step: the edges are resolved by the bench's error control
                # (reltol 1e-4, trtol 0.5): within 0.3 % of a 2 ps-step run (inv_1,
                # oai211_1, mullerc3_1, nor2_8 at tt and ss)


def add_delays(b: Bench, arcs: list, slew_ps: float = 53, load_ff: float = 9.5,
               period_ns: float = 5.0):
    """One transient, one slot per arc: the arc's input (a pin or a group) rises at
    1 ns and falls period_ns later, the side inputs held, the output on load_ff.
    Returns the evaluator: got -> [{pin, out, side, tplh_ps, tphl_ps}] in arc order."""
    if len(arcs) > b.width:
        raise CheckError(f"{len(arcs)} arcs on a bench of {b.width} slots")
    ramp = slew_ps * 1e-12 / 0.6
    t_rise, t_fall = 1e-9, 1e-9 + period_ns * 1e-9
    pulse = [(0.0, 0.0), (t_rise, 0.0), (t_rise + ramp, b.vdd), (t_fall, b.vdd),
             (t_fall + ramp, 0.0)]
    slots = []
    for pin, out, side in arcs:
        group = _arc_pins(pin)
        ins = {}
        for p in b.inputs:
            if p in group:
                ins[p] = pulse
            elif p in side:
                ins[p] = [(0.0, b.vdd if side[p] else 0.0)]
            else:
                raise CheckError(f"arc {pin}->{out}: side input {p} not given")
        slots.append(Slot(ins, load={o: load_ff * 1e-15 for o in b.outputs}))
    b.tran(slots, t_fall + period_ns * 1e-9, 1e-12, TMAX)
    for i, (pin, out, side) in enumerate(arcs):
        sig = b.node_in(i, _arc_pins(pin)[0])
        on = b.node_out(i, out)
        for tag, node, edge in (("ir", sig, "rise"), ("if", sig, "fall"),
                                ("or", on, "rise"), ("of", on, "fall")):
            b.measure(f"t{tag}{i}", f"when v({node})={b.vdd / 2} {edge}=1")
    return lambda got: _delay_eval(got, arcs)


def _delay_eval(got, arcs) -> list[dict]:
    res = []
    for i, (pin, out, side) in enumerate(arcs):
        t = {k: got[f"t{k}{i}"] for k in ("ir", "if", "or", "of")}
        t = {k: (v if v is not None and v > 0 else None) for k, v in t.items()}
        edges = [v for v in (t["ir"], t["if"]) if v is not None]

        def delay(to):
            if to is None:
                return None
            before = [e for e in edges if e < to]
            return (to - max(before)) * 1e12 if before else None
        res.append({"pin": "+".join(_arc_pins(pin)), "out": out, "side": side,
                    "tplh_ps": delay(t["or"]), "tphl_ps": delay(t["of"])})
    return res


def simulate(pex_spice: str | Path, cell: str, inputs: list[str], outputs: list[str],
             truth: Callable[[dict], dict] | None = None, arcs: list | None = None,
             corner: str = "tt", pull_ohm: float = 1e6, slew_ps: float = 53,
             load_ff: float = 9.5, period_ns: float = 5.0, bench: Bench | None = None,
             cache: str | Path | None = None):
    """functional (if truth) and delays (if arcs) of one cell at one corner, in ONE
    ngspice process: `op` for every vector x pull, then one transient for every arc.
    inputs/outputs: every non-power port of the cell. arcs: [(input, output, side)],
    input a pin or a group switched together ("A+B" or [A, B]).
    Returns {"functional": SimResult | None, "delays": [{pin, out, side, tplh_ps,
    tphl_ps}, ...] in arc order}. With `bench` (a Bench of at least 2 and len(arcs)
    slots), the analyses are only added to it and a function got -> that dict is
    returned; the caller runs the bench."""
    if truth is None and not arcs:
        raise CheckError("nothing to simulate")
    b = bench or Bench(pex_spice, cell, inputs, outputs, corner,
                       width=max(2, len(arcs or [])))
    ef = add_functional(b, truth, pull_ohm) if truth is not None else None
    ed = add_delays(b, arcs, slew_ps, load_ff, period_ns) if arcs else None

    def evaluate(got):
        return {"functional": ef(got) if ef else None, "delays": ed(got) if ed else []}
    if bench is not None:
        return evaluate
    return evaluate(b.run(cache))


def functional(pex_spice: str | Path, cell: str, inputs: list[str], outputs: list[str],
               truth: Callable[[dict], dict], corner: str = "tt",
               pull_ohm: float = 1e6) -> SimResult:
    """Check every input vector. truth gets {pin: 0|1} and returns {out: '0'|'1'|'z'|'x'}."""
    return simulate(pex_spice, cell, inputs, outputs, truth, None, corner,
                    pull_ohm)["functional"]


def delays(pex_spice: str | Path, cell: str, arcs: list, corner: str = "tt",
           slew_ps: float = 53, load_ff: float = 9.5, period_ns: float = 5.0,
           outputs: list[str] | None = None) -> dict:
    """arcs: [(input, output, {side_input: 0|1})]; input may be a group switched
    together ("A+B" or [A, B]). Returns
    {"inA->outY": {"tplh_ps": float|None, "tphl_ps": float|None, "side": {...}}, ...}
    (two arcs with the same input and output: the later one wins; use simulate()
    for a per-arc list). outputs: every output port of the cell (default: the
    arcs' outputs); unlisted non-power ports must be side or arc inputs."""
    outs = sorted(set(outputs or [a[1] for a in arcs]))
    got = simulate(pex_spice, cell, _arc_inputs(arcs), outs, None, arcs, corner,
                   slew_ps=slew_ps, load_ff=load_ff, period_ns=period_ns)["delays"]
    return {f"{d['pin']}->{d['out']}": {"tplh_ps": d["tplh_ps"], "tphl_ps": d["tphl_ps"],
                                        "side": d["side"]} for d in got}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("pex_spice")
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    sub = ap.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("functional", help="truth as a Python expression per output")
    f.add_argument("--inputs", required=True, help="A,B")
    f.add_argument("--out", action="append", required=True,
                   help="Y=not (A and B)  (Python expression of 0/1 inputs; "
                        "may return '0','1','z','x' or a bool/int)")
    d = sub.add_parser("delays")
    d.add_argument("--arc", action="append", required=True,
                   help="A:Y or A:Y:B=1,C=0  (input:output:side inputs)")
    d.add_argument("--slew-ps", type=float, default=53)
    d.add_argument("--load-ff", type=float, default=9.5)
    a = ap.parse_args(argv)
    if a.cmd == "functional":
        ins = a.inputs.split(",")
        exprs = dict(o.split("=", 1) for o in a.out)

        def truth(v):
            r = {}
            for o, e in exprs.items():
                x = eval(e, {}, dict(v))  # noqa: S307 (command-line convenience)
                r[o] = x if isinstance(x, str) else str(int(bool(x)))
            return r
        r = functional(a.pex_spice, a.cell, ins, list(exprs), truth, a.corner)
        for m in r.mismatches:
            print("MISMATCH", m)
        print(f"{r.corner}: {r.checked} output values checked,",
              "PASS" if r.ok else f"FAIL ({len(r.mismatches)})")
        return 0 if r.ok else 1
    arcs = []
    for s in a.arc:
        parts = s.split(":")
        side = {k: int(v) for k, v in (kv.split("=") for kv in parts[2].split(","))} \
            if len(parts) > 2 and parts[2] else {}
        arcs.append((parts[0], parts[1], side))
    print(json.dumps(delays(a.pex_spice, a.cell, arcs, a.corner, a.slew_ps, a.load_ff),
                     indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(cli(main))
