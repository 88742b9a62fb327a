"""The CI rules themselves, each shown to catch its damaged case:
- tests/_ci_rules.py: under CI=true a skip fails and nothing is deselected;
- .ci/run: GAPS.md printed at the end, a release tag with a row fails, a run that
  changes the checkout fails;
- GAPS.md: its measured cell-width figure recomputed from the LEFs;
- `make tools`: each missing tool, kit or ORFS named with how to set it.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import _ci_rules
import conftest

REPO = Path(__file__).resolve().parents[1]
TESTS = REPO / "tests"


# ----------------------------------------------------------------- no skip under CI
SKIPPING = """
import shutil
import pytest

def test_runs():
    assert True

@pytest.mark.skipif(not shutil.which("no-such-tool-idf"), reason="no-such-tool-idf missing")
def test_needs_a_tool():
    pass

def test_skips_itself():
    pytest.skip("a view is missing")
"""


def _pytest(where: Path, ci: str | None, *args: str) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k not in ("CI", "PYTEST_ADDOPTS")}
    if ci is not None:
        env["CI"] = ci
    env["PYTHONPATH"] = str(TESTS)
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "_ci_rules", "-p",
                           "no:cacheprovider", "-p", "no:xdist", "--rootdir", str(where),
                           "-c", os.devnull, str(where), *args],
                          capture_output=True, text=True, env=env, cwd=where)


def test_conftest_loads_the_ci_rules():
    for hook in ("pytest_configure", "pytest_runtest_makereport", "pytest_make_collect_report"):
        assert getattr(conftest, hook) is getattr(_ci_rules, hook), hook


def test_skip_is_a_failure_under_ci(tmp_path):
    (tmp_path / "test_x.py").write_text(SKIPPING)
    p = _pytest(tmp_path, None)
    assert p.returncode == 0 and "1 passed, 2 skipped" in p.stdout, p.stdout
    p = _pytest(tmp_path, "true")
    out = p.stdout + p.stderr
    # a skip in setup (skipif) is reported as an error, one in the test as a failure
    assert p.returncode == 1 and "1 failed, 1 passed, 1 error" in out, out
    assert "skipped under CI=true" in out and "no-such-tool-idf missing" in out
    assert "a view is missing" in out


def test_module_skip_is_a_failure_under_ci(tmp_path):
    (tmp_path / "test_m.py").write_text(
        "import pytest\npytest.importorskip('no_such_module_idf')\n\ndef test_a():\n    pass\n")
    assert "1 skipped" in _pytest(tmp_path, None).stdout
    p = _pytest(tmp_path, "true")
    assert p.returncode != 0 and "skipped under CI=true" in p.stdout + p.stderr, p.stdout


@pytest.mark.parametrize("args", [("-m", "not slow"), ("-k", "runs"),
                                  ("--deselect", "test_x.py::test_runs")])
def test_deselection_refused_under_ci(tmp_path, args):
    (tmp_path / "test_x.py").write_text("def test_runs():\n    pass\n")
    assert _pytest(tmp_path, None, *args).returncode in (0, 5)
    p = _pytest(tmp_path, "true", *args)
    assert p.returncode == 4 and "no test may be deselected" in p.stderr, p.stderr


# ----------------------------------------------------------------- .ci/run and GAPS.md
ROW = "| a figure | <= 1 | 2 | issue 0 |\n"
HEAD = "# Figures not yet met\n\n| what | goal | measured | issue or reason |\n|---|---|---|---|\n"


def _git(repo: Path, *args: str) -> None:
    subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *args], cwd=repo,
                   check=True, capture_output=True)


def _checkout(tmp: Path, gaps: str) -> Path:
    """A git checkout holding .ci/ and GAPS.md, committed."""
    repo = tmp / "repo"
    shutil.copytree(REPO / ".ci", repo / ".ci")
    (repo / "GAPS.md").write_text(gaps)
    _git(repo, "init", "-q")
    _git(repo, "add", ".")
    _git(repo, "commit", "-q", "-m", "c")
    return repo


def _ci_run(repo: Path, cmd: str = "true") -> subprocess.CompletedProcess:
    env = dict(os.environ, CI="true", IDEALFOLD_CI_CMD=cmd)
    return subprocess.run(["bash", ".ci/run"], cwd=repo, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def test_ci_prints_gaps_and_refuses_a_release_with_a_row(tmp_path, say):
    repo = _checkout(tmp_path, HEAD + ROW)
    p = _ci_run(repo)
    assert p.returncode == 0, p.stdout + p.stderr
    assert ROW.strip() in p.stdout and "no release tag on HEAD, 1 row(s)" in p.stdout
    assert "timing: total" in p.stdout.splitlines()[-1]
    _git(repo, "tag", "v1.0")
    p = _ci_run(repo)
    assert p.returncode == 1 and "release tag v1.0 on HEAD while GAPS.md holds 1 row" \
        in p.stdout, p.stdout
    say("DAMAGE release tag v1.0 on HEAD with a row in GAPS.md -> caught by .ci/run "
        "(.ci/gaps.py): exit 1")


def test_ci_release_without_rows_passes_and_bad_gaps_fails(tmp_path):
    repo = _checkout(tmp_path, HEAD)
    _git(repo, "tag", "v1.0")
    p = _ci_run(repo)
    assert p.returncode == 0 and "release v1.0, 0 row(s)" in p.stdout, p.stdout
    (repo / "GAPS.md").write_text("no table here\n")
    _git(repo, "commit", "-q", "-am", "no table")
    assert _ci_run(repo).returncode == 1


def test_ci_fails_a_run_that_changes_the_checkout(tmp_path, say):
    repo = _checkout(tmp_path, HEAD)
    p = _ci_run(repo, "echo changed >> GAPS.md")
    assert p.returncode == 1 and "the run changed the checkout" in p.stdout, p.stdout
    assert "M GAPS.md" in p.stdout
    p = _ci_run(_checkout(tmp_path / "b", HEAD), "touch stray.md")
    assert p.returncode == 1 and "?? stray.md" in p.stdout, p.stdout
    say("DAMAGE a run that rewrites a tracked file (or leaves a stray one) -> caught by "
        ".ci/run: the run changed the checkout")


def test_gaps_width_figure_is_measured():
    """The width figures recomputed from the LEFs (idealfold.views.density, with the
    kit cell the datasheets pair with each of ours): over the logic cells of issue 13
    the goal is met and must stay met; over every pair, GAPS.md holds the figure
    while it is above the goal."""
    from idealfold.views.density import GOAL_GEOMEAN, MAX_RATIO, geomean, rows
    rs = [r for r in rows(REPO / "lib" / "if12t.lef", None, REPO / "cells") if r["kit"]]
    logic = [r["ratio"] for r in rs if r["logic"]]
    assert len(logic) == 25 and len(rs) == 45
    assert geomean(logic) <= GOAL_GEOMEAN and max(r["ratio"] for r in rs) <= MAX_RATIO
    g_all = geomean(r["ratio"] for r in rs)
    row = next((l for l in (REPO / "GAPS.md").read_text().splitlines()
                if l.startswith("| cell width over every cell paired")), None)
    if g_all <= GOAL_GEOMEAN:
        assert row is None, "met: the row must go"
    else:
        assert row and f"{g_all:.3f}x" in row.split("|")[3] and "45 pairs" in row, (g_all, row)


# ----------------------------------------------------------------- make tools
def _make_tools(**env) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "-s", "--no-print-directory", "tools"] +
                          [f"{k}={v}" for k, v in env.items()], cwd=REPO,
                          capture_output=True, text=True)


def test_make_tools_names_what_is_missing(tmp_path, say):
    p = _make_tools()
    assert p.returncode == 0 and "all there" in p.stdout, p.stdout + p.stderr
    # /usr/local/bin left off PATH: the tools installed there are missing
    p = _make_tools(PATH="/usr/bin:/bin")
    gone = [t for t in ("magic", "netgen", "ngspice", "yosys", "sta", "openroad")
            if not shutil.which(t, path="/usr/bin:/bin")]
    assert p.returncode != 0 and gone
    for t in gone:
        assert f"tools: missing {t}: not on PATH" in p.stderr, (t, p.stderr)
    p = _make_tools(PDK_ROOT=tmp_path, FLOW_HOME=tmp_path)
    assert p.returncode != 0
    assert f"no {tmp_path}/sky130A/libs.tech (set PDK_ROOT" in p.stderr, p.stderr
    assert f"no {tmp_path}/Makefile (set FLOW_HOME" in p.stderr, p.stderr
    say(f"DAMAGE {', '.join(gone)} off PATH, PDK_ROOT and FLOW_HOME wrong -> caught by "
        "make tools: each named with how to set it")
