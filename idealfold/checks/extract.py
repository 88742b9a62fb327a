"""Magic extraction of a GDS top cell: LVS netlist or C+coupling parasitic netlist.

Magic runs in a scratch folder inside workdir (its .ext files land in its
cwd); only the verified netlist is moved to workdir, so a failed run leaves no
half-written output. ext2spice can silently write nothing and exit 0, so the
result is checked for a `.subckt TOP` holding devices.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from ._common import (cli, CheckError, check_gds_top, check_magic_log, magic_load_script,
                      run_magic, spice_lines, subckt_body, tcl_str)

DEVICE_PREFIX = "sky130_fd_pr__"


def _count_devices(text: str) -> int:
    return sum(1 for l in spice_lines(text)
               if l[0] in "XxMm" and any(t.startswith(DEVICE_PREFIX) for t in l.split()))


def verify_netlist(path: Path, top_cell: str) -> None:
    """CheckError unless path has a .subckt top_cell and transistors somewhere under it."""
    if not path.is_file() or path.stat().st_size == 0:
        raise CheckError(f"extraction wrote no netlist {path}")
    text = path.read_text()
    ports, body = subckt_body(text, top_cell)
    if not body:
        raise CheckError(f".subckt {top_cell} in {path} is empty")
    if _count_devices(text) == 0:
        raise CheckError(f"no {DEVICE_PREFIX}* transistors in {path}")


def _extract(gds_path, top_cell, workdir, commands: str, suffix: str) -> Path:
    check_gds_top(gds_path, top_cell)
    # absolute: Magic runs with cwd = the scratch folder, so a relative workdir (and
    # the relative `ext2spice -o` path built from it) would resolve under itself
    gds_path = Path(gds_path).resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    final = workdir / f"{top_cell}{suffix}"
    with tempfile.TemporaryDirectory(prefix="idf_ext_", dir=workdir) as tmp:
        out = Path(tmp) / final.name
        log = run_magic(magic_load_script(gds_path, top_cell) + commands
                        + f"\next2spice -o {tcl_str(out)}\n", Path(tmp))
        check_magic_log(log)
        verify_netlist(out, top_cell)
        os.replace(out, final)
    return final


def extract_lvs(gds_path: str | Path, top_cell: str, workdir: str | Path) -> Path:
    """LVS netlist (no parasitics) -> workdir/TOP.spice."""
    return _extract(gds_path, top_cell, workdir,
                    "extract no all\nextract all\next2spice lvs", ".spice")


def extract_pex(gds_path: str | Path, top_cell: str, workdir: str | Path) -> Path:
    """Capacitance + coupling netlist for ngspice -> workdir/TOP.pex.spice.
    Not lvs mode: `ext2spice lvs` would set cthresh to infinity."""
    return _extract(gds_path, top_cell, workdir, "\n".join([
        "extract do capacitance", "extract do coupling", "extract all",
        "ext2spice format ngspice", "ext2spice subcircuit top on",
        "ext2spice cthresh 0"]), ".pex.spice")


def shared_pex(gds_path: str | Path, top_cell: str, build: str | Path) -> Path:
    """build/pex/TOP.pex.spice, extracted once per layout and shared by the sign-off and
    the characterisation; extracted again when the GDS changed (its SHA-256 is kept in
    build/pex/TOP.gds.sha256)."""
    import hashlib
    from ..writers.atomic import atomic_write
    gds_path = Path(gds_path).resolve()
    d = Path(build).resolve() / "pex"
    out, tag = d / f"{top_cell}.pex.spice", d / f"{top_cell}.gds.sha256"
    h = hashlib.sha256(gds_path.read_bytes()).hexdigest()
    if out.is_file() and tag.is_file() and tag.read_text().strip() == h:
        verify_netlist(out, top_cell)
        return out
    tag.unlink(missing_ok=True)
    p = extract_pex(gds_path, top_cell, d)
    with atomic_write(tag) as tmp:
        tmp.write_text(h + "\n")
    return p


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("top_cell")
    ap.add_argument("workdir")
    ap.add_argument("--pex", action="store_true", help="parasitic netlist instead of LVS")
    a = ap.parse_args(argv)
    f = extract_pex if a.pex else extract_lvs
    print(f(a.gds, a.top_cell, a.workdir))
    return 0


if __name__ == "__main__":
    sys.exit(cli(main))
