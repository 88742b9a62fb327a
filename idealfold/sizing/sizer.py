"""Size every device of every cell: inverter P/N ratio, stack multipliers and a
per-cell pull-up/pull-down balance, all from ngspice.

W = max(0.42, round(unit(kind) x m(kind, depth) x drive x scale(cell, kind), 2))
  unit(n) = 0.50 um, unit(p) = round(ratio x 0.50, 2) um   (measure.py)
  depth: stack depth from the series-parallel reduction (topology.py)
  m(kind, depth): stack multiplier, m(., 1) = 1                (stacks.py)
  drive: N for the stage driving an output port of a cell named *_N;
         internal stages (the first inverter of buf_N) get max(1, N // 2)
  scale(cell, kind): the per-cell balance factor of the pull-up (p) or
         pull-down (n) network; at most one of the two differs from 1 unless
         the balance pass had to enlarge the weaker side (balance.py).  The
         drive cells inv_N and buf_N are not balanced: they are the unit
         inverter times their drive (scale 1).  The clock drive cells
         clkinv_N and clkbuf_N are sized like them and then balanced (equal
         rise and fall: low skew between a clock's edges); in clkbuf_N the
         scale applies to the output stage and to a first stage of the same
         drive (clkbuf_1), whose fingers then keep one width (a width step
         costs a site: clkbuf_1 5 sites -> 4); a first stage of lower drive
         keeps the unit P/N (scaled with the output stage, clkbuf_2 needed
         s_p 0.50 and clkbuf_8 could not be balanced).
  delay cells (dlygate*): the devices of their weak stages (stack depth > 1)
         are W_MIN, neither stack-compensated nor balanced: the stacks' series
         resistance is the delay.
Every factor is recorded in SIZING.md; `--check` recomputes the widths from
the record without ngspice.  Widths above the finger limit stay one device:
the layout generator folds.
"""
from __future__ import annotations

import math

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import measure
from .spice import Subckt, fmt_um, parse, parse_text, rewrite_widths
from .topology import driven_node, stack_depths

WN_UNIT = 0.50
W_MIN = 0.42
L_UM = measure.L_UM
MODELS = {"n": measure.NFET, "p": measure.PFET}
BODY = {"n": "VNB", "p": "VPB"}
DEPTHS = (1, 2, 3, 4)

REPO = Path(__file__).resolve().parents[2]
CELLS = REPO / "cells"


def pfet_unit(ratio: float) -> float:
    return round(ratio * WN_UNIT + 1e-9, 2)


def drive(sub: Subckt) -> int:
    m = re.search(r"_(\d+)$", sub.name)
    return int(m.group(1)) if m else 1


def is_drive_cell(name: str) -> bool:
    """inv_N, buf_N, clkinv_N, clkbuf_N: unit-inverter multiples of their drive."""
    return re.search(r"__(clk)?(inv|buf)_\d+$", name) is not None


def is_clock_cell(name: str) -> bool:
    """clkinv_N and clkbuf_N: drive cells that are balanced for equal edges."""
    return re.search(r"__clk(inv|buf)_\d+$", name) is not None


def is_delay_cell(name: str) -> bool:
    """dlygate*: weak stages of minimum-width stacks (see size_cell)."""
    return re.search(r"__dlygate\w*_\d+$", name) is not None


def is_piece(name: str) -> bool:
    """A piece of a composed cell (cells/pieces/if12t_p__*): sized by the rule, not
    balanced on its own (its clock inputs come in complementary pairs, which the
    single-input arcs of the balance pass cannot drive; the composed cell is timed)."""
    return name.startswith("if12t_p__")


def is_balanced(name: str) -> bool:
    """The balance pass scales a network of every logic cell except the plain
    drive cells (inv_N, buf_N), the delay cells and the pieces."""
    return (is_clock_cell(name) or not is_drive_cell(name)) and not is_delay_cell(name) \
        and not is_piece(name)


