"""Datasheets: docs/datasheets/<cell>.md and a README.md summary, from our Liberty
files (lib/if12t__tt_025C_1v80.lib, __ss_100C_1v60.lib, __ff_n40C_1v95.lib) beside the
matching sky130_fd_sc_hd cell in the kit's Liberty at the same corner. The arcs are the
default (worst-state) timing groups; the state-dependent `when` groups are not listed.

Every figure is read from a Liberty table at one stated point (SLEW_NS, LOAD_PF),
by bilinear interpolation in both libraries alike. Nothing is simulated here,
and the text holds no dates, so the same Liberty files give the same pages.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..checks.bench import CORNERS
from .liberty import CORNER_ORDER, Group, bilinear, cell_block, kit_cell, parse, table, LIB_NAMES

SLEW_NS = 0.0531329     # index_1[2] of the kit's tables (53 ps, 20-80 %)
LOAD_PF = 0.0095206     # index_2[3] of sky130_fd_sc_hd__inv_1 (9.5 fF)
BOUND = 1.10            # worst edge of every arc <= 1.10 x the kit cell's worst edge
KIT_ROW = 2.72
OUR_ROW = 4.08
# the bench's corner table (compared with the specification by idealfold.checks.corners)
VDD = {c: v for c, (_, _, v) in CORNERS.items()}
CORNER_TEXT = {c: f"{t:g} C, {v:.2f} V" for c, (_, t, v) in CORNERS.items()}

BOUND_TEXT = f"""\
**Bound.** For every timing arc, at every corner (tt, ss, ff), at a {SLEW_NS * 1000:.1f} ps input
transition and a {LOAD_PF * 1000:.2f} fF load, the slower of our two edges must be at most
{BOUND:.2f} x the slower edge of the same arc of the matching sky130_fd_sc_hd cell:
max(tPLH, tPHL) <= {BOUND:.2f} x max(tPLH_kit, tPHL_kit).

