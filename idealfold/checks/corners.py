"""Each library corner's simulation conditions (model section, temperature, VDD) in the
code, in the decks the benches write and in the Liberty headers, against the one
statement of them: the `corner` lines of tests/cases/block_constraints.txt
(checks.constraints.read_spec).

Issue 37: the bench's corner table (checks.bench.CORNERS) was compared with nothing. A
copy that gave ss the kit's `tt` model section (100 C and 1.60 V kept) signed off,
characterised and wrote its ss Liberty on typical models, and the accuracy gate, which
re-simulates on the same bench, agreed with it.

- corner_lists(): the code's lists of the corners (the sign-off's, the views' order).
- tables(): every corner table of the code, {place: {key: (section, C, V)}}:
  checks.bench.CORNERS (the one deck header, bench.header, of the sign-off, the
  characterisation, the accuracy gate, the pin capacitance bench, seqsim and the
  sequential characterisation, and the levels of the block's gate-level check),
  seu.bench.CONDITIONS (keyed by condition name), sizing.measure (the sizer's one
  corner), views.liberty.LIB_NAMES and KIT_LIBS (the conditions their names spell).
- decks(corner): the deck text that each builder writes at a corner, on a small probe
  inverter: bench.Bench, views.pincheck.deck, checks.seqsim.build_deck,
  views.sequential.build_arc_deck and build_leak_deck; at the sizer's corner also
  sizing.measure.build_deck and sizing.cellsim.header.
- deck_conditions(text): what a deck really sets: the model section (of a `.lib FILE
  SECTION` line, or of an `.include`d cut-down model file (checks.models), read from its
  text: the one section of the kit's combined library whose `.param` lines and parameter
  files it holds whole), the `.temp` line and the `VDD vdd 0 <V>` source (and `.param
  vdd=`, which must agree).
- liberty_conditions(text): a Liberty header's library name, the section of its models
  comment, the conditions of that comment, nom_temperature, nom_voltage, the default
  operating_conditions (name, temperature, voltage) and the voltage_map of VPWR and VPB.
- differences(spec, lib_dir) -> [text]: all of the above against the spec; require()
  raises CheckError on any: the sign-off and characterize_library (`make views`,
  views-check) call it before they simulate, and `idealfold.views all` compares the
  headers of lib/ after its Liberty lint.

    python3 -m idealfold.checks.corners [--spec FILE] [--lib-dir lib]

Exit 0: every corner as the spec states it; 1: a difference; 2: the check could not run.
"""
from __future__ import annotations

import argparse
import functools
import re
import sys
import tempfile
from pathlib import Path

from ._common import SPICE_LIB, CheckError, cli
from .constraints import SPEC, Spec, condition_name, read_spec

TOL = 1e-9
PROBE = "idf_corner_probe"
PROBE_NETLIST = f""".subckt {PROBE} A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends {PROBE}
"""
_NAME = re.compile(r"^([a-z][a-z0-9_]*?)_(n?)(\d{2,3})C_(\d+)v(\d{2})$")


def spelled(name: str) -> tuple | None:
    """(section, C, V) that a condition name spells (ss_100C_1v60), or None."""
    m = _NAME.match(name)
    if not m:
        return None
    t = float(m.group(3)) * (-1 if m.group(2) else 1)
    return m.group(1), t, float(f"{m.group(4)}.{m.group(5)}")


# ----------------------------------------------------------------- the code's tables
def tables() -> dict:
    """{place: {key: (section, C, V)}} of every corner table in the code; a name that
    spells no conditions gives None."""
    from ..seu.bench import CONDITIONS
    from ..sizing import measure
    from ..views.liberty import KIT_LIBS, LIB_NAMES
    from .bench import CORNERS
    return {
        "checks.bench.CORNERS": dict(CORNERS),
        "seu.bench.CONDITIONS": dict(CONDITIONS),
        "sizing.measure (CORNER, TEMP_C, VDD)": {
            measure.CORNER: (measure.CORNER, measure.TEMP_C, measure.VDD)},
        "views.liberty.LIB_NAMES": {c: spelled(n.split("__", 1)[-1])
                                    for c, n in LIB_NAMES.items()},
        "views.liberty.KIT_LIBS": {c: spelled(p.stem.split("__", 1)[-1])
                                   for c, p in KIT_LIBS.items()},
    }