@dataclass
class Rule:
    ratio: float
    m: dict = field(default_factory=dict)       # (kind, depth) -> multiplier
    scale: dict = field(default_factory=dict)   # cell -> {"n": s, "p": s}
    fold: dict = field(default_factory=dict)    # cell -> f (foldfit.py), both networks

    def unit(self, kind: str) -> float:
        return WN_UNIT if kind == "n" else pfet_unit(self.ratio)

    def mult(self, kind: str, depth: int) -> float:
        return self.m.get((kind, depth), 1.0 if depth == 1 else float(depth))

    def scale_of(self, cell: str, kind: str) -> float:
        return self.scale.get(cell, {}).get(kind, 1.0) * self.fold.get(cell, 1.0)


@dataclass
class Size:
    cell: str
    device: str
    kind: str
    depth: int
    m: float
    mult: int
    scale: float
    w: float


def width(unit, m, mult, scale, kind: str | None = None) -> float:
    """Width in um on a 0.01 um step; a device the row must fold into n fingers is
    rounded to a multiple of n x 0.01 um, so that its fingers are all equal."""
    w = max(W_MIN, round(unit * m * mult * scale + 1e-9, 2))
    if kind is None:
        return w
    from ..tech import template as T
    limit = (T.N_MAX if kind == "n" else T.P_MAX) / 1000
    n = math.ceil(w / limit - 1e-9)
    if n > 1:
        step = n * 0.01
        w = round(round(w / step) * step, 2)
        if w / n > limit + 1e-9:
            w = round(w - step, 2)
    return w


