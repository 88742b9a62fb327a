"""Each library corner's simulation conditions against the specification (issue 37):
idealfold.checks.corners and the `corner` lines of tests/cases/block_constraints.txt.

- The committed code (its corner lists and tables), the deck of every builder at every
  corner and the Liberty headers of lib/ equal the spec; so do the soft-error bench's
  decks (on the hldutsq_1 schematic, as `make seu` runs it), each at the conditions its
  name spells.
- The issue's bug, tests/cases/corners/ss_on_tt_models.patch (a deliberate test bug),
  applied with git to a copy of idealfold/checks/bench.py: the copy's table and the ss
  deck of its own Bench differ in the model section alone, tt and ff not; with the
  copy's ss entry where the product reads it, every builder's ss deck differs, and the
  characterisation and the sign-off refuse to run.
- Copies of checks/bench.py, seu/bench.py and sizing/measure.py with one term of one
  corner moved just past equality (model section; temperature 1 C up and down; VDD
  10 mV up and down): one difference each, in the table and in the copy's deck,
  naming the place, the corner and the term; the other corners stay equal.
- A copy of lib/ whose ss header has one field changed: that one difference; a field
  removed: an error.
- deck_conditions on garbled decks: an error, never a value.
"""
from __future__ import annotations

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from idealfold.checks import bench as B
from idealfold.checks import corners as K
from idealfold.checks._common import CheckError
from idealfold.checks.constraints import read_spec

REPO = Path(__file__).resolve().parents[1]
PATCH = REPO / "tests" / "cases" / "corners" / "ss_on_tt_models.patch"
HLDUTSQ = REPO / "tests" / "cases" / "schematics" / "if12t__hldutsq_1.spice"
BUG = "# deliberate test bug (tests/test_corners.py): "


@pytest.fixture(scope="module")
def spec():
    return read_spec()


def load_copy(path: Path, module: str):
    """The module at `path` (a copy), imported under `module` (its package's relative
    imports resolve to the product's modules); not left in sys.modules."""
    sp = importlib.util.spec_from_file_location(module, path)
    mod = importlib.util.module_from_spec(sp)
    sys.modules[module] = mod
    try:
        sp.loader.exec_module(mod)
    finally:
        del sys.modules[module]
    return mod


def planted_copy(rel: str, old: str, new: str, what: str, tmp: Path, module: str):
    """A copy of REPO/rel with `old` replaced by `new` once, headed by the
    deliberate-test-bug line, loaded as `module`."""
    text = (REPO / rel).read_text()
    assert text.count(old) == 1, old
    dest = tmp / Path(rel).name
    dest.write_text(BUG + what + "\n" + text.replace(old, new))
    return load_copy(dest, module)


def bench_decks(mod, corners) -> dict:
    """{corner: {'checks.bench.Bench': deck}} of the probe inverter on mod's own Bench."""
    out = {}
    for c in corners:
        pex = Path(mod.__file__).parent / f"{K.PROBE}.spice"
        pex.write_text(K.PROBE_NETLIST)
        out[c] = {"checks.bench.Bench": mod.Bench(pex, K.PROBE, ["A"], ["Y"], c).deck()}
    return out


# -------------------------------------------------------------- the committed code
def test_code_decks_and_liberty_equal_the_spec(spec):
    d = K.differences(spec, REPO / "lib")
    assert not d, "\n".join(d)
    # every corner of the spec is built by every builder (the sizer's at its corner)
    for c in spec.conditions:
        built = K.decks(c)
        assert {"checks.bench.Bench", "views.pincheck.deck", "checks.seqsim.build_deck",
                "views.sequential.build_arc_deck",
                "views.sequential.build_leak_deck"} <= set(built), c
        for place, text in built.items():
            assert K.deck_conditions(text, place) == spec.conditions[c], (c, place)


def test_readme_states_the_spec_corners(spec):
    """The README's Sign-off names each corner's conditions as the spec does."""
    text = " ".join((REPO / "README.md").read_text().split())
    m = re.search(r"The corners are (.*?)\. Each \(cell, corner\)", text)
    assert m, "README: the Sign-off sentence naming the corners is gone"
    got = {c: (c, float(tc), float(v)) for c, tc, v in
           re.findall(r"\b(\w+) \((-?\d+) C, ([\d.]+) V\)", m.group(1))}
    assert got == spec.conditions


