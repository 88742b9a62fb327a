"""Shared helpers: kit paths, tool runner, GDS sanity checks, result types."""
from __future__ import annotations

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = KIT / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = KIT / "libs.tech/netgen/sky130A_setup.tcl"
SPICE_LIB = KIT / "libs.tech/combined/sky130.lib.spice"

# Every tool this package starts inherits this: OpenMP threads (OpenROAD's, through
# libgomp) sleep at a barrier instead of spinning there. With the default, OpenROAD's
# global placement of the proof block took 25 s and 114 CPU-s for what passive waiting
# did in 0.9 s and 0.8 CPU-s (`make block JOBS=2` on 57d165b, 6 cores: the whole stage
# 487 -> 282 CPU-s, 254 -> 184 s, the same slacks and BLOCK CLEAN); the spinning threads
# take cores from the simulations that run beside the flow (`make test`'s two lanes).
# A caller's own OMP_WAIT_POLICY is kept.
os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")


def usable_cores() -> int:
    """The cores this process may run on (CPU affinity, as `nproc`), not the host's
    count (os.cpu_count): under taskset or a CI quota they differ."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # no sched_getaffinity (not Linux)
        return os.cpu_count() or 1


def kind_of(cell: str) -> str:
    """A library cell's kind from its name: tap, fill, diode or logic."""
    if "__tap" in cell:
        return "tap"
    if "__fill" in cell:
        return "fill"
    if "__diode" in cell:
        return "diode"
    return "logic"


class CheckError(RuntimeError):
    """A tool failed or its output could not be trusted: never a pass."""


@dataclass
class DrcResult:
    total: int
    by_rule: dict[str, int] = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        return self.total == 0

    @classmethod
    def count(cls, rules) -> "DrcResult":
        """One violation per rule name given (an iterable of names)."""
        by_rule: dict[str, int] = {}
        for r in rules:
            by_rule[r] = by_rule.get(r, 0) + 1
        return cls(sum(by_rule.values()), by_rule)


# ngspice start-up for every batch run: as the kit's spinit (HSPICE compatibility, no
# model checks), and one thread: ngspice starts num_threads=2 OpenMP threads by default
# (OMP_NUM_THREADS is ignored); with other runs on the cores their spin-waits
# oversubscribe them (a 2.5 s sizing sweep took 41 s beside one other process).
NGSPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(deck: str, timeout: int = 600) -> str:
    """`ngspice -b` on deck in a fresh folder holding NGSPICE_INIT as .spiceinit;
    returns stdout+stderr (CheckError on a non-zero exit or a timeout)."""
    import tempfile
    with tempfile.TemporaryDirectory(prefix="idf_ngspice_") as tmp:
        t = Path(tmp)
        (t / ".spiceinit").write_text(NGSPICE_INIT)
        (t / "deck.spice").write_text(deck)
        return run_tool(["ngspice", "-b", "deck.spice"], t, timeout)


def run_tool(cmd: list[str], cwd: Path, timeout: int = 600) -> str:
    """Run a tool, return stdout+stderr; raise CheckError on non-zero exit or timeout."""
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                           timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as e:
        raise CheckError(f"{cmd[0]} timed out after {timeout}s") from e
    out = p.stdout + p.stderr
    if p.returncode != 0:
        raise CheckError(f"{cmd[0]} exited {p.returncode}:\n{out[-3000:]}")
    return out


def run_magic(script: str, cwd: Path, timeout: int = 600) -> str:
    """Run a Tcl script in batch Magic (sky130A tech) with cwd as working dir."""
    cwd = Path(cwd)
    tcl = cwd / "run.tcl"
    tcl.write_text(script.rstrip() + "\nquit -noprompt\n")
    out = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                   cwd, timeout)
    (cwd / "magic.log").write_text(out)
    return out


def magic_gds_errors(log: str) -> list[str]:
    """GDS read problems Magic reports but does not fail on."""
    return [l for l in log.splitlines()
            if l.startswith("Error while reading") or "Unknown layer" in l]


