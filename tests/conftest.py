"""Shared by every test: the CI rules, the lines a test reports, the built library.

- tests/_ci_rules.py: under CI=true a skip is a failure and nothing is deselected.
- `say(line)`: a line for the end of the run (`DAMAGE <what> -> caught by <check>`).
  It travels with the test's report, so it is printed also when the tests run in
  several processes (pytest -n, pytest-xdist), whose own output is not shown.
- `library_build`: a build folder (gds/) with every cell of cells/. `make` runs
  pytest after `make cells` and passes that build as IDEALFOLD_BUILD (its log must
  say `exit 0`); without it the cells are generated once into a temporary folder.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from _ci_rules import (pytest_configure, pytest_make_collect_report,  # noqa: F401 (hooks)
                       pytest_runtest_makereport)

REPO = Path(__file__).resolve().parents[1]
_SAID: list[str] = []     # lines from say(), in the order the reports arrived


@pytest.fixture
def say(request):
    return lambda line: request.node.user_properties.append(("say", line))


def pytest_runtest_logreport(report):
    if report.when == "teardown":      # its user_properties hold every phase's lines
        _SAID.extend(v for k, v in report.user_properties if k == "say")


def pytest_terminal_summary(terminalreporter):
    if _SAID:
        terminalreporter.section("reported by the tests")
        for line in _SAID:
            terminalreporter.write_line(line)


@pytest.fixture(scope="session")
def library_build(tmp_path_factory) -> Path:
    given = os.environ.get("IDEALFOLD_BUILD")
    if given:
        b = Path(given).resolve()
        log = b / "build.log"
        if not log.is_file() or "exit 0" not in log.read_text().splitlines():
            pytest.fail(f"IDEALFOLD_BUILD={given}: {log} is missing or does not end in "
                        "`exit 0` (run `make cells`)")
        return b
    out = tmp_path_factory.mktemp("library")
    subprocess.run([sys.executable, "-m", "idealfold", "build", "--cells", str(REPO / "cells"),
                    "-o", str(out)], check=True, capture_output=True, cwd=REPO)
    return out