def test_cli_exit_status(capsys):
    assert K.main(["--lib-dir", str(REPO / "lib")]) == 0
    assert "0 difference(s)" in capsys.readouterr().out


def test_seu_decks_set_the_conditions_their_names_spell(spec):
    """Every condition of the soft-error bench, as `make seu` runs hldutsq_1; the
    library corners' names are the spec's Liberty names, so their decks carry the
    spec's conditions."""
    from idealfold.seu import bench as S
    from idealfold.seu.cells import PRESETS
    libs = {lib.split("__", 1)[1]: c for c, (lib, _) in spec.corners.items()}
    assert {"tt_025C_1v80", "ss_100C_1v60"} <= set(libs) & set(S.CONDITIONS)
    for name in S.CONDITIONS:
        job = S.make_job(PRESETS["if12t__hldutsq_1"], name, S.SHORT)
        got = K.deck_conditions(S.deck_text(HLDUTSQ, job)[0], f"seu {name}")
        assert got == K.spelled(name), name
        if name in libs:
            assert got == spec.conditions[libs[name]], name


def test_condition_names_spell_both_ways():
    from idealfold.checks.constraints import condition_name
    for cond in [("ss", 100.0, 1.6), ("ff", -40.0, 1.95), ("tt", 25.0, 1.8),
                 ("tt", 27.0, 1.8), ("ff", 100.0, 1.95)]:
        assert K.spelled(condition_name(*cond)) == cond
    assert condition_name("ff", -40.0, 1.95) == "ff_n40C_1v95"
    assert condition_name("tt", 25.0, 1.8) == "tt_025C_1v80"
    assert K.spelled("typical") is None and K.spelled("ss_100C") is None


