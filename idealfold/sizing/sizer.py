"""Size every device of every cell from the inverter P/N ratio.

W = unit(kind) x stack depth x drive multiplier
  unit(n) = 0.50 um, unit(p) = round(ratio x 0.50, 2) um
  stack depth: from the series-parallel reduction (topology.py)
  drive multiplier: N for the stage driving an output port of a cell named
  *_N; internal stages (e.g. the first inverter of buf_N) get max(1, N // 2).
Widths above the finger limit stay one device: the layout generator folds.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import measure
from .spice import Subckt, fmt_um, parse, parse_text, rewrite_widths
from .topology import driven_node, stack_depths

WN_UNIT = 0.50
L_UM = measure.L_UM
MODELS = {"n": measure.NFET, "p": measure.PFET}
BODY = {"n": "VNB", "p": "VPB"}

REPO = Path(__file__).resolve().parents[2]
CELLS = REPO / "cells"


def pfet_unit(ratio: float) -> float:
    return round(ratio * WN_UNIT + 1e-9, 2)


def drive(sub: Subckt) -> int:
    m = re.search(r"_(\d+)$", sub.name)
    return int(m.group(1)) if m else 1


@dataclass
class Size:
    cell: str
    device: str
    kind: str
    depth: int
    mult: int
    w: float


def size_cell(sub: Subckt, ratio: float) -> list:
    depths = stack_depths(sub)
    nodes = driven_node(sub)
    n = drive(sub)
    outs = set(sub.outputs)
    unit = {"n": WN_UNIT, "p": pfet_unit(ratio)}
    res = []
    for d in sub.devices:
        mult = n if nodes[d.name] in outs else max(1, n // 2)
        w = round(unit[d.kind] * depths[d.name] * mult + 1e-9, 2)
        res.append(Size(sub.name, d.name, d.kind, depths[d.name], mult, w))
    return res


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


def cell_files(cells_dir: Path) -> list:
    return sorted(Path(cells_dir).glob("*.spice"))


def plan(cells_dir: Path, ratio: float) -> tuple:
    """({path: new text}, [Size], [lint errors])"""
    texts, sizes, errs = {}, [], []
    for f in cell_files(cells_dir):
        text = f.read_text()
        sub = parse_text(text)
        s = size_cell(sub, ratio)
        sizes += s
        errs += lint(sub)
        texts[f] = rewrite_widths(text, {x.device: x.w for x in s})
    return texts, sizes, errs


# ---------------------------------------------------------------- SIZING.md

def sizes_table(sizes: list) -> str:
    rows = ["| cell | device | type | stack depth | drive | W (um) |",
            "|---|---|---|---|---|---|"]
    for s in sizes:
        rows.append(f"| {s.cell} | {s.device} | {s.kind}fet | {s.depth} | "
                    f"{s.mult} | {fmt_um(s.w)} |")
    return "\n".join(rows)


def render_md(ratio, best, pts, sizes) -> str:
    wp = pfet_unit(ratio)
    near = [p for p in pts if abs(p.wp - best.wp) <= 0.105]
    sweep_rows = "\n".join(
        f"| {p.wp:.2f} | {p.wp / WN_UNIT:.2f} | {p.tplh * 1e12:.2f} | "
        f"{p.tphl * 1e12:.2f} | {p.skew * 1e12:+.2f} |" for p in near)
    return f"""# if12t sizing

Written by `python3 -m idealfold.sizing`; `python3 -m idealfold.sizing --check`
verifies that cells/*.spice hold exactly the widths below for the recorded ratio.

## Unit inverter balance (ngspice)

- Models: `.lib $PDK_ROOT/{measure.LIB_REL} {measure.CORNER}` (combined library), {measure.NFET} / {measure.PFET}, l = {L_UM} um
- {measure.TEMP_C:g} C, VDD = {measure.VDD} V, ideal input ramp with {measure.SLEW_PS:g} ps 20-80 % slew, load {measure.LOAD_FF} fF, delays at 50 %
- Wn = {WN_UNIT:.2f} um; Wp swept {measure.WP_MIN:.2f}..{measure.WP_MAX:.2f} um in {measure.WP_STEP} um steps, all {len(pts)} inverters in one ngspice transient
- Chosen: Wp = {best.wp:.2f} um, the swept width with the smallest |tPLH - tPHL|

| Wp (um) | P/N | tPLH (ps) | tPHL (ps) | skew (ps) |
|---|---|---|---|---|
{sweep_rows}

## Record

```
ratio = {ratio:.2f}
wn_unit_um = {WN_UNIT:.2f}
wp_unit_um = {wp:.2f}
tplh_ps = {best.tplh * 1e12:.2f}
tphl_ps = {best.tphl * 1e12:.2f}
```

## Rule

W = unit x stack depth x drive. unit = {WN_UNIT:.2f} um (nfet), {wp:.2f} um (pfet).
Stack depth = devices in series on the longest rail-to-node path through the
device, from a series-parallel reduction of the cell's pull-up and pull-down
networks. Drive = N for the stage driving an output of a `_N` cell, max(1, N // 2)
for internal stages (first stage of buf_N). Wide devices stay single cards; the
layout generator folds them into fingers.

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


# ---------------------------------------------------------------- actions

def run(cells_dir: Path = CELLS, log=print) -> float:
    best, pts = measure.balance(WN_UNIT)
    ratio = round(best.wp / WN_UNIT, 2)
    log(f"Wp = {best.wp:.2f} um (P/N {ratio:.2f}): tPLH {best.tplh*1e12:.2f} ps, "
        f"tPHL {best.tphl*1e12:.2f} ps")
    texts, sizes, errs = plan(cells_dir, ratio)
    if errs:
        raise SystemExit("\n".join(errs))
    for f, t in texts.items():
        if f.read_text() != t:
            f.write_text(t)
            log(f"wrote {f}")
    (Path(cells_dir) / "SIZING.md").write_text(render_md(ratio, best, pts, sizes))
    return ratio


def check(cells_dir: Path = CELLS) -> list:
    """Return a list of problems (empty = committed netlists are as sized)."""
    md = Path(cells_dir) / "SIZING.md"
    ratio = read_record(md)["ratio"]
    texts, sizes, errs = plan(cells_dir, ratio)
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
