"""Netgen LVS (kit setup sky130A_setup.tcl), judged from netgen's JSON, and the
schematic's port order against the cell's netlist in cells/.

Netgen exits 0 on a mismatch and prints "Circuits match uniquely" even with
property (W/L) errors, so the verdict comes from out.json: any badnets,
badelements, properties, unmatched pins, or differing device/net/pin counts
in any compared circuit is a mismatch.

Netgen matches the top cell's pins by name, so it passes a schematic whose .subckt
line lists the same ports in another order. The port order is the cell's interface
(its Verilog, the block netlist and the CDL follow the .subckt line of
cells/<cell>.spice): `lvs_gds` (and the command line) reads that line as the
reference and fails when the schematic's .subckt line differs from it in names or
order. A cell with no netlist in cells/ is an error there unless another reference
netlist is given (`reference=`, `--reference`). `lvs` on two netlists checks the
order only when given a reference; otherwise LvsResult.port_order says that it was
not checked.

A schematic without elements (tap, fill: netgen does not compare a cell without
devices) is judged from Magic's .ext instead (`port_only_lvs`).
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import tempfile
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from ..netlist.reader import _logical_lines
from ._common import (cli, NETGEN_SETUP, CheckError, check_gds_top, check_magic_log,
                      kind_of, magic_load_script, run_magic, run_tool, subckt_body)
from .extract import extract_lvs

_BAD_TEXT = ("do not match", "Property errors", "failed pin matching", "Netlists do not")
CELLS = Path(__file__).resolve().parents[2] / "cells"
_NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.:/#!-]*$")
NOT_CHECKED = "not checked: no reference netlist given"


@dataclass
class LvsResult:
    match: bool
    details: list[str] = field(default_factory=list)  # one line per problem
    report: str = ""  # netgen's text report (tail)
    method: str = "netgen"  # or "ext (no devices)" (port_only_lvs)
    nets: list | None = None  # port_only_lvs: the layout's net groups
    port_order: str = NOT_CHECKED  # or "checked against <reference netlist>"


# ---------------------------------------------------------------- port order

def subckt_ports(path: str | Path, cell: str) -> list[str]:
    """The ports of `.subckt cell` in path, in order, read strictly: CheckError naming
    the file, line and reason for a missing file, no or two `.subckt cell`, a .subckt
    line without ports, a parameter, a port listed twice, a token that is not a net
    name, or no .ends after it."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"missing netlist {p}")
    try:
        lines = list(_logical_lines(p.read_text()))
    except ValueError as e:
        no, reason = e.args[0]
        raise CheckError(f"{p}:{no}: {reason}") from None
    found: list[tuple[int, list[str]]] = []
    inside = ends = False        # in `.subckt cell`; its .ends seen
    for no, line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt" and len(tok) < 2:
            raise CheckError(f"{p}:{no}: .subckt without a name")
        if head == ".subckt" and inside:
            raise CheckError(f"{p}:{found[-1][0]}: .subckt {cell} has no .ends "
                             f"before the .subckt on line {no}")
        if head == ".subckt" and tok[1] == cell:
            found.append((no, tok[2:]))
            inside = True
        elif head == ".ends" and inside:
            inside, ends = False, True
    if not found:
        raise CheckError(f"{p}: no .subckt {cell}")
    if len(found) > 1:
        raise CheckError(f"{p}:{found[1][0]}: a second .subckt {cell} "
                         f"(the first is on line {found[0][0]})")
    no, ports = found[0]
    where = f"{p}:{no}: .subckt {cell}"
    if not ports:
        raise CheckError(f"{where} has no ports")
    for t in ports:
        if not _NET.match(t):
            raise CheckError(f"{where}: {t!r} is not a port name"
                             + (" (a parameter)" if "=" in t else ""))
    twice = sorted({t for t in ports if ports.count(t) > 1})
    if twice:
        raise CheckError(f"{where}: port listed twice: {' '.join(twice)}")
    if not ends:
        raise CheckError(f"{where} has no .ends")
    return ports


def reference_netlist(cell: str, reference: str | Path | None = None) -> Path:
    """The netlist whose .subckt line holds the cell's port order: `reference`, or
    cells/<cell>.spice; CheckError when it is missing (never a pass unchecked)."""
    ref = Path(reference) if reference is not None else CELLS / f"{cell}.spice"
    if not ref.is_file():
        raise CheckError(f"no reference netlist {ref} for {cell}: the schematic's port "
                         "order cannot be checked (give one with reference= / --reference)")
    return ref


