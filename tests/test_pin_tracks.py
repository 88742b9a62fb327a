"""The pin facts README and GAPS.md state (issue 31: pins are met1 shapes, most off the
li1 tracks) against lib/if12t.lef, measured by idealfold.platform.tracks; damaged LEF
copies that move one pin and must make the comparison fail; the census's limits and
its refusals of bad input."""
import os
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.platform.tracks import (LEF, TrackError, census, kit_tlef,  # noqa: E402
                                       on_track, read_grids, tracks_within)

# Each stated figure: a phrase (whitespace-free regex, matched on the text with its
# runs of white space made one space) and the census values its numbers must equal.
FIGURES = {
    "rects": (r"of (\d+) signal PORT rectangles (\d+) are met1 and (\d+) li1",
              lambda c: (sum(c.rects.values()), c.rects["met1"], c.rects["li1"])),
    "centres": (r"(\d+) centres lie on a y track, (\d+) on an x track, (\d+) on both",
                lambda c: (c.on_y, c.on_x, c.on_both)),
    "pins": (r"Of (\d+) signal pins (\d+) are met1 and (\d+) li1 \(([^)]*)\)",
             lambda c: (sum(c.pins.values()), c.pins["met1"], c.pins["li1"],
                        ", ".join(f"{m.removeprefix('if12t__')}/{p}" for m, p in c.li1_pins))),
    "wire": (r"(\d+) of the met1 pins hold a 0\.14 um met1 wire on a y track inside a "
             r"shape \((\d+) do not",
             lambda c: (c.met1_fit, c.pins["met1"] - c.met1_fit)),
    "landings": (r"(\d+) input landings show as a RECT of their own: (\d+) centres on a y "
                 r"track \((\d+) at 1\.555 um and (\d+) at 2\.095 um, .*?; (\d+) heights in "
                 r"all\), (\d+) hold a met1 track wire, (\d+) centres on an x track",
                 lambda c: (c.landings, c.landing_on_y, c.landing_ys[1555], c.landing_ys[2095],
                            len(c.landing_ys), c.landing_fit, c.landing_on_x)),
}
IN_GAPS = ("rects", "centres", "landings")
GAPS_ROW = "| pins on li1 tracks"


def stated(text: str, names=tuple(FIGURES)) -> dict:
    """{figure: the values the text states}; a missing phrase is an error."""
    flat = " ".join(text.split())
    out = {}
    for name in names:
        m = re.search(FIGURES[name][0], flat, re.I)
        if not m:
            raise AssertionError(f"no statement of {name!r} (/{FIGURES[name][0]}/)")
        out[name] = tuple(int(v) if v.isdigit() else v for v in m.groups())
    return out


def mismatches(text: str, c, names=tuple(FIGURES)) -> list[str]:
    return [f"{name}: stated {said}, measured {FIGURES[name][1](c)}"
            for name, said in stated(text, names).items() if said != FIGURES[name][1](c)]


def gaps_row() -> str:
    rows = [l for l in (REPO / "GAPS.md").read_text().splitlines() if l.startswith(GAPS_ROW)]
    assert len(rows) == 1, f"GAPS.md: {len(rows)} rows starting {GAPS_ROW!r}"
    return rows[0].split("|")[3]       # the measured column


@pytest.fixture(scope="module")
def grids():
    tlef = kit_tlef()
    if not tlef.is_file():
        pytest.skip(f"no kit tech LEF {tlef} (PDK_ROOT={os.environ.get('PDK_ROOT')})")
    return read_grids(tlef)


@pytest.fixture(scope="module")
def measured(grids):
    return census(LEF, grids)


def test_readme_and_gaps_state_the_measured_pins(measured):
    assert mismatches((REPO / "README.md").read_text(), measured) == []
    assert mismatches(gaps_row(), measured, IN_GAPS) == []


def test_kit_tracks(grids):
    """The grid the README names: y = 0.17 + 0.34k (li1, met1), x = 0.23 + 0.46k (li1, met2)."""
    assert (grids["li1"].off_y, grids["li1"].pitch_y) == (170, 340)
    assert (grids["met1"].off_y, grids["met1"].pitch_y, grids["met1"].width) == (170, 340, 140)
    assert (grids["li1"].off_x, grids["li1"].pitch_x) == (230, 460)
    assert (grids["met2"].off_x, grids["met2"].pitch_x) == (230, 460)


def _damage(lef_text: str, cell: str, pin: str, old: str, new: str) -> str:
    """lef_text with the first `old` inside PIN pin of MACRO cell replaced by `new`."""
    m = re.search(rf"^MACRO {cell}\n.*?^  PIN {pin}\n.*?^  END {pin}\n", lef_text, re.S | re.M)
    assert m and old in m.group(0), (cell, pin, old)
    return lef_text[:m.start()] + m.group(0).replace(old, new, 1) + lef_text[m.end():]


