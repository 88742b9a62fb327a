"""pytest plugin: under CI (CI=true) nothing is skipped or deselected.

A test that skips (pytest.skip, skipif, importorskip, a skipping fixture) or is
xfailed is reported as FAILED with its reason, and so is a module that skips at
collection; -m, -k and --deselect stop the run before it starts. Outside CI a skip
stays a skip (a developer without a tool still gets the other tests).
Loaded by tests/conftest.py; tests/test_ci.py runs it on a test file of its own.
"""
from __future__ import annotations

import os

import pytest


def under_ci() -> bool:
    return os.environ.get("CI", "").strip().lower() in ("true", "1", "yes")


def pytest_configure(config):
    if not under_ci():
        return
    opt = config.option
    used = [f"{flag} {val!r}" for flag, val in (("-m", getattr(opt, "markexpr", "")),
                                                 ("-k", getattr(opt, "keyword", ""))) if val]
    used += [f"--deselect {d}" for d in (getattr(opt, "deselect", None) or [])]
    if used:
        raise pytest.UsageError("CI=true: no test may be deselected, but the command line "
                                "has " + ", ".join(used))


def _as_failure(rep) -> None:
    if isinstance(rep.longrepr, tuple):       # (file, line, "Skipped: reason")
        why = rep.longrepr[2]
    else:
        why = getattr(rep, "wasxfail", "") or str(rep.longrepr)
    rep.outcome = "failed"
    rep.longrepr = f"skipped under CI=true, which is a failure (a missing tool or file): {why}"
    if hasattr(rep, "wasxfail"):
        del rep.wasxfail


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    rep = yield
    if under_ci() and rep.skipped:
        _as_failure(rep)
    return rep


@pytest.hookimpl(wrapper=True)
def pytest_make_collect_report(collector):
    rep = yield
    if under_ci() and rep.skipped:
        _as_failure(rep)
    return rep
