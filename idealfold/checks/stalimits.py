"""Slew, capacitance and fanout limits of a block's STA, judged from OpenSTA's report.

`LIMITS_TCL`: the OpenSTA lines block.py runs at each corner, the report between
IDF_LIMITS_BEGIN and IDF_LIMITS_END: `report_check_types -max_slew -max_capacitance
-max_fanout -digits 4` (per check, the pin with the least slack, its limit and value).
`parse_limits(text)` reads that report strictly: every line must be a section title, a
column header, a rule, a row or blank (CheckError on any other, naming it).
`judge_limits({corner: text}, spec)`: the worst row per check and corner, and a failure
for each violated check, each slew limit not the spec's, each section missing or not
stated by the spec (a fanout limit when the spec states none).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ._common import CheckError

BEGIN, END = "IDF_LIMITS_BEGIN", "IDF_LIMITS_END"
LIMITS_TCL = [f'puts "{BEGIN}"',
              "report_check_types -max_slew -max_capacitance -max_fanout -digits 4",
              f'puts "{END}"']
# section title -> the column header OpenSTA prints under it (value column name)
SECTIONS = {"max slew": "Slew", "max capacitance": "Cap", "max fanout": "Fanout"}
UNITS = {"max slew": "ns", "max capacitance": "pF", "max fanout": ""}
_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)?\s*"
                  r"\((MET|VIOLATED)\)$")
_HALF_DIGIT = 0.00015      # -digits 4: each printed value within 0.00005 of the true one


@dataclass(frozen=True)
class Row:
    pin: str
    limit: float
    value: float
    slack: float
    violated: bool


def report_text(log: str, corner: str) -> str:
    """The limit report between the markers of one STA log (CheckError if absent)."""
    m = re.search(rf"^{BEGIN}\n(.*?)^{END}$", log, re.M | re.S)
    if not m:
        raise CheckError(f"STA {corner}: no slew/capacitance report ({BEGIN} ... {END})")
    return m.group(1)


def parse_limits(text: str, corner: str = "") -> dict[str, list[Row]]:
    """{section title: [rows]} of a `report_check_types` report."""
    out: dict[str, list[Row]] = {}
    sec = None
    state = ""
    for n, line in enumerate(text.splitlines(), 1):
        where = f"STA {corner} limit report line {n}"
        s = line.strip()
        if not s:
            continue
        if s in SECTIONS:
            if s in out:
                raise CheckError(f"{where}: section {s!r} twice")
            sec, state = s, "title"
            out[sec] = []
            continue
        if sec is None:
            raise CheckError(f"{where}: {line!r} before any section title")
        if state == "title":
            if s.split() != ["Pin", "Limit", SECTIONS[sec], "Slack"]:
                raise CheckError(f"{where}: column header {line!r} under {sec!r}")
            state = "header"
            continue
        if state == "header":
            if set(s) != {"-"}:
                raise CheckError(f"{where}: {line!r} where the rule under the header was")
            state = "rows"
            continue
        m = _ROW.match(s)
        if not m:
            raise CheckError(f"{where}: unparsed line {line!r} in {sec!r}")
        pin, lim, val, slack, word = m.groups()
        lim, val = float(lim), float(val)
        if slack is None:
            if sec != "max fanout":
                raise CheckError(f"{where}: no slack in {line!r}")
            slack = lim - val
        slack = float(slack)
        if abs((lim - val) - slack) > _HALF_DIGIT:
            raise CheckError(f"{where}: slack {slack} is not limit - value in {line!r}")
        if (word == "VIOLATED") != (slack < 0) and slack != 0.0:
            raise CheckError(f"{where}: {word} with slack {slack} in {line!r}")
        out[sec].append(Row(pin, lim, val, slack, word == "VIOLATED" or slack < 0))
    for s, rows in out.items():
        if not rows:
            raise CheckError(f"STA {corner} limit report: section {s!r} has no row")
    return out


def expected_sections(spec) -> set[str]:
    """The checks the spec sets limits for: slew and capacitance always (the Liberty
    files'), fanout only when the spec states a number."""
    return {"max slew", "max capacitance"} | (set() if spec.max_fanout is None
                                              else {"max fanout"})


def judge_limits(reports: dict[str, str], spec) -> tuple[dict, list[str]]:
    """reports: {corner: report text}. Returns ({corner: {section: worst Row}}, failures).
    Worst: the least slack (the most violated) over the rows, whatever their order."""
    worst: dict = {}
    failures: list[str] = []
    want = expected_sections(spec)
    for corner, text in reports.items():
        secs = parse_limits(text, corner)
        if set(secs) - want:
            failures.append(f"sta {corner}: limits the spec does not state: "
                            f"{sorted(set(secs) - want)} (spec max_fanout "
                            f"{spec.max_fanout or 'none'})")
        missing = want - set(secs)
        if missing:
            raise CheckError(f"STA {corner}: no {sorted(missing)} section in the limit report "
                             "(a limit the spec states was not checked)")
        worst[corner] = {}
        for sec, rows in secs.items():
            w = min(rows, key=lambda r: r.slack)
            worst[corner][sec] = w
            u = UNITS[sec]
            if any(r.violated for r in rows):
                failures.append(f"sta {corner}: {sec} {w.value:g} {u} at {w.pin} over the "
                                f"limit {w.limit:g} {u} (slack {w.slack:g})")
            if sec == "max slew" and any(abs(r.limit - spec.max_slew) > _HALF_DIGIT
                                         for r in rows):
                failures.append(f"sta {corner}: max slew limit {w.limit:g} ns at {w.pin}, "
                                f"spec {spec.max_slew:g} ns")
            if sec == "max fanout" and any(r.limit != spec.max_fanout for r in rows):
                failures.append(f"sta {corner}: max fanout limit {w.limit:g}, spec "
                                f"{spec.max_fanout}")
    return worst, failures
