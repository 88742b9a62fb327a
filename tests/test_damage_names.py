"""The documents name the damaged copies that the tests really make.

A test prints one line `DAMAGE <what> -> caught by <check>` for each damaged copy
(conftest's `say`). A document names one as `DAMAGE <what>` in backticks. Read from the
tests' sources (every string that starts with "DAMAGE "), each line is a pattern: its
text, with each value put in at run time standing for any text that names no cell and
does not say "(planted)". So
a document that names a cell or a fault no test prints fails here, and so does a test
whose planted fault (tests/planted.py: "(planted)" in its <what>) the README leaves out.
"""
from __future__ import annotations

import ast
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests"
CELL = r"\b[a-z][a-z0-9]*_\d+\b"          # a cell's short name: nand2_1, oai211_1
HOLE = rf"(?:(?!{CELL}|\(planted\)).)+?"  # a value put in at run time: no cell name
NAMED = re.compile(r"`DAMAGE ([^`]+)`")
ARROW = " -> "


def _parts(node) -> list | None:
    """The pieces of a string expression: text, or None for a value put in at run time."""
    if isinstance(node, ast.Constant) and isinstance(node.value, str):
        return [node.value]
    if isinstance(node, ast.JoinedStr):
        return [v.value if isinstance(v, ast.Constant) else None for v in node.values]
    if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Add):
        left, right = _parts(node.left), _parts(node.right)
        return None if left is None else left + (right or [None])
    return None


def damage_lines(tree: ast.AST) -> list[tuple[ast.AST, list]]:
    """(node, pieces) of every whole string expression in `tree` that starts with
    "DAMAGE " (not the pieces of a longer one)."""
    inner = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.JoinedStr):
            inner.update(id(v) for v in n.values)
        elif isinstance(n, ast.BinOp) and isinstance(n.op, ast.Add):
            inner.update((id(n.left), id(n.right)))
    return [(n, p) for n in ast.walk(tree) if id(n) not in inner and (p := _parts(n))
            and isinstance(p[0], str) and p[0].lstrip().startswith("DAMAGE ")]


def _what(parts: list) -> list:
    """The pieces of <what>: after "DAMAGE ", up to the first literal " -> "."""
    parts = list(parts)
    parts[0] = parts[0].lstrip()[len("DAMAGE "):]
    for i, p in enumerate(parts):
        if p is not None and ARROW in p:
            return parts[:i] + [p[:p.index(ARROW)]]
    return parts


def templates() -> list[tuple[str, int, str, re.Pattern]]:
    """(file, line, text, pattern of <what>) of every DAMAGE line in tests/*.py."""
    out = []
    for path in sorted(TESTS.glob("*.py")):
        for node, parts in damage_lines(ast.parse(path.read_text(), str(path))):
            what = _what(parts)
            text = "".join("{}" if p is None else p for p in what)
            if not text.strip():
                continue                  # "DAMAGE " alone: this file's own code
            rx = "".join(HOLE if p is None else re.escape(p) for p in what)
            out.append((path.name, node.lineno, text, re.compile(rx)))
    return out


def named(path: Path) -> list[tuple[int, str]]:
    """(line, <what>) of every `DAMAGE <what>` in a document (a `\\|` in a table: |)."""
    return [(n, m.group(1).replace("\\|", "|"))
            for n, line in enumerate(path.read_text().splitlines(), 1)
            for m in NAMED.finditer(line)]


def documents() -> list[Path]:
    return [ROOT / "README.md", ROOT / "GAPS.md"] + sorted((ROOT / "reports").glob("*.md"))


def _matches(what: str, tpls) -> list:
    return [t for t in tpls if t[3].fullmatch(what)]


def test_documents_name_only_what_tests_print():
    tpls = templates()
    assert len(tpls) > 20, "the tests' DAMAGE lines were not found"
    bad = [f"{p.relative_to(ROOT)}:{n}: `DAMAGE {w}`" for p in documents()
           for n, w in named(p) if not _matches(w, tpls)]
    assert not bad, "named, but printed by no test:\n" + "\n".join(bad)


def test_readme_names_every_planted_fault():
    """Each DAMAGE line of a fault planted by tests/planted.py is named in the README."""
    readme = [w for _, w in named(ROOT / "README.md")]
    planted = [t for t in templates() if "(planted)" in t[2]]
    assert len(planted) >= 8, planted
    missing = [f"{f}:{n}: {text}" for f, n, text, rx in planted
               if not any(rx.fullmatch(w) for w in readme)]
    assert not missing, "planted, but not in the README:\n" + "\n".join(missing)


def test_planted_faults_say_so():
    """A test function that calls tests/planted.py prints DAMAGE lines with
    "(planted)" in their <what>, and at least one."""
    bad = []
    for path in sorted(TESTS.glob("test_*.py")):
        for fn in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(fn, ast.FunctionDef) or not fn.name.startswith("test_"):
                continue
            calls = any(isinstance(n, ast.Attribute) and isinstance(n.value, ast.Name)
                        and n.value.id == "planted" for n in ast.walk(fn))
            lines = [p for _, p in damage_lines(fn)]
            if calls and (not lines or not all("(planted)" in "".join(
                    x or "" for x in _what(p)) for p in lines)):
                bad.append(f"{path.name}::{fn.name}")
    assert not bad, bad


def test_ci_damage_table_names_each_row():
    """Every row of reports/ci.md's damage table names its DAMAGE line."""
    text = (ROOT / "reports" / "ci.md").read_text()
    section = text.split("## Damaged copies", 1)[1].split("\n## ", 1)[0]
    rows = [r for r in section.splitlines() if r.startswith("| ")
            and not r.startswith("| damage ")]
    assert rows
    bad = [r for r in rows if not NAMED.search(r)]
    assert not bad, bad


def test_a_wrong_cell_or_fault_is_caught(tmp_path, say):
    """The check on damaged documents: the issue-25 case (the planted jumper named in a
    cell the test does not use), a fault no test plants, a planted fault left out."""
    tpls = templates()
    for what in ("oai22_1 one li1 jumper removed in oai211_1 (planted)",
                 "oai2111_1 one li1 jumper removed (planted)",
                 "nand2_1 pins A/B swapped (planted)"):
        assert not _matches(what, tpls), what
    assert _matches("oai211_1 one li1 jumper removed (planted)", tpls)
    bad = tmp_path / "README.md"
    bad.write_text((ROOT / "README.md").read_text().replace(
        "`DAMAGE oai211_1 one li1 jumper removed (planted)`",
        "`DAMAGE oai21_1 one li1 jumper removed (planted)`"))
    names = [w for _, w in named(bad)]
    assert not all(_matches(w, tpls) for w in names)
    assert not any(rx.fullmatch(w) for w in names for f, n, t, rx in tpls
                   if t == "oai211_1 one li1 jumper removed (planted)")
    say("DAMAGE README naming the planted li1 jumper in oai21_1 -> caught by "
        "tests/test_damage_names.py: printed by no test, and oai211_1's jumper not named")