Why this bound. Our cells are balanced: every pfet is 2.52 x its nfet (the ratio that
makes the unit inverter's tPLH equal its tPHL) and every device is widened by the depth
of its series stack, on a 4.08 um (12-track) row with ordinary-threshold pfets. The kit's
hd cells are minimum-size on a 2.72 um row with high-threshold pfets, so their rising
edges are two to four times slower than their falling ones. Balancing moves delay from one
edge to the other: we are slower than the kit on some falling edges (NOR and AOI
pull-downs, which the kit sizes up) and much faster on every rising edge. A path through
inverting gates alternates edges, and STA is limited by the slower edge of each arc, so
the fair comparison is the worse edge against the kit's worse edge, not edge against edge.
The 10 % margin covers the characterisation itself: we simulate with the kit's combined
model library (libs.tech/combined/sky130.lib.spice), while the kit's tables come from
another flow and model set; on this project's tools the kit's two ngspice model libraries
alone give delays about 10 % apart on the same netlist. Leakage is
not bounded: ordinary-threshold pfets leak one to two orders of magnitude more than the
kit's hvt pfets, which is the price of the faster rising edges; it is reported as is.
"""


def _lib_cells(text: str) -> list:
    return re.findall(r'\bcell\s*\(\s*"([^"]+)"\s*\)', text)


def _at(g: Group | None, kind: str):
    if g is None:
        return None
    t = g.sub(kind)
    return bilinear(*table(t[0]), SLEW_NS, LOAD_PF) if t else None


def _timing(pin: Group, related: str, ttype: str):
    """The default (unconditioned) timing group of an arc."""
    for t in pin.sub("timing"):
        if t.attrs.get("related_pin") == related and t.attrs.get("timing_type",
                                                                  "combinational") == ttype \
                and "when" not in t.attrs:
            return t
    return None


CONSTRAINTS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
               "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
               "min_pulse_width")


def _constraint(t: Group | None, kind: str):
    """A constraint table at SLEW_NS on both pins (the related and the constrained)."""
    if t is None or not t.sub(kind):
        return None
    return bilinear(*table(t.sub(kind)[0]), SLEW_NS, SLEW_NS)


def _pin_energy(pin: Group | None):
    """(rise, fall) input internal energy of an input pin at SLEW_NS, pJ, or None."""
    if pin is None or pin.attrs.get("direction") != "input":
        return None
    for p in pin.sub("internal_power"):
        r, f = p.sub("rise_power"), p.sub("fall_power")
        if r and f:
            return tuple(bilinear(*table(g[0]), SLEW_NS, 0) for g in (r, f))
    return None


def _power(pin: Group, related: str):
    for p in pin.sub("internal_power"):
        if p.attrs.get("related_pin") == related:
            return p
    return None


def cell_figures(c: Group, kit: Group | None, corner: str) -> dict:
    """Figures of one cell (ours and kit's) at the stated point, ns/fF/fJ/nW."""
    f = {"area": float(c.attrs["area"]), "leak": float(c.attrs.get("cell_leakage_power", 0)),
         "leak_max": max([float(l.attrs["value"]) for l in c.sub("leakage_power")] or
                         [float(c.attrs.get("cell_leakage_power", 0))]),
         "pins": [], "arcs": [], "constraints": []}
    if kit is not None:
        f["kit_area"] = float(kit.attrs["area"])
        f["kit_leak"] = float(kit.attrs.get("cell_leakage_power", 0))
    for pin in c.sub("pin"):
        name = pin.args[0]
        d = pin.attrs["direction"]
        kp = kit.sub("pin", name) if kit is not None else []
        kp = kp[0] if kp else None
        f["pins"].append({"name": name, "dir": d,
                          "cap": float(pin.attrs["capacitance"]) * 1000 if d == "input" else None,
                          "kit_cap": float(kp.attrs["capacitance"]) * 1000
                          if kp is not None and "capacitance" in kp.attrs else None,
                          "function": pin.attrs.get("function"),
                          "three_state": pin.attrs.get("three_state"),
                          "e_in": _pin_energy(pin), "kit_e_in": _pin_energy(kp)})
        for t in pin.sub("timing"):
            if "when" in t.attrs:   # state-dependent arcs: the default arc is their worst
                continue
            rp, tt = t.attrs["related_pin"], t.attrs.get("timing_type", "combinational")
            kt = _timing(kp, rp, tt) if kp is not None else None
            if tt in CONSTRAINTS:
                f["constraints"].append({
                    "pin": name, "related": rp, "type": tt,
                    "rise": _constraint(t, "rise_constraint"),
                    "fall": _constraint(t, "fall_constraint"),
                    "kit_rise": _constraint(kt, "rise_constraint"),
                    "kit_fall": _constraint(kt, "fall_constraint")})
                continue
            pw, kpw = _power(pin, rp), (_power(kp, rp) if kp is not None else None)
            a = {"pin": rp, "out": name, "type": tt,
                 "tplh": _at(t, "cell_rise"), "tphl": _at(t, "cell_fall"),
                 "tr": _at(t, "rise_transition"), "tf": _at(t, "fall_transition"),
                 "e": None, "kit": None}
            if pw is not None:
                er, ef = _at(pw, "rise_power"), _at(pw, "fall_power")
                a["e"] = sum(v for v in (er, ef) if v is not None)
            if kt is not None:
                a["kit"] = {"tplh": _at(kt, "cell_rise"), "tphl": _at(kt, "cell_fall")}
                if kpw is not None:
                    a["kit"]["e"] = (_at(kpw, "rise_power") or 0) + (_at(kpw, "fall_power") or 0)
            if tt != "three_state_disable":
                f["arcs"].append(a)
    f["clock_energy"] = _clock_energy(c, f)
    return f


def _clock_energy(c: Group, f: dict) -> dict | None:
    """A flip-flop's internal energy per clock cycle (pJ) with D toggling every cycle
    (the capturing edge switches Q: the mean of the clock->Q arc's two edges; the other
    clock edge and one D edge switch no output) and with D still (both clock edges,
    Q still). None for cells without an `ff` group."""
    ffs = c.sub("ff")
    if not ffs:
        return None
    clk = ffs[0].attrs.get("clocked_on", "").strip('"!() ')
    pins = {p["name"]: p for p in f["pins"]}
    arc = next((a for a in f["arcs"] if a["pin"] == clk and a["type"].endswith("_edge")), None)
    ck, d = pins.get(clk, {}).get("e_in"), pins.get("D", {}).get("e_in")
    if arc is None or arc["e"] is None or ck is None or d is None:
        return None
    return {"toggle": arc["e"] / 2 + ck[1] + sum(d) / 2, "still": sum(ck)}


def _worst(a: dict):
    v = [x for x in (a.get("tplh"), a.get("tphl")) if x is not None]
    return max(v) if v else None


def verdict(fig: dict) -> tuple[str, float | None]:
    """('pass'|'fail'|'no match', worst ratio over arcs)."""
    ratios = []
    for a in fig["arcs"]:
        if a["kit"] is None:
            continue
        ours, kit = _worst(a), _worst(a["kit"])
        if ours is None or not kit:
            continue
        ratios.append(ours / kit)
    if not ratios:
        return "no match", None
    r = max(ratios)
    return ("pass" if r <= BOUND else "fail"), r


def _ps(v) -> str:
    return "-" if v is None else f"{v * 1000:.1f}"


def _rf(v) -> str:
    return "-" if v is None else f"{v[0] * 1000:.2f} / {v[1] * 1000:.2f}"


def _ff(v) -> str:
    return "-" if v is None else f"{v:.2f}"


def _fj(v) -> str:
    return "-" if v is None else f"{v * 1000:.2f}"


def _desc(cells_dir: Path, name: str) -> str:
    from ..compose.netlist import TRUNKS
    f = cells_dir / f"{name}.spice"
    if not f.is_file():
        return ""
    lines = []
    for l in f.read_text().splitlines():
        if not l.startswith("*"):
            break
        s = l[1:].strip()
        if s.startswith("Widths (w=)"):
            break
        if not TRUNKS.match(l):   # a directive to the composition, not a description
            lines.append(s)
    text = " ".join(lines)
    return text.split(":", 1)[1].strip() if text.startswith(name + ":") else text


def datasheet(name: str, figs: dict, kit_name: str | None, desc: str) -> str:
    tt = figs["tt"]
    L = [f"# {name}", ""]
    if desc:
        L += [desc, ""]
    outs = [p for p in tt["pins"] if p["dir"] == "output"]
    for p in outs:
        if p["function"] is not None:
            L.append(f"- Function: `{p['name']} = {p['function']}`")
        if p["three_state"]:
            L.append(f"- High impedance when: `{p['three_state']}`")
    if not outs:
        L.append("- No signal pins: power, ground and body pins only (no function).")
    width = tt["area"] / OUR_ROW
    L.append(f"- Size: {width:.2f} x {OUR_ROW:.2f} um ({round(width / 0.46)} sites), "
             f"area {tt['area']:.2f} um^2")
    L.append(f"- Layout: [picture](../../build/png/{name}.png) (`make pictures` renders "
             "it from build/gds with KLayout; not committed)")
    if kit_name:
        kw = tt["kit_area"] / KIT_ROW
        L.append(f"- Kit cell: `{kit_name}`, {kw:.2f} x {KIT_ROW:.2f} um, "
                 f"area {tt['kit_area']:.2f} um^2")
    elif "__tap" in name or "__fill" in name:
        k = "tapvpwrvgnd_1" if "__tap" in name else "fill_1"
        L.append(f"- Kit cell: `sky130_fd_sc_hd__{k}` (0.46 x 2.72 um) has no Liberty entry, "
                 "so there is nothing to compare with and no bound applies.")
    else:
        L.append("- Kit cell: none. sky130_fd_sc_hd has no cell with this function, so "
                 "there is nothing to compare with and no bound applies.")
    L.append("")
    ins = [p for p in tt["pins"] if p["dir"] == "input"]
    if ins or outs:
        L += ["## Pins", "", "| pin | direction | C tt (fF) | C ss (fF) | C ff (fF) "
              "| kit C tt (fF) |", "|---|---|---|---|---|---|"]
        by = {c: {p["name"]: p for p in figs[c]["pins"]} for c in CORNER_ORDER}
        for p in tt["pins"]:
            L.append(f"| {p['name']} | {p['dir']} | "
                     + " | ".join(_ff(by[c][p["name"]]["cap"]) for c in CORNER_ORDER)
                     + f" | {_ff(p['kit_cap'])} |")
        L.append("| VPWR, VGND, VPB, VNB | power, ground, n-well, p-well | | | | |")
        L.append("")
    if tt["arcs"]:
        L += ["## Delays after extraction",
              "",
              f"Input transition {SLEW_NS * 1000:.1f} ps (20-80 %), load {LOAD_PF * 1000:.2f} fF; "
              "50 % to 50 %, in ps, read from the Liberty tables (bilinear interpolation). "
              "tPLH: output rising, tPHL: output falling. Ratio: our slower edge / the kit's "
              "slower edge.", ""]
        for corner in CORNER_ORDER:
            fig = figs[corner]
            L += [f"**{corner}** ({CORNER_TEXT[corner]})", "",
                  "| arc | type | tPLH | tPHL | rise tr | fall tr | kit tPLH | kit tPHL | ratio | bound |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
            for a in fig["arcs"]:
                k = a["kit"] or {}
                r, ok = "-", "-"
                if a["kit"] and _worst(a) is not None and _worst(k):
                    rv = _worst(a) / _worst(k)
                    r, ok = f"{rv:.2f}", "pass" if rv <= BOUND else "FAIL"
                L.append(f"| {a['pin']} -> {a['out']} | {a['type']} | {_ps(a['tplh'])} | "
                         f"{_ps(a['tphl'])} | {_ps(a['tr'])} | {_ps(a['tf'])} | "
                         f"{_ps(k.get('tplh'))} | {_ps(k.get('tphl'))} | {r} | {ok} |")
            L.append("")
        if tt["constraints"]:
            L += ["## Timing constraints", "",
                  f"Setup, hold, recovery and removal of the constrained pin against the "
                  f"clock edge, and the minimum pulse width, in ps, read from the Liberty "
                  f"tables at {SLEW_NS * 1000:.1f} ps on both pins (rise / fall: the "
                  "constrained pin's edge; for a pulse width, the pulse's polarity). "
                  "Criterion and method: idealfold/views/sequential.py.", "",
                  "| pin | related | type | " + " | ".join(
                      f"{c} rise / fall | kit {c}" for c in CORNER_ORDER) + " |",
                  "|---|---|---|" + "---|---|" * len(CORNER_ORDER)]
            cons = {c: {(k["pin"], k["related"], k["type"]): k for k in figs[c]["constraints"]}
                    for c in CORNER_ORDER}
            for k in tt["constraints"]:
                cols = []
                for c in CORNER_ORDER:
                    x = cons[c].get((k["pin"], k["related"], k["type"]), {})
                    cols += [f"{_ps(x.get('rise'))} / {_ps(x.get('fall'))}",
                             f"{_ps(x.get('kit_rise'))} / {_ps(x.get('kit_fall'))}"
                             if x.get("kit_rise") is not None else "-"]
                L.append(f"| {k['pin']} | {k['related']} | {k['type']} | "
                         + " | ".join(cols) + " |")
            L.append("")
        L += ["## Energy and leakage", "",
              "Internal energy of one rising plus one falling output edge at the point above, "
              "in fJ (Liberty internal power: energy from VPWR minus C_load VDD^2 / 2 per edge; "
              "the load itself adds C_load VDD^2 per cycle: "
              + ", ".join(f"{LOAD_PF * VDD[c] ** 2 * 1000:.2f} fJ at {c}" for c in CORNER_ORDER)
              + ").", "", "| arc | tt | kit tt | ss | kit ss | ff | kit ff |",
              "|---|---|---|---|---|---|---|"]
        arcs = {c: {(a["pin"], a["type"]): a for a in figs[c]["arcs"]} for c in CORNER_ORDER}
        for a in tt["arcs"]:
            one = "" if a["tplh"] is not None and a["tphl"] is not None else ", one edge"
            cols = []
            for c in CORNER_ORDER:
                b = arcs[c].get((a["pin"], a["type"]), {})
                cols += [_fj(b.get("e")), _fj((b.get("kit") or {}).get("e"))]
            L.append(f"| {a['pin']} -> {a['out']} ({a['type']}{one}) | " + " | ".join(cols) + " |")
        L.append("")
        if tt.get("clock_energy"):
            L += ["Internal energy per clock cycle, fJ (the load adds C_load VDD^2 per "
                  "output cycle on top): with D toggling every cycle (one clock->Q edge, "
                  "the other clock edge, one D edge) / with D still (two clock edges):", "",
                  "| | tt | ss | ff |", "|---|---|---|---|",
                  "| D toggling / D still | " + " | ".join(
                      f"{_fj(figs[c]['clock_energy']['toggle'])} / "
                      f"{_fj(figs[c]['clock_energy']['still'])}" for c in CORNER_ORDER) + " |",
                  ""]
        pw = [p for p in tt["pins"] if p.get("e_in") is not None]
        if pw:
            L += ["Input pin internal energy of one rising / one falling edge of the pin that "
                  "does not switch the output, fJ:", "",
                  "| pin | tt | kit tt | ss | kit ss | ff | kit ff |",
                  "|---|---|---|---|---|---|---|"]
            for p in pw:
                cols = []
                for c in CORNER_ORDER:
                    q = by[c][p["name"]]
                    cols += [_rf(q.get("e_in")), _rf(q.get("kit_e_in"))]
                L.append(f"| {p['name']} | " + " | ".join(cols) + " |")
            L.append("")
    else:
        L += ["## Leakage", ""]
    L += ["| leakage (nW) | tt | ss | ff |", "|---|---|---|---|",
          "| ours, mean over input states | "
          + " | ".join(f"{figs[c]['leak']:.4g}" for c in CORNER_ORDER) + " |",
          "| ours, largest state | "
          + " | ".join(f"{figs[c]['leak_max']:.4g}" for c in CORNER_ORDER) + " |"]
    if kit_name:
        L.append("| kit, mean | " + " | ".join(f"{figs[c]['kit_leak']:.4g}"
                                              for c in CORNER_ORDER) + " |")
    L.append("")
    v, r = figs["verdict"]
    if v == "no match":
        L += ["## Bound", "", "No matching kit cell: not judged.", ""]
    elif v == "no arcs":
        L += ["## Bound", "", "No timing arcs: not judged.", ""]
    else:
        L += ["## Bound", "", f"Worst ratio over arcs and corners: {r:.2f} "
              f"(bound {BOUND:.2f}): **{v}**.", ""]
    L += ["Bound and method: see [README.md](README.md).", ""]
    return "\n".join(L)


def write_datasheets(lib_dir: str | Path, out_dir: str | Path,
                     cells_dir: str | Path = "cells") -> list:
    from .characterize import kit_name as _kit
    lib_dir, out_dir, cells_dir = Path(lib_dir), Path(out_dir), Path(cells_dir)
    texts = {c: (lib_dir / f"{LIB_NAMES[c]}.lib").read_text() for c in CORNER_ORDER}
    names = _lib_cells(texts["tt"])
    if any(sorted(names) != sorted(_lib_cells(texts[c])) for c in CORNER_ORDER):
        raise ValueError("the tt, ss and ff libraries hold different cells")
    out_dir.mkdir(parents=True, exist_ok=True)
    rows, written = [], []
    for name in sorted(names):
        kn = _kit(name)
        figs = {}
        for corner in CORNER_ORDER:
            c = parse(cell_block(texts[corner], name))
            k = kit_cell(kn, corner) if kn else None
            figs[corner] = cell_figures(c, k, corner)
        vs = [verdict(figs[c]) for c in CORNER_ORDER]
        if vs[0][0] == "no match":
            figs["verdict"] = ("no match", None)
        else:
            worst = max(r for _, r in vs)
            figs["verdict"] = ("pass" if worst <= BOUND else "fail", worst)
        if kn and not figs["tt"]["arcs"]:
            figs["verdict"] = ("no arcs", None)
        p = out_dir / f"{name}.md"
        p.write_text(datasheet(name, figs, kn, _desc(cells_dir, name)))
        written.append(p)
        rows.append((name, kn, figs, vs))
    readme = out_dir / "README.md"
    readme.write_text(summary(rows))
    return written + [readme]


def _cell_worst(fig, which):
    vals = [a[which] for a in fig["arcs"] if a.get(which) is not None]
    return max(vals) if vals else None


def _kit_worst(fig, which):
    vals = [a["kit"][which] for a in fig["arcs"] if a["kit"] and a["kit"].get(which) is not None]
    return max(vals) if vals else None


def summary(rows) -> str:
    L = ["# if12t datasheets", "",
         "Generated by `python3 -m idealfold.views datasheets` from lib/*.lib (do not edit).",
         "Delays are after Magic extraction (C and coupling C), simulated with ngspice and the "
         "kit's combined model library; the kit figures are from "
         "sky130_fd_sc_hd__tt_025C_1v80.lib, __ss_100C_1v60.lib and __ff_n40C_1v95.lib.", "",
         f"All figures at a {SLEW_NS * 1000:.1f} ps input transition and a {LOAD_PF * 1000:.2f} fF "
         "load. Delays in ps: the worst arc of the cell for each edge. Energy: internal energy "
         "of one output cycle (rise + fall) of the first arc, fJ. Leakage: mean over input "
         "states, nW.", "", BOUND_TEXT,
         "| cell | kit cell | width um (kit) | tt tPLH / tPHL | kit tt | ss tPLH / tPHL | kit ss "
         "| ff tPLH / tPHL | kit ff | ratio tt / ss / ff | energy tt (kit) fJ "
         "| leakage tt (kit) nW | bound |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, kn, figs, vs in rows:
        tt, ss, ff = figs["tt"], figs["ss"], figs["ff"]
        w = f"{tt['area'] / OUR_ROW:.2f}"
        if kn:
            w += f" ({tt['kit_area'] / KIT_ROW:.2f})"
        d = lambda f, k=False: (f"{_ps((_kit_worst if k else _cell_worst)(f, 'tplh'))} / "
                                f"{_ps((_kit_worst if k else _cell_worst)(f, 'tphl'))}")
        e = tt["arcs"][0]["e"] if tt["arcs"] else None
        ke = (tt["arcs"][0]["kit"] or {}).get("e") if tt["arcs"] else None
        ratio = " / ".join("-" if r is None else f"{r:.2f}" for _, r in vs)
        v = figs["verdict"][0]
        v = {"pass": "pass", "fail": "**FAIL**", "no match": "no kit match",
             "no arcs": "n/a (no arcs)"}[v]
        has = bool(tt["arcs"])
        L.append(f"| [{name}]({name}.md) | {kn or 'none'} | {w} | "
                 f"{d(tt) if has else '-'} | {d(tt, True) if has and kn else '-'} | "
                 f"{d(ss) if has else '-'} | {d(ss, True) if has and kn else '-'} | "
                 f"{d(ff) if has else '-'} | {d(ff, True) if has and kn else '-'} | "
                 f"{ratio if has and kn else '-'} | {_fj(e)}"
                 f"{' (' + _fj(ke) + ')' if ke is not None else ''} | {tt['leak']:.4g}"
                 f"{' (' + format(tt['kit_leak'], '.4g') + ')' if kn else ''} | {v} |")
    L += ["",
          "No kit match: inv2p1n_1, inv1p2n_1 (split-network inverters) and mullerc3_1 (clocked "
          "C-element) have no sky130_fd_sc_hd counterpart; their figures are ours only. "
          "tap_1 and fill_1 have no timing; the kit's Liberty has no tap or fill cell. "
          "conb_1 has no timing arcs (constant outputs).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", default="lib")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("-o", "--out", default="docs/datasheets")
    a = ap.parse_args(argv)
    for p in write_datasheets(a.lib_dir, a.out, a.cells):
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
