"""Liberty (NLDM) writer for the if12t cells, a small Liberty reader, and the
OpenSTA read check.

`liberty_text(results, corner)` turns the characterisation results of
idealfold.views.characterize into one library file in the style of the kit's
sky130_fd_sc_hd libraries: time in ns, capacitance in pF, leakage in nW,
internal energy in pJ (V x pF); 7x7 tables indexed by input transition (20-80 %)
and total output capacitance; 50 % delays. Nothing in the text depends on the
time or the machine, so the same inputs give the same bytes.

`parse(text)` reads Liberty into Group objects (enough for the kit's files and
ours); `kit_cell(name, corner)` reads one cell of the kit's library;
`table(group)` returns (index_1, index_2, values); `bilinear` interpolates a table
as STA tools do (and extrapolates linearly outside it).

`sta_read(paths)` reads Liberty files in OpenSTA (`sta`) and returns its output;
`sta_check` raises if OpenSTA prints any warning or error.
"""
from __future__ import annotations

import argparse
import bisect
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..checks._common import KIT
from .arcs import sdf_cond, when
from .sequential import SEQ_TEMPLATES, is_sequential, seq_cell_text

KIT_LIB = KIT / "libs.ref/sky130_fd_sc_hd/lib"
KIT_LIBS = {"tt": KIT_LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib",
            "ss": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
            "ff": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
LIB_NAMES = {"tt": "if12t__tt_025C_1v80", "ss": "if12t__ss_100C_1v60",
             "ff": "if12t__ff_n40C_1v95"}
CORNER_ORDER = ("tt", "ss", "ff")


# ------------------------------------------------------------------ reader

@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple: name -> value (str)
    complex: dict = field(default_factory=dict)    # name -> [args]
    groups: list = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or
                                                                (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        got = self.sub(kind, name)
        if len(got) != 1:
            raise KeyError(f"{self.kind}({self.args}): {len(got)} {kind}({name}) groups")
        return got[0]


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*\[\]\']+|[(){}:;,]|\\\n')


def _strip(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' == s[-1] else s


def parse(text: str) -> Group:
    """Liberty text -> the top Group (library or cell)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = _TOKEN.findall(text)
    pos = 0

    def group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";" and toks[pos] != "}":
                    val.append(toks[pos])
                    pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs[name] = _strip(" ".join(val))
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_strip(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.groups.append(group_body(Group(name, args)))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty syntax near {' '.join(toks[pos - 3:pos + 3])}")
        return g

    root = Group("", [])
    group_body(root)
    if len(root.groups) != 1:
        raise ValueError(f"expected one top group, got {len(root.groups)}")
    return root.groups[0]


def cell_block(text: str, name: str) -> str | None:
    """The text of `cell ("name") { ... }` in a library, or None."""
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
        i += 1


_KIT_TEXT: dict = {}


def kit_cell(name: str, corner: str = "tt") -> Group | None:
    """One cell of the kit's sky130_fd_sc_hd Liberty at a corner (tt, ss)."""
    if corner not in _KIT_TEXT:
        _KIT_TEXT[corner] = KIT_LIBS[corner].read_text()
    block = cell_block(_KIT_TEXT[corner], name)
    return parse(block) if block else None


def nums(s: str) -> list:
    return [float(v) for v in s.replace(",", " ").split()]


def table(g: Group) -> tuple[list, list, list]:
    """(index_1, index_2, rows) of a table group; 1-D tables give index_2 = []."""
    i1 = nums(g.complex["index_1"][0][0]) if "index_1" in g.complex else []
    i2 = nums(g.complex["index_2"][0][0]) if "index_2" in g.complex else []
    rows = [nums(r) for r in g.complex["values"][0]]
    return i1, i2, rows


def _interp1(xs, x):
    """(lower index, fraction) for linear interpolation/extrapolation in xs."""
    if len(xs) == 1:
        return 0, 0.0
    k = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return k, (x - xs[k]) / (xs[k + 1] - xs[k])


def bilinear(i1, i2, rows, x1, x2) -> float:
    if not i1:   # scalar
        return rows[0][0]
    a, fa = _interp1(i1, x1)
    if not i2:
        return rows[0][a] * (1 - fa) + rows[0][a + 1] * fa if len(i1) > 1 else rows[0][0]
    b, fb = _interp1(i2, x2)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb
            + v10 * fa * (1 - fb) + v11 * fa * fb)


# ------------------------------------------------------------------ writer

def _f(v: float, nd: int = 7) -> str:
    s = f"{v:.{nd}f}"
    return "0." + "0" * nd if s.lstrip("-") == "0." + "0" * nd else s


def _g(v: float) -> str:
    """Leakage (nW): 6 significant digits, exponent form for the tiny ones."""
    return "0.0" if v == 0 else f"{v:.6g}"


def _row(vals, nd=7) -> str:
    return '"' + ", ".join(_f(v, nd) for v in vals) + '"'


def _table(kind: str, template: str, i1, i2, rows, ind: str, nd: int = 7) -> list:
    L = [f'{ind}{kind} ("{template}") {{',
         f'{ind}    index_1({_row(i1)});']
    if i2:
        L.append(f'{ind}    index_2({_row(i2)});')
    vals = [_row(r, nd) for r in rows]
    L.append(f'{ind}    values(' + (", \\\n" + ind + "           ").join(vals) + ");")
    L.append(f"{ind}}}")
    return L


def _header(corner: str, results: dict) -> list:
    from .characterize import CORNER_INFO, MODEL_NOTE
    name = LIB_NAMES[corner]
    _, temp, vdd = CORNER_INFO[corner]
    i7 = ", ".join(str(k) for k in range(1, 8))
    return [
        f'/* {name}: if12t standard cells (idealfold), characterised with ngspice on',
        f'   Magic-extracted netlists with parasitic capacitance (extract_pex).',
        f'   Models: {MODEL_NOTE}, section "{CORNER_INFO[corner][0]}";',
        f'   {temp:g} C, VDD {vdd:.2f} V. 50 % delays, 20-80 % transitions, linear input ramps.',
        '   Internal power: energy drawn from VPWR in the switching window minus C_load*VDD^2/2',
        '   (the kit\'s convention). Written by idealfold.views.liberty; do not edit. */',
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1.0000000, "pf");',
        '    revision : 1.0;',
        '    default_cell_leakage_power : 0.0;',
        '    default_fanout_load : 1.0;',
        '    default_inout_pin_cap : 0.0;',
        '    default_input_pin_cap : 0.0;',
        '    default_output_pin_cap : 0.0;',
        '    default_max_transition : 1.5;',
        '    input_threshold_pct_fall : 50.0;',
        '    input_threshold_pct_rise : 50.0;',
        '    output_threshold_pct_fall : 50.0;',
        '    output_threshold_pct_rise : 50.0;',
        '    slew_lower_threshold_pct_fall : 20.0;',
        '    slew_lower_threshold_pct_rise : 20.0;',
        '    slew_upper_threshold_pct_fall : 80.0;',
        '    slew_upper_threshold_pct_rise : 80.0;',
        '    slew_derate_from_library : 1.0;',
        '    in_place_swap_mode : match_footprint;',
        f'    nom_process : 1.0;',
        f'    nom_temperature : {temp:.1f};',
        f'    nom_voltage : {vdd:.2f};',
        f'    default_operating_conditions : "{corner}_{name.split("__")[1][3:]}";',
        f'    operating_conditions ("{corner}_{name.split("__")[1][3:]}") {{',
        f'        process : 1.0;',
        f'        temperature : {temp:.1f};',
        f'        voltage : {vdd:.2f};',
        '        tree_type : "balanced_tree";',
        '    }',
        f'    voltage_map ("VPWR", {vdd:.2f});',
        f'    voltage_map ("VPB", {vdd:.2f});',
        '    voltage_map ("VGND", 0.0);',
        '    voltage_map ("VNB", 0.0);',
    ] + _templates(results)


