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


def subset_text(section: str, lib: Path = SPICE_LIB, devices: tuple = DEVICES) -> str:
    """The cut-down library of one section (tt, ss, ff) of the kit's combined file."""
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
            parts.append(_subckts(path, devices))
        elif path.name.startswith(WHOLE):
            parts.append(path.read_text())
    if len(parts) < 5:
        raise CheckError(f"{lib} section {section}: parameter or model files not found")
    return "\n".join(parts) + "\n"


def subset_path(section: str, lib: Path = SPICE_LIB, devices: tuple = DEVICES) -> Path:
    """The cut-down library of `section`, written on first use (whole or not at all)."""
    st = lib.stat()
    tag = hashlib.sha256(f"{lib} {st.st_size} {st.st_mtime_ns} {devices}".encode()).hexdigest()
    path = Path(tempfile.gettempdir()) / "idealfold-models" / tag[:16] / f"sky130_{section}.spice"
    if not path.is_file():
        from ..writers.atomic import atomic_write
        with atomic_write(path) as tmp:
            tmp.write_text(subset_text(section, lib, devices))
    return path


def devices_of(netlist: str) -> tuple:
    """DEVICES and every other fet the netlist names (a kit cell's pfet_01v8_hvt, say);
    diodes come with models_diodes.spice whole."""
    named = set(re.findall(r"\b(sky130_fd_pr__[np]fet_\w+)", netlist))
    return tuple(sorted(named | set(DEVICES)))


def include_line(section: str, netlist: str = "") -> str:
    """`.include` of the cut-down library with the fets `netlist` uses."""
    return f".include {subset_path(section, devices=devices_of(netlist))}"