def corner_lists() -> dict:
    """{place: [corner]} of the code's lists of the library corners."""
    from ..views.liberty import CORNER_ORDER
    from .signoff import CORNERS
    return {"checks.signoff.CORNERS": list(CORNERS),
            "views.liberty.CORNER_ORDER": list(CORNER_ORDER)}


def _same(a: tuple, b: tuple) -> list:
    """The terms in which conditions a differ from b: section, temperature, VDD."""
    out = []
    if a[0] != b[0]:
        out.append(f"model section {a[0]}, spec {b[0]}")
    if abs(float(a[1]) - float(b[1])) > TOL:
        out.append(f"temperature {float(a[1]):g} C, spec {float(b[1]):g} C")
    if abs(float(a[2]) - float(b[2])) > TOL:
        out.append(f"VDD {float(a[2]):.4g} V, spec {float(b[2]):.4g} V")
    return out


def table_differences(spec: Spec, tabs: dict) -> list[str]:
    """Every way the tables differ from the spec. checks.bench.CORNERS and the Liberty
    names must hold exactly the spec's corners; seu.bench.CONDITIONS is keyed by
    condition name, and each name must spell its own conditions (so a library
    corner's name carries the spec's); the sizer's corner must be one of the spec's."""
    d = []
    for place, tab in tabs.items():
        by_name = place.startswith("seu.")
        if not by_name and place.startswith(("checks.bench", "views.liberty")) \
                and list(tab) != list(spec.conditions):
            d.append(f"{place}: corners {list(tab)}, spec {list(spec.conditions)}")
        for key, got in tab.items():
            if got is None:
                d.append(f"{place}: {key}: the name spells no conditions")
                continue
            if by_name:
                want, what = spelled(key), f"name {key}"
                if want is None:
                    d.append(f"{place}: {key}: the name spells no conditions")
                    continue
            elif key not in spec.conditions:
                d.append(f"{place}: corner {key} is not a corner of the spec")
                continue
            else:
                want, what = spec.conditions[key], spec.where[key]
            d += [f"{place}: {key}: {x} ({what})" for x in _same(got, want)]
    return d


# ------------------------------------------------------------------------- decks
@functools.lru_cache(maxsize=4)
def _kit_sections(lib: Path) -> dict:
    """{section: ([.param lines], [texts of its parameters_* files])} of the kit's
    combined model library."""
    text = lib.read_text()
    out = {}
    for m in re.finditer(r"^\.lib\s+(\S+)\s*$(.*?)^\.endl\s+\1\b", text, re.M | re.S | re.I):
        params, files = [], []
        for ln in m.group(2).splitlines():
            ln = ln.strip()
            if ln.lower().startswith(".param"):
                params.append(ln)
            inc = re.match(r"\.include\s+\"?([^\"\s]+)\"?", ln, re.I)
            if inc and Path(inc.group(1)).name.startswith("parameters_"):
                files.append((lib.parent / inc.group(1)).read_text())
        out[m.group(1)] = (params, files)
    if not out:
        raise CheckError(f"{lib}: no `.lib` section")
    return out


def section_of_models(text: str, where: str, lib: Path = SPICE_LIB) -> str:
    """The one section of the kit's combined library whose `.param` lines and parameter
    files a model text holds whole; a text that holds none or several is an error."""
    lines = {ln.strip() for ln in text.splitlines()}
    hits = [s for s, (params, files) in _kit_sections(lib).items()
            if params and files and all(p in lines for p in params)
            and all(f in text for f in files)]
    if len(hits) != 1:
        raise CheckError(f"{where}: its models hold the parameters of "
                         f"{'no section' if not hits else 'sections ' + ', '.join(hits)} "
                         f"of {lib}")
    return hits[0]


