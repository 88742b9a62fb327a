"""Netgen LVS (kit setup sky130A_setup.tcl), judged from netgen's JSON.

Netgen exits 0 on a mismatch and prints "Circuits match uniquely" even with
property (W/L) errors, so the verdict comes from out.json: any badnets,
badelements, properties, unmatched pins, or differing device/net/pin counts
in any compared circuit is a mismatch.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ._common import cli, NETGEN_SETUP, CheckError, run_tool, subckt_body
from .extract import extract_lvs

_BAD_TEXT = ("do not match", "Property errors", "failed pin matching", "Netlists do not")


@dataclass
class LvsResult:
    match: bool
    details: list[str] = field(default_factory=list)  # one line per problem
    report: str = ""  # netgen's text report (tail)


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
        schematic_cell: str | None = None) -> LvsResult:
    lay, sch = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    scell = schematic_cell or cell
    for p, c in ((lay, cell), (sch, scell)):
        if not p.is_file():
            raise CheckError(f"missing netlist {p}")
        subckt_body(p.read_text(), c)  # raises if the cell is absent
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
    return LvsResult(not problems, problems, report[-4000:])


def lvs_gds(gds: str | Path, cell: str, schematic: str | Path,
            workdir: str | Path | None = None) -> LvsResult:
    """Extract the layout with Magic, then compare with netgen."""
    if workdir is not None:
        return lvs(extract_lvs(gds, cell, workdir), schematic, cell)
    with tempfile.TemporaryDirectory(prefix="idf_lvsx_") as tmp:
        return lvs(extract_lvs(gds, cell, tmp), schematic, cell)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("layout", help="layout .gds (extracted first) or extracted .spice")
    ap.add_argument("schematic", help="schematic .spice")
    ap.add_argument("cell")
    a = ap.parse_args(argv)
    if a.layout.lower().endswith(".gds"):
        r = lvs_gds(a.layout, a.cell, a.schematic)
    else:
        r = lvs(a.layout, a.schematic, a.cell)
    for d in r.details:
        print(d)
    print("LVS", "MATCH" if r.match else "MISMATCH")
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(cli(main))
