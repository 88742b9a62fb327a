"""Library LEF: structure, determinism, and the pin-vs-GDS check (clean and damaged)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.views.lef import check_lef, read_lef, slabs, write_lef  # noqa: E402

CELLS = REPO / "cells"
SOME = ["inv_1", "nand2_1", "conb_1", "tap_1", "fill_1", "mullerc3_1", "buf_2"]


@pytest.fixture(scope="module")
def build(tmp_path_factory, library_build):
    """SOME cells of the library build, in a folder of their own (the LEF lands there)."""
    out = tmp_path_factory.mktemp("build")
    (out / "gds").mkdir()
    for c in SOME:
        shutil.copy(library_build / "gds" / f"if12t__{c}.gds", out / "gds")
    return out


@pytest.fixture(scope="module")
def lef(build):
    return write_lef(build, build / "if12t.lef", CELLS)


def macro(text, name):
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.S | re.M)
    assert m, name
    return m.group(1)


def test_site_and_classes(lef):
    text = lef.read_text()
    assert re.search(r"SITE if12t_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.460 BY 4.080 ;",
                     text)
    assert "CLASS CORE WELLTAP ;" in macro(text, "if12t__tap_1")
    assert "CLASS CORE SPACER ;" in macro(text, "if12t__fill_1")
    for c in ("inv_1", "conb_1", "mullerc3_1"):
        m = macro(text, f"if12t__{c}")
        assert "  CLASS CORE ;" in m
        assert "SYMMETRY X Y ;" in m and "SITE if12t_site ;" in m and "ORIGIN 0.000 0.000 ;" in m
        assert f"FOREIGN if12t__{c} ;" in m
    assert text.rstrip().endswith("END LIBRARY")


def test_pins(lef):
    macros, _ = read_lef(lef)
    inv = macros["if12t__inv_1"]
    assert set(inv.pins) == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}
    assert inv.pins["A"]["direction"] == "INPUT" and inv.pins["A"]["use"] == "SIGNAL"
    assert inv.pins["Y"]["direction"] == "OUTPUT"
    # a pin is offered on one layer: met1 where its net has met1 (the input pads,
    # inv_1's Y route), else li1
    assert {l for l, _ in inv.pins["A"]["rects"]} == {"met1"}
    assert {l for l, _ in inv.pins["Y"]["rects"]} == {"met1"}
    assert all(len({l for l, _ in p["rects"]}) == 1 for m in macros.values()
               for p in m.pins.values())
    assert inv.pins["VPWR"]["use"] == "POWER" and inv.pins["VGND"]["use"] == "GROUND"
    assert inv.pins["VPB"]["use"] == "POWER" and inv.pins["VNB"]["use"] == "GROUND"
    assert {l for l, _ in inv.pins["VPB"]["rects"]} == {"nwell"}
    assert {l for l, _ in inv.pins["VNB"]["rects"]} == {"pwell"}
    w = inv.size[0]
    assert (("met1", (0, -240, w, 240)) in inv.pins["VGND"]["rects"])
    assert (("met1", (0, 3840, w, 4320)) in inv.pins["VPWR"]["rects"])
    # tri-state output, tie outputs
    assert macros["if12t__mullerc3_1"].pins["Y"]["direction"] == "OUTPUT TRISTATE"
    conb = macros["if12t__conb_1"]
    assert conb.pins["HI"]["direction"] == "OUTPUT" and conb.pins["LO"]["direction"] == "OUTPUT"
    # obstructions on li1 (the li1 rails at least)
    assert any(l == "li1" for l, _ in inv.obs)
    text = lef.read_text()
    assert "ANTENNAGATEAREA" in macro(text, "if12t__inv_1")
    assert "ANTENNADIFFAREA" in macro(text, "if12t__inv_1")


def test_deterministic(build, lef, tmp_path):
    again = write_lef(build, tmp_path / "again.lef", CELLS, jobs=2)
    assert again.read_bytes() == lef.read_bytes()


def test_check_clean(build, lef):
    assert check_lef(lef, build / "gds") == []


def _move_rect(text, cell, pin, dx_um):
    """Shift the first RECT of a pin by dx_um in x."""
    body = macro(text, cell)
    m = re.search(rf"  PIN {pin}\n.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body, re.S)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    new = f"RECT {x0 + dx_um:.3f} {y0:.3f} {x1 + dx_um:.3f} {y1:.3f} ;"
    old = m.group(0)
    return text.replace(body, body.replace(old, old[:old.rindex("RECT")] + new, 1), 1)


def test_check_fails_on_moved_pin(build, lef, tmp_path, say):
    bad = tmp_path / "bad.lef"
    bad.write_text(_move_rect(lef.read_text(), "if12t__inv_1", "A", 0.46))
    errs = check_lef(bad, build / "gds")
    assert errs and any("if12t__inv_1/A" in e and "not on net A" in e for e in errs), errs
    say(f"DAMAGE LEF inv_1 pin A moved 0.46 um -> caught by the LEF check: {errs[0]}")


def test_check_fails_on_pin_on_other_net(build, lef, tmp_path):
    """A pin rectangle drawn over another net's li1 (Y's shape given to A)."""
    text = lef.read_text()
    macros, _ = read_lef(lef)
    y_rect = next(r for l, r in macros["if12t__inv_1"].pins["Y"]["rects"])
    body = macro(text, "if12t__inv_1")
    m = re.search(r"  PIN A\n.*?(RECT [-\d.]+ [-\d.]+ [-\d.]+ [-\d.]+ ;)", body, re.S)
    new = "RECT " + " ".join(f"{v / 1000:.3f}" for v in y_rect) + " ;"
    bad = tmp_path / "bad2.lef"
    bad.write_text(text.replace(body, body.replace(m.group(0), m.group(0).replace(m.group(1), new), 1), 1))
    errs = check_lef(bad, build / "gds")
    assert any("if12t__inv_1/A" in e for e in errs), errs


def test_check_fails_on_missing_pin_and_size(build, lef, tmp_path):
    text = lef.read_text()
    body = macro(text, "if12t__buf_2")
    pin = re.search(r"  PIN A\n.*?  END A\n", body, re.S).group(0)
    bad = tmp_path / "bad3.lef"
    body2 = body.replace(pin, "", 1).replace("SIZE 2.300 BY 4.080", "SIZE 2.760 BY 4.080")
    assert body2 != body
    bad.write_text(text.replace(body, body2, 1))
    errs = check_lef(bad, build / "gds")
    assert any("if12t__buf_2: layout pin A missing" in e for e in errs), errs
    assert any("if12t__buf_2: SIZE" in e for e in errs), errs


def test_slabs():
    # an L made of two overlapping rectangles -> two disjoint rectangles of the same area
    out = slabs([(0, 0, 100, 50), (0, 0, 40, 200)])
    assert out == [(0, 0, 100, 50), (0, 50, 40, 200)]
    assert slabs([(0, 0, 10, 10), (10, 0, 20, 10)]) == [(0, 0, 20, 10)]


def test_openroad_reads(lef):
    import os
    import shutil
    if not shutil.which("openroad"):
        pytest.skip("no openroad")
    tlef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    tcl = lef.parent / "read.tcl"
    tcl.write_text(f"read_lef {tlef}\nread_lef {lef}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "WARNING" not in out.upper().replace("[INFO", ""), out
    assert f"created {len(SOME)} library cells" in out, out


def test_committed_lef_pins_on_nets(library_build):
    """lib/if12t.lef against the build of every cell (generator is deterministic)."""
    lef = REPO / "lib" / "if12t.lef"
    if not lef.is_file():
        pytest.skip("lib/if12t.lef not written yet")
    assert check_lef(lef, library_build / "gds") == []
