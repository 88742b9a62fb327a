"""Copy single cells out of the kit's sky130_fd_sc_hd GDS (for tests and experiments)."""
from __future__ import annotations

from pathlib import Path

import gdstk

from ._common import KIT

HD_GDS = KIT / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def kit_cell_gds(name: str, out: str | Path, lib_gds: str | Path = HD_GDS) -> Path:
    """Write the kit cell `name` (with its subcells) alone into out (a /tmp path)."""
    raw = gdstk.read_rawcells(str(lib_gds))
    if name not in raw:
        raise KeyError(f"{name} not in {lib_gds}")
    unit, precision = gdstk.gds_units(str(lib_gds))
    lib = gdstk.Library(unit=unit, precision=precision)
    lib.add(raw[name], *raw[name].dependencies(True))
    lib.write_gds(str(out))
    return Path(out)
