"""Not a kit cell: KLayout XOR of diff/poly/li1/met1 between our cells and every kit std cell.

A pair (our cell, kit cell) is *equal* when the XORs of diff (65/20), poly (66/20),
li1 (67/20) and met1 (68/20) are all empty, for some placement of our cell:

* orientations: all 8 (r0, r90, r180, r270, mx, my, and the two diagonal mirrors);
* placement: the lower-left of the bounding box of the four layers (after the
  orientation) is moved onto that of the kit cell. This catches a copy at any
  shift, including an unshifted copy at the kit cell's origin (if two cells are
  equal at the same origin, their bounding boxes are equal too, so the shift is 0).

Pre-filter (exact, it cannot hide an equal pair): per layer, the merged area and the
bounding-box size (w, h; swapped for the 90-degree orientations) are invariant under
translation, mirroring and rotation, so a pair whose values differ cannot be equal in
any orientation or placement. Only survivors are XORed.

Each of our cells is flattened per layer; so is each kit cell (every cell in the
library GDS, with its subcells). Cells with none of the four layers are never
counted as equal (nothing to compare).

One worker process per library (a Python that has `klayout.db`, e.g. /usr/bin/python3),
running in parallel. The worker is this file run as a script: it imports nothing from
the package.

CLI: `python3 -m idealfold.checks.kit_xor --build build` (uses build/gds/*.gds);
exit 0 no equal pair, 1 an equal pair, 2 the check could not run.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

LAYERS = ((65, 20), (66, 20), (67, 20), (68, 20))
LAYER_NAMES = ("diff", "poly", "li1", "met1")


# --------------------------------------------------------------------------- worker
# (runs under a Python with klayout.db; no package imports)

def _cell_regions(layout, cell, db):
    """Merged Region per layer (flattened), in the layout's DBU."""
    regs = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        if li is None:
            regs.append(db.Region())
        else:
            r = db.Region(cell.begin_shapes_rec(li))
            r.merge()
            regs.append(r)
    return regs


def _sig(regs, swap=False):
    """Per-layer (area, w, h): invariant under translation/mirror (w, h swap under r90)."""
    out = []
    for r in regs:
        if r.is_empty():
            out.append((0, 0, 0))
            continue
        b = r.bbox()
        w, h = b.width(), b.height()
        out.append((r.area(), h, w) if swap else (r.area(), w, h))
    return tuple(out)


def _union_bbox(regs, db):
    b = db.Box()
    for r in regs:
        if not r.is_empty():
            b = b + r.bbox()
    return b


def _worker(lib_gds: str, ours: list[str], out_json: str, no_filter: bool = False) -> None:
    import klayout.db as db

    t0 = time.perf_counter()
    kit = db.Layout()
    kit.read(lib_gds)
    kdbu = kit.dbu

    # our cells: every top cell of each GDS, scaled to the kit's DBU if needed
    our = []  # (name, {rot_code: (sig, regs, bbox)})
    for g in ours:
        ly = db.Layout()
        ly.read(g)
        scale = ly.dbu / kdbu
        for top in ly.top_cells():
            regs = _cell_regions(ly, top, db)
            if abs(scale - 1) > 1e-12:
                t = db.ICplxTrans(scale)
                regs = [r.transformed(t) for r in regs]
            if all(r.is_empty() for r in regs):
                continue
            variants = {}
            for code in range(8):  # r0, r90, r180, r270, m0, m45, m90, m135
                tr = db.Trans(code % 4, code >= 4, 0, 0)
                rr = [r.transformed(tr) for r in regs]
                variants[code] = (_sig(regs, swap=code in (1, 3, 5, 7)), rr,
                                  _union_bbox(rr, db))
            our.append((top.name, variants))

    n_kit = compared = xored = 0
    filtered = 0
    equal = []
    for kc in kit.each_cell():
        kregs = _cell_regions(kit, kc, db)
        if all(r.is_empty() for r in kregs):
            continue
        n_kit += 1
        ksig = _sig(kregs)
        kbox = _union_bbox(kregs, db)
        for name, variants in our:
            compared += 1
            hit = None
            any_pass = False
            for code, (sig, rr, box) in variants.items():
                if sig != ksig and not no_filter:
                    continue
                any_pass = True
                xored += 1
                d = db.Trans(kbox.left - box.left, kbox.bottom - box.bottom)
                if all((a.transformed(d) ^ b).is_empty() for a, b in zip(rr, kregs)):
                    hit = (str(db.Trans(code % 4, code >= 4, 0, 0)).split()[0],
                           [d.disp.x * kdbu, d.disp.y * kdbu])
                    break
            if not any_pass:
                filtered += 1
            if hit:
                equal.append({"ours": name, "kit": kc.name, "orient": hit[0],
                              "shift_um": hit[1]})
    res = {"lib_gds": lib_gds, "our_cells": len(our), "kit_cells": n_kit,
           "pairs": compared, "pairs_filtered": filtered, "xors": xored,
           "pairs_xored": compared - filtered, "equal": equal,
           "seconds": time.perf_counter() - t0}
    Path(out_json).write_text(json.dumps(res))


# --------------------------------------------------------------------------- driver

def _pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def std_cell_libs(kit: Path | None = None) -> dict[str, Path]:
    """{library: gds} for every standard-cell library (libs.ref/*_sc_*/gds/<lib>.gds)."""
    ref = (kit or _pdk_root()) / "libs.ref"
    out = {}
    for d in sorted(ref.glob("*_sc_*")):
        g = d / "gds" / f"{d.name}.gds"
        if g.is_file():
            out[d.name] = g
    return out


