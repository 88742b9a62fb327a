"""Liberty lint: the library files as STA, synthesis and a reader of the format see them.

`lint(paths)` returns a list of problems (empty = clean), each naming the file and
where in it:

- OpenSTA reads every file without a warning or error (liberty.sta_check);
- Yosys reads every file with `read_liberty -lib` and maps a small design with
  `abc -liberty` onto it, without a warning, and the mapped design uses the library's
  cells (`stat -liberty`);
- units: the same time, voltage, current, leakage, resistance and capacitance units in
  every file, and the ones the kit's sky130_fd_sc_hd libraries use;
- supplies: nom_voltage = the operating conditions' voltage = voltage_map VPWR and
  VPB, VGND and VNB at 0; every cell has the pg_pins VGND (primary_ground), VNB
  (pwell), VPB (nwell), VPWR (primary_power) on voltage_map names, and every signal
  pin's related_power_pin / related_ground_pin names one of them;
- tables, judged on the values as simulated (the characterisation edits none): the
  index values strictly increasing, the values as many as the indices; no negative
  transition; a delay (cell_rise/fall) may be negative (at a slow input and a light load
  the output crosses 50 % before the input does, as in the kit's own tables) but never
  earlier than the input's ramp begins: delay >= -T / 1.2 for the row's input transition
  T (20-80 %, so the full ramp is T / 0.6 and its 50 % point T / 1.2 after its start),
  and without an input-transition index no negative delay; every delay row (one input
  transition) non-decreasing in load. Transition rows are not judged for that: as
  simulated, some fall as the load grows (mullerc3_1's held-output CLK->Y rise, up to
  33 %; hldut_1 D->Q fall, up to 16 %; 0.3-0.5 % at the slowest inputs of a few
  inverters), as the kit's own do (ff, fahcon_1 COUT_N: 16 %); GAPS.md lists it;
  no negative leakage;
- arcs: a timing group's related_pin is an input of the cell, and its `when` names
  only inputs of the cell (and comes with an `sdf_cond`);
- senses: every delay timing group (default and `when`; logic cells, latches and
  flip-flops) carries a timing_sense, and it is the one the cell's Boolean description
  in the file gives (function and three_state, or the ff/latch group) over the states
  its `when` allows (idealfold.views.sense.function_problems; a sense that cannot be
  derived is a problem too);
- the files hold the same cells.

    python3 -m idealfold.views.lint lib/*.lib
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .liberty import Group, parse, sta_check, table
from .sense import function_problems

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
         "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm"}
CAP_UNIT = ["1.0000000", "pf"]
PG = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# a small design for abc: inverting, and-or-invert and or-and-invert logic, a constant
ABC_DESIGN = """module lint_map(input a, b, c, d, e, output y0, y1, y2, y3, y4, y5);
  assign y0 = ~(a & b);
  assign y1 = ~((a & b) | c);
  assign y2 = ~((a | b) & c & d);
  assign y3 = a ^ b ^ c ^ d ^ e;
  assign y4 = (a & b) | (c & d) | e;
  assign y5 = 1'b1;
