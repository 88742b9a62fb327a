"""ngspice simulation of a Magic parasitic (pex) netlist with the kit models.

Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`
(the combined library, used for every run). The models set scale=1u, so device
geometry must be plain micrometres (w=1 is 1 um); netlists carrying SI units
(w=1u, w=1e-06) are rewritten to micrometres, and every W/L is checked sane.

Each call is ONE ngspice process, so the ~4 s model load is paid once per call.
simulate() runs the functional check and every delay arc of a cell at one
corner in one process (`op` per vector, then one `tran`); functional() and
delays() are the same code with only one part.

Supplies: VPWR, VPB = VDD; VGND, VNB = 0. Port order is read from the .subckt line.

functional(): DC operating point for every input vector. Two instances of the
cell, the output pulled through `pull_ohm` (1 MOhm) to 0 and to VDD; their
inputs are sources, and the control block sets each vector in turn (`alter`)
and solves `op`. A driven output must stay >= 0.9 VDD ('1') or <= 0.1 VDD
('0') under both pulls; a 'z' output must follow the pull; 'x' is not checked.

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
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ._common import cli, SPICE_LIB, CheckError, run_tool, spice_lines, subckt_body

CORNERS = {  # name: (model section, temperature C, VDD V)
    "tt": ("tt", 25.0, 1.80),
    "ss": ("ss", 100.0, 1.60),
    "ff": ("ff", -40.0, 1.95),
}
POWER = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}  # 1 = VDD, 0 = ground
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
       "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
_GEOM = {"w": 1, "l": 1, "pd": 1, "ps": 1, "ad": 2, "as": 2}  # power of length
_OUT = re.compile(r"^IDF (\S+)[ \t]*(\S*)[ \t]*$", re.M)  # empty value = failed measure


def _num(s: str) -> tuple[float, bool]:
    """(value, had_unit_suffix)."""
    m = _NUM.match(s)
    if not m:
        raise CheckError(f"cannot read number {s!r}")
    v = float(m.group(1))
    return (v * _SI[m.group(2).lower()], True) if m.group(2) else (v, False)


def normalise_netlist(text: str) -> tuple[str, list[tuple[float, float]]]:
    """Rewrite transistor geometry to plain um (for scale=1u); return (text, [(w, l)])."""
    out, sizes = [], []
    for line in spice_lines(text):
        tok = line.split()
        if tok[0][0] in "Xx" and any(t.startswith("sky130_fd_pr__") for t in tok):
            new = []
            for t in tok:
                k, _, v = t.partition("=")
                if v and k.lower() in _GEOM:
                    val, unit = _num(v)
                    p = _GEOM[k.lower()]
                    # SI value (suffix, or metres-sized) -> micrometres
                    if unit or (k.lower() in ("w", "l") and val < 1e-3):
                        val = val / (1e-6 ** p)
                    t = f"{k}={val:.6g}"
                new.append(t)
            kv = {t.split("=")[0].lower(): float(t.split("=")[1]) for t in new if "=" in t}
            if "w" not in kv or "l" not in kv:
                raise CheckError(f"device without w/l: {line}")
            nf = kv.get("nf", 1)
            if not (0.1 <= kv["w"] / nf <= 100 and 0.1 <= kv["l"] <= 20):
                raise CheckError(f"insane device size (um) w={kv['w']} l={kv['l']}: {line}")
            sizes.append((kv["w"], kv["l"]))
            line = " ".join(new)
        out.append(line)
    if not sizes:
        raise CheckError("netlist has no sky130_fd_pr__ transistors")
    return "\n".join(out) + "\n", sizes


@dataclass
class SimResult:
    ok: bool
    corner: str
    checked: int = 0
    mismatches: list[dict] = field(default_factory=list)
    levels: list[dict] = field(default_factory=list)  # per vector: inputs, V(out) per pull


def _prepare(pex_spice, cell, inputs, outputs):
    text = Path(pex_spice).read_text()
    ports, _ = subckt_body(text, cell)
    norm, _ = normalise_netlist(text)
    known = set(POWER) | set(inputs) | set(outputs)
    extra = [p for p in ports if p not in known]
    # all four supplies must be ports: a body left internal would float
    missing = [p for p in list(POWER) + list(inputs) + list(outputs) if p not in ports]
    if extra or missing:
        raise CheckError(f"ports {ports}: unhandled {extra}, not found {missing}")
    return ports, norm


def header(section: str, temp: float, vdd: float, netlist: str, title: str = "") -> str:
    """Deck start: kit models (section tt|ss|ff), temperature, node vdd, the netlist."""
    return (f"* idealfold sim {title or section}\n.lib {SPICE_LIB} {section}\n.temp {temp}\n"
            f".param vdd={vdd}\n{netlist}\nVDD vdd 0 {vdd}\n")


def _header(corner: str, netlist: str) -> str:
    return header(*CORNERS[corner], netlist, corner)


def _run_ngspice(deck: str, expect: list[str], timeout: int = 600) -> dict[str, float | None]:
    """Run deck in batch mode; return {name: value} from 'IDF name value' lines.
    Every expected name must appear (value may be None for a failed measure)."""
    with tempfile.TemporaryDirectory(prefix="idf_sim_") as tmp:
        t = Path(tmp)
        # as the kit's spinit: HSPICE compatibility, skip model checks. One thread:
        # ngspice starts num_threads=2 OpenMP threads by default (OMP_NUM_THREADS is
        # ignored); with a process pool on every core their spin-waits oversubscribe
        # the cores, and a 5 s run took 96 s (two runs on 2 cores).
        (t / ".spiceinit").write_text(
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (t / "deck.spice").write_text(deck)
        log = run_tool(["ngspice", "-b", "deck.spice"], t, timeout)
    got: dict[str, float | None] = {}
    for name, val in _OUT.findall(log):
        try:
            got[name] = float(val) if val else None
        except ValueError:
            raise CheckError(f"ngspice printed {name} = {val!r}") from None
    lost = [n for n in expect if n not in got]
    if lost:
        raise CheckError(f"ngspice gave no value for {lost[:5]}:\n{log[-3000:]}")
    return got


run_ngspice = _run_ngspice  # public name for other stages (idealfold.seu)


def _inst(name: str, ports: list[str], conn: dict[str, str], cell: str) -> str:
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}\n"


# ------------------------------------------------------------------ deck parts
# functional() and delays() are built from the same parts as simulate(), which puts
# both into ONE deck and ONE ngspice process (op, then tran): the model load is
# paid once per (cell, corner), whatever the number of vectors and arcs.

def _vectors(inputs: list[str]) -> list[dict]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def _func_part(ports, cell, inputs, outputs, pull_ohm, vdd) -> tuple[str, str, list[str]]:
    """Two instances (output pulled down 'd' and up 'u') with the inputs on sources;
    the control block sets each vector in turn (alter) and solves its operating point.
    Returns (netlist, control lines, names o<i><pull>_<out>)."""
    deck = "VPU pu 0 {vdd}\nVPD pd 0 0\n"
    deck += "".join(f"VF_{p} f_{p} 0 0\n".lower() for p in inputs)
    for pull, rail in (("d", "pd"), ("u", "pu")):
        conn = {p: ("vdd" if v else "0") for p, v in POWER.items()}
        conn.update({p: f"f_{p}".lower() for p in inputs})
        for o in outputs:
            node = f"f{pull}_{o}".lower()
            conn[o] = node
            deck += f"R{node} {node} {rail} {pull_ohm}\n"
        deck += _inst(f"f{pull}", ports, conn, cell)
    ctl, names = "", []
    for i, vec in enumerate(_vectors(inputs)):
        ctl += "".join(f"alter vf_{p} dc = {vdd if v else 0}\n".lower() for p, v in vec.items())
        ctl += "destroy all\nop\n"
        for p in inputs:
            n = f"i{i}_{p}".lower()
            ctl += f"let idf_{n} = v(f_{p.lower()})\necho IDF {n} $&idf_{n}\n"
            names.append(n)
        for pull in "du":
            for o in outputs:
                n = f"o{i}{pull}_{o}".lower()
                node = f"f{pull}_{o}".lower()
                ctl += f"let idf_{n} = v({node})\necho IDF {n} $&idf_{n}\n"
                names.append(n)
    return deck, ctl, names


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


def _pwl_pulse(t_rise: float, t_fall: float, ramp: float) -> str:
    return (f"PWL(0 0 {t_rise:.4g} 0 {t_rise + ramp:.4g} {{vdd}} "
            f"{t_fall:.4g} {{vdd}} {t_fall + ramp:.4g} 0)")


def _arc_pins(pin) -> tuple[str, ...]:
    """An arc's input: one pin name, or a group switched together ("A+B", [A, B])."""
    if isinstance(pin, str):
        return tuple(pin.split("+"))
    return tuple(pin)


