"""One ngspice process per (cell, corner): a bench of cell instances ("slots") that
every simulation of the project shares (sign-off functional check and delays,
characterisation tables, accuracy points, leakage, input power).

The kit's model library loads in about 5 s and a transient of a small cell takes
0.1 s, so everything one cell needs at one corner runs in ONE process: the deck
holds N instances of the cell, and the control block re-programs them (`alter` of
their sources, loads and pulls) before each `op` or `tran`. An instance that is not
used by an analysis still costs as much as a switching one (ngspice evaluates every
device at every step), so N is the largest number any single analysis needs, and
analyses spread their work over the slots instead of adding instances.

Each slot j is: the cell (X s<j>), one PWL source per input (node s<j>_<pin>), its
own VPWR source Vm<j> (energy, leakage), and per output a load capacitor and a pull
resistor to its own rail source (off: 1e15 Ohm to the output's expected level, i.e.
no current). VPB = VDD, VGND = VNB = 0.

Models: the section <corner> of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`,
cut down to the two fets and the diodes (idealfold.checks.models: same numbers, a
third of the start-up); the models set scale=1u, so device geometry is plain micrometres (netlists carrying SI
units are rewritten) and every W/L is checked sane. Magic writes coupling capacitors
in an order that changes from run to run: the netlist is put in canonical order so
that the same layout always gives the same deck.

`run_ngspice(deck, names, cache=dir)` keeps each run's numbers in dir under the hash
of the deck (plus ngspice's version and the model file's size and time): a deck
that was simulated before is not simulated again. The sign-off (`make check`) and
the views (`make views`) build the same deck for a cell and corner, so the second
one reads the first one's numbers.
"""
from __future__ import annotations

import hashlib
import json
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ._common import SPICE_LIB, CheckError, run_tool, spice_lines, subckt_body
from .models import include_line

CORNERS = {  # name: (model section, temperature C, VDD V)
    "tt": ("tt", 25.0, 1.80),
    "ss": ("ss", 100.0, 1.60),
    "ff": ("ff", -40.0, 1.95),
}
POWER = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}  # 1 = VDD, 0 = ground
SPICE_OPTIONS = "trtol=0.5 reltol=1e-4"   # tighter than default: delays within 1.0 %, slews
                                           # within 3 % of a 1 ps-step run (oai211_1, every state
                                           # and table point at tt; default tolerances: 4.5 %, 24 %)
PULL_OFF_OHM = 1e15
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
       "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
_GEOM = {"w": 1, "l": 1, "pd": 1, "ps": 1, "ad": 2, "as": 2}  # power of length
_OUT = re.compile(r"^IDF (\S+)[ \t]*(\S*)[ \t]*$", re.M)  # empty value = failed measure


# ------------------------------------------------------------------ netlist

def _num(s: str) -> tuple[float, bool]:
    """(value, had_unit_suffix)."""
    m = _NUM.match(s)
    if not m:
        raise CheckError(f"cannot read number {s!r}")
    v = float(m.group(1))
    return (v * _SI[m.group(2).lower()], True) if m.group(2) else (v, False)


def normalise_netlist(text: str) -> tuple[str, list[tuple[float, float]]]:
    """Rewrite transistor geometry to plain um (for scale=1u); return (text, [(w, l)])."""
    out, sizes = [], []
    for line in spice_lines(text):
        tok = line.split()
        if tok[0][0] in "Xx" and any(t.startswith("sky130_fd_pr__") for t in tok):
            new = []
            for t in tok:
                k, _, v = t.partition("=")
                if v and k.lower() in _GEOM:
                    val, unit = _num(v)
                    p = _GEOM[k.lower()]
                    # SI value (suffix, or metres-sized) -> micrometres
                    if unit or (k.lower() in ("w", "l") and val < 1e-3):
                        val = val / (1e-6 ** p)
                    t = f"{k}={val:.6g}"
                new.append(t)
            kv = {t.split("=")[0].lower(): float(t.split("=")[1]) for t in new if "=" in t}
            if "w" not in kv or "l" not in kv:
                raise CheckError(f"device without w/l: {line}")
            nf = kv.get("nf", 1)
            if not (0.1 <= kv["w"] / nf <= 100 and 0.1 <= kv["l"] <= 20):
                raise CheckError(f"insane device size (um) w={kv['w']} l={kv['l']}: {line}")
            sizes.append((kv["w"], kv["l"]))
            line = " ".join(new)
        out.append(line)
    if not sizes:
        raise CheckError("netlist has no sky130_fd_pr__ transistors")
    return "\n".join(out) + "\n", sizes


