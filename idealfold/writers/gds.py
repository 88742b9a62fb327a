"""GDS writer: our Cell tree to GDSII, gdstk used as the file writer only."""
from __future__ import annotations

from pathlib import Path

import datetime
import math

import gdstk

from ..geometry.shapes import Cell
from ..tech.sky130 import LAYERS
from .atomic import atomic_write

FIXED_TIME = datetime.datetime(2026, 1, 1)  # reproducible files


def gds_layer(name: str) -> tuple[int, int]:
    """'li1' -> drawing, 'li1.pin' -> pin purpose."""
    base, _, purpose = name.partition(".")
    if name == "areaid_sc":
        return LAYERS[name].gds
    lay = LAYERS[base]
    return lay.pin if purpose == "pin" else lay.gds


def _to_gdstk(cell: Cell, done: dict) -> gdstk.Cell:
    if cell.name in done:
        return done[cell.name]
    g = gdstk.Cell(cell.name)
    for r in cell.rects:
        if r.layer == "pwell":
            continue  # Magic derives the p-well; 64/44 is not read by its GDS input
        layer, dt = gds_layer(r.layer)
        g.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                              layer=layer, datatype=dt))
    for lb in cell.labels:
        layer, dt = LAYERS[lb.layer].label
        g.add(gdstk.Label(lb.text, (lb.x / 1000, lb.y / 1000), layer=layer, texttype=dt))
    for inst in cell.instances:
        sub = _to_gdstk(inst.cell, done)
        # MY is MX followed by a half turn
        g.add(gdstk.Reference(sub, (inst.x / 1000, inst.y / 1000),
                              rotation=math.pi if inst.mirror_y else 0,
                              x_reflection=inst.mirror_x != inst.mirror_y))
    done[cell.name] = g
    return g


def write_gds(cell: Cell, path: str | Path, extra: list[Cell] | None = None) -> Path:
    lib = gdstk.Library("if12t", unit=1e-6, precision=1e-9)
    done: dict = {}
    top = _to_gdstk(cell, done)
    for c in extra or []:
        _to_gdstk(c, done)
    for c in done.values():
        lib.add(c)
    assert top in lib.cells
    with atomic_write(path) as tmp:
        lib.write_gds(str(tmp), timestamp=FIXED_TIME)
    return Path(path)