endmodule
"""


def _where(path, *parts) -> str:
    return f"{Path(path).name}: " + "/".join(str(p) for p in parts if p)


def yosys_check(paths: list) -> list:
    """Problems Yosys reports on read_liberty -lib and on an abc mapping per file."""
    out = []
    for p in paths:
        p = Path(p).resolve()
        with tempfile.TemporaryDirectory(prefix="idf_ylint_") as tmp:
            v = Path(tmp, "lint_map.v")
            v.write_text(ABC_DESIGN)
            # synth without its own generic abc run (whose scorr/dretime warn on any
            # combinational design), then abc onto the library; a fresh TMPDIR, as Yosys
            # caches the library it hands to abc there and would not read it again
            script = (f"read_liberty -lib {p}; read_verilog {v}; "
                      f"synth -top lint_map -flatten -noabc; "
                      f"abc -liberty {p} -script +strash;dc2;map;topo; opt_clean; "
                      f"stat -liberty {p}")
            r = subprocess.run(["yosys", "-p", script], cwd=tmp, capture_output=True,
                               text=True, timeout=600, stdin=subprocess.DEVNULL,
                               env={**os.environ, "TMPDIR": tmp})
        log = r.stdout + r.stderr
        if r.returncode != 0:
            out.append(_where(p, "yosys") + f" exited {r.returncode}: "
                       + " ".join(log.strip().splitlines()[-3:]))
            continue
        for l in log.splitlines():
            if re.search(r"\bwarning\b|\berror\b", l, re.I):
                out.append(_where(p, "yosys") + ": " + l.strip())
        if not re.search(r"\bif12t__\w+", log.split("Printing statistics")[-1]):
            out.append(_where(p, "yosys") + ": abc mapped nothing onto the library's cells")
    return out


def _cmplx(g: Group, name: str):
    return g.complex.get(name, [[None]])[0]


def structure(paths: list) -> list:
    """Units, supplies, pg_pins, tables and arcs of every file (see the module notes)."""
    out, cellsets = [], {}
    for path in paths:
        try:
            lib = parse(Path(path).read_text())
        except (ValueError, IndexError, KeyError) as e:
            out.append(_where(path) + f" cannot be read: {e}")
            continue
        for k, v in UNITS.items():
            if lib.attrs.get(k) != v:
                out.append(_where(path, k) + f" is {lib.attrs.get(k)!r}, expected {v!r}")
        cap = [str(x) for x in _cmplx(lib, "capacitive_load_unit")]
        if cap != CAP_UNIT:
            out.append(_where(path, "capacitive_load_unit") + f" is {cap}, expected {CAP_UNIT}")
        vmap = {a[0]: float(a[1]) for a in lib.complex.get("voltage_map", [])}
        nom = float(lib.attrs.get("nom_voltage", "nan"))
        want = {"VPWR": nom, "VPB": nom, "VGND": 0.0, "VNB": 0.0}
        for n, v in want.items():
            if n not in vmap or abs(vmap[n] - v) > 1e-9:
                out.append(_where(path, "voltage_map", n) + f" is {vmap.get(n)}, expected {v}")
        for oc in lib.sub("operating_conditions"):
            if abs(float(oc.attrs.get("voltage", "nan")) - nom) > 1e-9:
                out.append(_where(path, "operating_conditions", oc.args[0])
                           + f" voltage {oc.attrs.get('voltage')} != nom_voltage {nom}")
            if oc.attrs.get("temperature") != lib.attrs.get("nom_temperature"):
                out.append(_where(path, "operating_conditions", oc.args[0])
                           + " temperature differs from nom_temperature")
        cellsets[path] = sorted(c.args[0] for c in lib.sub("cell"))
        var1 = {g.args[0]: g.attrs.get("variable_1") for g in lib.sub("lu_table_template")}
        for c in lib.sub("cell"):
            out += _cell(path, c, vmap, var1)
    names = list(cellsets.values())
    if names and any(n != names[0] for n in names):
        out.append("the files hold different cells: "
                   + "; ".join(f"{Path(p).name}: {len(n)}" for p, n in cellsets.items()))
    return out


def _cell(path, c: Group, vmap: dict, var1: dict | None = None) -> list:
    out, name = [], c.args[0]
    pg = {g.args[0]: g for g in c.sub("pg_pin")}
    for n, kind in PG.items():
        if n not in pg:
            out.append(_where(path, name) + f" has no pg_pin {n}")
        elif pg[n].attrs.get("pg_type") != kind:
            out.append(_where(path, name, n) + f" pg_type {pg[n].attrs.get('pg_type')!r}, "
                       f"expected {kind!r}")
        elif pg[n].attrs.get("voltage_name") not in vmap:
            out.append(_where(path, name, n) + " voltage_name not in voltage_map")
    for n in pg:
        if n not in PG:
            out.append(_where(path, name) + f" has an unknown pg_pin {n}")
    leaks = [("cell_leakage_power", c.attrs.get("cell_leakage_power"))] + [
        (f"leakage_power when {g.attrs.get('when', '')}", g.attrs.get("value"))
        for g in c.sub("leakage_power")]
    for what, v in leaks:
        if v is not None and float(v) < 0:
            out.append(_where(path, name) + f" negative {what}: {v}")
    pins = {p.args[0]: p for p in c.sub("pin")}
    inputs = {n for n, p in pins.items() if p.attrs.get("direction") == "input"}
    for n, p in pins.items():
        for k, kind in (("related_power_pin", "primary_power"),
                        ("related_ground_pin", "primary_ground")):
            v = p.attrs.get(k)
            if v not in pg or pg[v].attrs.get("pg_type") != kind:
                out.append(_where(path, name, n) + f" {k} {v!r} is not a {kind} pg_pin")
        for t in p.sub("timing"):
            rp = t.attrs.get("related_pin")
            arc = f"{rp}->{n}" + (f" when {t.attrs['when']}" if "when" in t.attrs else "")
            if rp not in inputs:
                out.append(_where(path, name, arc) + " related_pin is not an input")
            if "when" in t.attrs:
                used = set(re.findall(r"[A-Za-z_]\w*", t.attrs["when"]))
                if not used <= inputs - {rp}:
                    out.append(_where(path, name, arc) + f" when names {sorted(used - inputs)}"
                               " or the arc's own pin")
                if "sdf_cond" not in t.attrs:
                    out.append(_where(path, name, arc) + " has when but no sdf_cond")
            for k in TIMING_TABLES:
                for g in t.sub(k):
                    slews = (var1 or {}).get(g.args[0] if g.args else "") == "input_net_transition"
                    out += _table(path, (name, arc, k), g, delay=k.startswith("cell_"),
                                  slew_index=slews)
    return out + function_problems(path, c)


def _table(path, where, g: Group, delay: bool = False, slew_index: bool = False) -> list:
    """Problems of one timing table (see the module notes): delay tables (delay=True)
    may go below 0 down to -T / 1.2 where index_1 is the input transition T
    (slew_index=True); transitions never below 0; delay rows non-decreasing in load."""
    out = []
    try:
        i1, i2, rows = table(g)
    except (KeyError, ValueError) as e:
        return [_where(path, *where) + f" unreadable table: {e}"]
    if not i1 and len(rows) == 1 and len(rows[0]) == 1:   # scalar
        return [_where(path, *where) + " negative value"] if rows[0][0] < 0 else []
    for n, idx in (("index_1", i1), ("index_2", i2)):
        if any(b <= a for a, b in zip(idx, idx[1:])):
            out.append(_where(path, *where) + f" {n} not increasing")
    shape = (len(i1), len(i2) or 1)
    if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
        out.append(_where(path, *where) + f" values {len(rows)}x{len(rows[0]) if rows else 0}"
                   f", indices {shape[0]}x{shape[1]}")
        return out
    for k, r in enumerate(rows):
        floor = -i1[k] / 1.2 if delay and slew_index else 0.0
        if any(v < floor for v in r):
            v = min(r)
            out.append(_where(path, *where) + (
                f" delay {v:.7f} in row {k} is earlier than the input ramp's start "
                f"(-{i1[k]:.7g} / 1.2 = {floor:.7f})" if floor < 0 else
                f" negative value in row {k}"))
        dip = first_dip(r) if delay else None
        if dip is not None:
            j, top = dip
            out.append(_where(path, *where) + f" row {k} not monotonic in load "
                       f"({top:.7f} then {r[j]:.7f})")
    return out


def first_dip(row: list, rel: float = 0.0):
    """(index, largest value before it) of the first value of a row that lies more than
    rel x that largest value below it, or None (rel 0: any value below it)."""
    top = None
    for j, v in enumerate(row):
        if top is not None and v < top - rel * abs(top):
            return j, top
        top = v if top is None else max(top, v)
    return None


def lint(paths: list) -> list:
    """Every problem found in the Liberty files (empty list = clean)."""
    out = structure(paths)
    try:
        sta_check(paths)
    except RuntimeError as e:
        out += ["OpenSTA: " + l for l in str(e).splitlines()[1:] or [str(e)]]
    return out + yosys_check(paths)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib", nargs="+")
    a = ap.parse_args(argv)
    probs = lint(a.lib)
    for p in probs:
        print("FAIL", p)
    print(f"Liberty lint of {len(a.lib)} file(s): "
          + ("clean" if not probs else f"{len(probs)} problems"))
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
