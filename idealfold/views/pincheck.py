"""Input capacitance of every cell on a bench of its own, against the Liberty files.

The characterisation (idealfold.views.characterize, .sequential) reads a pin's
capacitance from the charge its source delivers on the arc and power stimuli of its
own bench (the smallest load on the outputs, only the states those stimuli visit),
and from this module's bench; it writes the greater. This module's deck:

- every input pin of the cell, in EVERY state of the other inputs (2^(n-1) instances,
  one deck per cell and corner), driven by an ideal source with a linear ramp
  0 -> VDD -> 0 (20-80 % in SLEW_NS, the kit's index_1[2], 53.1 ps), outputs unloaded;
- C of an edge = |charge the source delivered over the edge and its settling| / VDD;
- `rows` compares each pin's capacitance (with the greater edge of the greatest
  state), rise_capacitance and fall_capacitance (with the greatest state of that
  edge): not more than TOL (5 %) below the greatest static state measured here, and
  not more than TOL above the greater of that and the greatest the characterisation's
  stimuli drew (results' pin_cap_stimuli: the Liberty takes the greater of the two,
  characterize.with_static_caps). A value written for the least state, the mean over
  states, halved or doubled, fails.

A latch's or flip-flop's storage node takes whatever value the operating point gives
it in the states that hold it; the pins' load differs little with it (the clocked
stages isolate it). The antenna diode (no transistors) is measured the same way.

    python3 -m idealfold.views.pincheck --build build [--corner tt] [lib/*.lib]
"""
from __future__ import annotations

import argparse
import itertools
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..checks._common import CheckError, subckt_body
from ..checks.bench import CORNERS, canonical_pex, header, normalise_netlist, run_ngspice
from .liberty import LIB_NAMES, cell_block, parse

TOL = 0.05
SLEW_NS = 0.0531329       # the kit's index_1[2] (characterize.CAP_SLEW_INDEX)
T1, T2, STOP = 0.1e-9, 2e-9, 4e-9   # rise at T1, fall at T2, settled by STOP
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def _states(inputs: list, pin: str) -> list:
    """Every assignment {other pin: '0'|'1'} of the other inputs, in a fixed order."""
    others = [p for p in inputs if p != pin]
    return [dict(zip(others, bits)) for bits in itertools.product("01", repeat=len(others))]


def deck(cell: str, netlist_text: str, ports: list, inputs: list, corner: str,
         states: bool = True, slew_ns: float = SLEW_NS) -> tuple[str, list]:
    """(deck, [(name, pin, state)]): one instance per (pin, state); names q<k>r/q<k>f
    are the rise and fall charges of instance k. states=False: the other inputs at 0."""
    section, temp, vdd = CORNERS[corner]
    ramp = slew_ns * 1e-9 / 0.6
    L = [header(section, temp, vdd, netlist_text, f"pin capacitance {cell} {corner}",
                bins=_has_fets(netlist_text))]
    ctrl, plan = [f"tran 1e-12 {STOP:.6g} 0 {50e-12:.3g}"], []
    unknown = [p for p in ports if p not in SUPPLY and p not in inputs]
    k = 0
    for pin in inputs:
        for st in (_states(inputs, pin) if states else [{q: "0" for q in inputs if q != pin}]):
            conn = dict(SUPPLY)
            for q in inputs:
                node = f"c{k}_{q.lower()}"
                conn[q] = node
                wave = (f"PWL(0 0 {T1:.6g} 0 {T1 + ramp:.6g} {vdd} {T2:.6g} {vdd} "
                        f"{T2 + ramp:.6g} 0)" if q == pin else
                        f"{vdd if st[q] == '1' else 0}")
                L.append(f"V{node} {node} 0 {wave}")
            for o in unknown:             # outputs: unloaded, their own nodes
                conn[o] = f"c{k}o_{o.lower()}"
            L.append(f"Xc{k} " + " ".join(conn[q] for q in ports) + f" {cell}")
            src = f"vc{k}_{pin.lower()}"
            ctrl += [f"meas tran q{k}r integ i({src}) from=0 to={T2:.6g}",
                     f"meas tran q{k}f integ i({src}) from={T2:.6g} to={STOP:.6g}",
                     f"echo IDF q{k}r $&q{k}r", f"echo IDF q{k}f $&q{k}f"]
            plan.append((f"q{k}", pin, st))
            k += 1
    return "\n".join(L + [".control"] + ctrl + [".endc", ".end"]) + "\n", plan


