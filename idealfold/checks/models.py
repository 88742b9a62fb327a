"""The kit's model library, cut down to the devices the library uses.

`.lib libs.tech/combined/sky130.lib.spice tt` reads every device of the kit (2 MB of
fet models, BJTs, resistors, capacitors, the legacy corner files): about 7 s of every
ngspice process, more than most of our simulations. `include_line(section)` returns an
`.include` of a file made from the same section of the same kit file, with only:
the section's `.param` lines, its parameter files and `models_global.spice` whole,
`models_diodes.spice` whole (the antenna diode), and from `models_fet.spice` only the
subcircuits of DEVICES, byte for byte. Nothing is copied into the repository: the file
is written once per kit file (its size and time in the name) under the temporary
folder. Results equal the full library's to the last printed digit
(tests/test_models.py compares a bench run both ways).

With `sizes` (opt-in: the caller must pass the whole netlist of the deck), each fet
keeps only the `.model` bins whose lmin..lmax and wmin..wmax hold one of its sizes
(w or w/nf, a nanometre of margin, so the bin ngspice picks is always kept). The
kit's bins sit inside the fet subcircuits, so ngspice copies all of them into every
instance: a 56-instance bench of an 80-fet latch took 11 s to load, 3.6 GB and a
transient 1.5 times as long as with its own bins only (4.5 s, 0.3 GB; the same numbers).
"""
from __future__ import annotations

import hashlib
import re
import tempfile
from pathlib import Path

from ._common import SPICE_LIB, CheckError

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
WHOLE = ("parameters_", "models_global.spice", "models_diodes.spice")
_FETS = "models_fet.spice"


def _section(lib: Path, section: str) -> list[str]:
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\b",
                  text, re.M | re.S | re.I)
    if not m:
        raise CheckError(f"{lib}: no `.lib {section}` section")
    return [ln.strip() for ln in m.group(1).splitlines() if ln.strip() and ln[0] != "*"]


def _subckts(path: Path, names: tuple) -> str:
    text = path.read_text()
    out = []
    for name in names:
        m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text, re.M | re.S)
        if not m:
            raise CheckError(f"{path}: no subcircuit {name}")
        out.append(m.group(0))
    return "\n".join(out)


def _bins(subckt: str, sizes: set) -> str:
    """subckt without the `.model` bins that hold none of sizes ({(l, w, nf)} in um).
    A bin runs from its `.model` line to the next line that is not a continuation,
    comment or blank."""
    def holds(lim, among=sizes):
        return any(lim["lmin"] - 1e-9 <= l * 1e-6 <= lim["lmax"] + 1e-9 and
                   any(lim["wmin"] - 1e-9 <= x * 1e-6 <= lim["wmax"] + 1e-9 for x in (w, w / nf))
                   for l, w, nf in among)
    def flush():
        lim = {k.lower(): float(v) for k, v in re.findall(
            r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", "\n".join(block), re.I)}
        if len(lim) != 4 or holds(lim):
            out.extend(block)
        held.update(z for z in sizes if len(lim) == 4 and holds(lim, (z,)))
    out, block, held = [], None, set()
    for ln in subckt.splitlines():
        if block is not None:
            if not ln.strip() or ln[0] in "+*":
                block.append(ln)
                continue
            flush()
            block = None
        if ln.lower().startswith(".model"):
            block = [ln]
        else:
            out.append(ln)
    if block is not None:
        flush()
    return "\n".join(out) if held == set(sizes) else subckt   # a size no bin holds: all


def sizes_of(netlist: str) -> dict | None:
    """{fet: {(l, w, nf)}} of every fet card in netlist (um), None if one is not
    given in plain numbers."""
    out: dict = {}
    for ln in re.sub(r"\n\+", " ", netlist).splitlines():
        tok = ln.split()
        fet = next((t for t in tok[1:] if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", t)), None)
        if not tok or tok[0][0] not in "Xx" or fet is None:
            continue
        kv = {k.lower(): v for k, _, v in (t.partition("=") for t in tok if "=" in t)}
        try:
            out.setdefault(fet, set()).add((float(kv["l"]), float(kv["w"]),
                                            float(kv.get("nf", 1))))
        except (KeyError, ValueError):
            return None
    return out


def subset_text(section: str, lib: Path = SPICE_LIB, devices: tuple = DEVICES,
                sizes: dict | None = None) -> str:
    """The cut-down library of one section (tt, ss, ff) of the kit's combined file;
    with sizes ({fet: {(l, w, nf)}}), each fet's bins cut to those sizes."""
    parts = [f"* {lib} section {section}, devices {' '.join(devices)} (idealfold)"]
    for ln in _section(lib, section):
        if ln.lower().startswith(".param"):
            parts.append(ln)
            continue
        m = re.match(r"\.include\s+\"?([^\"\s]+)\"?", ln, re.I)
        if not m:
            raise CheckError(f"{lib} section {section}: unexpected line {ln!r}")
        path = lib.parent / m.group(1)
        if path.name == _FETS:
            parts += [_bins(_subckts(path, (d,)), sizes[d]) if sizes and d in sizes
                      else _subckts(path, (d,)) for d in devices]
        elif path.name.startswith(WHOLE):
            parts.append(path.read_text())
    if len(parts) < 5:
        raise CheckError(f"{lib} section {section}: parameter or model files not found")
    return "\n".join(parts) + "\n"


def subset_path(section: str, lib: Path = SPICE_LIB, devices: tuple = DEVICES,
                sizes: dict | None = None) -> Path:
    """The cut-down library of `section`, written on first use (whole or not at all)."""
    st = lib.stat()
    cut = sorted((d, sorted(z)) for d, z in sizes.items()) if sizes else None
    tag = hashlib.sha256(f"{lib} {st.st_size} {st.st_mtime_ns} {devices}"
                         f"{f' {cut}' if cut else ''}".encode()).hexdigest()
    path = Path(tempfile.gettempdir()) / "idealfold-models" / tag[:16] / f"sky130_{section}.spice"
    if not path.is_file():
        from ..writers.atomic import atomic_write
        with atomic_write(path) as tmp:
            tmp.write_text(subset_text(section, lib, devices, sizes))
    return path


def devices_of(netlist: str) -> tuple:
    """DEVICES and every other fet the netlist names (a kit cell's pfet_01v8_hvt, say);
    diodes come with models_diodes.spice whole."""
    named = set(re.findall(r"\b(sky130_fd_pr__[np]fet_\w+)", netlist))
    return tuple(sorted(named | set(DEVICES)))


def include_line(section: str, netlist: str = "", bins: bool = False) -> str:
    """`.include` of the cut-down library with the fets `netlist` uses; bins: netlist
    holds every fet card of the deck, cut each fet's bins to its sizes."""
    sizes = sizes_of(netlist) if bins else None
    return f".include {subset_path(section, devices=devices_of(netlist), sizes=sizes)}"
