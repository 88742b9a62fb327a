"""Generate one cell from its netlist file into build folders (whole files or none)."""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from ..geometry.shapes import Cell
from ..netlist import read_subckt
from ..writers import write_gds, write_mag
from .builder import build_cell
from .special import build_special

MAG_TIMESTAMP = 1767225600  # fixed (2026-01-01) so that .mag output is reproducible


@dataclass
class Generated:
    name: str
    gds: Path
    mag: Path
    width_nm: int
    height_nm: int
    seconds: float


def make_cell(netlist: str | Path) -> Cell:
    from ..compose import is_composed
    if is_composed(netlist):
        from ..compose.assemble import build_composed
        return build_composed(netlist)
    sub = read_subckt(netlist)
    return build_cell(sub) if sub.devices else build_special(sub)


def generate(netlist: str | Path, out_dir: str | Path, name: str | None = None) -> Generated:
    t0 = time.perf_counter()
    cell = make_cell(netlist)
    if name:
        cell.name = name
    out = Path(out_dir)
    gds = write_gds(cell, out / "gds" / f"{cell.name}.gds")
    mag = write_mag(cell, out / "mag" / f"{cell.name}.mag", timestamp=MAG_TIMESTAMP)
    return Generated(cell.name, gds, mag, cell.width, cell.height, time.perf_counter() - t0)