def deck_conditions(text: str, where: str = "deck", lib: Path = SPICE_LIB) -> tuple:
    """(section, C, V) that a deck sets; an unreadable deck is an error."""
    def one(rx, what):
        got = re.findall(rx, text, re.M | re.I)
        if len(got) != 1:
            raise CheckError(f"{where}: {len(got)} {what} lines, want one")
        return got[0]

    libs = re.findall(r"^\.lib\s+(\S+)\s+(\S+)\s*$", text, re.M | re.I)
    incs = [p for p in re.findall(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", text, re.M | re.I)
            if Path(p).is_file() and "section" in Path(p).read_text()[:400]]
    if len(libs) + len(incs) != 1:
        raise CheckError(f"{where}: {len(libs)} `.lib` and {len(incs)} model `.include` "
                         "lines, want one")
    if libs:
        path, section = libs[0]
        if Path(path).resolve() != lib.resolve():
            raise CheckError(f"{where}: models from {path}, not the kit's {lib}")
    else:
        section = section_of_models(Path(incs[0]).read_text(), f"{where} ({incs[0]})", lib)
    try:
        temp = float(one(r"^\.temp\s+(\S+)\s*$", "`.temp`"))
        vdd = float(one(r"^VDD\s+vdd\s+0\s+(?:dc\s+)?(\S+)\s*$", "`VDD vdd 0 <V>`"))
        param = [float(v) for v in re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text,
                                              re.M | re.I)]
    except ValueError as e:
        raise CheckError(f"{where}: {e}") from None
    if any(abs(p - vdd) > TOL for p in param):
        raise CheckError(f"{where}: `.param vdd={param[0]:g}` but the VDD source is {vdd:g} V")
    return section, temp, vdd


def decks(corner: str) -> dict:
    """{builder: deck text} of every deck builder at `corner`, on the probe inverter."""
    from ..sizing import cellsim, measure
    from ..views import pincheck, sequential
    from ..views.seqmodel import SeqModel, spec_for
    from . import bench, seqsim
    out = {}
    with tempfile.TemporaryDirectory(prefix="idf_corners_") as td:
        pex = Path(td) / f"{PROBE}.spice"
        pex.write_text(PROBE_NETLIST)
        out["checks.bench.Bench"] = bench.Bench(pex, PROBE, ["A"], ["Y"], corner).deck()
        ports, norm = bench.prepare(pex, PROBE, ["A"], ["Y"])
    out["views.pincheck.deck"] = pincheck.deck(PROBE, norm, ports, ["A"], corner)[0]
    spec = spec_for("if12t__dlxtp_1")
    model = SeqModel(spec.group())
    seq = seqsim.sequences(spec)
    sports = list(bench.POWER) + spec.inputs + [spec.out]
    out["checks.seqsim.build_deck"] = seqsim.build_deck(
        norm, sports, spec.name, spec, seq, seqsim._judge_plan(seq, model), corner)[0]
    out["views.sequential.build_arc_deck"] = sequential.build_arc_deck(
        norm, sports, spec.name, spec, sequential.arc_stims(spec, model), corner,
        [0.05], [0.005])[0]
    out["views.sequential.build_leak_deck"] = sequential.build_leak_deck(
        norm, sports, spec.name, spec, sequential.leakage_states(spec, model), corner)[0]
    if corner == measure.CORNER:
        out["sizing.measure.build_deck"] = measure.build_deck(0.65, [1.0])
        out["sizing.cellsim.header"] = "\n".join(cellsim.header(PROBE)) + "\n"
    return out


def deck_differences(spec: Spec, built: dict) -> list[str]:
    """built: {corner: {builder: deck text}}, against the spec's conditions."""
    d = []
    for corner, by in built.items():
        for place, text in by.items():
            got = deck_conditions(text, f"{place} deck at {corner}")
            d += [f"{place} deck at {corner}: {x} ({spec.where[corner]})"
                  for x in _same(got, spec.conditions[corner])]
    return d


