"""Pass-gate cells: port directions from the switch-level model, split columns for
transmission gates, negotiated routing, and DRC/LVS of the test netlists in
tests/cases/passgate and of the library's pass-gate cells."""
import shutil
from pathlib import Path

import pytest

from idealfold.cellgen.builder import _draw
from idealfold.cellgen.generate import generate
from idealfold.checks.signoff import check_cell
from idealfold.netlist import read_subckt
from idealfold.netlist.switch import port_directions
from idealfold.placement import fold
from idealfold.placement.candidates import candidates
from idealfold.routing.router import RoutingError, route_cell
from idealfold.tech import template as T

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "passgate"
CELLS = ROOT / "cells"



@pytest.mark.parametrize("path,inputs,outputs", [
    (CASES / "tgmux_inv.spice", ["A0", "A1", "S"], ["Y"]),
    (CASES / "tg_latch.spice", ["D", "GATE"], ["Q"]),
    (CASES / "tg_alone.spice", ["A", "B", "CLK", "CLKB"], []),
    (CASES / "tgmux_bare.spice", ["A0", "A1", "S", "SB", "Z"], []),
    (CELLS / "if12t__mullerc3_1.spice", ["A", "B", "C", "CLK", "CLKB"], ["Y"]),
    (CELLS / "if12t__conb_1.spice", [], ["HI", "LO"]),
])
def test_directions_from_switch_level(path, inputs, outputs):
    sub = read_subckt(path)
    assert (sub.inputs, sub.outputs) == (inputs, outputs)


def test_diffusion_only_port_is_input_only_without_rail_path():
    """A transmission gate's pins are inputs; behind an inverter its far side Z is
    an output, while A, which a rail reaches only through the port Z, stays an input."""
    class D:
        def __init__(self, kind, d, g, s):
            self.kind, self.drain, self.gate, self.source = kind, d, g, s
    tg = [D("n", "A", "C", "Z"), D("p", "A", "CB", "Z")]
    assert port_directions(["A", "C", "CB", "Z"], tg) == (["A", "C", "CB", "Z"], [])
    inv = tg + [D("n", "Z", "I", "VGND"), D("p", "Z", "I", "VPWR")]
    assert port_directions(["A", "C", "CB", "I", "Z"], inv) == (["A", "C", "CB", "I"], ["Z"])


def test_transmission_gate_shares_one_column():
    sub = read_subckt(CASES / "tg_alone.spice")
    pl = candidates(fold(sub, {"n": T.N_MAX, "p": T.P_MAX}))[0]
    assert len(pl.columns) == 1 and pl.columns[0].split
    assert pl.width == 3 * T.SITE_W


def test_negotiation_routes_what_net_by_net_routing_cannot():
    """The TG latch does not route net by net on any placement; rip-up and
    reroute routes it."""
    sub = read_subckt(CASES / "tg_latch.spice")
    pls = candidates(fold(sub, {"n": T.N_MAX, "p": T.P_MAX}))
    for pl in pls:
        cell, terms, _, _ = _draw(sub, pl)
        with pytest.raises(RoutingError):
            route_cell(cell.rects, terms, pl.width, T.HEIGHT, negotiate=False)
    cell, terms, _, _ = _draw(sub, pls[0])
    assert route_cell(cell.rects, terms, pls[0].width, T.HEIGHT)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("passgate")
    cells, sch = d / "cells", d / "sch"
    cells.mkdir()
    sch.mkdir()
    names = []
    for f in sorted(CASES.glob("*.spice")):
        g = generate(f, d / "build")
        shutil.copy(f, cells / f"{g.name}.spice")
        shutil.copy(f, sch / f"{g.name}.spice")     # a test netlist is its own schematic
        names.append(g.name)
    generate(CELLS / "if12t__tap_1.spice", d / "build")
    return d, names


def test_passgate_cases_drc_and_lvs_clean(built):
    d, names = built
    assert len(names) == 5
    for name in names:
        want = {"gen", "magic_drc", "klayout_drc", "lvs"}
        r = check_cell(name, str(d / "build"), str(d / "cells"), str(d / "sch"),
                       str(d / "work"), stages=want)
        got = {s: v["status"] for s, v in r["stages"].items() if s in want}
        assert got == {s: "PASS" for s in want}, (name, r["stages"])