def tcl_str(s: str | Path) -> str:
    """Brace-quote a value for Tcl (paths, cell names)."""
    s = str(s)
    if any(c in s for c in "{}\\\n"):
        raise ValueError(f"unsafe for Tcl: {s!r}")
    return "{" + s + "}"


def check_gds_top(gds_path: str | Path, top_cell: str) -> None:
    """Raise CheckError unless the GDS exists and top_cell has geometry (incl. children)."""
    import gdstk
    p = Path(gds_path)
    if not p.is_file() or p.stat().st_size == 0:
        raise CheckError(f"GDS missing or empty: {p}")
    lib = gdstk.read_gds(str(p))
    cells = {c.name: c for c in lib.cells}
    if top_cell not in cells:
        raise CheckError(f"top cell {top_cell!r} not in {p} (has {sorted(cells)[:10]})")
    if not cells[top_cell].get_polygons():
        raise CheckError(f"top cell {top_cell!r} in {p} has no geometry")


def magic_load_script(gds_path: str | Path, top_cell: str) -> str:
    """Tcl: read GDS, load top, fail loudly (IDF_ERROR) if the cell is absent or empty."""
    return f"""
gds read {tcl_str(Path(gds_path).resolve())}
if {{[lsearch -exact [cellname list allcells] {tcl_str(top_cell)}] < 0}} {{
    puts "IDF_ERROR no cell {top_cell}"
    quit -noprompt
}}
load {tcl_str(top_cell)}
select top cell
set bb [box values]
if {{[lindex $bb 0] >= [lindex $bb 2] || [lindex $bb 1] >= [lindex $bb 3]}} {{
    puts "IDF_ERROR empty cell {top_cell}"
    quit -noprompt
}}
"""


def check_magic_log(log: str, strict_gds: bool = True) -> None:
    for line in log.splitlines():
        if line.startswith("IDF_ERROR"):
            raise CheckError(line[len("IDF_ERROR "):])
    if strict_gds:
        errs = magic_gds_errors(log)
        if errs:
            raise CheckError("Magic GDS read errors:\n" + "\n".join(errs[:10]))


def spice_lines(text: str) -> list[str]:
    """SPICE text with '+' continuation lines joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_body(text: str, cell: str) -> tuple[list[str], list[str]]:
    """(port names, body lines) of `.subckt cell`; CheckError if absent."""
    lines = spice_lines(text)
    for i, l in enumerate(lines):
        tok = l.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports = [t for t in tok[2:] if "=" not in t]
            body = []
            for b in lines[i + 1:]:
                if b.split()[0].lower() == ".ends":
                    return ports, body
                body.append(b)
            raise CheckError(f".subckt {cell} has no .ends")
    raise CheckError(f"no .subckt {cell}")


def cli(main) -> int:
    """Run a module's main(); a CheckError prints ERROR and exits 2 (never 0)."""
    try:
        return main()
    except CheckError as e:
        print(f"ERROR: {e}", file=__import__("sys").stderr)
        return 2


def differences(committed: Path, new_text: str, new_name: str, facts=None,
                limit: int = 40, hint: str = "") -> list[str]:
    """How a regenerated file or report differs from the committed one: [] when equal
    (byte for byte, or in facts(text) -> lines when given), else a header line and at
    most `limit` unified-diff lines. One helper for every committed-output check
    (sign-off and soft-error reports, lib/ and datasheets, density)."""
    import difflib
    committed = Path(committed)
    if not committed.is_file():
        return [f"missing committed file {committed}"]
    old = committed.read_bytes().decode()
    if facts is None:
        if old == new_text:
            return []
        a, b = old.splitlines(), new_text.splitlines()
    else:
        a, b = facts(old), facts(new_text)
        if a == b:
            return []
    diff = list(difflib.unified_diff(a, b, str(committed), new_name, n=0, lineterm=""))
    return ([f"{committed} differs from {new_name} ({len(diff)} diff lines{hint}):"]
            + ["    " + l for l in diff[:limit]])