def size_cell(sub: Subckt, rule: Rule, scale: tuple = None) -> list:
    """[Size] per device. scale = (s_n, s_p) overrides the recorded one."""
    depths = stack_depths(sub)
    nodes = driven_node(sub)
    n = drive(sub)
    outs = set(sub.outputs)
    weak = is_delay_cell(sub.name)
    res = []
    for d in sub.devices:
        mult = n if nodes[d.name] in outs else max(1, n // 2)
        k = depths[d.name]
        if scale is not None:
            s = scale[0] if d.kind == "n" else scale[1]
        else:
            s = rule.scale_of(sub.name, d.kind)
        if is_clock_cell(sub.name) and mult != n:
            s = 1.0          # a clock buffer's lower-drive first stage: unit inverter
        m = rule.mult(d.kind, k)
        if weak and k > 1:   # a delay stage: minimum width, whatever its depth
            res.append(Size(sub.name, d.name, d.kind, k, 0.0, 1, 1.0, W_MIN))
            continue
        w = width(rule.unit(d.kind), m, mult, s, d.kind)
        if is_piece(sub.name):      # one finger: a composed cell has no room to join
            w = min(w, finger_limit(d.kind))   # the folded stacks inside its pieces
        res.append(Size(sub.name, d.name, d.kind, k, m, mult, s, w))
    return res


def finger_limit(kind: str) -> float:
    """The widest single finger of the row, on the 0.01 um step (um)."""
    from ..tech import template as T
    return math.floor((T.N_MAX if kind == "n" else T.P_MAX) / 10) / 100


def lint(sub: Subckt) -> list:
    """Problems that are not about widths (model, body, length)."""
    errs = []
    for d in sub.devices:
        if d.model != MODELS[d.kind]:
            errs.append(f"{sub.name} {d.name}: model {d.model}, want {MODELS[d.kind]}")
        if d.body != BODY[d.kind]:
            errs.append(f"{sub.name} {d.name}: body {d.body}, want {BODY[d.kind]}")
        if abs(d.l - L_UM) > 1e-9:
            errs.append(f"{sub.name} {d.name}: l={d.l}, want {L_UM}")
    return errs


FIXED = re.compile(r"^\*\s*sizing:\s*fixed\b", re.M | re.I)


def cell_files(cells_dir: Path) -> list:
    """The transistor netlists the sizer owns: library cells and the pieces of
    composed cells (cells/pieces/), but not a composed cell itself (no transistors of
    its own) nor a netlist whose header says `* sizing: fixed` (its widths come from
    elsewhere, e.g. a paper's ratios, and are stated there)."""
    from ..compose import is_composed
    files = sorted(Path(cells_dir).glob("*.spice")) + \
        sorted(Path(cells_dir, "pieces").glob("*.spice"))
    return [f for f in files if not is_composed(f) and not FIXED.search(f.read_text())]



def plan(cells_dir: Path, rule: Rule) -> tuple:
    """({path: new text}, [Size], [lint errors])"""
    texts, sizes, errs = {}, [], []
    for f in cell_files(cells_dir):
        text = f.read_text()
        sub = parse_text(text)
        s = size_cell(sub, rule)
        sizes += s
        errs += lint(sub)
        texts[f] = rewrite_widths(text, {x.device: x.w for x in s})
    return texts, sizes, errs


# ---------------------------------------------------------------- SIZING.md

def sizes_table(sizes: list) -> str:
    rows = ["| cell | device | type | stack depth | m | drive | scale | W (um) |",
            "|---|---|---|---|---|---|---|---|"]
    for s in sizes:
        rows.append(f"| {s.cell} | {s.device} | {s.kind}fet | {s.depth} | {s.m:.2f} | "
                    f"{s.mult} | {s.scale:.2f} | {fmt_um(s.w)} |")
    return "\n".join(rows)


def record_text(rule: Rule, best) -> str:
    lines = [f"ratio = {rule.ratio:.2f}",
             f"wn_unit_um = {WN_UNIT:.2f}",
             f"wp_unit_um = {pfet_unit(rule.ratio):.2f}",
             f"tplh_ps = {best.tplh * 1e12:.2f}",
             f"tphl_ps = {best.tphl * 1e12:.2f}"]
    for kind in ("n", "p"):
        for d in DEPTHS:
            lines.append(f"m_{kind}_{d} = {rule.mult(kind, d):.2f}")
    for cell in sorted(rule.scale):
        for kind in ("n", "p"):
            lines.append(f"scale_{kind}_{cell} = {rule.scale.get(cell, {}).get(kind, 1.0):.2f}")
    for cell in sorted(rule.fold):
        lines.append(f"fold_{cell} = {rule.fold[cell]:.2f}")
    return "\n".join(lines)


def _opt(x):
    return "-" if x is None else f"{x:.2f}"


def stack_table(factors: dict) -> str:
    from .stacks import DEPTHS as SD, _grid
    rows = ["| type | depth | m top input | m bottom input | m recorded | "
            "inverter (ps) | stack at m, top (ps) | stack at m, bottom (ps) |",
            "|---|---|---|---|---|---|---|---|"]
    for kind in ("n", "p"):
        for d in SD:
            f = factors[(kind, d)]
            top = _opt(f.m_top) if f.m_top is not None else f"> {_grid(d)[-1]:.1f}"
            bot = _opt(f.m_bottom) if f.m_bottom is not None else f"> {_grid(d)[-1]:.1f}"
            rec = f"{f.m:.2f}" + (" (capped)" if f.capped and d > 1 else "")
            rows.append(f"| {kind}fet | {d} | {top} | {bot} | {rec} | {f.ref_ps:.2f} | "
                        f"{f.top_ps:.2f} | {f.bottom_ps:.2f} |")
    return "\n".join(rows)


def balance_table(bal: dict) -> str:
    rows = ["| cell | arcs | ratio at s=1 | network scaled | s_n | s_p | "
            "worst tPLH (ps) | worst tPHL (ps) | ratio | per pin | per arc |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in sorted(bal):
        b = bal[n]
        t = b.final
        pins = t.pin_ratios().values()
        arcs = t.arc_ratios()
        net = b.side or ("none" if b.balanced else "(drive cell)")
        rows.append(f"| {n} | {len(t.arcs)} | {b.start.ratio:.3f} | {net} | "
                    f"{t.s[0]:.2f} | {t.s[1]:.2f} | {t.tplh * 1e12:.1f} | "
                    f"{t.tphl * 1e12:.1f} | {t.ratio:.3f} | "
                    f"{min(pins):.2f}..{max(pins):.2f} | {min(arcs):.2f}..{max(arcs):.2f} |")
    return "\n".join(rows)


def render_md(rule, best, pts, factors, bal, sizes, seconds, fits=None) -> str:
    from .foldfit import F_MIN, F_STEP, RATIO, table as fold_table
    from . import balance as B
    from . import cellsim as C
    wp = pfet_unit(rule.ratio)
    near = [p for p in pts if abs(p.wp - best.wp) <= 0.105]
    sweep_rows = "\n".join(
        f"| {p.wp:.2f} | {p.wp / WN_UNIT:.2f} | {p.tplh * 1e12:.2f} | "
        f"{p.tphl * 1e12:.2f} | {p.skew * 1e12:+.2f} |" for p in near)
    notes = [f"- {n}: {x}" for n in sorted(bal) for x in bal[n].notes]
    notes = "\n".join(notes) if notes else "- none"
    return f"""# if12t sizing

Written by `python3 -m idealfold.sizing` (ngspice; last run {seconds:.0f} s);
`python3 -m idealfold.sizing --check` recomputes every width from the Record
below (no ngspice) and verifies that cells/*.spice hold exactly those widths.

Conditions of every simulation: `.lib $PDK_ROOT/{measure.LIB_REL} {measure.CORNER}`
(combined library), {measure.NFET} / {measure.PFET}, l = {L_UM} um,
{measure.TEMP_C:g} C, VDD = {measure.VDD} V, ideal input ramp with {measure.SLEW_PS:g} ps
20-80 % slew, load {measure.LOAD_FF} fF, delays at 50 %.

## 1. Unit inverter balance

- Wn = {WN_UNIT:.2f} um; Wp swept {measure.WP_MIN:.2f}..{measure.WP_MAX:.2f} um in {measure.WP_STEP} um steps, all {len(pts)} inverters in one ngspice transient (w and l only, no diffusion)
- Chosen: Wp = {best.wp:.2f} um, the swept width with the smallest |tPLH - tPHL|

| Wp (um) | P/N | tPLH (ps) | tPHL (ps) | skew (ps) |
|---|---|---|---|---|
{sweep_rows}

## 2. Stack multipliers

A k-high stack of m x unit devices (the others held on) plus one unit device
of the other type on the switching input, 9.5 fF load; nfet stacks timed on
tPHL, pfet stacks on tPLH, against the unit inverter in the same run. "m top /
bottom input": the m (swept 1.0 .. k + 1.5 in 0.1 steps, interpolated) at
which the stack matches the inverter when the input at the output end / at the
rail end switches ("> x": not reached in the sweep). The recorded m is
min(k, worst of the two): the rail-end input is always the slower one (it also
has to discharge or charge the stack's internal nodes), and pfet stacks do not
match the inverter there even at or well above the linear factor, so m is
capped at k: a stack is narrowed where ngspice allows it, never widened. This
and the next section add layout-like diffusion to every device (contacted
end: ad = {C.CONTACT_UM} um x W; shared internal node: ad = {C.SHARED_UM} um x W).

{stack_table(factors)}

## 3. Per-cell balance

Each logic cell's sized netlist is timed on all its arcs (every input, or the
smallest in-phase input group where no single input toggles the output, to
every output, with every sensitising side-input assignment from the
switch-level truth table). Ratio = worst tPLH / worst tPHL. Outside
1 +- {B.TOL} the stronger network is scaled down by one factor (pull-up for a
ratio below 1, pull-down above; the weaker network is not touched, so it only
gets faster) to the variant closest to 1.0 (crossing interpolated from
s = 1, 0.85, 0.70, 0.55, 0.40, 0.25, then s in 0.01 steps around it). inv_N and buf_N are not balanced (unit inverter x
drive) and only timed; clkinv_N and clkbuf_N start from the same widths and are
balanced (low skew between a clock's edges; in clkbuf_N the factor scales the
output stage and a first stage of the same drive, clkbuf_1's, so that its fingers
keep one width); delay cells are not timed here (their delay exceeds this transient; the
sign-off times them). "per pin": worst tPLH / worst tPHL of each input over
its side assignments; "per arc": each arc with its own side assignment.

{balance_table(bal)}

Notes:
{notes}

## 4. Fold-aware sizing (foldfit.py)

For each balanced logic cell but the clock cells, both networks are shrunk by
one factor f at the points where the generator's placement (placement.split,
every row split) first gets narrower (f from 1 down to {F_MIN} in {F_STEP} steps),
and each point is timed as in section 3. Kept: the smallest sites x worst
delay whose ratio stays within {RATIO[0]}..{RATIO[1]}; else f = 1. A cell named *_N is
timed at N x the load above (the load its drive is for).

{fold_table(fits or {})}

## Record

```
{record_text(rule, best)}
```

## Rule

W = max({W_MIN} um, round(unit x m(type, depth) x drive x scale(cell, type) x f(cell), 0.01 um)).
unit = {WN_UNIT:.2f} um (nfet), {wp:.2f} um (pfet). Stack depth = devices in series
on the longest rail-to-node path through the device, from a series-parallel
reduction of the cell's pull-up and pull-down networks; m from section 2.
Drive = N for the stage driving an output of a `_N` cell, max(1, N // 2) for
internal stages (first stage of buf_N, clkbuf_N). scale from section 3 (1 for cells
without a record: drive cells, conb, tap, fill). Delay cells (dlygate*): every
device of stack depth > 1 (the weak stages) is {W_MIN} um (m shown as 0.00). Wide devices stay single
cards; the layout generator folds them into fingers.

## Sizes

{sizes_table(sizes)}
"""


def read_record(md: Path) -> dict:
    rec = {}
    for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", Path(md).read_text(), re.M):
        rec[m.group(1)] = float(m.group(2))
    if "ratio" not in rec:
        raise ValueError(f"{md}: no 'ratio = ...' record")
    return rec


def rule_from_record(rec: dict) -> Rule:
    rule = Rule(rec["ratio"])
    for kind in ("n", "p"):
        for d in DEPTHS:
            key = f"m_{kind}_{d}"
            if key not in rec:
                raise ValueError(f"SIZING.md record lacks {key}")
            rule.m[(kind, d)] = rec[key]
    for k, v in rec.items():
        m = re.match(r"scale_([np])_(\w+)$", k)
        if m:
            rule.scale.setdefault(m.group(2), {})[m.group(1)] = v
        m = re.match(r"fold_(\w+)$", k)
        if m:
            rule.fold[m.group(1)] = v
    return rule


def read_rule(md: Path) -> Rule:
    return rule_from_record(read_record(md))


# ---------------------------------------------------------------- actions

def run(cells_dir: Path = CELLS, log=print) -> Rule:
    from . import balance, stacks
    t0 = time.time()
    best, pts = measure.balance(WN_UNIT)
    ratio = round(best.wp / WN_UNIT, 2)
    log(f"[{time.time() - t0:5.1f} s] unit inverter: Wp = {best.wp:.2f} um (P/N {ratio:.2f}): "
        f"tPLH {best.tplh*1e12:.2f} ps, tPHL {best.tphl*1e12:.2f} ps")
    rule = Rule(ratio)
    factors = stacks.measure_factors(WN_UNIT, rule.unit("p"),
                                     log=lambda s: log(f"[{time.time() - t0:5.1f} s] {s}"))
    rule.m = {k: f.m for k, f in factors.items()}
    subs, errs = [], []
    for f in cell_files(cells_dir):
        sub = parse(f)
        subs.append(sub)
        errs += lint(sub)
    if errs:
        raise SystemExit("\n".join(errs))

    def widths_of(sub, s):
        return {x.device: x.w for x in size_cell(sub, rule, s)}

    # delay cells and pieces are sized by rule, not timed here: a delay cell's ~0.6 ns
    # delay does not fit the sizer's transient window (cellsim.T_FALL), a piece's clock
    # pins come in pairs (is_piece); the sign-off times the cells
    bal = balance.balance([s for s in subs if not (is_delay_cell(s.name) or is_piece(s.name))],
                          lambda n: not is_balanced(n), widths_of,
                          log=lambda s: log(f"[{time.time() - t0:5.1f} s] {s}"))
    rule.scale = {n: {"n": b.scale[0], "p": b.scale[1]}
                  for n, b in bal.items() if b.balanced}
    fits = fold_fit(subs, rule, cells_dir, log=lambda s: log(f"[{time.time() - t0:5.1f} s] {s}"))
    for n in sorted(bal):
        b = bal[n]
        log(f"  {n:22s} ratio {b.start.ratio:.3f} -> {b.final.ratio:.3f} "
            f"(s_n {b.scale[0]:.2f}, s_p {b.scale[1]:.2f})" +
            ("" if not b.notes else "  " + "; ".join(b.notes)))
    texts, sizes, errs = plan(cells_dir, rule)
    if errs:
        raise SystemExit("\n".join(errs))
    for f, t in texts.items():
        if f.read_text() != t:
            f.write_text(t)
            log(f"wrote {f}")
    seconds = time.time() - t0
    (Path(cells_dir) / "SIZING.md").write_text(
        render_md(rule, best, pts, factors, bal, sizes, seconds, fits))
    log(f"sizer run time: {seconds:.1f} s")
    return rule


def fold_fit(subs: list, rule: Rule, cells_dir: Path, log=print) -> dict:
    """Section 4: rule.fold from foldfit (ngspice), for the balanced logic cells."""
    from . import foldfit
    todo = [s for s in subs if is_balanced(s.name) and not is_clock_cell(s.name)]
    texts = {s.name: (Path(cells_dir) / f"{s.name}.spice").read_text() for s in todo
             if (Path(cells_dir) / f"{s.name}.spice").is_file()}
    todo = [s for s in todo if s.name in texts]

    def widths_of(sub, f):
        s = (rule.scale_of(sub.name, "n") * f, rule.scale_of(sub.name, "p") * f)
        return {x.device: x.w for x in size_cell(sub, rule, s)}
    fits = foldfit.fit(todo, texts, widths_of, drive, log=log)
    rule.fold = {n: ft.f for n, ft in fits.items() if ft.f != 1.0}
    return fits


def check(cells_dir: Path = CELLS) -> list:
    """Return a list of problems (empty = committed netlists are as sized)."""
    md = Path(cells_dir) / "SIZING.md"
    try:
        rule = read_rule(md)
    except ValueError as e:
        return [str(e)]
    texts, sizes, errs = plan(cells_dir, rule)
    for f, t in texts.items():
        if f.read_text() != t:
            have = {d.name: d.w for d in parse(f).devices}
            want = {d.name: d.w for d in parse_text(t).devices}
            diff = ", ".join(f"{k} w={have[k]} want {want[k]}"
                             for k in want if have[k] != want[k])
            errs.append(f"{f.name}: {diff or 'text differs'}")
    if sizes_table(sizes) not in md.read_text():
        errs.append("SIZING.md sizes table is stale")
    return errs


def apply(cells_dir: Path = CELLS) -> list:
    """Rewrite the netlists and the sizes table from the recorded factors."""
    md = Path(cells_dir) / "SIZING.md"
    rule = read_rule(md)
    texts, sizes, errs = plan(cells_dir, rule)
    if errs:
        raise ValueError("; ".join(errs))
    changed = []
    for f, t in texts.items():
        if f.read_text() != t:
            f.write_text(t)
            changed.append(f"rewrote {f.name}")
    text = md.read_text()
    start = text.find("| cell | device |")
    if start >= 0:
        end = text.find("\n\n", start)
        end = len(text) if end < 0 else end
        new = text[:start] + sizes_table(sizes).strip("\n") + text[end:]
        if new != text:
            md.write_text(new)
            changed.append("rewrote SIZING.md sizes table")
    return changed
