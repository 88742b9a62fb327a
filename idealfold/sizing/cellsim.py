"""Batched ngspice timing for the sizer: stack test circuits and whole cells.

Every run is one ngspice process holding many independent instances, all
driven by one ideal input ramp (53 ps 20-80 %, rising at T_RISE, falling at
T_FALL) and each loaded with its own 9.5 fF capacitor; one transient times all
of them.  Runs go in parallel (threads, one ngspice process each).

Diffusion: the cell netlists carry only w and l, and without ad/as/pd/ps the
kit models have no junction capacitance, so a schematic simulation would miss
the drain self-load of the output node and of the stack nodes.  The decks here
give every device a layout-like estimate (the figures Magic extracts from the
if12t layouts): a source/drain on a rail or a port is a contacted end,
ad = 0.28 um x W, pd = 2 (W + 0.28 um); one on an internal (series) node is a
shared uncontacted diffusion, ad = 0.155 um x W, pd = W + 0.31 um.
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from idealfold.checks._common import run_ngspice

from . import measure
from .spice import RAILS, Subckt

T_RISE = 100e-12
T_FALL = 700e-12
T_STOP = 1400e-12
RAMP = measure.SLEW_PS * 1e-12 / 0.6      # 0-100 % ramp for the 20-80 % slew
T_IN_RISE = T_RISE + RAMP / 2             # input 50 % crossings
T_IN_FALL = T_FALL + RAMP / 2

CONTACT_UM, CONTACT_PERIM = 0.28, 0.28
SHARED_UM, SHARED_PERIM = 0.155, 0.31

JOBS = int(os.environ.get("IDEALFOLD_SIZING_JOBS", "2"))


def diffusion(w: float, contacted: bool) -> tuple:
    """(area um^2, perimeter um) of one source/drain of a W um device."""
    if contacted:
        return CONTACT_UM * w, 2 * (w + CONTACT_PERIM)
    return SHARED_UM * w, w + SHARED_PERIM


def device_card(name, d, g, s, b, kind, w, ports=()) -> str:
    """An X card with diffusion estimates; ports: nets counted as contacted."""
    contacted = set(RAILS) | set(ports) | {"vdd", "0"}
    ad, pd = diffusion(w, d in contacted)
    as_, ps = diffusion(w, s in contacted)
    model = measure.NFET if kind == "n" else measure.PFET
    return (f"{name} {d} {g} {s} {b} {model} w={w:.2f} l={measure.L_UM} "
            f"ad={ad:.4f} pd={pd:.3f} as={as_:.4f} ps={ps:.3f}")


def subckt_text(sub: Subckt, name: str, widths: dict) -> str:
    """sub as a subckt called name, widths {device: W um}, with diffusion."""
    lines = [f".subckt {name} " + " ".join(sub.ports)]
    for d in sub.devices:
        lines.append(device_card(d.name, d.drain, d.gate, d.source, d.body, d.kind,
                                 widths.get(d.name, d.w), sub.ports))
    lines.append(f".ends {name}")
    return "\n".join(lines)


@dataclass
class Probe:
    """One timed output: returns tPLH/tPHL (s) measured from the shared ramp."""
    node: str
    lines: list = field(default_factory=list)  # instance cards, load included
    load_ff: float = measure.LOAD_FF


def header(title: str) -> list:
    vdd = measure.VDD
    return [f"* {title}",
            f".lib {measure.lib_path()} {measure.CORNER}",
            f".temp {measure.TEMP_C}",
            ".option nomod",
            f"VDD vdd 0 {vdd}",
            f"VIN in 0 PWL(0 0 {T_RISE:.6e} 0 {T_RISE + RAMP:.6e} {vdd} "
            f"{T_FALL:.6e} {vdd} {T_FALL + RAMP:.6e} 0)"]


def run_probes(probes: list, subckts: list = (), title="idealfold sizing") -> list:
    """One ngspice process; returns [(tplh, tphl)] per probe (None if not seen).

    A delay is the output 50 % crossing minus the latest input 50 % crossing
    before it (the output may follow the input or its complement)."""
    half = measure.VDD / 2
    lines = header(title) + list(subckts)
    for i, p in enumerate(probes):
        lines += p.lines
        lines += [f"CL{i} {p.node} 0 {p.load_ff}f",
                  f".meas tran r{i} when v({p.node})={half} rise=1",
                  f".meas tran f{i} when v({p.node})={half} fall=1"]
    lines += [f".tran 1p {T_STOP:.6e}", ".end", ""]
    text = run_ngspice("\n".join(lines), timeout=1800)
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^\s*([rf]\d+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    if not vals:
        raise RuntimeError(f"ngspice reported no measurements:\n{text[-3000:]}")

    def delay(t):
        if t is None:
            return None
        if t > T_IN_FALL:
            return t - T_IN_FALL
        if t > T_IN_RISE:
            return t - T_IN_RISE
        return None

    return [(delay(vals.get(f"r{i}")), delay(vals.get(f"f{i}")))
            for i in range(len(probes))]


def run_batches(batches: list, jobs: int = JOBS) -> list:
    """batches: [(probes, subckts)]; run concurrently; results in order."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(lambda b: run_probes(*b), batches))


