"""The cell under test: its .subckt read from a netlist file, copied with
current-injection sources added INSIDE the body (the storage nodes of a Magic
extraction exist only inside the .subckt), and the target nodes brought out
as ports so the bench can read them.

The copy `<cell>__seu` has the cell's ports, then for every target node N:
N itself (to probe it), seu_dn_N and seu_up_N (control voltages; a volt on
the control is an ampere of injected current):
    Gdn_N N   VNB seu_dn_N 0 1   current out of N into the p-body (discharges N)
    Gup_N VPB N   seu_up_N 0 1   current from the n-well into N (charges N)
which is where a strike's charge goes: an nfet drain at 1 collects electrons
from the substrate, a pfet drain at 0 collects holes from the n-well (section 2 of
"The SEASONing Tool: A Spice Engine for Adding Soft-errors On Netlists"
puts its pulse between drain and body the same way).

Devices without ad/as/pd/ps (schematics, not extractions) get the layout-like
diffusion estimate of idealfold.sizing.cellsim.diffusion: without it the kit
models have no junctions, so a struck node has no clamp, no junction
capacitance and no junction leakage (which decides the 100 us hold).  A net
that touches exactly two diffusions and no gate or port is a shared series node
(uncontacted); every other diffusion is a contacted one.
"""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

from idealfold.checks._common import CheckError, subckt_body
from idealfold.checks.bench import canonical_pex
from idealfold.checks.sim import normalise_netlist
from idealfold.sizing.cellsim import diffusion

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
_SAFE = re.compile(r"[^A-Za-z0-9_]")


def safe(node: str) -> str:
    """A node name usable inside our own element and port names."""
    return _SAFE.sub("_", node)


def _devices(body: list[str]) -> list[list[str]]:
    return [l.split() for l in body
            if l[0] in "Xx" and any(t.startswith("sky130_fd_pr__") for t in l.split())]


def _with_diffusion(body: list[str], ports: list[str]) -> list[str]:
    """Add diffusion estimates to devices that have none (see module doc)."""
    devs = _devices(body)
    diff = Counter(t for tok in devs for t in (tok[1], tok[3]))
    gates = {tok[2] for tok in devs}
    shared = {n for n, c in diff.items() if c == 2 and n not in gates and n not in ports}
    out = []
    for line in body:
        tok = line.split()
        keys = {t.split("=")[0].lower() for t in tok if "=" in t}
        if tok in devs and "ad" not in keys:
            w = float(next(t.split("=")[1] for t in tok if t.lower().startswith("w=")))
            nf = float(next((t.split("=")[1] for t in tok if t.lower().startswith("nf=")), 1))
            ad, pd = diffusion(w, tok[1] not in shared)
            as_, ps = diffusion(w, tok[3] not in shared)
            if nf != 1:
                raise CheckError(f"nf={nf} without diffusion figures: {line}")
            line += f" ad={ad:.4f} pd={pd:.3f} as={as_:.4f} ps={ps:.3f}"
        out.append(line)
    return out


def _nets(body: list[str]) -> set[str]:
    nets = set()
    for line in body:
        tok = line.split()
        if tok[0][0] in "XxMm":
            nets.update(t for t in tok[1:5] if "=" not in t)
        elif tok[0][0] in "RrCc":
            nets.update(tok[1:3])
    return nets


def injectable(path: str | Path, cell: str, nodes: list[str]) -> tuple[str, list[str]]:
    """(deck text with every subckt of the file plus `<cell>__seu`, the cell's ports).

    Raises CheckError naming the file if the cell, a supply port or a node is missing."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    # canonical order (checks.bench): Magic writes the coupling capacitors in an order
    # that changes from run to run, and with it the solver's rounding; a slow drift
    # of Q after a double upset then crossed VDD/2 at 426 ns in one run, 614 ns in
    # another, of the same layout
    text, _ = normalise_netlist(canonical_pex(path.read_text()))
    try:
        ports, body = subckt_body(text, cell)
    except CheckError as e:
        raise CheckError(f"{path}: {e}") from None
    lost = [p for p in SUPPLIES if p not in ports]
    if lost:
        raise CheckError(f"{path}: .subckt {cell} lacks supply ports {lost}")
    # SPICE node names are case-insensitive (an extraction keeps the layout's N1)
    nets = {n.lower() for n in _nets(body) | set(ports)}
    absent = [n for n in nodes if n.lower() not in nets]
    if absent:
        raise CheckError(f"{path}: nodes {absent} are not nets of .subckt {cell} "
                         f"(extraction must keep the storage node labels)")
    body = _with_diffusion(body, ports)
    inj = []
    for n in nodes:
        s = safe(n)
        inj += [f"Gseu_dn_{s} {n} VNB seu_dn_{s} 0 1",
                f"Gseu_up_{s} VPB {n} seu_up_{s} 0 1"]
    copy = "\n".join([f".subckt {cell}__seu " + " ".join(probe_ports(ports, nodes)),
                      *body, *inj, f".ends {cell}__seu"])
    text = "\n".join(l for l in text.splitlines() if l.strip().lower() != ".end")
    return text + "\n" + copy + "\n", ports


def probe_ports(ports: list[str], nodes: list[str]) -> list[str]:
    """The port order of `<cell>__seu` (as injectable writes it)."""
    extra = []
    for n in nodes:
        if n not in ports:
            extra.append(n)
        extra += [f"seu_dn_{safe(n)}", f"seu_up_{safe(n)}"]
    return ports + extra
