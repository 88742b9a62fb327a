"""Cell density against sky130_fd_sc_hd: reports/density.md (`make density`).

Per cell: sites used (our LEF), a lower bound on the sites (below), the kit
cell's width (the kit's LEF), width and area ratios, our rise/fall balance, and
area x delay and energy against the kit, all at the datasheet point (53.1 ps,
9.52 fF, tt) read from the Liberty files as the datasheets read them.

Lower bound = C + 1 sites, C the fewest gate columns any placement can have:
each finger needs a gate column of its row, so C is the fuller row's finger
count when every device folds into as few fingers as the row allows, at the
best split of the row height between n and p (tech/rows.py: the range the fixed
nwell edge leaves).  The +1: the two chain ends each need L/2 + licon.11 +
licon.1 + licon.5a + difftap.3/2 = 0.475 um from the outer gate to the cell
edge, 0.95 um together, one column pitch more than C - 1 pitches hold.

`--check` fails when a cell uses fewer sites than its bound (the layout or the
bound is wrong), when a figure cannot be read, or when the report differs from
the committed one; `--gate` also fails when the goals below are not met.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from ..checks._common import KIT, differences
from ..compose import is_composed
from ..netlist import read_subckt
from ..placement.split import column_bound
from ..tech import template as T
from .characterize import KIT_MATCH, kit_name, short
from .datasheet import LOAD_PF, SLEW_NS, _at
from .liberty import LIB_NAMES, bilinear, cell_block, kit_cell, parse, table

KIT_LEF = KIT / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_SITE, KIT_ROW = 0.46, 2.72
GOAL_GEOMEAN, MAX_RATIO = 1.25, 2.0
BALANCE = (0.8, 1.25)


def lef_widths(path: Path) -> dict[str, float]:
    text = Path(path).read_text()
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^MACRO (\S+)\n.*?^\s*SIZE ([\d.]+) BY", text, re.S | re.M)}


def bound(netlist: Path) -> int | None:
    """Lower bound in sites, or None for cells without transistors of their own."""
    if is_composed(netlist):
        return None
    sub = read_subckt(netlist)
    return column_bound(sub)[0] + 1 if sub.devices else None


def _worst(cell, kind, load: float = LOAD_PF) -> float | None:
    vals = [bilinear(*table(t.sub(kind)[0]), SLEW_NS, load)
            for pin in cell.sub("pin") for t in pin.sub("timing")
            if "when" not in t.attrs and t.sub(kind)]
    return max(vals) if vals else None


def _fo4_delay(cell) -> float | None:
    """Worst delay driving four times the cell's own largest input capacitance."""
    caps = [float(p.attrs["capacitance"]) for p in cell.sub("pin")
            if p.attrs.get("direction") == "input" and "capacitance" in p.attrs]
    if not caps:
        return None
    ds = [d for d in (_worst(cell, k, 4 * max(caps)) for k in ("cell_rise", "cell_fall"))
          if d is not None]
    return max(ds) if ds else None


def _energy(cell) -> float | None:
    """Mean internal energy of one rise + one fall over the output arcs (pJ)."""
    es = [(_at(p, "rise_power") or 0) + (_at(p, "fall_power") or 0)
          for pin in cell.sub("pin") if pin.attrs.get("direction") == "output"
          for p in pin.sub("internal_power")]
    return sum(es) / len(es) if es else None


def _timing(cell) -> dict:
    r, f = _worst(cell, "cell_rise"), _worst(cell, "cell_fall")
    return {"tplh": r, "tphl": f, "area": float(cell.attrs["area"]), "e": _energy(cell),
            "delay": max(v for v in (r, f) if v is not None) if r or f else None,
            "fo4": _fo4_delay(cell)}


def rows(lef: Path, lib_dir: Path | None, cells: Path) -> list[dict]:
    """lib_dir None: widths and bounds only (no Liberty yet)."""
    ours, kit = lef_widths(lef), lef_widths(KIT_LEF)
    tt = (Path(lib_dir) / f"{LIB_NAMES['tt']}.lib").read_text() if lib_dir else ""
    out = []
    for name in sorted(ours):
        net = Path(cells) / f"{name}.spice"
        r = {"cell": name, "sites": round(ours[name] / (T.SITE_W / 1000)),
             "bound": bound(net) if net.is_file() else None, "kit": kit_name(name),
             "logic": short(name) in KIT_MATCH}
        block = cell_block(tt, name) if tt else None
        if block:
            r.update(_timing(parse(block)))
            if abs(r["area"] - ours[name] * T.HEIGHT / 1000) > 0.01:
                raise ValueError(f"{name}: Liberty area {r['area']} does not match the LEF "
                                 f"width {ours[name]} (stale lib/?)")
        if r["kit"]:
            r["kit_sites"] = round(kit[r["kit"]] / KIT_SITE)
            r["ratio"] = ours[name] / kit[r["kit"]]
            r["area_ratio"] = r["ratio"] * T.HEIGHT / 1000 / KIT_ROW
            k = _timing(kit_cell(r["kit"], "tt")) if tt else {}
            if r.get("delay") and k.get("delay"):
                r["axd"] = r["area"] * r["delay"] / (k["area"] * k["delay"])
            if r.get("fo4") and k.get("fo4"):
                r["axd_fo4"] = r["area"] * r["fo4"] / (k["area"] * k["fo4"])
            if r.get("e") and k.get("e"):
                r["e_ratio"] = r["e"] / k["e"]
        out.append(r)
    return out


def geomean(xs) -> float:
    xs = list(xs)
    return math.exp(sum(map(math.log, xs)) / len(xs))


