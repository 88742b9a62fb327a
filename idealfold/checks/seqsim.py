"""Sign-off simulation of a sequential cell (latch or flip-flop) on its parasitic
netlist: the input sequences that matter, in one ngspice transient per corner.

The switch-level truth table does not apply to a cell with state, so the
sign-off (idealfold.checks.signoff) runs this instead for the cells that
idealfold.views.seqmodel.spec_for knows (or any netlist with an explicit SeqSpec).

Stimulus: every input is a PWL source; each change is a linear ramp with a
20-80 % time of SLEW_PS (as the combinational sign-off), centred on its event
time; Q drives LOAD_FF to ground; supplies as idealfold.checks.sim. Events are
SEG_NS apart, except the changes of D placed around a clock edge:
D settles SETUP_NS before the edge (50 % to 50 %) and changes again HOLD_NS
after it; these times are outside the cell's setup and hold (the lead may pass
the characterised values plus a margin).

Sequences (expected Q from the reference model of the cell's Liberty group,
idealfold.views.seqmodel, so 'x' until the first capture):
  latch  D changes while GATE/CLK = 1 (Q follows, both ways, twice); the closing
         edge with D stable; D toggling while closed (Q holds 1, then 0); the
         opening edge with D differing from Q; D changing just around the
         closing edge, for a stored 0 and a stored 1.
  ff     first capture of 0; D changes while CLK = 0 (Q holds); capture of 1 on
         the rising edge; D changes while CLK = 1 (holds); the falling edge (no
         capture); D toggling while CLK = 0; capture of 0; D changing just
         around the rising edge for a captured 1 and a captured 0;
         with DE: DE = 0 holds on a rising edge for a stored 0 and a stored 1,
         DE = 1 captures; with RESET_B (SET_B): asserted while CLK = 0 and while
         CLK = 1 it forces Q at once, a rising edge with D opposite does not
         change Q, the release (while CLK = 0 and while CLK = 1) keeps Q until
         the next rising edge, which captures D; with both: clear wins.

Judgement of each event (time t to the next event t'):
  level      if t' - t >= SETTLE_NS: V(Q) at t' - 0.1 ns >= 0.9 VDD for '1',
             <= 0.1 VDD for '0';
  hold       if the model keeps Q over the event and Q was settled before it
             (the previous gap >= SETTLE_NS): over [t, t' - 0.1 ns] V(Q) never
             crosses 0.5 VDD (no glitch through the middle);
  delay      an event that changes Q (from a known value) is timed input 50 % to
             Q 50 %; Q must cross within the gap (SEG_NS if the gap is short). Reported per arc (CLK->Q rise,
             D->Q fall, RESET_B->Q fall, ...), worst rise and fall.
Any missing measurement is an error (CheckError), never a pass.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ._common import CheckError, cli
from .bench import CORNERS, POWER, corner_header, prepare, run_ngspice

SLEW_PS = 53.0
LOAD_FF = 9.5
SEG_NS = 3.0
SETTLE_NS = 1.0
SETUP_NS = 0.4
HOLD_NS = 0.4
T_FIRST_NS = 1.0
SAMPLE_BEFORE_NS = 0.1


@dataclass
class SeqResult:
    ok: bool
    corner: str
    checked: int = 0
    failures: list = field(default_factory=list)
    delays: dict = field(default_factory=dict)     # "CLK->Q rise": worst ps
    events: list = field(default_factory=list)     # per event: t, pin, value, note, want, got


# ------------------------------------------------------------------ sequences

class Sequence:
    """Input events in time order: (t_ns, pin, value 0/1, note)."""

    def __init__(self, spec, start: dict | None = None):
        self.spec = spec
        self.start = {**spec.inactive(), spec.data: 0, **(start or {})}
        self.t = T_FIRST_NS
        self.events: list[tuple[float, str, int, str]] = []

    def set(self, pin: str, value: int, note: str, gap: float = SEG_NS):
        self.events.append((round(self.t, 6), pin, value, note))
        self.t += gap
        return self

    def around_edge(self, edge: int, d_before: int, d_after: int, note: str,
                    setup: float = SETUP_NS, hold: float = HOLD_NS):
        """D -> d_before `setup` before the clock edge (to `edge`), D -> d_after
        `hold` after it."""
        s = self.spec
        T = self.t + setup
        self.events += [(round(T - setup, 6), s.data, d_before, f"{note}: D settles"),
                        (round(T, 6), s.clock, edge, f"{note}: clock edge"),
                        (round(T + hold, 6), s.data, d_after, f"{note}: D changes after")]
        self.t = T + hold + SEG_NS
        return self

    def values(self) -> dict:
        """Input values after the last event."""
        v = dict(self.start)
        for _, p, x, _ in self.events:
            v[p] = x
        return v


def sequences(spec, setup: float = SETUP_NS, hold: float = HOLD_NS) -> Sequence:
    """The sign-off sequence of a cell (see the module text)."""
    s = Sequence(spec)
    C, D = spec.clock, spec.data
    if spec.kind == "latch":
        if spec.asyncs:
            raise CheckError(f"{spec.name}: a latch with clear/preset has no sequence here")
        (s.set(C, 1, "open, D=0: Q follows").set(D, 1, "transparent: Q follows D up")
         .set(D, 0, "transparent: Q follows D down").set(D, 1, "transparent: Q follows D up")
         .set(C, 0, "closing edge, stores 1").set(D, 0, "closed: Q holds 1")
         .set(D, 1, "closed: Q holds 1").set(D, 0, "closed: Q holds 1")
         .set(C, 1, "opening edge: Q takes D=0").set(D, 1, "transparent: Q follows D up"))
        s.around_edge(0, 0, 1, "closing with D=0 just before", setup, hold)
        (s.set(D, 0, "closed: Q holds 0").set(D, 1, "closed: Q holds 0")
         .set(C, 1, "opening edge: Q takes D=1").set(D, 0, "transparent: Q follows D down"))
        s.around_edge(0, 1, 0, "closing with D=1 just before", setup, hold)
        s.set(D, 1, "closed: Q holds 1").set(D, 0, "closed: Q holds 1")
        return s
    # flip-flop
    (s.set(C, 1, "first rising edge, D=0: Q=0").set(C, 0, "falling edge: no capture")
     .set(D, 1, "CLK=0: Q holds 0").set(C, 1, "rising edge: Q=1")
     .set(D, 0, "CLK=1: Q holds 1").set(C, 0, "falling edge, D=0: Q holds 1")
     .set(D, 1, "CLK=0: Q holds").set(D, 0, "CLK=0: Q holds")
     .set(C, 1, "rising edge: Q=0").set(C, 0, "falling edge: no capture"))
    s.around_edge(1, 1, 0, "capture 1 with D moving around the edge", setup, hold)
    s.set(C, 0, "falling edge: Q holds 1").set(D, 1, "CLK=0: Q holds 1")
    s.around_edge(1, 0, 1, "capture 0 with D moving around the edge", setup, hold)
    s.set(C, 0, "falling edge: Q holds 0")
    if spec.enable:
        E = spec.enable
        (s.set(E, 0, "DE=0").set(C, 1, "DE=0, D=1: Q holds 0").set(C, 0, "falling edge")
         .set(E, 1, "DE=1").set(C, 1, "DE=1: Q=1").set(C, 0, "falling edge")
         .set(D, 0, "D=0").set(E, 0, "DE=0").set(C, 1, "DE=0, D=0: Q holds 1")
         .set(C, 0, "falling edge").set(E, 1, "DE=1").set(C, 1, "DE=1: Q=0")
         .set(C, 0, "falling edge").set(D, 1, "D=1"))
    for pin, forced in ((spec.clear, 0), (spec.preset, 1)):
        if not pin:
            continue
        other = 1 - forced
        (s.set(D, other, f"D={other}").set(C, 1, f"rising edge: Q={other}")
         .set(C, 0, "falling edge")
         .set(pin, 0, f"{pin}=0 while CLK=0: Q={forced} at once")
         .set(C, 1, f"{pin}=0: rising edge with D={other} does not capture")
         .set(C, 0, "falling edge")
         .set(pin, 1, f"{pin} released while CLK=0: Q stays {forced}")
         .set(C, 1, f"rising edge: Q={other}")
         .set(pin, 0, f"{pin}=0 while CLK=1: Q={forced} at once")
         .set(pin, 1, f"{pin} released while CLK=1: Q stays {forced}")
         .set(C, 0, f"falling edge: Q stays {forced}")
         .set(C, 1, f"rising edge: Q={other}").set(C, 0, "falling edge"))
    if spec.clear and spec.preset:
        (s.set(spec.preset, 0, "preset: Q=1").set(spec.clear, 0, "clear and preset: clear wins")
         .set(spec.clear, 1, "clear released, preset on: Q=1")
         .set(spec.preset, 1, "preset released: Q holds 1"))
    return s


# ------------------------------------------------------------------ stimulus

def pwl_text(v0: int, edges: list, vdd: float) -> str:
    """PWL point list: v0 at t=0, then each (t50_s, ramp_s, value) as a linear ramp
    centred on t50. Edges must not overlap."""
    pts, cur, last = [(0.0, v0)], v0, 0.0
    for t50, ramp, val in sorted(edges):
        a, b = t50 - ramp / 2, t50 + ramp / 2
        if a <= last:
            raise CheckError(f"PWL edges overlap at {t50:.4g} s")
        pts += [(a, cur), (b, val)]
        cur, last = val, b
    return " ".join(f"{t:.6g} {vdd if v else 0}" for t, v in pts)


def _judge_plan(seq: Sequence, model) -> list[dict]:
    """Per event: expected Q before/after and which checks apply."""
    ev = seq.events
    want = [model.out(q) for q in model.play(seq.start, [(p, v) for _, p, v, _ in ev])]
    q0 = model.out(model.final(seq.start, []))
    plan = []
    for i, (t, p, v, note) in enumerate(ev):
        t_next = ev[i + 1][0] if i + 1 < len(ev) else t + SEG_NS
        gap_prev = t - ev[i - 1][0] if i else SEG_NS
        prev_q = want[i - 1] if i else q0
        plan.append({"t": t, "pin": p, "value": v, "note": note, "want": want[i],
                     "prev": prev_q, "t_next": t_next,
                     "level": want[i] in "01" and t_next - t >= SETTLE_NS,
                     "hold": (want[i] == prev_q and want[i] in "01"
                              and gap_prev >= SETTLE_NS and t_next - t >= SETTLE_NS),
                     "delay": prev_q in "01" and want[i] in "01" and want[i] != prev_q})
    return plan


def build_deck(norm: str, ports: list, cell: str, spec, seq: Sequence, plan: list,
               corner: str, slew_ps: float = SLEW_PS, load_ff: float = LOAD_FF):
    """(deck text, measurement names, stop time s)."""
    vdd = CORNERS[corner][2]
    ramp = slew_ps * 1e-12 / 0.6
    edges = {p: [] for p in spec.inputs}
    for t, p, v, _ in seq.events:
        if p not in edges:
            raise CheckError(f"sequence drives {p}, not an input of {spec.name}")
        edges[p].append((t * 1e-9, ramp, v))
    deck = corner_header(corner, norm)
    conn = {p: ("vdd" if v else "0") for p, v in POWER.items()}
    for p in spec.inputs:
        node = f"s_{p.lower()}"
        conn[p] = node
        deck += f"V_{p.lower()} {node} 0 PWL({pwl_text(seq.start[p], edges[p], vdd)})\n"
    conn[spec.out] = "q"
    deck += f"CL q 0 {load_ff}f\nX1 " + " ".join(conn[p] for p in ports) + f" {cell}\n"
    tstop = (plan[-1]["t_next"]) * 1e-9
    ctl = [".control", "set noaskquit", f"tran 1p {tstop:.6g} 0 20p"]
    names = []

    def meas(n, spec_):
        ctl.extend([f"meas tran {n} {spec_}", f"echo IDF {n} $&{n}"])
        names.append(n)
    for i, e in enumerate(plan):
        ts = e["t_next"] - SAMPLE_BEFORE_NS
        if e["level"] or e["hold"]:
            meas(f"lv{i}", f"find v(q) at={ts * 1e-9:.6g}")
        if e["hold"]:
            meas(f"mx{i}", f"max v(q) from={e['t'] * 1e-9:.6g} to={ts * 1e-9:.6g}")
            meas(f"mn{i}", f"min v(q) from={e['t'] * 1e-9:.6g} to={ts * 1e-9:.6g}")
        if e["delay"]:
            d = "rise" if e["want"] == "1" else "fall"
            meas(f"tq{i}", f"when v(q)={vdd / 2:.6g} {d}=1 td={(e['t'] * 1e-9 - ramp / 2):.6g}")
    ctl += [".endc", ".end"]
    return deck + "\n".join(ctl) + "\n", names, tstop


def _arc(spec, e) -> str:
    return f"{e['pin']}->{spec.out} {'rise' if e['want'] == '1' else 'fall'}"


def evaluate(got: dict, plan: list, spec, corner: str) -> SeqResult:
    vdd = CORNERS[corner][2]
    res = SeqResult(True, corner)
    for i, e in enumerate(plan):
        row = {k: e[k] for k in ("t", "pin", "value", "note", "want")}
        probs = []
        if e["level"] or e["hold"]:
            v = got[f"lv{i}"]
            if v is None:
                raise CheckError(f"no V(Q) sample after event {i} ({e['note']})")
            row["v_end"] = round(v, 4)
            res.checked += 1
            ok = v >= 0.9 * vdd if e["want"] == "1" else v <= 0.1 * vdd
            if not ok:
                probs.append(f"Q = {v:.3f} V before the next event, want {e['want']} "
                             "(10/90 % of VDD)")
        if e["hold"]:
            mx, mn = got[f"mx{i}"], got[f"mn{i}"]
            if mx is None or mn is None:
                raise CheckError(f"no V(Q) range after event {i} ({e['note']})")
            res.checked += 1
            row["v_range"] = (round(mn, 4), round(mx, 4))
            if (e["want"] == "1" and mn < 0.5 * vdd) or (e["want"] == "0" and mx > 0.5 * vdd):
                probs.append(f"Q moved through 0.5 VDD while it must hold {e['want']} "
                             f"(min {mn:.3f} V, max {mx:.3f} V)")
        if e["delay"]:
            tq = got[f"tq{i}"]
            res.checked += 1
            deadline = e["t_next"] if e["t_next"] - e["t"] >= SETTLE_NS else e["t"] + SEG_NS
            if tq is None or tq > deadline * 1e-9:
                probs.append(f"Q did not go to {e['want']} within {deadline - e['t']:.1f} ns")
            else:
                ps = (tq - e["t"] * 1e-9) * 1e12
                row["delay_ps"] = round(ps, 1)
                k = _arc(spec, e)
                res.delays[k] = max(res.delays.get(k, 0.0), round(ps, 1))
        row["problems"] = probs
        res.events.append(row)
        if probs:
            res.ok = False
            res.failures.append({"event": i, "t_ns": e["t"], "note": e["note"],
                                 "problems": probs})
    if res.checked == 0:
        raise CheckError("no event was judged")
    return res


def seqsim(netlist: str | Path, cell: str, spec=None, corner: str = "tt",
           group: dict | None = None, setup_ns: float = SETUP_NS, hold_ns: float = HOLD_NS,
           slew_ps: float = SLEW_PS, load_ff: float = LOAD_FF) -> SeqResult:
    """Run the sequence of a sequential cell on its (pex or schematic) netlist at one
    corner. spec: a SeqSpec (default: spec_for(cell)); group: the Liberty group whose
    behaviour is expected (default: the spec's own group), e.g. read back from a
    Liberty file to check its latch/ff group against the cell."""
    from ..views.seqmodel import SeqModel, spec_for
    spec = spec or spec_for(cell)
    if spec is None:
        raise CheckError(f"{cell}: not a known sequential cell; give a SeqSpec")
    ports, norm = prepare(netlist, cell, spec.inputs, [spec.out])
    model = SeqModel(group or spec.group())
    seq = sequences(spec, setup_ns, hold_ns)
    plan = _judge_plan(seq, model)
    deck, names, _ = build_deck(norm, ports, cell, spec, seq, plan, corner, slew_ps, load_ff)
    got = run_ngspice(deck, names)
    return evaluate(got, plan, spec, corner)


def main(argv=None) -> int:
    from ..views.seqmodel import SeqSpec
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="pex or schematic netlist of the cell")
    ap.add_argument("cell")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--kind", choices=["latch", "ff"], help="default: from the cell name")
    ap.add_argument("--clock", default="CLK")
    ap.add_argument("--enable")
    ap.add_argument("--clear")
    ap.add_argument("--preset")
    ap.add_argument("--json", help="write the full result here")
    a = ap.parse_args(argv)
    spec = SeqSpec(a.cell, a.kind, a.clock, enable=a.enable, clear=a.clear,
                   preset=a.preset) if a.kind else None
    ok, out = True, {}
    for c in a.corner or ["tt", "ss"]:
        r = seqsim(a.netlist, a.cell, spec, c)
        out[c] = r.__dict__
        for f in r.failures:
            print(f"FAIL {c} event {f['event']} at {f['t_ns']:.2f} ns ({f['note']}): "
                  + "; ".join(f["problems"]))
        print(f"{c}: {r.checked} judgements, "
              + ", ".join(f"{k} {v:.0f} ps" for k, v in sorted(r.delays.items()))
              + (" PASS" if r.ok else f" FAIL ({len(r.failures)})"))
        ok &= r.ok
    if a.json:
        Path(a.json).write_text(json.dumps(out, indent=1))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(cli(main))


def signoff_stages(pex, cell: str, spec, corners, stage, r: dict, fail_cls) -> None:
    """The func_<corner> and delay_<corner> stages of idealfold.checks.signoff for a
    sequential cell: one seqsim per corner; func fails on any failed event, delay
    reports the worst rise and fall over the timed events (CLK->Q, D->Q, ...)."""
    for corner in corners:
        got: dict = {}

        def func(corner=corner, got=got):
            t0 = time.perf_counter()
            res = got["r"] = seqsim(pex, cell, spec, corner)
            r["times"][f"sim_{corner}"] = round(time.perf_counter() - t0, 2)
            if not res.ok:
                raise fail_cls(f"{len(res.failures)} failed events, e.g. "
                               + json.dumps(res.failures[:3]))
            return {"checked": res.checked, "vectors": len(res.events)}

        def dly(got=got):
            if "r" not in got:
                raise fail_cls("no sequence simulation")
            d = got["r"].delays
            rise = [v for k, v in d.items() if k.endswith("rise")]
            fall = [v for k, v in d.items() if k.endswith("fall")]
            if not rise or not fall:
                raise fail_cls(f"Q was not timed both ways: {d}")
            return {"arcs": d, "tplh_ps": max(rise), "tphl_ps": max(fall)}
        stage(f"func_{corner}", func, timed=False)
        stage(f"delay_{corner}", dly, timed=False)
    r["notes"].append("sequential: func = events of the seqsim sequence judged (count), "
                      "delays = worst rise/fall over its CLK/D/RESET_B/SET_B->Q events")