def _templates(results: list) -> list:
    """One delay and one output-power template per table size, one input-power template
    per index_1 length (named by their sizes: del_1_10_7, power_outputs_10_7,
    power_inputs_10)."""
    L = []
    sizes = sorted({(len(r["index_1"]), len(r["index_2"])) for r in results if r["arcs"]})
    for n1, n2 in sizes:
        for kind, name, v1 in (("lu_table_template", f"del_1_{n1}_{n2}", "input_net_transition"),
                               ("power_lut_template", f"power_outputs_{n1}_{n2}",
                                "input_transition_time")):
            L += [f'    {kind} ("{name}") {{', f'        variable_1 : {v1};',
                  '        variable_2 : total_output_net_capacitance;',
                  f'        index_1 ("{", ".join(str(k) for k in range(1, n1 + 1))}");',
                  f'        index_2 ("{", ".join(str(k) for k in range(1, n2 + 1))}");', '    }']
    for n1 in sorted({len(r["index_1"]) for r in results
                      if r.get("pin_power") or is_sequential(r)}):
        L += [f'    power_lut_template ("power_inputs_{n1}") {{',
              '        variable_1 : input_transition_time;',
              f'        index_1 ("{", ".join(str(k) for k in range(1, n1 + 1))}");', '    }']
    if any(is_sequential(r) for r in results):
        L += SEQ_TEMPLATES
    return L + [""]


