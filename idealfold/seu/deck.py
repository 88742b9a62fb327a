"""One ngspice deck per (cell, condition, window): every case (strike set x
stored value) is its own instance of `<cell>__seu` in one netlist, so one
transient simulates all of them; the control block then runs the ladder of
charges and a bisection per case, all cases at once (each has its own E source,
altered between transients).

Timeline: the clock opens the latch with D = stored value, closes at T_CLOSE,
D flips to the complement at T_DFLIP (the worst case for leakage through the
off transmission gates), the pulse starts at T_STRIKE, and the output is read
at T_STRIKE + each judge time.  The node levels are also read just before the
strike (T_PRE) to prove the latch stored the value.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from idealfold.sizing.cellsim import device_card
from . import pulse
from .cells import LatchSpec
from .netlist import probe_ports, safe

T_CLOSE, T_DFLIP, T_PRE, T_STRIKE = 1.0e-9, 1.5e-9, 2.9e-9, 3.0e-9
EDGE = 50e-12
VALID = 0.1        # Q is held iff >= 0.9 VDD (stored 1) or <= 0.1 VDD (stored 0);
                   # one-sided: a floating Q is often coupled beyond the rail
SHORT_TMAX = 50e-12   # largest time step of a 10 ns window (LTE makes it finer)
PACE_HZ, PACE_DECAY = 2e9, 1e9   # see _pace()
LONG_TMAX = 1e-6      # ... of a 100 us hold (leakage moves nodes in microseconds)
LOAD_WN, LOAD_WP = 0.50, 1.26   # Q drives one if12t unit inverter


@dataclass(frozen=True)
class Case:
    nodes: tuple       # struck nodes (one or two)
    stored: int        # the latch's stored value

    @property
    def label(self) -> str:
        return "<" + ",".join(self.nodes) + ">" if len(self.nodes) > 1 else self.nodes[0]


@dataclass
class Job:
    spec: LatchSpec
    condition: str            # name, e.g. tt_025C_1v80
    section: str              # model section tt|ss|ff
    temp: float
    vdd: float
    judges: tuple             # seconds after the strike, e.g. (10e-9,) or (10e-9, ..., 100e-6)
    ladder: tuple             # charges, fC, rising
    bisect_steps: int = 4
    floor: float = 0.0        # lowest charge bisection may reach (0: ladder[0] / 4)
    tau_r: float = pulse.TAU_RISE
    tau_f: float = pulse.TAU_FALL
    cases: list = field(default_factory=list)

    @property
    def bisect_judge(self) -> float:
        return self.judges[-1]

    @property
    def long(self) -> bool:
        return self.judges[-1] > 1e-6


def _t(x: float) -> str:
    return f"{x:.6g}"


def netlist_part(job: Job, ports: list[str]) -> str:
    sp, vdd = job.spec, job.vdd
    clk_open = vdd if sp.transparent else 0.0
    lines = [pulse.shape_source(T_STRIKE, job.tau_r, job.tau_f),
             f"Vseu_clk seu_clk 0 PWL(0 {clk_open} {_t(T_CLOSE)} {clk_open} "
             f"{_t(T_CLOSE + EDGE)} {vdd - clk_open})"]
    for v in (0, 1):
        a, b = (vdd, 0) if v else (0, vdd)
        lines.append(f"Vseu_d{v} seu_d{v} 0 PWL(0 {a} {_t(T_DFLIP)} {a} "
                     f"{_t(T_DFLIP + EDGE)} {b})")
    if job.long:
        lines.append(_pace())
    order = probe_ports(ports, list(sp.nodes))
    for k, c in enumerate(job.cases):
        conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0",
                sp.data: f"seu_d{c.stored}", sp.clock: "seu_clk", sp.output: f"q{k}"}
        for p in order:
            if p in conn:
                continue
            if p.startswith("seu_dn_") or p.startswith("seu_up_"):
                conn[p] = "0"
            elif p in sp.nodes:
                conn[p] = f"n{k}_{safe(p)}"
            else:
                raise ValueError(f"port {p} of {sp.cell} has no role (data, clock, "
                                 f"output, supply)")
        for n in c.nodes:
            pol = pulse.polarity(sp.level(n, c.stored))
            conn[f"seu_{pol}_{safe(n)}"] = f"c{k}"
        lines.append(f"Eseu{k} c{k} 0 seu_sh 0 0")
        lines.append(f"X{k} " + " ".join(conn[p] for p in order) + f" {sp.cell}__seu")
        lines.append(device_card(f"XL{k}n", f"l{k}", f"q{k}", "0", "0", "n", LOAD_WN))
        lines.append(device_card(f"XL{k}p", f"l{k}", f"q{k}", "vdd", "vdd", "p", LOAD_WP))
    return "\n".join(lines) + "\n"


def _pace() -> str:
    """Keeps a long run's time step short (like a short run's) until ~10 ns after the
    strike, without breakpoints (a breakpoint restarts the step from tiny, a 100 ps
    grid of them cost 2.7x the time points): a decaying PACE_HZ sine across a
    dummy capacitor, whose truncation error the step control follows until the
    sine has decayed (PACE_DECAY); after that LONG_TMAX and the LTE decide."""
    return (f"Vseu_pace seu_pace 0 SIN(0 1 {PACE_HZ:.6g} 0 {PACE_DECAY:.6g})\n"
            "Cseu_pace seu_pace 0 1p")


def node_net(job: Job, k: int, node: str) -> str:
    return f"q{k}" if node == job.spec.output else f"n{k}_{safe(node)}"


def _tran(job: Job) -> str:
    tstop = T_STRIKE + job.judges[-1] * 1.001 + 0.1e-9
    if job.long:   # quiet after the strike: the step is set by the pulse and LTE
        return f"tran {_t(LONG_TMAX)} {_t(tstop)} 0 {_t(LONG_TMAX)}\n"
    return f"tran {_t(SHORT_TMAX)} {_t(tstop)} 0 {_t(SHORT_TMAX)}\n"


def _meas(name: str, net: str, t: float, names: list) -> str:
    names.append(name)
    return f"meas tran {name} find v({net}) at={_t(t)}\necho IDF {name} $&{name}\n"


def control_part(job: Job, brackets: list | None = None) -> tuple[str, list[str]]:
    """(control block, names it echoes).  The ladder (job.ladder, may be empty)
    runs first, then job.bisect_steps bisection transients between each case's
    bracket (brackets[k] = (lo, hi) fC to start from; without them the ladder
    sets it: hi = the first failing charge, lo = the charge below it, or a
    quarter of the lowest).  Names echoed:
    pre_<k>_<i>        level of node i of case k before the strike (first run)
    l<j>_<k>_<w>       V(Q) of case k, ladder charge j, judge w
    s<j>_<k>_<i>       V(node i) of case k at the last judge (top ladder charge only)
    x<j>_<k>           last time Q crossed VDD/2 (long jobs; before the strike: none)
    lo_<k>, hi_<k>     the final bisection bracket, fC (hi 0: no failure seen)"""
    sp, names, vdd = job.spec, [], job.vdd
    gpf = pulse.gain_per_fc(job.tau_r, job.tau_f)
    tj = T_STRIKE + job.bisect_judge
    ctl = ".control\nset noaskquit\n"
    for k, _ in enumerate(job.cases):
        # only the nets measured are kept: with every net saved, the measures of a
        # 56-case deck took 15-20 s of a 50 s run (the solution is the same)
        ctl += "save " + " ".join(dict.fromkeys(node_net(job, k, n)
                                                for n in (sp.output, *sp.nodes))) + "\n"
        lo, hi = brackets[k] if brackets else (job.floor or job.ladder[0] / 4, 0)
        # created before the first transient, in the constant plot, so that they
        # outlive `destroy all` (a vector made after a transient dies with its plot)
        ctl += "".join(f"let {v}_{k} = 0\n" for v in ("m", "g", "bad"))
        ctl += f"let lo_{k} = {lo}\nlet hi_{k} = {hi}\n"
    first = [True]

    def run() -> str:
        c = "destroy all\n" + _tran(job)
        if first[0]:
            for k, _ in enumerate(job.cases):
                for i, n in enumerate(sp.nodes):
                    c += _meas(f"pre_{k}_{i}", node_net(job, k, n), T_PRE, names)
            first[0] = False
        return c

    def judge(k, c) -> str:   # Q held: >= 0.9 VDD for a 1, <= 0.1 VDD for a 0
        test = f"lt {(1 - VALID) * vdd:.6g}" if c.stored else f"gt {VALID * vdd:.6g}"
        return (f"meas tran b_{k} find v(q{k}) at={_t(tj)}\n"
                f"let bad_{k} = b_{k} {test}\n")

    for j, q in enumerate(job.ladder):
        for k, _ in enumerate(job.cases):
            ctl += f"alter eseu{k} gain = {q * gpf:.6g}\n"
        ctl += run()
        for k, c in enumerate(job.cases):
            for w, t in enumerate(job.judges):
                ctl += _meas(f"l{j}_{k}_{w}", f"q{k}", T_STRIKE + t, names)
            if j == len(job.ladder) - 1:    # the storage state at the cap only
                for i, n in enumerate(sp.nodes):
                    ctl += _meas(f"s{j}_{k}_{i}", node_net(job, k, n), tj, names)
            if job.long:
                # (no from=: ngspice-45 misreads it with cross=LAST)
                ctl += (f"meas tran x{j}_{k} when v(q{k})={vdd / 2} cross=LAST\n"
                        f"echo IDF x{j}_{k} $&x{j}_{k}\n")
                names.append(f"x{j}_{k}")
            ctl += judge(k, c)
            ctl += (f"if bad_{k}\n if hi_{k} eq 0\n  let hi_{k} = {q}\n end\n"
                    f"else\n if hi_{k} eq 0\n  let lo_{k} = {q}\n end\nend\n")
    if job.bisect_steps:
        for _ in range(job.bisect_steps):   # unrolled: the first one may probe
            for k, _ in enumerate(job.cases):
                ctl += (f"let m_{k} = sqrt(lo_{k} * hi_{k})\nlet g_{k} = m_{k} * {gpf:.6g}\n"
                        f"alter eseu{k} gain = $&g_{k}\n")
            ctl += run()
            for k, c in enumerate(job.cases):
                ctl += judge(k, c)
                ctl += (f"if hi_{k} gt 0\n if bad_{k}\n  let hi_{k} = m_{k}\n else\n"
                        f"  let lo_{k} = m_{k}\n end\nend\n")
    for k, _ in enumerate(job.cases):
        ctl += f"echo IDF lo_{k} $&lo_{k}\necho IDF hi_{k} $&hi_{k}\n"
        names += [f"lo_{k}", f"hi_{k}"]
    return ctl + ".endc\n.end\n", names