def port_order_problems(schematic: str | Path, cell: str, reference: str | Path,
                        schematic_cell: str | None = None) -> list[str]:
    """[] when the schematic's .subckt line lists the reference's ports in its order,
    else one line naming both lists and the places that differ."""
    got = subckt_ports(schematic, schematic_cell or cell)
    want = subckt_ports(reference, cell)
    if got == want:
        return []
    places = [f"{i + 1}: {a} (reference {b})" for i, (a, b) in enumerate(zip(got, want))
              if a != b]
    if len(got) != len(want):
        places.append(f"{len(got)} ports (reference {len(want)})")
    return [f"port order: schematic {schematic} has .subckt {' '.join(got)}, "
            f"reference {reference} has {' '.join(want)}; differs at " + ", ".join(places)]


def _with_port_order(res: LvsResult, problems: list[str], reference: Path) -> LvsResult:
    res.details = problems + res.details
    res.match = res.match and not problems
    res.port_order = f"checked against {reference}"
    return res


# ---------------------------------------------------------------- netgen

def judge_json(data: list, cell: str) -> list[str]:
    """Problems found in netgen's JSON; empty list means the circuits match."""
    problems: list[str] = []
    seen_top = False
    for entry in data:
        name = entry.get("name", ["?", "?"])
        tag = f"{name[0]}/{name[1]}"
        if name[0] == cell or name[1] == cell:
            seen_top = True
        if "devices" in entry:
            d0, d1 = (sorted(map(tuple, x)) for x in entry["devices"])
            if d0 != d1:
                problems.append(f"{tag}: devices differ: layout {d0} schematic {d1}")
            if not d0 and name[0] == cell:
                problems.append(f"{tag}: no devices")
        if "nets" in entry and entry["nets"][0] != entry["nets"][1]:
            problems.append(f"{tag}: nets differ: {entry['nets']}")
        for key in ("badnets", "badelements", "properties"):
            if entry.get(key):
                problems.append(f"{tag}: {key}: {json.dumps(entry[key])[:800]}")
        pins = entry.get("pins")
        if pins:
            p0, p1 = pins
            if len(p0) != len(p1):
                problems.append(f"{tag}: pin counts differ: {p0} vs {p1}")
            bad = [(a, b) for a, b in zip(p0, p1)
                   if str(a).startswith("(no") or str(b).startswith("(no")
                   or str(a).lower() != str(b).lower()]
            if bad:
                problems.append(f"{tag}: unmatched pins {bad}")
    if not seen_top:
        problems.append(f"netgen JSON has no comparison for cell {cell}")
    return problems


def lvs(layout_spice: str | Path, schematic_spice: str | Path, cell: str,
        schematic_cell: str | None = None, reference: str | Path | None = None) -> LvsResult:
    """Netgen on two netlists. With `reference` (a netlist holding `.subckt cell`) the
    schematic's port order must also be the reference's; without one the order is not
    checked and the result's port_order says so."""
    lay, sch = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    scell = schematic_cell or cell
    for p, c in ((lay, cell), (sch, scell)):
        if not p.is_file():
            raise CheckError(f"missing netlist {p}")
        subckt_body(p.read_text(), c)  # raises if the cell is absent
    order = (port_order_problems(sch, cell, reference_netlist(cell, reference), scell)
             if reference is not None else None)
    with tempfile.TemporaryDirectory(prefix="idf_lvs_") as tmp:
        t = Path(tmp)
        # netgen picks the reader from the file extension: give it .spice copies
        lay_c, sch_c = t / "layout.spice", t / "schematic.spice"
        shutil.copyfile(lay, lay_c)
        shutil.copyfile(sch, sch_c)
        log = run_tool(["netgen", "-batch", "lvs", f"{lay_c} {cell}", f"{sch_c} {scell}",
                        str(NETGEN_SETUP), str(t / "out.txt"), "-json"], t)
        jpath = t / "out.json"
        if not jpath.is_file() or jpath.stat().st_size == 0:
            raise CheckError("netgen wrote no JSON:\n" + log[-2000:])
        try:
            data = json.loads(jpath.read_text())
        except json.JSONDecodeError as e:
            raise CheckError(f"netgen JSON unreadable: {e}") from e
        report = (t / "out.txt").read_text() if (t / "out.txt").is_file() else ""
    problems = judge_json(data, cell)
    for s in _BAD_TEXT:
        if s in report or s in log:
            problems.append(f"netgen report says: {s}")
    res = LvsResult(not problems, problems, report[-4000:])
    return res if order is None else _with_port_order(res, order, Path(reference))


# ---------------------------------------------------------------- cells without devices