# ------------------------------------------------------------- the issue's patch
@pytest.fixture
def ss_on_tt(tmp_path):
    """The bench module with the issue's patch applied to a copy (git apply)."""
    root = tmp_path / "copy"
    dest = root / "idealfold" / "checks" / "bench.py"
    dest.parent.mkdir(parents=True)
    shutil.copy(REPO / "idealfold" / "checks" / "bench.py", dest)
    assert PATCH.read_text().startswith("# deliberate test bug")
    p = subprocess.run(["git", "apply", str(PATCH)], cwd=root, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, f"{PATCH} does not apply to a copy of bench.py: {p.stderr}"
    dest.write_text(BUG + "ss on the tt model section (" + PATCH.name + ")\n"
                    + dest.read_text())
    return load_copy(dest, "idealfold.checks._planted_bench")


def test_issue_patch_fails_the_spec_comparison(ss_on_tt, spec, say):
    assert ss_on_tt.CORNERS["ss"] == ("tt", 100.0, 1.60)
    tabs = K.tables()
    tabs["checks.bench.CORNERS"] = dict(ss_on_tt.CORNERS)
    d = K.table_differences(spec, tabs)
    assert len(d) == 1 and d[0].startswith("checks.bench.CORNERS: ss: model section tt, "
                                           "spec ss"), d
    # the deck the patched bench writes: its model file holds the tt parameters
    built = bench_decks(ss_on_tt, spec.conditions)
    assert K.deck_conditions(built["ss"]["checks.bench.Bench"]) == ("tt", 100.0, 1.6)
    d = K.deck_differences(spec, built)
    assert len(d) == 1 and "deck at ss: model section tt, spec ss" in d[0], d
    say("DAMAGE ss corner given the tt model section (issue 37's patch, a copy of "
        "checks/bench.py) -> caught by checks.corners (table and deck)")


def test_issue_patch_in_place_is_refused(ss_on_tt, spec, monkeypatch, tmp_path, capsys):
    """The copy's ss entry where every builder reads it (the product's table, restored
    after the test): every builder's ss deck differs, tt and ff do not; the
    characterisation and the sign-off refuse to simulate."""
    monkeypatch.setitem(B.CORNERS, "ss", ss_on_tt.CORNERS["ss"])
    d = K.differences(spec, REPO / "lib")
    decks = [x for x in d if " deck at " in x]
    assert decks and all(" deck at ss: model section tt, spec ss" in x for x in decks), d
    assert {x.split(" deck at ")[0] for x in decks} == set(K.decks("tt")) - {
        "sizing.measure.build_deck", "sizing.cellsim.header"}
    assert [x for x in d if " deck at " not in x] == [
        x for x in d if x.startswith("checks.bench.CORNERS: ss: model section tt")]
    from idealfold.views.characterize import characterize_library
    with pytest.raises(CheckError, match="checks.bench.CORNERS: ss: model section tt"):
        characterize_library(tmp_path, REPO / "cells", ["ss"], jobs=1)
    from idealfold.checks import signoff
    assert signoff.main(["--build", str(tmp_path), "--only", "inv_1", "--no-array",
                         "--report", str(tmp_path / "r.md")]) == 2
    assert "model section tt, spec ss" in capsys.readouterr().err


# ---------------------------------------------------- one term of one corner, each side
def _terms(corner, cond):
    section, t, v = cond
    other = {"tt": "ss", "ss": "ff", "ff": "tt"}[corner]
    return [(f"{corner} section {other}", (other, t, v), f"model section {other}, spec {section}"),
            (f"{corner} {t + 1:g} C", (section, t + 1, v), f"temperature {t + 1:g} C"),
            (f"{corner} {t - 1:g} C", (section, t - 1, v), f"temperature {t - 1:g} C"),
            (f"{corner} {v + 0.01:.2f} V", (section, t, round(v + 0.01, 2)), f"VDD {v + 0.01:.4g} V"),
            (f"{corner} {v - 0.01:.2f} V", (section, t, round(v - 0.01, 2)), f"VDD {v - 0.01:.4g} V")]


def planted_table(rel: str, attr: str, place: str, key: str, new: tuple, what: str,
                  term: str, spec, tmp: Path, module: str):
    """A copy of REPO/rel whose table `attr` holds `new` for key; the table comparison
    must give exactly one difference, of that key and term. Returns the copy."""
    cond = K.tables()[place][key]
    mod = planted_copy(rel, f'"{key}": ("{cond[0]}", {cond[1]:.1f}, {cond[2]:.2f}),',
                       f'"{key}": ("{new[0]}", {new[1]:.1f}, {new[2]:.2f}),', what, tmp,
                       module)
    tabs = K.tables()
    tabs[place] = dict(getattr(mod, attr))
    d = K.table_differences(spec, tabs)
    assert len(d) == 1 and d[0].startswith(f"{place}: {key}: {term}"), d
    return mod


BENCH_CASES = [(c, *x) for c, cond in B.CORNERS.items() for x in _terms(c, cond)]


@pytest.mark.parametrize("corner,what,new,term", BENCH_CASES, ids=[x[1] for x in BENCH_CASES])
def test_bench_table_one_term_fails_alone(corner, what, new, term, spec, tmp_path, say):
    mod = planted_table("idealfold/checks/bench.py", "CORNERS", "checks.bench.CORNERS",
                        corner, new, what, term, spec, tmp_path,
                        "idealfold.checks._planted_bench")
    d = K.deck_differences(spec, bench_decks(mod, spec.conditions))
    assert len(d) == 1 and f"deck at {corner}: {term}" in d[0], d
    say(f"DAMAGE bench corner table {what} -> caught by checks.corners (table and deck)")


SEU_CASES = [(n, *x) for n in ("tt_025C_1v80", "ss_100C_1v60")
             for x in _terms(n[:2], K.spelled(n))]


@pytest.mark.parametrize("name,what,new,term", SEU_CASES, ids=[x[1] for x in SEU_CASES])
def test_seu_table_one_term_fails_alone(name, what, new, term, spec, tmp_path, say):
    from idealfold.seu.cells import PRESETS
    mod = planted_table("idealfold/seu/bench.py", "CONDITIONS", "seu.bench.CONDITIONS",
                        name, new, what, term, spec, tmp_path, "idealfold.seu._planted_bench")
    job = mod.make_job(PRESETS["if12t__hldutsq_1"], name, mod.SHORT)
    got = K.deck_conditions(mod.deck_text(HLDUTSQ, job)[0], f"seu {name}")
    assert got == new != K.spelled(name)
    say(f"DAMAGE soft-error condition {what} -> caught by checks.corners")


SIZING_CASES = [x for x in _terms("tt", B.CORNERS["tt"])[1:]]


@pytest.mark.parametrize("what,new,term", SIZING_CASES, ids=[x[0] for x in SIZING_CASES])
def test_sizing_conditions_one_term_fails_alone(what, new, term, spec, tmp_path, say):
    from idealfold.sizing import measure
    text = (REPO / "idealfold/sizing/measure.py").read_text()
    old = f"TEMP_C = {measure.TEMP_C}\nVDD = {measure.VDD}\n"
    assert text.count(old) == 1
    mod = planted_copy("idealfold/sizing/measure.py", old,
                       f"TEMP_C = {new[1]}\nVDD = {new[2]}\n", what, tmp_path,
                       "idealfold.sizing._planted_measure")
    tabs = K.tables()
    tabs["sizing.measure (CORNER, TEMP_C, VDD)"] = {mod.CORNER: (mod.CORNER, mod.TEMP_C,
                                                                 mod.VDD)}
    d = K.table_differences(spec, tabs)
    assert len(d) == 1 and d[0].startswith(f"sizing.measure (CORNER, TEMP_C, VDD): tt: {term}"), d
    d = K.deck_differences(spec, {"tt": {"sizing.measure.build_deck":
                                         mod.build_deck(0.65, [1.0])}})
    assert len(d) == 1 and f"deck at tt: {term}" in d[0], d
    say(f"DAMAGE sizer conditions {what} -> caught by checks.corners (table and deck)")


def test_sizer_at_another_section_fails(spec, tmp_path):
    mod = planted_copy("idealfold/sizing/measure.py", 'CORNER = "tt"', 'CORNER = "ss"',
                       "the sizer on the ss section at 25 C, 1.8 V", tmp_path,
                       "idealfold.sizing._planted_measure")
    tabs = K.tables()
    tabs["sizing.measure (CORNER, TEMP_C, VDD)"] = {mod.CORNER: (mod.CORNER, mod.TEMP_C,
                                                                 mod.VDD)}
    assert K.table_differences(spec, tabs)
    assert K.deck_conditions(mod.build_deck(0.65, [1.0]))[0] == "ss"


def test_a_corner_list_or_table_short_of_a_corner_fails(spec, monkeypatch):
    from idealfold.checks import signoff
    monkeypatch.setattr(signoff, "CORNERS", ("tt", "ff"))
    assert any(x.startswith("checks.signoff.CORNERS") for x in K.differences(spec))
    tabs = K.tables()
    tabs["checks.bench.CORNERS"] = {c: v for c, v in B.CORNERS.items() if c != "ff"}
    assert any("corners ['tt', 'ss']" in x for x in K.table_differences(spec, tabs))


# ------------------------------------------------------------------ Liberty headers
SS_LIB = "if12t__ss_100C_1v60.lib"
HEADER_EDITS = [
    ("models comment section", 'section "ss";', 'section "tt";'),
    ("comment temperature", "   100 C, VDD 1.60 V.", "   25 C, VDD 1.60 V."),
    ("comment VDD", "   100 C, VDD 1.60 V.", "   100 C, VDD 1.80 V."),
    ("nom_temperature", "nom_temperature : 100.0;", "nom_temperature : 101.0;"),
    ("nom_voltage", "nom_voltage : 1.60;", "nom_voltage : 1.59;"),
    ("default_operating_conditions", 'default_operating_conditions : "ss_100C_1v60";',
     'default_operating_conditions : "tt_100C_1v60";'),
    ("operating_conditions", 'operating_conditions ("ss_100C_1v60")',
     'operating_conditions ("ss_025C_1v60")'),
    ("operating_conditions temperature", "        temperature : 100.0;",
     "        temperature : 99.0;"),
    ("operating_conditions voltage", "        voltage : 1.60;", "        voltage : 1.61;"),
    ("voltage_map VPWR", 'voltage_map ("VPWR", 1.60);', 'voltage_map ("VPWR", 1.80);'),
    ("voltage_map VPB", 'voltage_map ("VPB", 1.60);', 'voltage_map ("VPB", 1.59);'),
    ("library name", 'library ("if12t__ss_100C_1v60")', 'library ("if12t__tt_100C_1v60")'),
]


def _lib_copy(tmp: Path, old: str | None, new: str, what: str) -> Path:
    lib = tmp / "lib"
    lib.mkdir()
    for p in (REPO / "lib").glob("*.lib"):
        shutil.copy(p, lib / p.name)
    text = (lib / SS_LIB).read_text()
    assert text.count(old) == 1, old
    (lib / SS_LIB).write_text(f"/* {BUG[2:]}{what} */\n" + text.replace(old, new))
    return lib


@pytest.mark.parametrize("field,old,new", HEADER_EDITS, ids=[e[0] for e in HEADER_EDITS])
def test_liberty_header_one_field_fails_alone(field, old, new, spec, tmp_path, say):
    lib = _lib_copy(tmp_path, old, new, f"ss header {field} changed")
    d = K.liberty_differences(spec, lib)
    assert len(d) == 1 and f"{SS_LIB}: {field} " in d[0], d
    say(f"DAMAGE ss Liberty header {field} changed -> caught by checks.corners")


REMOVALS = [e for e in HEADER_EDITS if e[0] != "comment VDD"]   # one line with the temperature


@pytest.mark.parametrize("field,old,new", REMOVALS, ids=[e[0] for e in REMOVALS])
def test_liberty_header_field_removed_is_an_error(field, old, new, spec, tmp_path):
    line = next(l for l in (REPO / "lib" / SS_LIB).read_text().splitlines() if old in l)
    lib = _lib_copy(tmp_path, line + "\n", "", f"ss header {field} removed")
    with pytest.raises(CheckError, match=re.escape(f"0 {field} entries")):
        K.liberty_differences(spec, lib)


def test_liberty_file_missing_fails(spec, tmp_path):
    lib = _lib_copy(tmp_path, "nom_voltage", "nom_voltage", "unchanged")
    (lib / SS_LIB).unlink()
    assert any("missing" in x for x in K.liberty_differences(spec, lib))


# --------------------------------------------------------------------- garbled decks
@pytest.fixture(scope="module")
def ss_deck():
    return K.decks("ss")["checks.bench.Bench"]


GARBLED_DECKS = [
    ("no .temp", lambda t: re.sub(r"^\.temp .*\n", "", t, flags=re.M), "0 `.temp`"),
    ("two .temp", lambda t: t.replace(".temp 100.0\n", ".temp 100.0\n.temp 100.0\n"),
     "2 `.temp`"),
    ("no VDD source", lambda t: re.sub(r"^VDD vdd 0 .*\n", "", t, flags=re.M),
     "0 `VDD vdd 0 <V>`"),
    (".param vdd not the source's", lambda t: t.replace(".param vdd=1.6", ".param vdd=1.8"),
     "but the VDD source is 1.6 V"),
    ("a word for the temperature", lambda t: t.replace(".temp 100.0", ".temp hot"),
     "could not convert"),
    ("no model line", lambda t: re.sub(r"^\.include .*\n", "", t, flags=re.M),
     "0 `.lib` and 0 model `.include`"),
    ("models of another file", lambda t: re.sub(r"^\.include .*$", ".lib /nokit/models.lib ss",
                                                t, flags=re.M), "not the kit's"),
]


@pytest.mark.parametrize("what,garble,msg", GARBLED_DECKS, ids=[g[0] for g in GARBLED_DECKS])
def test_garbled_deck_is_an_error(what, garble, msg, ss_deck):
    bad = garble(ss_deck)
    assert bad != ss_deck
    with pytest.raises(CheckError, match=re.escape(msg)):
        K.deck_conditions(bad, what)


def _model_copy(ss_deck: str, tmp: Path, edit) -> str:
    inc = re.search(r"^\.include (\S+)$", ss_deck, re.M).group(1)
    dest = tmp / "models.spice"
    dest.write_text(edit(Path(inc).read_text()))
    return ss_deck.replace(inc, str(dest))


def test_model_file_of_no_section_or_of_two_is_an_error(ss_deck, tmp_path):
    fet = (K.SPICE_LIB.parent / "continuous" / "parameters_fet_ss.spice").read_text()
    tt = (K.SPICE_LIB.parent / "continuous" / "parameters_fet_tt.spice").read_text()
    deck = _model_copy(ss_deck, tmp_path, lambda t: t.replace(fet, ""))
    with pytest.raises(CheckError, match="no section"):
        K.deck_conditions(deck)
    (tmp_path / "models.spice").unlink()
    deck = _model_copy(ss_deck, tmp_path, lambda t: t + "\n" + tt)
    with pytest.raises(CheckError, match="sections "):
        K.deck_conditions(deck)


def test_lib_line_gives_its_section():
    text = (f"* x\n.lib {K.SPICE_LIB} ff\n.temp -40\nVDD vdd 0 1.95\n")
    assert K.deck_conditions(text) == ("ff", -40.0, 1.95)
