"""Magic extraction of a GDS top cell: LVS netlist or C+coupling parasitic netlist.

Magic runs in a scratch folder inside workdir (its .ext files land in its
cwd); only the verified netlist is moved to workdir, so a failed run leaves no
half-written output. ext2spice can silently write nothing and exit 0, so the
result is checked for a `.subckt TOP` holding devices. The parasitic netlist is
extracted from the cell flattened (Magic's hierarchical coupling extraction of a
composed cell varies from run to run) and is checked to be flat.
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
PEX_SUFFIX = ".pex.spice"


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


def verify_flat(path: Path, top_cell: str) -> None:
    """CheckError if the parasitic netlist still has hierarchy: a subcircuit other than
    the top, or a node named through an instance (x/y)."""
    text = path.read_text()
    subs = [l.split()[1] for l in spice_lines(text) if l.lower().startswith(".subckt")]
    if subs != [top_cell]:
        raise CheckError(f"{path}: parasitic netlist is not flat (subcircuits {subs})")
    _, body = subckt_body(text, top_cell)
    for l in body:
        tok = l.split()
        nodes = tok[1:3] if l[0] in "Cc" else tok[1:5] if l[0] in "XxMm" else []
        hier = [n for n in nodes if "/" in n]
        if hier:
            raise CheckError(f"{path}: parasitic netlist is not flat (node {hier[0]})")


def _extract(gds_path, top_cell, workdir, commands: str, suffix: str,
             flat: bool = False) -> Path:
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
        if flat:
            verify_flat(out, top_cell)
        os.replace(out, final)
    return final


def extract_lvs(gds_path: str | Path, top_cell: str, workdir: str | Path) -> Path:
    """LVS netlist (no parasitics) -> workdir/TOP.spice."""
    return _extract(gds_path, top_cell, workdir,
                    "extract no all\nextract all\next2spice lvs", ".spice")


def flatten_top(top_cell: str) -> str:
    """Tcl: replace the loaded top cell by a flat copy of itself under the same name.
    Magic's hierarchical coupling extraction of a composed cell is not reproducible:
    hldut_1 gave CLKB-VPWR 0.89161f in 13 of 16 runs and 0.89162f in 3, which moved the
    ff Liberty in its 6th digit. Flat, 24 of 24 runs gave one netlist, with the same
    capacitance on every node (55.9382 fF in all). A cell without instances is unchanged."""
    t = tcl_str(top_cell)
    return (f"cellname rename {t} {tcl_str(top_cell + '__hier')}\n"
            f"flatten {t}\nload {t}\nselect top cell\n"
            f"if {{[llength [cellname list children]] > 0}} {{\n"
            f"    puts \"IDF_ERROR {top_cell} still has subcells after flatten\"\n"
            f"    quit -noprompt\n}}\n")


def _pex_commands(top_cell: str) -> str:
    return flatten_top(top_cell) + "\n".join([
        "extract do capacitance", "extract do coupling", "extract all",
        "ext2spice format ngspice", "ext2spice subcircuit top on",
        "ext2spice cthresh 0"])


def extract_pex(gds_path: str | Path, top_cell: str, workdir: str | Path) -> Path:
    """Capacitance + coupling netlist for ngspice -> workdir/TOP.pex.spice, of the cell
    flattened (flatten_top). Not lvs mode: `ext2spice lvs` would set cthresh to infinity."""
    return _extract(gds_path, top_cell, workdir, _pex_commands(top_cell), PEX_SUFFIX,
                    flat=True)


def shared_pex(gds_path: str | Path, top_cell: str, build: str | Path) -> Path:
    """build/pex/TOP.pex.spice, extracted once per layout and shared by the sign-off and
    the characterisation; extracted again when the GDS or the extraction commands
    changed (the SHA-256 of both is kept in build/pex/TOP.gds.sha256)."""
    import hashlib
    from ..writers.atomic import atomic_write
    gds_path = Path(gds_path).resolve()
    d = Path(build).resolve() / "pex"
    out, tag = d / f"{top_cell}{PEX_SUFFIX}", d / f"{top_cell}.gds.sha256"
    h = hashlib.sha256(gds_path.read_bytes() + _pex_commands(top_cell).encode()).hexdigest()
    if out.is_file() and tag.is_file() and tag.read_text().strip() == h:
        verify_netlist(out, top_cell)
        verify_flat(out, top_cell)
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