# ----------------------------------------------------------------------- Liberty
_LIB_FIELDS = [
    ("library name", r'^library\s*\(\s*"?([^")\s]+)"?\s*\)', str),
    ("models comment section", r'^\s*Models:.*section\s+"([^"]+)"', str),
    ("comment temperature", r"^\s*(-?[\d.]+) C, VDD [\d.]+ V\.", float),
    ("comment VDD", r"^\s*-?[\d.]+ C, VDD ([\d.]+) V\.", float),
    ("nom_temperature", r"^\s*nom_temperature\s*:\s*(\S+?)\s*;", float),
    ("nom_voltage", r"^\s*nom_voltage\s*:\s*(\S+?)\s*;", float),
    ("default_operating_conditions", r'^\s*default_operating_conditions\s*:\s*"?([^";\s]+)',
     str),
    ("operating_conditions", r'^\s*operating_conditions\s*\(\s*"?([^")\s]+)"?\s*\)', str),
    ("operating_conditions temperature", r"^\s*temperature\s*:\s*(\S+?)\s*;", float),
    ("operating_conditions voltage", r"^\s*voltage\s*:\s*(\S+?)\s*;", float),
    ("voltage_map VPWR", r'^\s*voltage_map\s*\(\s*"?VPWR"?\s*,\s*([^)\s]+)\s*\)', float),
    ("voltage_map VPB", r'^\s*voltage_map\s*\(\s*"?VPB"?\s*,\s*([^)\s]+)\s*\)', float),
]


def liberty_conditions(text: str, where: str) -> dict:
    """{field: value} of a Liberty header (the text before its first cell); a field
    missing, stated twice or unreadable is an error."""
    head = re.split(r"^\s*cell\s*\(", text, maxsplit=1, flags=re.M)[0]
    out = {}
    for name, rx, kind in _LIB_FIELDS:
        got = re.findall(rx, head, re.M)
        if len(got) != 1:
            raise CheckError(f"{where}: {len(got)} {name} entries in the header, want one")
        try:
            out[name] = kind(got[0])
        except ValueError:
            raise CheckError(f"{where}: {name} {got[0]!r} is not a number") from None
    return out


def liberty_differences(spec: Spec, lib_dir: Path) -> list[str]:
    """The header of each corner's Liberty file in lib_dir against the spec."""
    d = []
    for corner, (lib, _) in spec.corners.items():
        path = Path(lib_dir) / f"{lib}.lib"
        if not path.is_file():
            d.append(f"{path}: missing")
            continue
        got = liberty_conditions(path.read_text(), str(path))
        section, temp, vdd = spec.conditions[corner]
        name = condition_name(section, temp, vdd)
        want = {"library name": lib, "models comment section": section,
                "default_operating_conditions": name, "operating_conditions": name}
        for k, v in got.items():
            w = want.get(k, temp if "temperature" in k else vdd)
            if (v != w) if isinstance(w, str) else abs(v - w) > TOL:
                d.append(f"{path}: {k} {v}, spec {w} ({spec.where[corner]})")
    return d


# ------------------------------------------------------------------------- all
def differences(spec: Spec | None = None, lib_dir: Path | None = None) -> list[str]:
    """The code's tables, every builder's deck at every corner and (with lib_dir) the
    Liberty headers, against the spec."""
    spec = spec or read_spec()
    d = [f"{place}: corners {got}, spec {list(spec.conditions)}"
         for place, got in corner_lists().items() if got != list(spec.conditions)]
    d += table_differences(spec, tables())
    d += deck_differences(spec, {c: decks(c) for c in spec.conditions})
    if lib_dir is not None:
        d += liberty_differences(spec, lib_dir)
    return d


def require() -> None:
    """Refuse to simulate (CheckError) when the code's tables or decks differ from the
    spec: called before the sign-off and the characterisation run."""
    d = differences()
    if d:
        raise CheckError(f"corner conditions differ from {SPEC} (idealfold.checks.corners):"
                         "\n  " + "\n  ".join(d))


def report(diffs: list, spec_path: Path = SPEC) -> int:
    """Print the differences and a summary line; 1 if any."""
    for x in diffs:
        print(f"FAIL corner conditions: {x}")
    print(f"corner conditions: {len(diffs)} difference(s) from {spec_path}")
    return 1 if diffs else 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--lib-dir", type=Path, default=None,
                    help="also compare the Liberty headers of this folder (lib)")
    a = ap.parse_args(argv)
    return report(differences(read_spec(a.spec), a.lib_dir), a.spec)


if __name__ == "__main__":
    sys.exit(cli(main))