_EXT_DEV = re.compile(r"^(device|fet|dev)\b")


def port_only_lvs(gds: Path, cell: str, schematic: Path, workdir: Path) -> LvsResult:
    """LVS of a tap/fill cell from Magic's .ext (netgen does not compare cells
    without devices). Checks: no devices in layout or schematic; every schematic
    port is a port of the layout; nets grouped as designed (tap: VGND=VNB and
    VPB=VPWR; fill: four separate nets). The port order is lvs_gds's check."""
    gds, schematic = Path(gds), Path(schematic)
    check_gds_top(gds, cell)
    sch_ports, sch_body = subckt_body(schematic.read_text(), cell)
    if sch_body:
        raise CheckError(f"schematic of {cell} has elements; expected a port-only subckt")
    d = Path(tempfile.mkdtemp(prefix="idf_ext0_", dir=workdir)).resolve()
    log = run_magic(magic_load_script(gds.resolve(), cell) + "extract no all\nextract all\n", d)
    check_magic_log(log)
    ext = d / f"{cell}.ext"
    if not ext.is_file() or ext.stat().st_size == 0:
        raise CheckError(f"Magic wrote no {ext.name}")
    text = ext.read_text()
    ports, devices = set(), []
    parent: dict[str, str] = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            x = parent[x]
        return x
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "port":
            ports.add(tok[1].strip('"'))
        elif tok[0] in ("node", "substrate"):
            find(tok[1].strip('"'))
        elif tok[0] == "equiv":
            a, b = find(tok[1].strip('"')), find(tok[2].strip('"'))
            parent[a] = b
        elif _EXT_DEV.match(tok[0]):
            devices.append(line)
    groups: dict[str, set] = {}
    for name in list(parent):
        groups.setdefault(find(name), set()).add(name)
    got = sorted(sorted(g) for g in groups.values())
    want = ([["VGND", "VNB"], ["VPB", "VPWR"]] if kind_of(cell) == "tap"
            else [["VGND"], ["VNB"], ["VPB"], ["VPWR"]])
    problems = []
    if devices:
        problems.append(f"layout has {len(devices)} devices: {devices[:3]}")
    missing = [p for p in sch_ports if p not in ports
               and not any(p in g for g in groups.values())]
    if missing:
        problems.append(f"schematic ports missing in layout: {missing}")
    extra = sorted(ports - set(sch_ports))
    if extra:
        problems.append(f"layout ports not in schematic: {extra}")
    if got != want:
        problems.append(f"nets {got}, expected {want}")
    return LvsResult(not problems, problems, method="ext (no devices)", nets=got)


# ---------------------------------------------------------------- a cell's layout

@contextmanager
def _folder(workdir):
    if workdir is not None:
        Path(workdir).mkdir(parents=True, exist_ok=True)
        yield Path(workdir)
    else:
        with tempfile.TemporaryDirectory(prefix="idf_lvsx_") as tmp:
            yield Path(tmp)


def lvs_gds(gds: str | Path, cell: str, schematic: str | Path,
            workdir: str | Path | None = None,
            reference: str | Path | None = None) -> LvsResult:
    """LVS of a cell's layout: the schematic's port order against `reference` (default
    cells/<cell>.spice; CheckError when missing), then Magic extraction and netgen, or,
    for a schematic without elements, the .ext (port_only_lvs)."""
    sch = Path(schematic)
    ref = reference_netlist(cell, reference)
    order = port_order_problems(sch, cell, ref)   # reads both .subckt lines strictly
    _, body = subckt_body(sch.read_text(), cell)
    with _folder(workdir) as w:
        res = (lvs(extract_lvs(gds, cell, w), sch, cell) if body
               else port_only_lvs(Path(gds), cell, sch, w))
    return _with_port_order(res, order, ref)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("layout", help="layout .gds (extracted first) or extracted .spice")
    ap.add_argument("schematic", help="schematic .spice")
    ap.add_argument("cell")
    ap.add_argument("--reference", metavar="NETLIST",
                    help="netlist whose `.subckt CELL` line gives the port order the "
                    "schematic must follow (default: cells/CELL.spice; missing is an error)")
    a = ap.parse_args(argv)
    ref = reference_netlist(a.cell, a.reference)
    if a.layout.lower().endswith(".gds"):
        r = lvs_gds(a.layout, a.cell, a.schematic, reference=ref)
    else:
        r = lvs(a.layout, a.schematic, a.cell, reference=ref)
    for d in r.details:
        print(d)
    print(f"port order: {r.port_order}")
    print("LVS", "MATCH" if r.match else "MISMATCH")
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(cli(main))