def klayout_python() -> str:
    """A Python interpreter that can import klayout.db."""
    for exe in (sys.executable, "/usr/bin/python3"):
        try:
            if subprocess.run([exe, "-c", "import klayout.db"], capture_output=True,
                              timeout=60).returncode == 0:
                return exe
        except (OSError, subprocess.TimeoutExpired):
            pass
    from ._common import CheckError
    raise CheckError("no Python with klayout.db (tried the current one and /usr/bin/python3)")


def kit_xor(our_gds: list[str | Path], libs: list[str] | None = None,
            timeout: int = 1200, no_filter: bool = False) -> dict:
    """Run one worker per library in parallel; return the per-library results and totals.

    no_filter=True XORs every pair in every orientation (slow; to audit the pre-filter).
    """
    import tempfile
    from ._common import CheckError

    our_gds = [str(Path(g).resolve()) for g in our_gds]
    if not our_gds:
        raise CheckError("no GDS of our cells")
    all_libs = std_cell_libs()
    if not all_libs:
        raise CheckError(f"no standard-cell libraries under {_pdk_root() / 'libs.ref'}")
    if libs:
        missing = [l for l in libs if l not in all_libs]
        if missing:
            raise CheckError(f"no such libraries: {missing} (have {sorted(all_libs)})")
        all_libs = {l: all_libs[l] for l in libs}
    py = klayout_python()
    t0 = time.perf_counter()
    with tempfile.TemporaryDirectory(prefix="idf_kxor_") as tmp:
        lst = Path(tmp) / "ours.json"
        lst.write_text(json.dumps(our_gds))
        procs = {}
        for lib, gds in all_libs.items():
            out = Path(tmp) / f"{lib}.json"
            p = subprocess.Popen([py, str(Path(__file__).resolve()), "--worker", str(gds),
                                  str(lst), str(out)] + (["--no-filter"] if no_filter else []),
                                 stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
            procs[lib] = (p, out)
        results = {}
        errors = []
        for lib, (p, out) in procs.items():
            try:
                log, _ = p.communicate(timeout=max(1, timeout - (time.perf_counter() - t0)))
            except subprocess.TimeoutExpired:
                p.kill()
                p.communicate()
                errors.append(f"{lib}: timed out")
                continue
            if p.returncode != 0 or not out.is_file():
                errors.append(f"{lib}: worker exited {p.returncode}: {log[-1500:]}")
                continue
            results[lib] = json.loads(out.read_text())
        if errors:
            raise CheckError("; ".join(errors))
    n_ours = {r["our_cells"] for r in results.values()}
    if len(n_ours) != 1 or n_ours == {0}:
        raise CheckError(f"workers read {n_ours} of our cells from {len(our_gds)} GDS")
    for lib, r in results.items():
        if r["kit_cells"] == 0:
            raise CheckError(f"{lib}: no kit cell with diff/poly/li1/met1 read")
    return {"libs": results, "our_cells": n_ours.pop(),
            "pairs": sum(r["pairs"] for r in results.values()),
            "pairs_xored": sum(r["pairs_xored"] for r in results.values()),
            "xors": sum(r["xors"] for r in results.values()),
            "equal": [dict(e, lib=l) for l, r in results.items() for e in r["equal"]],
            "seconds": time.perf_counter() - t0}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build", help="build folder (uses <build>/gds/*.gds)")
    ap.add_argument("--lib", action="append", help="only this library (repeatable)")
    ap.add_argument("--json", help="also write the full result here")
    ap.add_argument("--no-filter", action="store_true",
                    help="XOR every pair in all 8 orientations (audit the pre-filter)")
    a = ap.parse_args(argv)
    from ._common import CheckError
    gds = sorted((Path(a.build) / "gds").glob("*.gds"))
    if not gds:
        raise CheckError(f"no GDS in {Path(a.build) / 'gds'}")
    r = kit_xor(gds, a.lib, no_filter=a.no_filter)
    print(f"our cells: {r['our_cells']} ({len(gds)} GDS)")
    for lib, lr in sorted(r["libs"].items()):
        print(f"{lib}: {lr['kit_cells']} kit cells, {lr['pairs']} pairs, "
              f"{lr['pairs_xored']} fully XORed ({lr['xors']} orientation XORs), "
              f"{len(lr['equal'])} equal, {lr['seconds']:.2f} s")
    for e in r["equal"]:
        print(f"EQUAL: {e['ours']} == {e['lib']}/{e['kit']} ({e['orient']}, "
              f"shift {e['shift_um'][0]:.3f},{e['shift_um'][1]:.3f} um)")
    print(f"total: {r['pairs']} pairs, {r['pairs_xored']} fully XORed, "
          f"{len(r['equal'])} equal pairs, {r['seconds']:.2f} s")
    if a.json:
        Path(a.json).write_text(json.dumps(r, indent=1))
    return 1 if r["equal"] else 0


if __name__ == "__main__":
    if len(sys.argv) in (5, 6) and sys.argv[1] == "--worker":
        _worker(sys.argv[2], json.loads(Path(sys.argv[3]).read_text()), sys.argv[4],
                no_filter=sys.argv[5:] == ["--no-filter"])
        sys.exit(0)
    from idealfold.checks._common import cli
    sys.exit(cli(main))