def netlist_for(pex: str | Path, cell: str) -> tuple[list, str]:
    """(ports, netlist text for ngspice) of a parasitic extraction: transistors in um
    (normalise_netlist); a netlist of diodes only (the antenna diode) in the kit's
    diode units (characterize._diode_units)."""
    from .characterize import _diode_units
    text = canonical_pex(Path(pex).read_text())
    ports, _ = subckt_body(text, cell)
    return ports, normalise_netlist(text)[0] if _has_fets(text) else _diode_units(text)


def _has_fets(text: str) -> bool:
    """The netlist instantiates a transistor of the kit (its model bins can be cut)."""
    return re.search(r"\bsky130_fd_pr__\w*fet\w*", text) is not None


def measure(pex: str | Path, cell: str, inputs: list, corner: str,
            states: bool = True, slew_ns: float = SLEW_NS, cache=None) -> dict:
    """{pin: [(state, rise pF, fall pF)]} of one cell at one corner (cache: run_ngspice's)."""
    ports, net = netlist_for(pex, cell)
    text, plan = deck(cell, net, ports, inputs, corner, states, slew_ns)
    got = run_ngspice(text, [f"{q}{e}" for q, _, _ in plan for e in "rf"], cache=cache)
    vdd = CORNERS[corner][2]
    out: dict = {}
    for q, pin, st in plan:
        r, f = got[f"{q}r"], got[f"{q}f"]
        if r is None or f is None:
            raise CheckError(f"{cell} {corner}: no charge measured on {pin} in {st}")
        out.setdefault(pin, []).append((st, abs(r) / vdd * 1e12, abs(f) / vdd * 1e12))
    return out


@dataclass
class Row:
    cell: str
    pin: str
    attr: str            # capacitance, rise_capacitance, fall_capacitance
    lib: float | None    # pF
    sim: float | None    # pF, the greatest static state on this bench
    state: dict
    problem: str = ""
    top: float | None = None   # pF, the greater of sim and the characterisation's stimuli

    def text(self, tol: float = TOL) -> str:
        """One line: cell, pin, attribute, the Liberty's and the bench's values (fF),
        the state, the error, and FAIL with the problem where it fails."""
        fmt = lambda v: "-" if v is None else f"{1000 * v:.3f}"
        st = ",".join(f"{k}={v}" for k, v in self.state.items()) or "-"
        err = ("" if self.lib is None or not self.sim
               else f" {100 * (self.lib - self.sim) / self.sim:+.1f}%")
        return (f"{self.cell:22} {self.pin:8} {self.attr:17} lib {fmt(self.lib)} fF  bench "
                f"{fmt(self.sim)} fF ({st}){err}"
                + (f"  FAIL {self.problem}".rstrip() if self.failed(tol) else ""))

    def failed(self, tol: float = TOL) -> bool:
        """Below the greatest static state by more than tol, or above the greater of it
        and the stimuli's greatest (top) by more than tol; without top (no
        characterisation results) the upper bound is not judged."""
        if self.problem or self.lib is None or self.sim is None:
            return True
        if self.lib < (1 - tol) * self.sim:
            return True
        return self.top is not None and self.lib > (1 + tol) * max(self.sim, self.top)


