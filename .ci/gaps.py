#!/usr/bin/env python3
"""Print GAPS.md (the figures not yet met) and refuse a release while it holds a row.

    python3 .ci/gaps.py [--repo DIR]

A row is a line of the table after its header and separator lines. A release is a
tag `v*` on HEAD (`git tag --points-at HEAD`). Exit 0: printed (no release, or a
release with no row); 1: a release tag while GAPS.md holds a row; 2: no GAPS.md, no
table in it, or not a git checkout.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path


def gap_rows(text: str) -> list[str]:
    table = [l for l in text.splitlines() if l.lstrip().startswith("|")]
    if len(table) < 2 or set(table[1].replace("|", "").strip()) - set("-: "):
        raise ValueError("no table with a header and a |---| line")
    return [l for l in table[2:] if l.strip("| ")]


def release_tags(repo: Path) -> list[str]:
    p = subprocess.run(["git", "tag", "--points-at", "HEAD"], cwd=repo,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"git tag --points-at HEAD in {repo}: {p.stderr.strip()}")
    return [t for t in p.stdout.split() if t.startswith("v")]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--repo", type=Path, default=Path(__file__).resolve().parents[1])
    a = ap.parse_args(argv)
    gaps = a.repo / "GAPS.md"
    try:
        text = gaps.read_text()
        rows = gap_rows(text)
        tags = release_tags(a.repo)
    except (OSError, ValueError, RuntimeError) as e:
        print(f"gaps: ERROR {gaps}: {e}", file=sys.stderr)
        return 2
    print(f"---- {gaps.name}: {len(rows)} figure(s) not yet met ----")
    print(text.rstrip())
    if tags and rows:
        print(f"gaps: FAIL: release tag {', '.join(tags)} on HEAD while {gaps.name} "
              f"holds {len(rows)} row(s): meet them or do not tag a release")
        return 1
    print(f"gaps: {'release ' + ', '.join(tags) if tags else 'no release tag on HEAD'}, "
          f"{len(rows)} row(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
