"""Where the library LEF's signal pins sit on the block router's tracks (issue 31).

The mission asked for pins on li1 tracks; the pins are met1 shapes, most of them off
the tracks (README, How a cell is made, Pins; GAPS.md). This module measures it; it
moves nothing.

Tracks: ORFS's floorplan.tcl runs OpenROAD's `make_tracks` without arguments when the
platform has no make_tracks.tcl (platform/ has none), which lays every routing layer's
tracks from the technology LEF's PITCH and OFFSET. The census reads them from the kit's
tech LEF: the y tracks of li1 (its second PITCH/OFFSET value), the x tracks of li1 (its
first), the y tracks of met1 and the x tracks of met2, all in cell coordinates. They hold
in a placed cell as long as the row starts on a whole number of pitches, as the blocks'
rows do (core origin (4.14, 4.08) um = 9 x 0.46, 12 x 0.34).

Counted over the signal pins (USE SIGNAL) of every MACRO:
- PORT rectangles per layer; rectangle centres on a li1 y track, a li1 x track, both;
- pins per layer; met1 pins with a shape that holds a met1 wire (WIDTH of the tech LEF)
  on a met1 y track, and those where that wire also crosses a met2 x track inside it;
- input landings (the generator's mcon + met1 pad over a gate pad, a met1 RECT of exactly
  its size: they show as a RECT of their own unless the net's met1 route merges with them):
  centres on a li1 y track, holding a met1 track wire, centres on a li1 x track, heights.

    python3 -m idealfold.platform.tracks [--lef lib/if12t.lef] [--tlef TLEF] [--cells]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..routing.router import M1_PAD_HALF
from ..tech import template as T

REPO = Path(__file__).resolve().parents[2]
LEF = REPO / "lib" / "if12t.lef"
TLEF_IN_KIT = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LANDING = (2 * M1_PAD_HALF, T.PAD_H)      # 0.29 x 0.33 um (cellgen/builder.py _pin_access)


class TrackError(RuntimeError):
    """The tech LEF or the library LEF cannot be measured (file, line, reason)."""


def kit_tlef() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TLEF_IN_KIT


@dataclass(frozen=True)
class Grid:
    """One routing layer of a tech LEF, in nm: tracks at offset + k * pitch."""
    pitch_x: int
    pitch_y: int
    off_x: int
    off_y: int
    width: int


def _nm(v: str) -> int:
    return int(round(float(v) * 1000))


def read_grids(tlef: str | Path, layers=("li1", "met1", "met2")) -> dict[str, Grid]:
    """PITCH, OFFSET and WIDTH of each named routing layer of a tech LEF (a single
    value stands for both directions, as in LEF)."""
    path = Path(tlef)
    if not path.is_file():
        raise TrackError(f"{path}: no such tech LEF")
    found: dict = {}
    cur = None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.split("#", 1)[0].strip()
        m = re.match(r"LAYER\s+(\S+)\s*$", s)
        if m and cur is None:
            cur = m.group(1)
            found[cur] = {"line": n}
            continue
        if cur is None:
            continue
        if s == f"END {cur}":
            cur = None
            continue
        m = re.match(r"(PITCH|OFFSET)\s+([-\d.]+)(?:\s+([-\d.]+))?\s*;$", s)
        if m:
            a = m.group(2)
            found[cur][m.group(1)] = (_nm(a), _nm(m.group(3) or a), n)
        m = re.match(r"WIDTH\s+([\d.]+)\s*;$", s)
        if m and "WIDTH" not in found[cur]:
            found[cur]["WIDTH"] = _nm(m.group(1))
    grids = {}
    for name in layers:
        lay = found.get(name)
        if lay is None:
            raise TrackError(f"{path}: no LAYER {name}")
        for key in ("PITCH", "OFFSET", "WIDTH"):
            if key not in lay:
                raise TrackError(f"{path}:{lay['line']}: LAYER {name} has no {key}")
        (px, py, _), (ox, oy, ln) = lay["PITCH"], lay["OFFSET"]
        if px <= 0 or py <= 0:
            raise TrackError(f"{path}:{ln}: LAYER {name} PITCH {px} {py} nm is not positive")
        grids[name] = Grid(px, py, ox, oy, lay["WIDTH"])
    return grids


def on_track(v2: int, off: int, pitch: int) -> bool:
    """Is v2 / 2 (a centre, given doubled to stay in integer nm) on a track?"""
    return (v2 - 2 * off) % (2 * pitch) == 0


def tracks_within(lo: int, hi: int, off: int, pitch: int) -> list[int]:
    """Track positions t with lo <= t <= hi."""
    first = off + -(-(lo - off) // pitch) * pitch
    return list(range(first, hi + 1, pitch))


@dataclass
class Census:
    rects: Counter = field(default_factory=Counter)    # layer -> signal PORT rectangles
    on_y: int = 0                                      # centres on a li1 y track
    on_x: int = 0                                      # centres on a li1 x track
    on_both: int = 0
    pins: Counter = field(default_factory=Counter)     # layer(s) -> signal pins
    met1_fit: int = 0        # met1 pins holding a met1 wire on a met1 y track
    met1_grid: int = 0       # ... where it crosses a met2 x track inside the shape
    landings: int = 0        # input RECTs of exactly the landing size
    landing_on_y: int = 0
    landing_fit: int = 0
    landing_on_x: int = 0
    landing_ys: Counter = field(default_factory=Counter)   # centre y (nm) -> landings
    li1_pins: list = field(default_factory=list)           # (cell, pin) offered on li1
    cells: dict = field(default_factory=dict)  # cell -> [met1 rects, li1 rects, on_y, on_x]


def census(lef: str | Path, grids: dict[str, Grid]) -> Census:
    from ..views.lef import read_lef
    path = Path(lef)
    if not path.is_file():
        raise TrackError(f"{path}: no such LEF")
    macros, _ = read_lef(path)
    li, m1, m2 = grids["li1"], grids["met1"], grids["met2"]
    half = m1.width // 2
    c = Census()
    for name, mac in sorted(macros.items()):
        row = c.cells.setdefault(name, [0, 0, 0, 0])
        for pname, pin in sorted(mac.pins.items()):
            if pin["use"] != "SIGNAL":
                continue
            if not pin["rects"]:
                raise TrackError(f"{path}: {name}/{pname} has no PORT rectangle")
            layers = "+".join(sorted({layer for layer, _ in pin["rects"]}))
            c.pins[layers] += 1
            if "li1" in layers:
                c.li1_pins.append((name, pname))
            fit = grid = False
            for layer, r in pin["rects"]:
                c.rects[layer] += 1
                if layer in ("met1", "li1"):
                    row[0 if layer == "met1" else 1] += 1
                y, x = on_track(r[1] + r[3], li.off_y, li.pitch_y), \
                    on_track(r[0] + r[2], li.off_x, li.pitch_x)
                c.on_y += y
                c.on_x += x
                c.on_both += x and y
                row[2] += y
                row[3] += x
                if layer != "met1":
                    continue
                wires = tracks_within(r[1] + half, r[3] - half, m1.off_y, m1.pitch_y)
                fit |= bool(wires)
                grid |= bool(wires and tracks_within(r[0], r[2], m2.off_x, m2.pitch_x))
                if pin["direction"] == "INPUT" and (r[2] - r[0], r[3] - r[1]) == LANDING:
                    c.landings += 1
                    c.landing_on_y += y
                    c.landing_fit += bool(wires)
                    c.landing_on_x += x
                    c.landing_ys[(r[1] + r[3]) // 2] += 1
            c.met1_fit += fit
            c.met1_grid += grid
    if not c.rects:
        raise TrackError(f"{path}: no signal PORT rectangle in any MACRO")
    return c


def report(c: Census, grids: dict[str, Grid], cells: bool = False) -> str:
    li, m1, m2 = grids["li1"], grids["met1"], grids["met2"]
    um = lambda v: f"{v / 1000:g}"  # noqa: E731
    n = sum(c.rects.values())
    L = [f"tracks (nm): li1 y {li.off_y}+{li.pitch_y}k, li1 x {li.off_x}+{li.pitch_x}k, "
         f"met1 y {m1.off_y}+{m1.pitch_y}k (wire {m1.width}), met2 x {m2.off_x}+{m2.pitch_x}k",
         f"signal PORT rectangles: {n} ({', '.join(f'{k} {v}' for k, v in sorted(c.rects.items()))})",
         f"  centres on a li1 y track: {c.on_y}; on a li1 x track: {c.on_x}; on both: {c.on_both}",
         f"signal pins: {sum(c.pins.values())} ({', '.join(f'{k} {v}' for k, v in sorted(c.pins.items()))})",
         f"  on li1: {', '.join(f'{a}/{b}' for a, b in c.li1_pins) or 'none'}",
         f"  met1 pins holding a met1 wire on a y track: {c.met1_fit}; "
         f"with a met2 x track crossing it there: {c.met1_grid}",
         f"input landings ({um(LANDING[0])} x {um(LANDING[1])} um RECTs): {c.landings}; centres on "
         f"a y track: {c.landing_on_y}; holding a met1 track wire: {c.landing_fit}; centres on "
         f"an x track: {c.landing_on_x}",
         "  landing centre heights (um: count): "
         + ", ".join(f"{um(y)}: {k}" for y, k in sorted(c.landing_ys.items()))]
    if cells:
        L.append("cell | met1 rects | li1 rects | centres on y track | centres on x track")
        L += [f"{name} | {a} | {b} | {y} | {x}" for name, (a, b, y, x) in sorted(c.cells.items())]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m idealfold.platform.tracks",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--lef", default=str(LEF))
    ap.add_argument("--tlef", default=None, help=f"default $PDK_ROOT/{TLEF_IN_KIT}")
    ap.add_argument("--cells", action="store_true", help="one row per cell too")
    a = ap.parse_args(argv)
    try:
        grids = read_grids(a.tlef or kit_tlef())
        print(report(census(a.lef, grids), grids, a.cells))
    except TrackError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