# (what, cell, pin, old, new, figures that must then differ)
DAMAGES = [
    ("inv_1 pin A moved from met1 to li1", "if12t__inv_1", "A",
     "LAYER met1 ;", "LAYER li1 ;", {"rects", "pins", "wire", "landings"}),
    ("inv_1 pin Y: a rectangle centred on a y track moved 5 nm off it", "if12t__inv_1", "Y",
     "RECT 1.080 1.175 1.220 1.885 ;", "RECT 1.080 1.180 1.220 1.890 ;", {"centres"}),
    ("inv_1 landing A moved 25 nm down onto the 1.53 um track", "if12t__inv_1", "A",
     "RECT 0.545 1.390 0.835 1.720 ;", "RECT 0.545 1.365 0.835 1.695 ;",
     {"centres", "landings"}),
]


@pytest.mark.parametrize("what,cell,pin,old,new,caught", DAMAGES, ids=[d[0] for d in DAMAGES])
def test_damaged_lef_fails(grids, tmp_path, say, what, cell, pin, old, new, caught):
    bad = tmp_path / "if12t.lef"
    bad.write_text(_damage(LEF.read_text(), cell, pin, old, new))
    c = census(bad, grids)
    readme = mismatches((REPO / "README.md").read_text(), c)
    assert {e.split(":")[0] for e in readme} == caught, readme
    assert mismatches(gaps_row(), c, IN_GAPS), "GAPS.md row not caught"
    say(f"DAMAGE LEF copy, {what} -> caught by tests/test_pin_tracks.py (README and "
        f"GAPS.md figures against the LEF): {readme[0]}")


def test_limits():
    # a centre on a track, and one 5 nm off it on either side (doubled coordinates)
    assert on_track(2 * 1530, 170, 340)
    assert not on_track(2 * 1525, 170, 340) and not on_track(2 * 1535, 170, 340)
    assert not on_track(1525 + 1530, 170, 340)          # a centre 2.5 nm off
    # a 0.14 um met1 wire on the 1.53 um track fits a shape from 1.46 to 1.60 um, and
    # not one 5 nm short at either end
    half = 70
    assert tracks_within(1460 + half, 1600 - half, 170, 340) == [1530]
    assert tracks_within(1465 + half, 1600 - half, 170, 340) == []
    assert tracks_within(1460 + half, 1595 - half, 170, 340) == []


def test_bad_input_refused(grids, tmp_path):
    tlef = kit_tlef()
    gone = tmp_path / "no_met1.tlef"
    gone.write_text(re.sub(r"^LAYER met1\n.*?^END met1\n", "", tlef.read_text(),
                           flags=re.S | re.M))
    with pytest.raises(TrackError, match=rf"{gone}: no LAYER met1"):
        read_grids(gone)
    nopitch = tmp_path / "no_pitch.tlef"
    nopitch.write_text(re.sub(r"(^LAYER li1\n.*?)^\s*PITCH[^\n]*\n", r"\1", tlef.read_text(),
                              count=1, flags=re.S | re.M))
    with pytest.raises(TrackError, match=r"no_pitch.tlef:\d+: LAYER li1 has no PITCH"):
        read_grids(nopitch)
    with pytest.raises(TrackError, match="no such tech LEF"):
        read_grids(tmp_path / "none.tlef")
    with pytest.raises(TrackError, match="no such LEF"):
        census(tmp_path / "none.lef", grids)
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(TrackError, match="no signal PORT rectangle"):
        census(empty, grids)
    # a README without the statement is no pass
    with pytest.raises(AssertionError, match="no statement of 'rects'"):
        mismatches("the pins are wherever they are", census(LEF, grids))


def test_stated_reads_unequal_figures():
    """Each number lands in its own place (a text with every figure different)."""
    text = ("of 9 signal PORT rectangles 7 are met1 and 2 li1; 3 centres lie on a y track, "
            "4 on an x track, 1 on both")
    assert stated(text, ("rects", "centres")) == {"rects": (9, 7, 2), "centres": (3, 4, 1)}


def test_damaged_readme_fails(measured, say):
    """One stated figure off by one, the rest right: only that figure is reported."""
    text = (REPO / "README.md").read_text()
    flat = " ".join(text.split())
    said = stated(text)["centres"][0]
    bad = flat.replace(f"{said} centres lie on a y track", f"{said + 1} centres lie on a y track")
    assert bad != flat
    errs = mismatches(bad, measured)
    assert [e.split(":")[0] for e in errs] == ["centres"], errs
    say(f"DAMAGE README copy, a y-track figure one too high -> caught by "
        f"tests/test_pin_tracks.py: {errs[0]}")


def test_readme_pad_rows_from_the_template():
    """The pad-row heights the README gives as the reason, from tech/template.py and
    tech/rows.py (the splits' ends), not from the text."""
    from idealfold.tech import template as T
    from idealfold.tech.rows import all_splits
    lo = sorted(r.pad_lo for r in all_splits())
    um = lambda v: f"{v / 1000:g}"  # noqa: E731
    flat = " ".join((REPO / "README.md").read_text().split())
    phrase = (f"({um(T.PAD_LO)} um in the template, {um(lo[0])} to {um(lo[-1])} um over the "
              f"splits of `tech/rows.py`), the upper one {um(T.PAD_HI - T.PAD_LO)} um higher "
              f"(a {um(T.PAD_H)} um pad + poly.2)")
    assert phrase in flat, phrase
    assert (T.PAD_HI - T.PAD_LO) % 340 != 0
