"""The cut-down model library (idealfold.checks.models) gives the full library's numbers,
and a subset that lost a device is caught."""
import os
import re
import shutil
from pathlib import Path

import pytest

from idealfold.checks._common import SPICE_LIB, CheckError
from idealfold.checks.bench import SPICEINIT, run_ngspice
from idealfold.checks.models import DEVICES, include_line, subset_path, subset_text

if os.environ.get("CI") == "true":
    assert shutil.which("ngspice") and SPICE_LIB.is_file(), "ngspice or the kit missing under CI"
pytestmark = pytest.mark.skipif(not shutil.which("ngspice") or not SPICE_LIB.is_file(),
                                reason="ngspice or the kit missing")

# an inverter chain and a diode at every corner: delay, leakage current, diode current
DECK = """* models check {corner}
{models}
.temp {temp}
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP2 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN2 z y 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD1 0 dd sky130_fd_pr__diode_pw2nd_05v5 area=0.4 perim=2.6
VD dd 0 0.5
VDD vdd 0 {vdd}
VA a 0 pwl(0 0 100p 0 150p {vdd} 1n {vdd} 1.05n 0)
CL z 0 5f
.option trtol=0.5 reltol=1e-4
.control
tran 1p 2n
meas tran tr when v(z)={half} rise=1
meas tran tf when v(z)={half} fall=1
echo "IDF tr $&tr"
echo "IDF tf $&tf"
op
let il = -i(vdd)
let idio = i(vd)
echo "IDF il $&il"
echo "IDF idio $&idio"
quit
.endc
.end
"""
CORNERS = {"tt": (25, 1.8), "ss": (100, 1.6), "ff": (-40, 1.95)}


def _run(corner, models):
    temp, vdd = CORNERS[corner]
    deck = DECK.format(corner=corner, models=models, temp=temp, vdd=vdd, half=vdd / 2)
    return run_ngspice(deck, ["tr", "tf", "il", "idio"], timeout=300)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_subset_equals_full_library(corner):
    full = _run(corner, f".lib {SPICE_LIB} {corner}")
    cut = _run(corner, f".include {subset_path(corner)}")
    assert all(v is not None for v in full.values()), full
    assert cut == full
    bins = include_line(corner, DECK, bins=True)      # the bins of w 0.5 / 1.26 only
    assert len(re.findall(r"(?m)^\.model \S+ [np]mos", Path(bins.split()[1]).read_text())) == 2
    assert _run(corner, bins) == full
    assert "num_threads=1" in SPICEINIT


def test_subset_holds_only_the_devices():
    text = subset_text("tt")
    subckts = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
    assert set(DEVICES) <= set(subckts)
    assert not any("nfet_20v0" in s or "pfet_01v8_hvt" == s[-13:] for s in subckts)
    assert len(text) < 0.5 * sum(p.stat().st_size for p in SPICE_LIB.parent.glob("continuous/*"))


def test_damaged_subset_is_caught(tmp_path):
    with pytest.raises(CheckError, match="no `.lib xx` section"):
        subset_text("xx")
    lib = tmp_path / "sky130.lib.spice"
    lib.write_text(SPICE_LIB.read_text())
    (tmp_path / "continuous").symlink_to(SPICE_LIB.parent / "continuous")
    with pytest.raises(CheckError, match="no subcircuit sky130_fd_pr__pfet_01v8x"):
        subset_text("tt", lib, ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8x"))
    # a library without the pfet: the simulation gives no number, not a wrong one
    text = subset_text("tt", lib, ("sky130_fd_pr__nfet_01v8",))
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    with pytest.raises(CheckError):
        _run("tt", f".include {bad}")
    print("DAMAGE model subset without the pfet -> caught by ngspice (no value)")
    # bins cut to sizes the deck does not use: no bin holds its fets, no number
    other = {d: {(0.15, 5.0, 1.0)} for d in DEVICES}
    bad.write_text(subset_text("tt", sizes=other))
    with pytest.raises(CheckError):
        _run("tt", f".include {bad}")
    print("DAMAGE model bins cut to the wrong sizes -> caught by ngspice (no value)")
