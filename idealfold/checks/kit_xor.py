"""Not a kit cell: our cells' transistor channels compared with every kit std cell's (KLayout).

A pair (our cell, kit cell) is a *copy* when their device sets are equal (the XOR
of the two is empty, exactly: no area tolerance) for some placement of our cell.
The device set of a cell is, flattened and merged:

* its transistor channels, diff (65/20) AND poly (66/20): where a gate crosses
  diffusion, i.e. the outline (width, length, place) of every transistor's channel.
  The rest of diff and poly, and li1, met1 and everything above, are not compared,
  so shapes added or removed on li1 or met1, or on diff or poly away from the
  gates, do not hide a copy. Implants and wells are not compared either (a channel
  is the same whether the device is n or p, low or high threshold);
* for a cell with no channel (a tap, a diode, or the kit's conb_1, which holds
  poly resistors): its diff, tap (65/44) and poly;
* for a cell with none of those (a fill): its li1 (67/20) and met1 (68/20).

Which of the three a cell's set is follows from its layers; two cells whose sets
are of different kinds are never equal (one of the XORs is not empty). Cells with
none of the five layers are never counted as equal (nothing to compare). Each of
our cells is a top cell of one of our GDS files (scaled to the kit's DBU if its
own differs); each kit cell is a cell of the library GDS; both are flattened.

Not reported, by this criterion: a copy whose channels change (a transistor added,
removed, widened or moved against the others, by as little as one DBU); a copied
tap, diode or conb_1 with diff, tap or poly added; a copied fill with li1 or met1
added.

Placement: all 8 orientations (r0, r90, r180, r270, m0, m45, m90, m135), and the
lower-left of the device set's bounding box (after the orientation) moved onto that
of the kit cell's. If two sets are equal up to a shift their bounding boxes are
equal, so this finds a copy at any shift, an unshifted one included (shift 0).

For each copy found, the XOR areas (dbu^2) of diff, poly, li1 and met1 are reported
beside it, in the placement (of those that make the device sets equal) where their
sum is least: they say what else the copy has changed. They do not decide the
verdict.

Pre-filter (exact: it cannot hide a copy): for each of the six regions (channels,
diff, tap, poly, li1, met1; the unused ones empty), the area and the bounding-box
size (w, h; swapped for the 90-degree orientations) are the same under shift,
mirror and rotation, so a pair whose values differ cannot be equal in that
orientation. The kit cells are keyed on these values; only a kit cell with our
cell's key in some orientation is XORed. `--no-filter` XORs every pair in every
orientation instead (to audit the pre-filter).

One worker process per library (a Python that has `klayout.db`, e.g. /usr/bin/python3),
running in parallel. The worker is this file run as a script: it imports nothing from
the package.

CLI: `python3 -m idealfold.checks.kit_xor --build build` (uses build/gds/*.gds);
exit 0 no copy, 1 a copy (an `EQUAL:` line each), 2 the check could not run.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

# layers read from every cell; the device set is made of them (see the docstring)
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20),
          "met1": (68, 20)}
SET_NAMES = ("channels", "diff", "tap", "poly", "li1", "met1")
REPORTED = ("diff", "poly", "li1", "met1")     # XOR areas printed beside a copy
ORIENT = ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")


# --------------------------------------------------------------------------- worker
# (runs under a Python with klayout.db; no package imports)

def _cell_regions(layout, cell, db) -> dict:
    """{layer name: merged Region} (flattened), in the layout's DBU. The shapes are
    copied into each Region: one made on the layout directly reads it later, and is
    left empty once the layout is gone."""
    regs = {}
    for name, (ln, dt) in LAYERS.items():
        li = layout.find_layer(ln, dt)
        r = db.Region()
        if li is not None:
            r.insert(cell.begin_shapes_rec(li))
        r.merge()
        regs[name] = r
    return regs


def _device_set(regs: dict, db) -> tuple:
    """The six regions of SET_NAMES: channels alone, else diff/tap/poly, else li1/met1
    (the regions not used are empty)."""
    empty = db.Region()
    ch = regs["diff"] & regs["poly"]
    ch.merge()
    if not ch.is_empty():
        return (ch, empty, empty, empty, empty, empty)
    if not all(regs[k].is_empty() for k in ("diff", "tap", "poly")):
        return (empty, regs["diff"], regs["tap"], regs["poly"], empty, empty)
    return (empty, empty, empty, empty, regs["li1"], regs["met1"])


def _key(regions, swap=False) -> tuple:
    """Per region (area, w, h): the same under shift and mirror (w, h swap under r90)."""
    out = []
    for r in regions:
        if r.is_empty():
            out.append((0, 0, 0))
            continue
        b = r.bbox()
        w, h = b.width(), b.height()
        out.append((r.area(), h, w) if swap else (r.area(), w, h))
    return tuple(out)


def _bbox(regions, db):
    b = db.Box()
    for r in regions:
        if not r.is_empty():
            b = b + r.bbox()
    return b


def _at_origin(regions, db):
    """(regions moved so that their bounding box starts at 0,0; the box before)."""
    box = _bbox(regions, db)
    t = db.Trans(-box.left, -box.bottom)
    return [r.transformed(t) for r in regions], box


def _orient(code: int, db):
    return db.Trans(code % 4, code >= 4, 0, 0)


def _our_cells(gds_files: list[str], kdbu: float, db) -> list:
    """[(name, regs, [(key, device set moved to 0,0, its bbox before) for each of the
    8 orientations])], every top cell of each GDS, scaled to the kit's DBU if needed."""
    our = []
    for g in gds_files:
        ly = db.Layout()
        ly.read(g)
        scale = ly.dbu / kdbu
        for top in ly.top_cells():
            regs = _cell_regions(ly, top, db)
            if abs(scale - 1) > 1e-12:
                t = db.ICplxTrans(scale)
                regs = {k: r.transformed(t) for k, r in regs.items()}
            if all(r.is_empty() for r in regs.values()):
                continue
            dset = _device_set(regs, db)
            variants = []
            for code in range(8):
                rr, box = _at_origin([r.transformed(_orient(code, db)) for r in dset], db)
                variants.append((_key(dset, swap=code % 2 == 1), rr, box))
            our.append((top.name, regs, variants))
    return our