def problems(rs: list[dict], gate: bool = False) -> list[str]:
    errs = [f"{r['cell']}: {r['sites']} sites, below its lower bound {r['bound']}"
            for r in rs if r["bound"] is not None and r["sites"] < r["bound"]]
    m = [r for r in rs if r["kit"]]
    if gate and m:
        errs += [f"{r['cell']}: {r['ratio']:.2f}x the kit's width (> {MAX_RATIO})"
                 for r in m if r["ratio"] > MAX_RATIO + 1e-9]
        g = geomean(r["ratio"] for r in m if r["logic"])
        if g > GOAL_GEOMEAN + 1e-9:
            errs.append(f"geometric mean width ratio of the logic cells {g:.3f} > "
                        f"{GOAL_GEOMEAN}")
    return errs


def _f(v, fmt=".2f") -> str:
    return "-" if v is None else format(v, fmt)


def render(rs: list[dict], title: str = "") -> str:
    m = [r for r in rs if r["kit"]]
    logic = [r for r in m if r["logic"]]
    g, g_all = geomean(r["ratio"] for r in logic), geomean(r["ratio"] for r in m)
    worst = sorted(m, key=lambda r: -r["ratio"])[:5]
    L = [f"# Cell density against sky130_fd_sc_hd{title}", "",
         "Generated by `python3 -m idealfold.views.density` (`make density`) from lib/if12t.lef, "
         "lib/ (tt Liberty), cells/ and the kit's LEF and Liberty; do not edit. Method and "
         "lower bound: see the module's docstring.", "",
         f"- Logic cells paired with a kit cell (gates, buffers, AOI/OAI, tie: the set of "
         f"issue 13): {len(logic)}; geometric mean width ratio **{g:.3f}x** "
         f"(goal <= {GOAL_GEOMEAN}); area ratio "
         f"{geomean(r['area_ratio'] for r in logic):.3f}x; area x delay "
         + (f"{geomean(r['axd'] for r in logic if 'axd' in r):.3f}x, at a fanout of four "
            f"{geomean(r['axd_fo4'] for r in logic if 'axd_fo4' in r):.3f}x"
            if any('axd' in r for r in logic) else "- (no Liberty)"),
         f"- All cells paired with a kit cell (also clock, delay, mux, latch, flip-flop and "
         f"diode cells): {len(m)}; geometric mean width ratio **{g_all:.3f}x**",
         "- Widest: " + ", ".join(f"{r['cell'].split('__')[-1]} {r['ratio']:.2f}x "
                                  f"({r['sites']} vs {r['kit_sites']})" for r in worst),
         f"- Above {MAX_RATIO}x: {sum(r['ratio'] > MAX_RATIO + 1e-9 for r in m)}; "
         f"sites above the bound (all cells with a bound): "
         f"{sum(r['sites'] - r['bound'] for r in rs if r['bound'])}",
         f"- Delays, area x delay and energy at {SLEW_NS * 1000:.1f} ps, {LOAD_PF * 1000:.2f} fF, "
         "tt: worst arc per edge; rise/fall = worst tPLH / worst tPHL "
         f"(balance window {BALANCE[0]}-{BALANCE[1]}); energy = mean internal energy of an "
         "output arc (rise + fall); FO4: the same delay driving four times the cell's own "
         "largest input capacitance (ours for ours, the kit cell's for the kit cell)", "",
         "| cell | sites | bound | kit cell | kit sites | width ratio | area ratio "
         "| tPLH / tPHL ps | rise/fall | area x delay vs kit | area x delay vs kit, FO4 "
         "| energy vs kit |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        rf = r["tplh"] / r["tphl"] if r.get("tplh") and r.get("tphl") else None
        d = (f"{r['tplh'] * 1000:.1f} / {r['tphl'] * 1000:.1f}" if rf else "-")
        L.append(f"| {r['cell'].split('__')[-1]} | {r['sites']} | {_f(r['bound'], 'd')} | "
                 f"{(r['kit'] or '-').split('__')[-1]} | {_f(r.get('kit_sites'), 'd')} | "
                 f"{_f(r.get('ratio'))} | {_f(r.get('area_ratio'))} | {d} | {_f(rf)} | "
                 f"{_f(r.get('axd'))} | {_f(r.get('axd_fo4'))} | {_f(r.get('e_ratio'))} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lef", default="lib/if12t.lef")
    ap.add_argument("--lib-dir", default="lib")
    ap.add_argument("--no-timing", action="store_true",
                    help="widths and bounds only, without the Liberty figures")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("-o", "--out", default="reports/density.md")
    ap.add_argument("--title", default="")
    ap.add_argument("--check", action="store_true", help="compare with -o, do not write")
    ap.add_argument("--gate", action="store_true", help="also fail on unmet goals")
    a = ap.parse_args(argv)
    try:
        rs = rows(Path(a.lef), None if a.no_timing else Path(a.lib_dir), Path(a.cells))
    except (OSError, ValueError, KeyError) as e:
        print(f"density: cannot read the figures: {e}")
        return 2
    text = render(rs, a.title)
    errs = problems(rs, a.gate)
    out = Path(a.out)
    if a.check:
        errs += differences(out, text, "the regenerated report", limit=20)
    else:
        from ..writers.atomic import atomic_write
        with atomic_write(out) as tmp:
            tmp.write_text(text)
        print(out)
    for e in errs:
        print("density:", e)
    if a.check and not errs:
        m = [r for r in rs if r["kit"]]
        print(f"density: {out} up to date; width against the kit "
              f"{geomean(r['ratio'] for r in m if r['logic']):.3f}x over the logic cells, "
              f"{geomean(r['ratio'] for r in m):.3f}x over all {len(m)} pairs, widest "
              f"{max(r['ratio'] for r in m):.2f}x")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