def canonical_pex(text: str) -> str:
    """Coupling capacitors sorted (nodes of each pair sorted) and renumbered, device
    cards sorted, ports in a fixed order: the same layout gives the same deck."""
    head, devs, caps, tail = [], [], [], []
    for l in spice_lines(text):
        tok = l.split()
        k = tok[0][0].upper()
        if k == "C" and len(tok) >= 4:
            a, b = sorted(tok[1:3])
            caps.append((a, b, " ".join(tok[3:])))
        elif k in "XMR":
            devs.append((k, " ".join(tok[1:])))
        elif tok[0].lower().startswith(".ends"):
            tail.append(l)
        elif tok[0].lower() == ".subckt":
            ports = sorted(t for t in tok[2:] if "=" not in t)
            head.append(" ".join(tok[:2] + ports + [t for t in tok[2:] if "=" in t]))
        else:
            (head if not devs and not caps else tail).append(l)
    devs.sort()
    caps.sort()
    body = [f"{k}{i} {rest}" for i, (k, rest) in enumerate(devs)]
    body += [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)]
    return "\n".join(head + body + tail) + "\n"


# ------------------------------------------------------------------ running

_VERSION: list = []


def _ngspice_version() -> str:
    if not _VERSION:
        p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                           stdin=subprocess.DEVNULL)
        _VERSION.append((p.stdout + p.stderr).strip())
    return _VERSION[0]


def _cache_key(deck: str) -> str:
    st = SPICE_LIB.stat()
    h = hashlib.sha256()
    for part in (deck, SPICEINIT, _ngspice_version(), f"{st.st_size} {st.st_mtime_ns}"):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def header(section: str, temp: float, vdd: float, netlist: str, title: str = "",
           bins: bool = False) -> str:
    """Deck start: the kit's models (section tt|ss|ff, checks.models), temperature, node vdd at VDD,
    the netlist. bins: the netlist holds every fet of the deck; the models keep only
    the bins of its sizes (checks.models)."""
    return (f"* idealfold {title or section}\n{include_line(section, netlist, bins)}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n{netlist.rstrip()}\nVDD vdd 0 {vdd}\n")


def run_ngspice(deck: str, expect: list[str], timeout: int = 1800,
                cache: str | Path | None = None) -> dict[str, float | None]:
    """Run deck in batch mode (one thread); return {name: value} from 'IDF name value'
    lines. Every expected name must appear (value None for a failed measure).
    cache: a folder keeping each deck's numbers (see the module notes)."""
    key = path = None
    if cache is not None:
        key = _cache_key(deck)
        path = Path(cache) / f"{key[:2]}" / f"{key}.json"
        if path.is_file():
            got = json.loads(path.read_text())
            if all(n in got for n in expect):
                return got
    with tempfile.TemporaryDirectory(prefix="idf_sim_") as tmp:
        t = Path(tmp)
        # as the kit's spinit: HSPICE compatibility, skip model checks. One thread:
        # ngspice starts num_threads=2 OpenMP threads by default (OMP_NUM_THREADS is
        # ignored); with a process pool on every core their spin-waits oversubscribe
        # the cores, and a 5 s run took 96 s (two runs on 2 cores).
        (t / ".spiceinit").write_text(SPICEINIT)
        (t / "deck.spice").write_text(deck)
        log = run_tool(["ngspice", "-b", "deck.spice"], t, timeout)
    got: dict[str, float | None] = {}
    for name, val in _OUT.findall(log):
        try:
            got[name] = float(val) if val else None
        except ValueError:
            raise CheckError(f"ngspice printed {name} = {val!r}") from None
    lost = [n for n in expect if n not in got]
    if lost:
        raise CheckError(f"ngspice gave no value for {lost[:5]}:\n{log[-3000:]}")
    if path is not None:
        from ..writers.atomic import atomic_write
        with atomic_write(path) as tmp:
            tmp.write_text(json.dumps(got, sort_keys=True))
    return got


# ------------------------------------------------------------------ the bench

def pwl(points) -> str:
    """PWL point list "t v t v ..." of [(t, v)] (seconds, volts)."""
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


@dataclass
class Slot:
    """What one instance does in one analysis: a PWL waveform ([(t, V)], one point =
    a constant) per input, a load (F) per output, and a pull per output: (ohm, rail V),
    or None = off (the rail then sits at `level` V, the output's expected level)."""
    inputs: dict
    load: dict = field(default_factory=dict)
    pull: dict = field(default_factory=dict)
    level: dict = field(default_factory=dict)


def prepare(pex: str | Path, cell: str, inputs: list, outputs: list) -> tuple[list, str]:
    """(ports, netlist for ngspice) of a cell's .subckt, whose ports must be exactly the
    four supplies, the inputs and the outputs (a body left internal would float)."""
    text = canonical_pex(Path(pex).read_text())
    ports, _ = subckt_body(text, cell)
    known = set(POWER) | set(inputs) | set(outputs)
    missing = [p for p in list(POWER) + list(inputs) + list(outputs) if p not in ports]
    extra = [p for p in ports if p not in known]
    if extra or missing:
        raise CheckError(f"{cell}: ports {ports}: unhandled {extra}, not found {missing}")
    return ports, normalise_netlist(text)[0]


