"""Find the P/N width ratio of a unit inverter that balances tPLH and tPHL.

One ngspice process: the netlist holds one inverter per candidate pfet width
(Wn fixed at the unit nfet width, Wp swept on the 0.01 um grid), all driven
by the same ideal ramp and each loaded with its own capacitor; one transient
measures every candidate.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from idealfold.checks._common import run_ngspice

# Conditions (also written to SIZING.md)
CORNER = "tt"
TEMP_C = 25.0
VDD = 1.8
SLEW_PS = 53.0          # input transition, 20-80 %
LOAD_FF = 9.5
L_UM = 0.15
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LIB_REL = "sky130A/libs.tech/combined/sky130.lib.spice"

# sweep of the pfet width (um) for Wn = unit nfet width
WP_MIN, WP_MAX, WP_STEP = 0.50, 2.00, 0.01


@dataclass
class Point:
    wp: float
    tplh: float  # seconds
    tphl: float

    @property
    def skew(self):
        return self.tplh - self.tphl


def lib_path() -> str:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return str(Path(root) / LIB_REL)


def _grid(lo, hi, step):
    n = int(round((hi - lo) / step))
    return [round(lo + i * step, 2) for i in range(n + 1)]


def build_deck(wn: float, wps: list) -> str:
    ramp = SLEW_PS * 1e-12 / 0.6          # 0-100 % ramp for a 20-80 % slew
    t1, t2 = 200e-12, 1200e-12           # rising edge, falling edge
    lines = [
        "* idealfold sizing: unit inverter P/N sweep",
        f".lib {lib_path()} {CORNER}",
        f".temp {TEMP_C}",
        ".option nomod",
        f"VDD vdd 0 {VDD}",
        f"VIN in 0 PWL(0 0 {t1:.6e} 0 {t1 + ramp:.6e} {VDD} "
        f"{t2:.6e} {VDD} {t2 + ramp:.6e} 0)",
    ]
    half = VDD / 2
    for i, wp in enumerate(wps):
        lines += [
            f"XN{i} out{i} in 0 0 {NFET} w={wn:.2f} l={L_UM}",
            f"XP{i} out{i} in vdd vdd {PFET} w={wp:.2f} l={L_UM}",
            f"CL{i} out{i} 0 {LOAD_FF}f",
            f".meas tran tphl{i} trig v(in) val={half} rise=1 targ v(out{i}) val={half} fall=1",
            f".meas tran tplh{i} trig v(in) val={half} fall=1 targ v(out{i}) val={half} rise=1",
        ]
    lines += [f".tran 1p 2.2n", ".end", ""]
    return "\n".join(lines)


def sweep(wn: float, wps: list | None = None) -> list:
    """Run ngspice once and return a Point per candidate width."""
    wps = wps or _grid(WP_MIN, WP_MAX, WP_STEP)
    text = run_ngspice(build_deck(wn, wps), timeout=600)
    vals = {}
    for m in re.finditer(r"^\s*(tp[lh]{2}\d+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        vals[m.group(1)] = float(m.group(2))
    pts = []
    for i, wp in enumerate(wps):
        try:
            pts.append(Point(wp, vals[f"tplh{i}"], vals[f"tphl{i}"]))
        except KeyError:
            raise RuntimeError(f"ngspice did not report delays for wp={wp}:\n{text[-3000:]}")
    return pts


def balance(wn: float) -> tuple:
    """(best Point, all points): the swept width with the smallest |tPLH-tPHL|."""
    pts = sweep(wn)
    best = min(pts, key=lambda p: (abs(p.skew), p.wp))
    if best.wp in (pts[0].wp, pts[-1].wp):
        raise RuntimeError(f"balance point at the edge of the sweep (wp={best.wp})")
    return best, pts