def rows(lib_text: str, cell: str, measured: dict, stimuli: dict | None = None) -> list:
    """Rows of one cell: each input pin's three capacitance attributes against the
    greatest static state measured here (a lower bound) and the greater of that and
    the characterisation stimuli's greatest (stimuli {pin: (rise, fall)} pF: the
    result's pin_cap_stimuli; an upper bound)."""
    block = cell_block(lib_text, cell)
    if block is None:
        return [Row(cell, "-", "-", None, None, {}, "cell missing from the library")]
    lc = parse(block)
    out = []
    for pin, meas in measured.items():
        found = lc.sub("pin", pin)
        attrs = found[0].attrs if found else {}
        hi_r = max(meas, key=lambda m: m[1])
        hi_f = max(meas, key=lambda m: m[2])
        hi = max(meas, key=lambda m: max(m[1], m[2]))
        st = (stimuli or {}).get(pin)
        for attr, sim, state, top in (
                ("capacitance", max(hi[1], hi[2]), hi[0], st and max(st)),
                ("rise_capacitance", hi_r[1], hi_r[0], st and st[0]),
                ("fall_capacitance", hi_f[2], hi_f[0], st and st[1])):
            if stimuli is not None and st is None:
                out.append(Row(cell, pin, attr, None, sim, state,
                               "no characterisation value for the pin"))
            elif attr not in attrs:
                out.append(Row(cell, pin, attr, None, sim, state, f"no {attr} in the Liberty"))
            else:
                out.append(Row(cell, pin, attr, float(attrs[attr]), sim, state, top=top))
    return out


def summary(rs: list, fails: list) -> str:
    """The closing line of a check (check()'s rows and failures)."""
    return (f"pin capacitance check (bound {100 * TOL:.0f} %): {len(rs)} values, "
            + ("clean" if not fails else f"{len(fails)} FAIL"))


def _job(args):
    pex, cell, inputs, corner = args
    return cell, corner, measure(pex, cell, inputs, corner)


def library(build: str | Path, cells_dir: str | Path, corners: list, jobs: int = 2) -> dict:
    """{corner: {cell: measured}} of every cell with inputs in build/gds (pex from
    build/pex, extracted there if missing or stale)."""
    from ..checks.extract import shared_pex
    from .function import load
    build, cells_dir = Path(build).resolve(), Path(cells_dir).resolve()
    tasks = []
    for g in sorted(Path(build, "gds").glob("*.gds")):
        net = cells_dir / f"{g.stem}.spice"
        if not net.is_file():
            raise CheckError(f"no netlist {net}")
        sub = load(net)
        if not sub.inputs:
            continue
        pex = shared_pex(g, g.stem, build)
        tasks += [(str(pex), g.stem, list(sub.inputs), c) for c in corners]
    if not tasks:
        raise CheckError(f"no cell with inputs in {build / 'gds'}")
    out: dict = {c: {} for c in corners}
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        for cell, corner, m in ex.map(_job, tasks):
            out[corner][cell] = m
    return out


def check(lib_dir: str | Path, build: str | Path, cells_dir: str | Path, corners: list,
          jobs: int = 2, results: dict | None = None) -> tuple[list, list]:
    """(rows, failures) of every Liberty file of lib_dir against the bench (fresh runs,
    no cache). results: the characterisation's {corner: [cell results]}, whose
    pin_cap_stimuli give the upper bound; without them only the lower bound is judged."""
    paths = {c: Path(lib_dir, f"{LIB_NAMES[c]}.lib") for c in corners}
    missing = [str(p) for p in paths.values() if not p.is_file()]
    if missing:
        raise CheckError(f"no Liberty file {', '.join(missing)}")
    meas = library(build, cells_dir, corners, jobs)
    stim = None if results is None else {
        c: {r["name"]: r.get("pin_cap_stimuli", {}) for r in results[c]} for c in corners}
    rs = []
    for c in corners:
        text = paths[c].read_text()
        for cell, m in sorted(meas[c].items()):
            if stim is not None and cell not in stim[c]:
                raise CheckError(f"{cell} {c}: no characterisation result")
            rs += [(c, r) for r in rows(text, cell, m, None if stim is None
                                        else stim[c][cell])]
    return rs, [(c, r) for c, r in rs if r.failed()]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--lib-dir", default="lib")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    print("upper bound not judged here (it needs the characterisation's stimuli: "
          "`python -m idealfold.views all --check` judges both)")
    try:
        rs, fails = check(a.lib_dir, a.build, a.cells, a.corner or sorted(CORNERS), a.jobs)
    except CheckError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    for c, r in rs:
        print(c, r.text())
    print(summary(rs, fails))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