def corner_header(corner: str, netlist: str) -> str:
    """header() of a corner; netlist holds every fet of the deck (its bins cut)."""
    return header(*CORNERS[corner], netlist, corner, bins=True)


class Bench:
    """The deck of one cell at one corner; see the module notes. Build it with
    `analysis(...)` calls, then `run()`; measurement names are the callers' own
    (echoed as `IDF name value`), and node names come from `node_in`, `node_out`,
    `vpwr` (the VPWR source, for i()) and `src_in` (an input source)."""

    def __init__(self, pex: str | Path, cell: str, inputs: list, outputs: list, corner: str,
                 width: int = 1):
        ports, self.netlist = prepare(pex, cell, inputs, outputs)
        self.cell, self.ports, self.inputs, self.outputs = cell, ports, inputs, outputs
        self.corner = corner
        self.vdd = CORNERS[corner][2]
        self.control: list[str] = []
        self.names: list[str] = []
        self.width = max(1, width)   # number of slots (instances)
        self._state: dict = {}   # element -> last value set

    # node and source names of slot j
    @staticmethod
    def node_in(j: int, pin: str) -> str:
        return f"s{j}_{pin.lower()}"

    @staticmethod
    def node_out(j: int, out: str) -> str:
        return f"s{j}o_{out.lower()}"

    @staticmethod
    def vpwr(j: int) -> str:
        return f"vm{j}"

    @staticmethod
    def src_in(j: int, pin: str) -> str:
        return f"vs{j}_{pin.lower()}"

    def measure(self, name: str, spec: str) -> None:
        """`meas tran|op`-style line: name = spec; echoed for the result."""
        self.control += [f"meas tran {name} {spec}", f"echo IDF {name} $&{name}"]
        self.names.append(name)

    def let(self, name: str, expr: str) -> None:
        self.control += [f"let {name} = {expr}", f"echo IDF {name} $&{name}"]
        self.names.append(name)

    def _set(self, key: str, line: str, value) -> None:
        if self._state.get(key) != value:
            self._state[key] = value
            self.control.append(line)

    def program(self, slots: list) -> None:
        """alter every slot's sources, loads and pulls for the next analysis (slots not
        given: inputs at 0, pulls off)."""
        if len(slots) > self.width:
            raise CheckError(f"{self.cell}: {len(slots)} slots wanted, the bench has "
                             f"{self.width}")
        for j in range(self.width):
            s = slots[j] if j < len(slots) else Slot({})
            for p in self.inputs:
                pts = pwl(s.inputs.get(p, [(0.0, 0.0)]))
                self._set(f"i{j}{p}", f"alter @{self.src_in(j, p)}[pwl] = [ {pts} ]", pts)
            for o in self.outputs:
                if o in s.load:
                    v = f"{s.load[o]:.6g}"
                    self._set(f"c{j}{o}", f"alter cs{j}_{o.lower()} = {v}", v)
                ohm, rail = s.pull.get(o) or (PULL_OFF_OHM, s.level.get(o, 0.0))
                self._set(f"r{j}{o}", f"alter rs{j}_{o.lower()} = {ohm:.6g}", ohm)
                self._set(f"v{j}{o}", f"alter vr{j}_{o.lower()} dc = {rail:.6g}", rail)

    def op(self, slots: list) -> None:
        self.program(slots)
        self.control += ["destroy all", "op"]

    def tran(self, slots: list, tstop: float, tstep: float = 1e-12,
             tmax: float | None = None) -> None:
        self.program(slots)
        self.control += ["destroy all", f"tran {tstep:.3g} {tstop:.6g}"
                         + (f" 0 {tmax:.3g}" if tmax else "")]

    def deck(self) -> str:
        L = [header(*CORNERS[self.corner], self.netlist, f"bench {self.cell} {self.corner}",
                    bins=True).rstrip(), f".option {SPICE_OPTIONS}"]
        for j in range(self.width):
            conn = {"VPWR": f"p{j}", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            for p in self.inputs:
                conn[p] = self.node_in(j, p)
                L.append(f"{self.src_in(j, p)} {conn[p]} 0 PWL(0 0)")
            for o in self.outputs:
                n = conn[o] = self.node_out(j, o)
                L += [f"cs{j}_{o.lower()} {n} 0 1e-15",
                      f"rs{j}_{o.lower()} {n} r{j}_{o.lower()} {PULL_OFF_OHM:g}",
                      f"vr{j}_{o.lower()} r{j}_{o.lower()} 0 0"]
            L += [f"{self.vpwr(j)} vdd p{j} 0",
                  f"Xs{j} " + " ".join(conn[p] for p in self.ports) + f" {self.cell}"]
        L += [".control", "set noaskquit"] + self.control + [".endc", ".end"]
        return "\n".join(L) + "\n"

    def run(self, cache: str | Path | None = None, timeout: int = 1800) -> dict:
        return run_ngspice(self.deck(), self.names, timeout, cache)
