"""Command line for the library views: `python3 -m idealfold.views <command>`.

  lef         library LEF from build/gds (default -o lib/if12t.lef); --check: regenerate
              into a temp dir, fail on any difference from -o, and check the pins
  lef-check   check a LEF's pins against the GDS (pin shapes on their labelled nets)
  liberty     characterise and write one corner (--corner tt|ss|ff) or all three (--corner
              all, -o is then a folder); --check: regenerate into a temp dir, compare with -o
  datasheets  docs/datasheets/*.md from lib/*.lib and the kit's Liberty; --check
  all         lef + liberty (three corners) + datasheets; --check compares everything
              with lib/ and docs/datasheets/; then the LEF pin check, the Liberty lint,
              the Liberty headers' corner conditions against the specification
              (idealfold.checks.corners), the accuracy gate, every delay group's
              timing_sense against the simulations (idealfold.views.sense) and the pin
              capacitance check of the files in lib/
  sta         read Liberty files in OpenSTA, fail on any warning
  lint        the Liberty lint (idealfold.views.lint): OpenSTA, Yosys, units, pg_pins, tables,
              timing_sense against each cell's function
  accuracy    the accuracy gate of one Liberty file (idealfold.views.accuracy): every arc
              re-simulated between table points, on its worst state and every state;
              then every timing_sense against the simulations (idealfold.views.sense)
  bench       characterise the three corners and print the time (nothing written)

Simulated numbers are kept in BUILD/sim (see idealfold.checks.bench): after the
sign-off, which simulates the same decks, the views read them instead of simulating.

Exit status: 0 clean, 1 differences or violations, 2 could not run.
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from ..checks._common import CheckError, differences
from .liberty import CORNER_ORDER, LIB_NAMES


def _compare(new: Path, old: Path) -> list:
    """Differences between two files or two folders (of files), as text lines."""
    out = []
    if new.is_dir():
        names = sorted({p.name for p in new.iterdir()} | ({p.name for p in old.iterdir()}
                                                         if old.is_dir() else set()))
        for n in names:
            out += _compare(new / n, old / n)
        return out
    if old.is_file() and not new.is_file():
        return [f"{old} is not generated any more"]
    return differences(old, new.read_text() if new.is_file() else "", "regenerated",
                       limit=20)


def _report(diffs: list, what: str) -> int:
    for d in diffs:
        print(d)
    if diffs:
        print(f"FAIL: {what} differ from the committed files")
        return 1
    print(f"OK: {what} identical to the committed files")
    return 0


def do_lef(a, out: Path) -> Path:
    from .lef import write_lef
    return write_lef(a.build, out, a.cells, jobs=a.jobs)


def do_liberty(a, corners: list, out_dir: Path | None = None, out_file: Path | None = None,
               last: Path = Path("lib")):
    """Characterise and write; returns ([paths], {corner: results}). last: the folder of
    the last Liberty files, where the constraint searches start."""
    from ..writers.atomic import atomic_write
    from .characterize import characterize_library
    from .liberty import liberty_text
    t = time.perf_counter()
    res = characterize_library(a.build, a.cells, corners, a.jobs, log=print, lib_dir=last)
    print(f"timing: characterised {len(corners)} corner(s) in {time.perf_counter() - t:.1f} s "
          f"({a.jobs} jobs)")
    for c in corners:   # every value is written as simulated; these are counts only
        n = sum(r.get("negative", 0) for r in res[c])
        dip = {r["name"]: r["dips"] for r in res[c] if r.get("dips")}
        print(f"{c}: {n} negative delays, {sum(dip.values())} delay/transition rows that "
              "dip as the load grows, all written as simulated"
              + (" (rows that dip: " + ", ".join(f"{k} {v}" for k, v in dip.items()) + ")"
                 if dip else ""))
    paths = []
    for c in corners:
        p = out_file if out_file is not None else out_dir / f"{LIB_NAMES[c]}.lib"
        with atomic_write(p) as tmp:
            tmp.write_text(liberty_text(res[c], c))
        paths.append(p)
    return paths, res


def cmd_lef(a) -> int:
    from .lef import check_lef
    out = Path(a.out)
    if not a.check:
        print(do_lef(a, out))
        errs = check_lef(out, Path(a.build, "gds"))
    else:
        with tempfile.TemporaryDirectory(prefix="idf_lef_") as tmp:
            new = do_lef(a, Path(tmp) / out.name)
            rc = _report(_compare(new, out), "LEF")
            errs = check_lef(out, Path(a.build, "gds")) if out.is_file() else []
            if rc:
                return rc
    for e in errs:
        print("FAIL", e)
    print("LEF pin check:", "clean" if not errs else f"{len(errs)} errors")
    return 1 if errs else 0


def cmd_lef_check(a) -> int:
    from .lef import check_lef
    errs = check_lef(a.lef, Path(a.build, "gds"))
    for e in errs:
        print("FAIL", e)
    print("LEF pin check:", "clean" if not errs else f"{len(errs)} errors")
    return 1 if errs else 0


def cmd_liberty(a) -> int:
    corners = list(CORNER_ORDER) if a.corner == "all" else [a.corner]
    out = Path(a.out) if a.out else (Path("lib") if a.corner == "all"
                                     else Path("lib") / f"{LIB_NAMES[a.corner]}.lib")
    if not a.check:
        if a.corner == "all":
            paths, _ = do_liberty(a, corners, out_dir=out)
        else:
            paths, _ = do_liberty(a, corners, out_file=out)
        for p in paths:
            print(p)
        return 0
    with tempfile.TemporaryDirectory(prefix="idf_lib_") as tmp:
        if a.corner == "all":
            do_liberty(a, corners, out_dir=Path(tmp))
            diffs = []
            for c in corners:
                n = f"{LIB_NAMES[c]}.lib"
                diffs += _compare(Path(tmp) / n, out / n)
        else:
            new = do_liberty(a, corners, out_file=Path(tmp) / out.name)[0][0]
            diffs = _compare(new, out)
        return _report(diffs, "Liberty files")


def cmd_datasheets(a) -> int:
    from .datasheet import write_datasheets
    out = Path(a.out)
    if not a.check:
        for p in write_datasheets(a.lib_dir, out, a.cells):
            print(p)
        return 0
    with tempfile.TemporaryDirectory(prefix="idf_ds_") as tmp:
        write_datasheets(a.lib_dir, Path(tmp), a.cells)
        return _report(_compare(Path(tmp), out), "datasheets")


def cmd_all(a) -> int:
    from .datasheet import write_datasheets
    from .lef import check_lef
    lib, docs = Path(a.lib_dir), Path(a.docs)
    t = time.perf_counter()
    with tempfile.TemporaryDirectory(prefix="idf_views_") as tmp:
        tmp = Path(tmp)
        target_lib = tmp / "lib" if a.check else lib
        target_docs = tmp / "docs" if a.check else docs
        target_lib.mkdir(parents=True, exist_ok=True)
        lef = do_lef(a, target_lib / "if12t.lef")
        libs, res = do_liberty(a, list(CORNER_ORDER), out_dir=target_lib, last=lib)
        write_datasheets(target_lib, target_docs, a.cells)
        errs = check_lef(lef, Path(a.build, "gds"))
        for e in errs:
            print("FAIL", e)
        print("LEF pin check:", "clean" if not errs else f"{len(errs)} errors")
        rc = 0
        if a.check:
            diffs = []
            for p in [lef] + libs:
                diffs += _compare(p, lib / p.name)
            diffs += _compare(target_docs, docs)
            rc = _report(diffs, "lib/ and docs/datasheets/")
    # the files in lib/ (committed, or just written): lint, then the accuracy gate
    committed = [lib / f"{LIB_NAMES[c]}.lib" for c in CORNER_ORDER]
    missing = [p for p in committed if not p.is_file()]
    lint_rc = _lint(committed) if not missing else 1
    lint_rc |= _corner_headers(lib) if not missing else 1
    gate_rc = 1 if missing else 0
    if not missing:
        from .accuracy import gate_rows
        t_gate = time.perf_counter()
        texts = {c: p.read_text() for c, p in zip(CORNER_ORDER, committed)}
        by_corner = gate_rows(texts, res, a.jobs, Path(a.build).resolve() / "sim")
        for c, p in zip(CORNER_ORDER, committed):
            gate_rc |= _gate_report(p, by_corner[c], c)
        print(f"timing: accuracy gate {time.perf_counter() - t_gate:.1f} s ({a.jobs} jobs)")
        t_sense = time.perf_counter()
        for c, p in zip(CORNER_ORDER, committed):
            gate_rc |= _sense(p, texts[c], res[c])
        print(f"timing: timing_sense against the simulation "
              f"{time.perf_counter() - t_sense:.1f} s")
        gate_rc |= _pincheck(a, lib, res)
    for p in missing:
        print(f"FAIL missing {p}")
    print(f"timing: views in {time.perf_counter() - t:.1f} s ({a.jobs} jobs)")
    return 1 if (rc or errs or lint_rc or gate_rc or missing) else 0


def _pincheck(a, lib: Path, res: dict) -> int:
    """Every input's capacitance in lib/ against a bench of its own, every state
    (idealfold.views.pincheck), and the characterisation's stimuli (res); the failures
    and a summary line printed."""
    from .pincheck import check, summary
    t = time.perf_counter()
    rs, fails = check(lib, a.build, a.cells, list(CORNER_ORDER), a.jobs, res)
    for c, r in fails:
        print("FAIL pin capacitance", c, r.text())
    print(f"{summary(rs, fails)} ({time.perf_counter() - t:.1f} s)")
    return 1 if fails else 0


def _corner_headers(lib: Path) -> int:
    """Each Liberty header's conditions against the specification's corner lines
    (idealfold.checks.corners)."""
    from ..checks.corners import liberty_differences, read_spec, report
    return report(liberty_differences(read_spec(), lib))


def _lint(paths: list) -> int:
    from .lint import lint
    t = time.perf_counter()
    probs = lint(paths)
    for p in probs:
        print("FAIL", p)
    print(f"Liberty lint of {len(paths)} files: "
          + ("clean" if not probs else f"{len(probs)} problems")
          + f" ({time.perf_counter() - t:.1f} s)")
    _sense_counts(paths)
    return 1 if probs else 0


def _sense_counts(paths: list) -> None:
    """One line per file: the delay groups whose timing_sense the lint's function term
    (idealfold.views.sense, part of the lint above, which printed its failures) judged."""
    from .sense import function_report
    for p in paths:
        try:
            print(function_report(p)[0][-1])
        except (OSError, ValueError, IndexError, KeyError):
            pass      # an unreadable file is already a lint problem


def _sense(path: Path, text: str, results: list) -> int:
    """Every delay group's timing_sense in a Liberty text against the senses the
    characterisation's simulations show (idealfold.views.sense); failures and a count
    printed."""
    from .sense import report, sim_rows
    lines, fails = report(sim_rows(text, results), path)
    for l in lines:
        print(l)
    return 1 if fails else 0


def _gate(path: Path, results: list, corner: str, states: bool = False, jobs: int = 1,
          cache=None) -> int:
    from .accuracy import rows
    return _gate_report(path, rows(path.read_text(), results, jobs, cache), corner, states)


def _gate_report(path: Path, rs: list, corner: str, states: bool = False) -> int:
    from .accuracy import report
    lines, fails = report(rs, corner, states=states)
    print(f"accuracy gate of {path}:")
    for l in lines:
        print(l)
    return 1 if fails else 0


def cmd_sta(a) -> int:
    from .liberty import sta_check
    try:
        out = sta_check(a.lib)
    except RuntimeError as e:
        print("FAIL", e)
        return 1
    n = [l for l in out.splitlines() if l.startswith("IDF_CELLS")]
    print(f"OpenSTA read {len(a.lib)} Liberty file(s) with no warnings"
          + (f" ({n[0].split()[1]} cells)" if n else ""))
    return 0


def cmd_lint(a) -> int:
    return _lint([Path(p) for p in a.lib])


def cmd_accuracy(a) -> int:
    from .characterize import characterize_library
    res = characterize_library(a.build, a.cells, [a.corner], a.jobs, log=lambda *_: None)
    rc = _gate(Path(a.lib), res[a.corner], a.corner, states=a.states, jobs=a.jobs,
               cache=Path(a.build).resolve() / "sim")
    return rc | _sense(Path(a.lib), Path(a.lib).read_text(), res[a.corner])


def cmd_bench(a) -> int:
    import resource
    from .characterize import characterize_library
    t = time.perf_counter()
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = characterize_library(a.build, a.cells, list(CORNER_ORDER), a.jobs,
                               log=lambda *_: None)
    dt = time.perf_counter() - t
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    n = sum(len(v) for v in res.values())
    cpus = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    load = os.getloadavg()[0] if hasattr(os, "getloadavg") else float("nan")
    print(f"timing: characterised {n} cell corners (tt, ss, ff) in {dt:.1f} s wall, "
          f"{cpu:.1f} s CPU (workers and ngspice), {a.jobs} jobs on {cpus} CPUs, "
          f"load average {load:.1f}")
    return 0


def main(argv=None) -> int:
    jobs = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 2)
    ap = argparse.ArgumentParser(prog="python3 -m idealfold.views",
                                 description=__doc__.splitlines()[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter,
                                 epilog="\n".join(__doc__.splitlines()[2:]))
    sub = ap.add_subparsers(dest="cmd", required=True)

    def common(p, build=True):
        if build:
            p.add_argument("--build", default="build", help="folder with gds/ (default build)")
        p.add_argument("--cells", default="cells", help="cell netlists (default cells)")
        p.add_argument("-j", "--jobs", type=int, default=jobs)

    p = sub.add_parser("lef")
    common(p)
    p.add_argument("-o", "--out", default="lib/if12t.lef")
    p.add_argument("--check", action="store_true")
    p.set_defaults(func=cmd_lef)
    p = sub.add_parser("lef-check")
    common(p)
    p.add_argument("--lef", default="lib/if12t.lef")
    p.set_defaults(func=cmd_lef_check)
    p = sub.add_parser("liberty")
    common(p)
    p.add_argument("--corner", default="all", choices=list(CORNER_ORDER) + ["all"])
    p.add_argument("-o", "--out", help="file (one corner) or folder (all); default lib/")
    p.add_argument("--check", action="store_true")
    p.set_defaults(func=cmd_liberty)
    p = sub.add_parser("datasheets")
    common(p, build=False)
    p.add_argument("--lib-dir", default="lib")
    p.add_argument("-o", "--out", default="docs/datasheets")
    p.add_argument("--check", action="store_true")
    p.set_defaults(func=cmd_datasheets)
    p = sub.add_parser("all")
    common(p)
    p.add_argument("--lib-dir", default="lib")
    p.add_argument("--docs", default="docs/datasheets")
    p.add_argument("--check", action="store_true")
    p.set_defaults(func=cmd_all)
    p = sub.add_parser("sta")
    p.add_argument("lib", nargs="+")
    p.set_defaults(func=cmd_sta)
    p = sub.add_parser("lint")
    p.add_argument("lib", nargs="+")
    p.set_defaults(func=cmd_lint)
    p = sub.add_parser("accuracy")
    common(p)
    p.add_argument("--lib", required=True)
    p.add_argument("--corner", default="tt", choices=list(CORNER_ORDER))
    p.add_argument("--states", action="store_true", help="print every when-arc row too")
    p.set_defaults(func=cmd_accuracy)
    p = sub.add_parser("bench")
    common(p)
    p.set_defaults(func=cmd_bench)
    a = ap.parse_args(argv)
    try:
        return a.func(a)
    except (CheckError, RuntimeError, ValueError, OSError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