# ------------------------------------------------------------- stack circuits

def stack_probe(tag: str, kind: str, depth: int, pos: str, m: float,
                wn: float, wp: float) -> Probe:
    """A depth-device series stack of `kind`, each m x unit wide, switching at
    pos ('top' = device at the output, 'bottom' = device at the rail, the rest
    held on), with a single unit device of the other kind on the same input.
    depth 1 is the unit inverter itself."""
    out = f"o_{tag}"
    unit = wn if kind == "n" else wp
    w = round(m * unit + 1e-9, 2)
    rail, body, on = ("0", "0", "vdd") if kind == "n" else ("vdd", "vdd", "0")
    sw = 0 if pos == "top" else depth - 1
    lines, upper = [], out
    for i in range(depth):
        lower = rail if i == depth - 1 else f"s_{tag}_{i}"
        g = "in" if i == sw else on
        lines.append(device_card(f"X{kind}{tag}_{i}", upper, g, lower, body, kind, w, [out]))
        upper = lower
    okind = "p" if kind == "n" else "n"
    orail, obody = ("vdd", "vdd") if okind == "p" else ("0", "0")
    lines.append(device_card(f"X{okind}{tag}_c", out, "in", orail, obody, okind,
                             wp if okind == "p" else wn, [out]))
    return Probe(out, lines)


# ------------------------------------------------------------- whole cells

def cell_arcs(sub: Subckt) -> list:
    """Timing arcs of a cell exactly as sign-off times them: every input (or
    smallest in-phase input group) -> output with every sensitising side-input
    assignment, from the switch-level truth table."""
    from idealfold.checks.signoff import find_arcs
    from idealfold.views.function import truth_table
    arcs, _notes = find_arcs(truth_table(sub))
    return arcs


def arc_label(a: dict) -> str:
    side = ",".join(f"{k}={v}" for k, v in a["side"].items())
    return f"{'+'.join(a['group'])}->{a['out']}" + (f" [{side}]" if side else "")


def cell_probes(sub: Subckt, tag: str, widths: dict, arcs: list,
                load_ff: float = measure.LOAD_FF) -> tuple:
    """(subckt text, [Probe]): one instance of the variant per arc."""
    name = f"{sub.name}__{tag}"
    probes = []
    for k, a in enumerate(arcs):
        conn = []
        for p in sub.ports:
            if p in ("VPWR", "VPB"):
                conn.append("vdd")
            elif p in ("VGND", "VNB"):
                conn.append("0")
            elif p in a["group"]:
                conn.append("in")
            elif p in a["side"]:
                conn.append("vdd" if a["side"][p] else "0")
            elif p == a["out"]:
                conn.append(f"y_{tag}_{k}")
            else:
                conn.append(f"nc_{tag}_{k}_{p}")
        probes.append(Probe(f"y_{tag}_{k}", [f"X{tag}_{k} " + " ".join(conn) + f" {name}"],
                            load_ff))
    return subckt_text(sub, name, widths), probes
