"""Minimal reader for the cell netlists in cells/*.spice.

Only what the sizer and the switch-level views need: one .subckt with X cards
``X<name> drain gate source body <model> key=value ...``.  The full netlist
reader lives elsewhere (idealfold.netlist); this one is intentionally tiny.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

RAILS = ("VGND", "VNB", "VPB", "VPWR")
POWER = "VPWR"
GROUND = "VGND"


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict = field(default_factory=dict)
    line: int = 0  # index of the card's first physical line in the file

    @property
    def kind(self) -> str:
        m = self.model.lower()
        if "nfet" in m:
            return "n"
        if "pfet" in m:
            return "p"
        raise ValueError(f"{self.name}: unknown device model {self.model}")

    @property
    def w(self) -> float:
        return float(self.params["w"])

    @property
    def l(self) -> float:
        return float(self.params["l"])


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    @property
    def signal_ports(self) -> list:
        return [p for p in self.ports if p not in RAILS]

    def _directions(self) -> tuple:
        from idealfold.netlist.switch import port_directions
        key = (tuple(self.ports), len(self.devices))
        if getattr(self, "_dir_key", None) != key:
            self._dir_key, self._dir = key, port_directions(self.ports, self.devices)
        return self._dir

    @property
    def outputs(self) -> list:
        """Signal ports that the cell drives (switch-level; idealfold.netlist.switch)."""
        return self._directions()[1]

    @property
    def inputs(self) -> list:
        return self._directions()[0]


def _logical_lines(text: str):
    """Yield (first physical line index, joined logical line)."""
    cur, start = None, 0
    for i, raw in enumerate(text.splitlines()):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split("$")[0].rstrip()  # inline comment
        if s.startswith("+"):
            if cur is not None:
                cur += " " + s[1:].strip()
            continue
        if cur is not None:
            yield start, cur
        cur, start = s, i
    if cur is not None:
        yield start, cur


def parse_text(text: str) -> Subckt:
    sub = None
    for idx, line in _logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if sub is not None:
                raise ValueError("more than one .subckt")
            sub = Subckt(tok[1], tok[2:], [])
        elif key == ".ends":
            continue
        elif key.startswith("x"):
            if sub is None:
                raise ValueError("device outside .subckt")
            pos = [t for t in tok[1:] if "=" not in t]
            kv = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
            if len(pos) != 5:
                raise ValueError(f"bad card: {line}")
            d, g, s, b, model = pos
            sub.devices.append(Device(tok[0], d, g, s, b, model, kv, idx))
        elif key.startswith("."):
            continue
        else:
            raise ValueError(f"unsupported card: {line}")
    if sub is None:
        raise ValueError("no .subckt found")
    return sub


def parse(path) -> Subckt:
    return parse_text(Path(path).read_text())


_W_RE = re.compile(r"(?i)(\bw\s*=\s*)([0-9.eE+-]+)")


def rewrite_widths(text: str, widths: dict) -> str:
    """Return text with the w= value of each named device replaced.

    widths: device name -> width in um.  Only the w= token changes; the
    rest of the file (comments, order, spacing) is preserved.
    """
    sub = parse_text(text)
    lines = text.splitlines(keepends=True)
    for dev in sub.devices:
        if dev.name not in widths:
            continue
        new = fmt_um(widths[dev.name])
        i = dev.line
        done = False
        while i < len(lines) and not done:
            if i != dev.line and not lines[i].lstrip().startswith("+"):
                break
            if _W_RE.search(lines[i]):
                lines[i] = _W_RE.sub(lambda m: m.group(1) + new, lines[i], count=1)
                done = True
            i += 1
        if not done:
            raise ValueError(f"{dev.name}: no w= to rewrite")
    return "".join(lines)


def fmt_um(x: float) -> str:
    """Width in um as written in the netlists: always two decimals."""
    return f"{x:.2f}"