PG_PINS = [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")]


def cell_text(r: dict) -> list:
    """Liberty lines of one characterised cell (a dict from characterize)."""
    if is_sequential(r):   # latch or flip-flop (idealfold.views.sequential)
        return seq_cell_text(r)
    I = "    "
    i1, i2 = r["index_1"], r["index_2"]
    del_t, pow_t = f"del_1_{len(i1)}_{len(i2)}", f"power_outputs_{len(i1)}_{len(i2)}"
    L = [f'{I}cell ("{r["name"]}") {{']
    L.append(f'{I * 2}area : {r["area"]:.4f};')
    leak = r["leakage"]  # {bits: nW}
    avg = sum(leak.values()) / len(leak) if leak else 0.0
    L.append(f'{I * 2}cell_footprint : "{r["name"].rsplit("_", 1)[0]}";')
    L.append(f'{I * 2}cell_leakage_power : {_g(avg)};')
    for bits in sorted(leak, reverse=True):
        if not r["inputs"]:
            continue
        L += [f'{I * 2}leakage_power () {{', f'{I * 3}value : {_g(leak[bits])};',
              f'{I * 3}when : "{when(bits, r["inputs"])}";', f'{I * 2}}}']
    for name, kind, bias in PG_PINS:
        L += [f'{I * 2}pg_pin ("{name}") {{', f'{I * 3}pg_type : "{kind}";',
              f'{I * 3}voltage_name : "{name}";']
        if bias:
            L.append(f'{I * 3}related_bias_pin : "{bias}";')
        else:
            L.append(f'{I * 3}physical_connection : "device_layer";')
        L.append(f'{I * 2}}}')
    for p in r["inputs"]:
        c = r["pin_cap"][p]  # (rise, fall) pF
        L += [f'{I * 2}pin ("{p}") {{', f'{I * 3}direction : "input";',
              f'{I * 3}capacitance : {_f(max(c))};',
              f'{I * 3}rise_capacitance : {_f(c[0])};',
              f'{I * 3}fall_capacitance : {_f(c[1])};']
        pw = r.get("pin_power", {}).get(p)
        if pw:
            L.append(f'{I * 3}internal_power () {{')
            for edge in ("fall", "rise"):
                L += _table(f"{edge}_power", f"power_inputs_{len(i1)}", i1, [], [pw[edge]],
                            I * 4)
            L.append(f'{I * 3}}}')
        L += [f'{I * 3}max_transition : 1.5;',
              f'{I * 3}related_ground_pin : "VGND";',
              f'{I * 3}related_power_pin : "VPWR";', f'{I * 2}}}']
    for o in r["outputs"]:
        L += [f'{I * 2}pin ("{o}") {{', f'{I * 3}direction : "output";']
        if r["function"].get(o) is not None:
            L.append(f'{I * 3}function : "{r["function"][o]}";')
        if r.get("three_state", {}).get(o):
            L.append(f'{I * 3}three_state : "{r["three_state"][o]}";')
        if r["arcs"]:
            L.append(f'{I * 3}max_capacitance : {_f(i2[-1])};')
        L += [f'{I * 3}related_ground_pin : "VGND";', f'{I * 3}related_power_pin : "VPWR";']
        for arc in r["arcs"]:
            if arc["out"] != o or not arc.get("power"):
                continue
            L.append(f'{I * 3}internal_power () {{')
            L.append(f'{I * 4}related_pin : "{arc["pin"]}";')
            for edge in ("fall", "rise"):
                if edge in arc["power"]:
                    L += _table(f"{edge}_power", pow_t, i1, i2, arc["power"][edge], I * 4)
            L.append(f'{I * 3}}}')
        for arc in r["arcs"]:
            if arc["out"] != o:
                continue
            others = [q for q in r["inputs"] if q != arc["pin"]]
            L += timing_group(arc, None, del_t, i1, i2, I * 3)
            for st in arc.get("states", []):
                if st["when"]:
                    L += timing_group(dict(arc, delay=st["delay"], slew=st["slew"],
                                           sense=st["sense"]),
                                      (st["when"], sdf_cond(st["side"], others)),
                                      del_t, i1, i2, I * 3)
        L.append(f'{I * 2}}}')
    L.append(f'{I}}}')
    return L


def timing_group(arc: dict, cond, template: str, i1, i2, ind: str) -> list:
    """One `timing ()` group: related pin, sense, type, the optional (when, sdf_cond)
    of a state, and the delay and transition tables of arc["delay"] / arc["slew"]."""
    I = "    "
    L = [f'{ind}timing () {{', f'{ind}{I}related_pin : "{arc["pin"]}";',
         f'{ind}{I}timing_sense : "{arc["sense"]}";',
         f'{ind}{I}timing_type : "{arc["type"]}";']
    if cond:
        L += [f'{ind}{I}when : "{cond[0]}";', f'{ind}{I}sdf_cond : "{cond[1]}";']
    for edge in ("fall", "rise"):
        if edge not in arc["delay"]:
            continue
        L += _table(f"cell_{edge}", template, i1, i2, arc["delay"][edge], ind + I)
        if arc["type"] == "three_state_disable":
            L += [f'{ind}{I}{edge}_transition ("scalar") {{',
                  f'{ind}{I * 2}values ("0.0000000");', f'{ind}{I}}}']
        else:
            L += _table(f"{edge}_transition", template, i1, i2, arc["slew"][edge], ind + I)
    L.append(f"{ind}}}")
    return L


def liberty_text(results: list, corner: str) -> str:
    L = _header(corner, results)
    for r in sorted(results, key=lambda r: r["name"]):
        L += cell_text(r) + [""]
    L.append("}")
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ OpenSTA

def sta_read(paths: list) -> str:
    """Read Liberty files in OpenSTA; return everything it printed."""
    with tempfile.TemporaryDirectory(prefix="idf_sta_") as tmp:
        tcl = Path(tmp, "read.tcl")
        tcl.write_text("".join(f"read_liberty {Path(p).resolve()}\n" for p in paths)
                       + 'puts "IDF_CELLS [llength [get_lib_cells */*]]"\n'
                       + 'puts "IDF_STA_DONE"\nexit\n')
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, timeout=300, cwd=tmp)
    out = p.stdout + p.stderr
    if p.returncode != 0 or "IDF_STA_DONE" not in out:
        raise RuntimeError(f"sta failed (exit {p.returncode}):\n{out[-3000:]}")
    return out


def sta_check(paths: list) -> str:
    out = sta_read(paths)
    bad = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    if bad:
        raise RuntimeError("OpenSTA:\n" + "\n".join(bad[:20]))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="read Liberty files in OpenSTA; fail on warnings")
    ap.add_argument("lib", nargs="+")
    a = ap.parse_args(argv)
    try:
        sta_check(a.lib)
    except RuntimeError as e:
        print(f"FAIL {e}")
        return 1
    print(f"OpenSTA read {len(a.lib)} file(s) with no warnings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
