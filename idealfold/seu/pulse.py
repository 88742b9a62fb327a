"""The injected current: a double exponential, and the polarity rule.

    I(t) = Q / (tau_f - tau_r) * (exp(-t / tau_f) - exp(-t / tau_r)),  t >= t0

carries exactly Q.  It is written as one ngspice EXP voltage source with both
delays equal (EXP(0 1 t0 tau_r t0 tau_f) = exp(-t/tau_f) - exp(-t/tau_r)),
whose integral is (tau_f - tau_r) V s; each case scales it by an E source of
gain Q / (tau_f - tau_r), and the G sources in the cell turn 1 V into 1 A.

Time constants (defaults): tau_r = 50 ps, tau_f = 164 ps, the values of section 2.2
of "A Novel High-Performance Low-Cost Double-Upset Tolerant Latch Design"
(and of its refs [7,8,12,17-19]), so that our charges compare with the paper's.
They are the collection times of a 100-250 nm bulk junction, which is sky130's
class (130 nm): the funnel/drift part rises in tens of ps and the diffusion
tail falls in 100-200 ps.  Section 4.2 of
"Investigation of Heavy-Ion Induced Single-Event Transient in 28 nm Bulk Inverter Chain"
measured 28 nm SET voltage pulses of
55-155 ps mean width (130-155 ps average per LET) at 0.9 V: a current
collected over ~200 ps, of the same order; the 1 ps-edged 8 ps trapezoid (100 fC)
of section 2 of "The SEASONing Tool: A Spice Engine for Adding Soft-errors On Netlists"
is a worst case for speed, not a shape.  A faster pulse
gives the feedback less time to fight and lowers the critical charge, so the
bench takes --tau-rise/--tau-fall and the report states the pair it used.

Polarity rule: a node at 1 is discharged (current out of the node, into the
p-body: the struck nfet drain), a node at 0 is charged (current into the node
from the n-well: the struck pfet drain).  A pair gets, on each node, the
polarity that upsets that node (the two may differ).
"""
from __future__ import annotations

TAU_RISE = 50e-12
TAU_FALL = 164e-12


def polarity(level: int) -> str:
    """'dn' (discharge) for a node stored at 1, 'up' (charge) for one at 0."""
    if level not in (0, 1):
        raise ValueError(f"a stored level is 0 or 1, not {level!r}")
    return "dn" if level else "up"


def shape_source(t0: float, tau_r: float = TAU_RISE, tau_f: float = TAU_FALL) -> str:
    """The unit-shape EXP source on node seu_sh (peak below 1 V)."""
    if not 0 < tau_r < tau_f:
        raise ValueError(f"need 0 < tau_rise < tau_fall, got {tau_r}, {tau_f}")
    return f"Vseu_sh seu_sh 0 EXP(0 1 {t0:.6g} {tau_r:.6g} {t0:.6g} {tau_f:.6g})"


def gain_per_fc(tau_r: float = TAU_RISE, tau_f: float = TAU_FALL) -> float:
    """E-source gain that injects 1 fC with the unit shape."""
    return 1e-15 / (tau_f - tau_r)


def current(t: float, q: float, t0: float = 0.0, tau_r: float = TAU_RISE,
            tau_f: float = TAU_FALL) -> float:
    """I(t) of a pulse of charge q (C) starting at t0 (for tests and plots)."""
    import math
    if t < t0:
        return 0.0
    x = t - t0
    return q / (tau_f - tau_r) * (math.exp(-x / tau_f) - math.exp(-x / tau_r))
