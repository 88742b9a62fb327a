"""The committed copies of the outside cases (tests/cases/outside/) equal the originals
in shared/cases/ beside the checkout. Outside CI a missing shared/ is a skip; under
CI=true (tests/_ci_rules.py) that skip is a failure."""
from __future__ import annotations

from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
COPIES = REPO / "tests" / "cases" / "outside"
SHARED = REPO.parent / "shared" / "cases"
CASES = sorted(p.name for p in COPIES.iterdir() if p.is_dir())


def test_every_case_has_a_copy():
    assert CASES == ["c-fa28", "c-kitcopy", "c-lvs-ports", "c-negdelay", "c-pincap", "c-sense",
                     "c-ssref"]


@pytest.mark.parametrize("case", CASES)
def test_copy_equals_shared(case):
    orig = SHARED / case
    if not orig.is_dir():
        pytest.skip(f"no {orig} (shared/ is beside the checkout in CI)")
    mine = {p.relative_to(COPIES / case): p.read_bytes()
            for p in (COPIES / case).rglob("*") if p.is_file()}
    theirs = {p.relative_to(orig): p.read_bytes() for p in orig.rglob("*") if p.is_file()}
    assert sorted(mine) == sorted(theirs), f"{case}: files differ from {orig}"
    bad = [str(k) for k in mine if mine[k] != theirs[k]]
    assert not bad, f"{case}: {bad} differ from {orig}"
