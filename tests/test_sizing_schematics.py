"""The LVS schematics (tests/cases/schematics) match the sized
cell netlists: netgen LVS with the kit's setup, judged from out.json."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.compose import is_composed  # noqa: E402
from idealfold.sizing.sizer import CELLS  # noqa: E402
from idealfold.sizing.spice import parse  # noqa: E402

SCH = REPO / "tests" / "cases" / "schematics"
SETUP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
ALL_NAMES = sorted(p.name for p in CELLS.glob("if12t__*.spice"))
# flip-flops: composed cells (piece instances), compared flattened (test_seqcells)
COMPOSED = sorted(p.name for p in CELLS.glob("if12t__*.spice") if is_composed(p))
# the antenna diode: its one device (a diode, not a fet) is drawn by its generator
# and is only in the schematic; it is compared with the layout (test_seqcells)
NAMES = [n for n in ALL_NAMES if n != "if12t__diode_2.spice" and n not in COMPOSED]


def test_schematic_for_every_cell():
    assert len(COMPOSED) == 7
    have = {p.name for p in SCH.glob("*.spice")}
    assert set(ALL_NAMES) <= have
    # schematics of the soft-error bench's latches that are not library cells yet
    seu_only = {"if12t__hldutsq_1.spice"}
    assert have - set(ALL_NAMES) <= seu_only


def _signature(sub):
    # multiset of (type, gate, {d, s}, w) with internal net names abstracted away
    ports = set(sub.ports)
    def n(x):
        return x if x in ports else "*"
    return sorted((d.kind, n(d.gate), tuple(sorted((n(d.drain), n(d.source)))), d.w, d.l)
                  for d in sub.devices)


@pytest.mark.parametrize("name", NAMES)
def test_schematic_same_devices(name):
    a, b = parse(CELLS / name), parse(SCH / name)
    assert a.name == b.name and a.ports == b.ports
    assert _signature(a) == _signature(b)
    assert [d.name for d in a.devices] != [d.name for d in b.devices] or not a.devices


def lvs(lay, sch, cell, tmp):
    out = tmp / f"{cell}.txt"
    r = subprocess.run(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{sch} {cell}",
                        str(SETUP), str(out), "-json"],
                       cwd=tmp, capture_output=True, text=True, timeout=120)
    js = out.with_suffix(".json")
    assert js.exists(), r.stdout[-2000:] + r.stderr[-2000:]
    problems = []
    for c in json.loads(js.read_text()):
        if "name" not in c:
            continue
        for k in ("badnets", "badelements", "properties"):
            if c.get(k):
                problems.append(f"{k}: {c[k]}")
        for k in ("devices", "nets"):
            if k in c and c[k][0] != c[k][1]:
                problems.append(f"{k} differ: {c[k]}")
        if "pins" in c and sorted(c["pins"][0]) != sorted(c["pins"][1]):
            problems.append(f"pins differ: {c['pins']}")
    text = out.read_text()
    empty = not parse(lay).devices and not parse(sch).devices
    if empty:  # netgen does not compare cells without elements; pins must agree
        if "Cell pin lists are equivalent" not in text:
            problems.append("pins not equivalent")
    elif "Circuits match uniquely" not in text:
        problems.append("no unique match")
    return problems


NETGEN = shutil.which("netgen") and SETUP.exists()


@pytest.mark.skipif(not NETGEN, reason="netgen or kit setup missing")
@pytest.mark.parametrize("name", NAMES)
def test_netgen_lvs(name, tmp_path):
    cell = name[:-len(".spice")]
    assert lvs(CELLS / name, SCH / name, cell, tmp_path) == []


@pytest.mark.skipif(not NETGEN, reason="netgen or kit setup missing")
def test_netgen_catches_wrong_width(tmp_path):
    bad = tmp_path / "bad.spice"
    text = (SCH / "if12t__nand2_1.spice").read_text()
    bad_text, n = re.subn(r"(nfet_01v8 .*?w=)([0-9.]+)",
                          lambda m: m.group(1) + f"{float(m.group(2)) - 0.10:.2f}", text, count=1)
    assert n == 1
    bad.write_text(bad_text)
    assert lvs(CELLS / "if12t__nand2_1.spice", bad, "if12t__nand2_1", tmp_path)
