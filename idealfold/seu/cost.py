"""What a latch costs, measured the same way for every cell (the form of Table 1 in
section 3 of "A Novel High-Performance Low-Cost Double-Upset Tolerant Latch Design"): D->Q delay (mean of rise and fall, transparent, 53 ps slew, 9.5 fF load,
idealfold.checks.sim.delays), power at 50 % input activity, and an area proxy
(transistor count, total width, width in minimum-width units).

Power: CLK toggles at CLK_MHZ (50 % duty); D follows a fixed 16-cycle pattern that
changes in 8 of the 16 cycles (50 % activity), half-way through the clock's low
phase, so each new value is taken in the next transparent phase; Q drives one
if12t unit inverter.  Power = mean VPWR current x VDD over the 16 cycles (the
cell's own supply, the clock inverter inside it included; the ideal D and CLK
sources are not counted).

Schematics get the diffusion estimates of idealfold.seu.netlist (as the bench)."""
from __future__ import annotations

import tempfile
from pathlib import Path

from idealfold.checks._common import subckt_body
from idealfold.checks.sim import CORNERS, delays, header, normalise_netlist, run_ngspice
from idealfold.sizing.cellsim import device_card
from .cells import LatchSpec
from .deck import LOAD_WN, LOAD_WP
from .netlist import _devices, _with_diffusion

CLK_MHZ = 100.0
D_PATTERN = (1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0)   # toggles in 8 of 16 cycles
W_MIN = 0.42


def estimated(path: str | Path, cell: str) -> str:
    """The cell's .subckt with diffusion estimates on devices that have none."""
    text, _ = normalise_netlist(Path(path).read_text())
    ports, body = subckt_body(text, cell)
    body = _with_diffusion(body, ports)
    return "\n".join([f".subckt {cell} " + " ".join(ports), *body, f".ends {cell}"]) + "\n"


def area(path: str | Path, cell: str) -> dict:
    text, _ = normalise_netlist(Path(path).read_text())
    _, body = subckt_body(text, cell)
    ws = [float(next(t.split("=")[1] for t in d if t.lower().startswith("w=")))
          for d in _devices(body)]
    return {"devices": len(ws), "width_um": round(sum(ws), 2),
            "min_width_units": round(sum(ws) / W_MIN, 1)}


def power_uw(path: str | Path, spec: LatchSpec, corner: str = "tt") -> float:
    section, temp, vdd = CORNERS[corner]
    sub = estimated(path, spec.cell)
    ports = sub.split("\n")[0].split()[2:]
    per = 1e-6 / CLK_MHZ
    n = len(D_PATTERN)
    edge = 50e-12
    clk = f"PULSE(0 {vdd} {per / 2:.6g} {edge:.3g} {edge:.3g} {per / 2 - edge:.6g} {per:.6g})"
    pts, last = ["0", f"{vdd * D_PATTERN[-1]}"], D_PATTERN[-1]
    for i, d in enumerate(D_PATTERN):       # D settles mid-way through the low phase
        t = i * per + per / 4
        pts += [f"{t:.6g}", f"{vdd * last}", f"{t + edge:.6g}", f"{vdd * d}"]
        last = d
    conn = {"VPWR": "vp", "VPB": "vdd", "VGND": "0", "VNB": "0",
            spec.data: "d", spec.clock: "clk", spec.output: "q"}
    deck = (sub + "VP vp vdd 0\n" + f"VCLK clk 0 {clk}\nVD d 0 PWL({' '.join(pts)})\n"
            + "X1 " + " ".join(conn[p] for p in ports) + f" {spec.cell}\n"
            + device_card("XLn", "l", "q", "0", "0", "n", LOAD_WN) + "\n"
            + device_card("XLp", "l", "q", "vdd", "vdd", "p", LOAD_WP) + "\n")
    t0, t1 = per, (n + 1) * per             # skip the first cycle (initial state)
    ctl = (f".control\nset noaskquit\ntran 10p {t1 + per / 8:.6g} 0 10p\n"
           f"meas tran ivp avg i(vp) from={t0:.6g} to={t1:.6g}\necho IDF ivp $&ivp\n"
           ".endc\n.end\n")
    got = run_ngspice(header(section, temp, vdd, deck, f"power {spec.cell}", bins=True) + ctl,
                      ["ivp"])
    return abs(got["ivp"]) * vdd * 1e6


def dq_delay_ps(path: str | Path, spec: LatchSpec, corner: str = "tt") -> dict:
    with tempfile.TemporaryDirectory(prefix="idf_seu_cost_") as td:
        f = Path(td) / "cell.spice"
        f.write_text(estimated(path, spec.cell))
        d = delays(f, spec.cell, [(spec.data, spec.output, {spec.clock: spec.transparent})],
                   corner, outputs=[spec.output])
    arc = d[f"{spec.data}->{spec.output}"]
    r, fl = arc["tplh_ps"], arc["tphl_ps"]
    return {"rise_ps": r, "fall_ps": fl,
            "mean_ps": (r + fl) / 2 if r is not None and fl is not None else None}


def cost(path: str | Path, spec: LatchSpec, corner: str = "tt") -> dict:
    c = {"cell": spec.cell, "corner": corner, **area(path, spec.cell),
         **dq_delay_ps(path, spec, corner), "power_uw": power_uw(path, spec, corner)}
    if c["mean_ps"] is not None:
        c["dpap"] = c["mean_ps"] * c["power_uw"] * c["width_um"]
    return c