def _xor_areas(regs: dict, kregs: dict, trans) -> dict:
    """XOR area (dbu^2) of each REPORTED layer with our cell placed by `trans`."""
    return {k: (regs[k].transformed(trans) ^ kregs[k]).area() for k in REPORTED}


def _worker(lib_gds: str, ours: list[str], out_json: str, no_filter: bool = False) -> None:
    import klayout.db as db

    t0 = time.perf_counter()
    kit = db.Layout()
    kit.read(lib_gds)
    kdbu = kit.dbu
    our = _our_cells(ours, kdbu, db)

    kits = []      # (name, regs, device set moved to 0,0, its bbox before)
    by_key: dict = {}
    for kc in kit.each_cell():
        kregs = _cell_regions(kit, kc, db)
        if all(r.is_empty() for r in kregs.values()):
            continue
        kset = _device_set(kregs, db)
        by_key.setdefault(_key(kset), []).append(len(kits))
        kits.append((kc.name, kregs) + tuple(_at_origin(kset, db)))

    xors = 0
    xored_pairs = set()
    equal = []
    for oi, (name, regs, variants) in enumerate(our):
        found: dict = {}   # kit index -> [(orientation code, shift)] that make the sets equal
        for code, (key, rr, box) in enumerate(variants):
            cands = range(len(kits)) if no_filter else by_key.get(key, ())
            for ki in cands:
                kset, kbox = kits[ki][2:]
                xors += 1
                xored_pairs.add((oi, ki))
                if all((a ^ b).is_empty() for a, b in zip(rr, kset)):   # both at 0,0
                    found.setdefault(ki, []).append(
                        (code, db.Trans(kbox.left - box.left, kbox.bottom - box.bottom)))
        for ki, hits in sorted(found.items()):
            kname, kregs, kset, _ = kits[ki]
            # of the placements that make the device sets equal, the one in which the
            # reported layers differ least (a set with symmetries has several)
            areas = [(_xor_areas(regs, kregs, d * _orient(code, db)), code, d)
                     for code, d in hits]
            x, code, d = min(areas, key=lambda a: (sum(a[0].values()), a[1]))
            equal.append({"ours": name, "kit": kname, "orient": ORIENT[code],
                          "shift_um": [d.disp.x * kdbu, d.disp.y * kdbu],
                          "compared": [n for n, r in zip(SET_NAMES, kset)
                                       if not r.is_empty()],
                          "xor_dbu2": x})
    pairs = len(our) * len(kits)
    res = {"lib_gds": lib_gds, "dbu_um": kdbu, "our_cells": len(our),
           "kit_cells": len(kits), "pairs": pairs,
           "pairs_filtered": pairs - len(xored_pairs), "pairs_xored": len(xored_pairs),
           "xors": xors, "equal": equal, "seconds": time.perf_counter() - t0}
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

    no_filter=True XORs the device sets of every pair in every orientation (to audit the
    pre-filter).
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
            raise CheckError(f"{lib}: no kit cell with diff/tap/poly/li1/met1 read")
    return {"libs": results, "our_cells": n_ours.pop(),
            "pairs": sum(r["pairs"] for r in results.values()),
            "pairs_xored": sum(r["pairs_xored"] for r in results.values()),
            "xors": sum(r["xors"] for r in results.values()),
            "equal": [dict(e, lib=l) for l, r in results.items() for e in r["equal"]],
            "seconds": time.perf_counter() - t0}


def equal_line(e: dict) -> str:
    """One copy: `EQUAL: ours == lib/kit (what was compared, placement; XOR areas)`."""
    x = ", ".join(f"{k} {v}" for k, v in e["xor_dbu2"].items())
    return (f"EQUAL: {e['ours']} == {e['lib']}/{e['kit']} ({'+'.join(e['compared'])} "
            f"equal, {e['orient']}, shift {e['shift_um'][0]:.3f},{e['shift_um'][1]:.3f} um; "
            f"XOR dbu^2 in that placement: {x})")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build", help="build folder (uses <build>/gds/*.gds)")
    ap.add_argument("--lib", action="append", help="only this library (repeatable)")
    ap.add_argument("--json", help="also write the full result here")
    ap.add_argument("--no-filter", action="store_true",
                    help="XOR the device sets of every pair in all 8 orientations "
                         "(audit the pre-filter)")
    a = ap.parse_args(argv)
    from ._common import CheckError
    gds = sorted((Path(a.build) / "gds").glob("*.gds"))
    if not gds:
        raise CheckError(f"no GDS in {Path(a.build) / 'gds'}")
    r = kit_xor(gds, a.lib, no_filter=a.no_filter)
    print(f"our cells: {r['our_cells']} ({len(gds)} GDS)")
    for lib, lr in sorted(r["libs"].items()):
        print(f"{lib}: {lr['kit_cells']} kit cells, {lr['pairs']} pairs, "
              f"{lr['pairs_xored']} past the pre-filter ({lr['xors']} orientation XORs "
              f"of device sets), {len(lr['equal'])} copies, {lr['seconds']:.2f} s")
    for e in r["equal"]:
        print(equal_line(e))
    print(f"total: {r['pairs']} pairs, {r['pairs_xored']} past the pre-filter, "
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
