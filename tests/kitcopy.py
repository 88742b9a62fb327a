"""DELIBERATE TEST INPUTS: copies of kit cells, renamed as our cells and edited, so that a
test can show that the kit check (idealfold.checks.kit_xor) reports each copy.

They are written into a test's temporary folder from the kit's library GDS when the test
runs; none is committed and none is part of the library. Run under a Python that has
klayout.db (idealfold.checks.kit_xor.klayout_python()):

    python kitcopy.py LIB_GDS SPEC_JSON

SPEC_JSON is a list of copies, each
    {"kit": kit cell, "name": our name, "out": GDS path,
     "add": [[layer, datatype, x0, y0, x1, y1], ...]        rectangles added (um),
     "remove": [[layer, datatype, x, y], ...]               the shapes holding (x, y) removed,
     "move": [[layer, datatype, x, y, dx, dy], ...]         the shapes holding (x, y) moved,
     "trans": [rot, mirror, dx, dy]}                        then the whole cell placed so
(all but the first three keys optional). The copy holds all the kit cell's layers
(subcells flattened); the edits are applied in the order add, remove, move, trans.
Each remove and move must find at least one shape, or the script fails (exit 1).
"""
from __future__ import annotations

import json
import sys


def _holding(layout, cell, layer, dt, x, y, db):
    """The shapes of (layer, dt) in `cell` whose polygon holds (x, y) um."""
    li = layout.find_layer(layer, dt)
    p = db.DPoint(x, y).to_itype(layout.dbu)
    found = [] if li is None else [s for s in cell.shapes(li).each()
                                   if s.polygon is not None and s.polygon.inside(p)]
    if not found:
        raise SystemExit(f"kitcopy: no {layer}/{dt} shape holds ({x}, {y}) in {cell.name}")
    return li, found


def copy_cell(kit, spec: dict, db) -> None:
    out = db.Layout()
    out.dbu = kit.dbu
    cell = out.create_cell(spec["name"])
    cell.copy_tree(kit.cell(spec["kit"]))
    cell.flatten(True)
    for layer, dt, x0, y0, x1, y1 in spec.get("add", []):
        cell.shapes(out.layer(layer, dt)).insert(db.DBox(x0, y0, x1, y1))
    for layer, dt, x, y in spec.get("remove", []):
        li, shapes = _holding(out, cell, layer, dt, x, y, db)
        for s in shapes:
            cell.shapes(li).erase(s)
    for layer, dt, x, y, dx, dy in spec.get("move", []):
        _, shapes = _holding(out, cell, layer, dt, x, y, db)
        for s in shapes:
            s.transform(db.DTrans(dx, dy))
    if "trans" in spec:
        rot, mirror, dx, dy = spec["trans"]
        cell.transform(db.DTrans(rot, bool(mirror), dx, dy))
    out.write(spec["out"])


def main(lib_gds: str, spec_json: str) -> None:
    import klayout.db as db
    kit = db.Layout()
    kit.read(lib_gds)
    for spec in json.loads(open(spec_json).read()):
        if kit.cell(spec["kit"]) is None:
            raise SystemExit(f"kitcopy: no cell {spec['kit']} in {lib_gds}")
        copy_cell(kit, spec, db)


if __name__ == "__main__":
    main(*sys.argv[1:3])