def _arc_inputs(arcs: list) -> list[str]:
    return sorted({p for a in arcs for p in _arc_pins(a[0])} | {k for a in arcs for k in a[2]})


def _delay_part(ports, cell, arcs, outs, corner, slew_ps, load_ff, period_ns):
    """One instance per arc; returns (netlist, control lines, measure names, tstop, step)."""
    ramp = slew_ps * 1e-12 / 0.6
    t_rise, t_fall = 1e-9, 1e-9 + period_ns * 1e-9
    tstop = t_fall + period_ns * 1e-9
    deck, meas, names = "", [], []
    for i, (pin, out, side) in enumerate(arcs):
        group = _arc_pins(pin)
        conn = {p: ("vdd" if v else "0") for p, v in POWER.items()}
        for p in ports:
            if p not in conn:
                conn[p] = f"a{i}_{p}".lower() if p in outs else None
        deck += f"VA{i} a{i}_in 0 {_pwl_pulse(t_rise, t_fall, ramp)}\n"
        for p in ports:
            if p in outs or p in POWER:
                continue
            if p in group:
                conn[p] = f"a{i}_in"
            elif p in side:
                conn[p] = "vdd" if side[p] else "0"
            else:
                raise CheckError(f"arc {pin}->{out}: side input {p} not given")
        on = f"a{i}_{out}".lower()
        deck += f"CL{i} {on} 0 {load_ff}f\n" + _inst(f"a{i}", ports, conn, cell)
        for tag, sig, edge in (("ir", f"a{i}_in", "rise"), ("if", f"a{i}_in", "fall"),
                               ("or", on, "rise"), ("of", on, "fall")):
            n = f"t{tag}{i}"
            meas.append(f"meas tran {n} when v({sig})={CORNERS[corner][2] / 2} {edge}=1\n"
                        f"echo IDF {n} $&{n}\n")
            names.append(n)
    step = min(ramp / 10, 2e-12)
    return deck, meas, names, tstop, step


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
             load_ff: float = 9.5, period_ns: float = 5.0) -> dict:
    """functional (if truth) and delays (if arcs) of one cell at one corner, in ONE
    ngspice process: `op` for every vector x pull, then one transient for every arc.
    inputs/outputs: every non-power port of the cell. arcs: [(input, output, side)],
    input a pin or a group switched together ("A+B" or [A, B]).
    Returns {"functional": SimResult | None, "delays": [{pin, out, side, tplh_ps,
    tphl_ps}, ...] in arc order}."""
    if truth is None and not arcs:
        raise CheckError("nothing to simulate")
    ports, norm = _prepare(pex_spice, cell, inputs, outputs)
    deck, ctl, names = _header(corner, norm), ".control\nset noaskquit\n", []
    if truth is not None:
        part, fctl, fn = _func_part(ports, cell, inputs, outputs, pull_ohm,
                                    CORNERS[corner][2])
        deck += part
        ctl += fctl
        names += fn
    if arcs:
        part, meas, dn, tstop, step = _delay_part(ports, cell, arcs, outputs, corner,
                                                  slew_ps, load_ff, period_ns)
        deck += part
        names += dn
        ctl += f"tran {step:.3g} {tstop:.4g}\n" + "".join(meas)
    got = _run_ngspice(deck + ctl + ".endc\n.end\n", names)
    return {"functional": _func_eval(got, inputs, outputs, truth, corner)
            if truth is not None else None,
            "delays": _delay_eval(got, arcs) if arcs else []}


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
