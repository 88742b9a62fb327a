"""Magic and KLayout DRC: clean on kit cells, counts on damaged copies, errors on bad input."""
import gdstk
import pytest

from idealfold.checks._common import CheckError
from idealfold.checks._kit import kit_cell_gds
from idealfold.checks.arrays import tap_cell_tap
from idealfold.checks.klayout_drc import klayout_drc
from idealfold.checks.magic_drc import magic_drc

INV, TAP = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"
LU = {"nwell.4", "LU.2", "LU.3"}  # a lone cell without taps


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    d = tmp_path_factory.mktemp("kit")
    inv = kit_cell_gds(INV, d / "inv.gds")
    tap = kit_cell_gds(TAP, d / "tap.gds")
    tct = tap_cell_tap(inv, INV, tap, TAP, d / "tct.gds", "tct")
    # damaged: input A li1 box moved 50 nm right, 0.12 um from output Y (li.3 is 0.17)
    lib = gdstk.read_gds(str(inv))
    cell = lib[INV]
    moved = 0
    for p in cell.polygons:
        (x0, y0), (x1, y1) = p.bounding_box()
        if (p.layer, p.datatype) == (67, 20) and abs(x0 - 0.32) < 1e-6 and abs(y0 - 1.075) < 1e-6:
            p.translate(0.05, 0)
            moved += 1
    assert moved == 1
    lib.write_gds(str(d / "bad_li.gds"))
    # empty top cell
    e = gdstk.Library()
    e.add(gdstk.Cell("empty"))
    e.write_gds(str(d / "empty.gds"))
    return d


def _rule_ids(by_rule):
    return {r.split("(")[-1].rstrip(")") for r in by_rule}


def test_magic_lone_cell_only_tap_rules(kit):
    r = magic_drc(kit / "inv.gds", INV)
    assert r.total > 0 and _rule_ids(r.by_rule) <= LU


def test_magic_clean_with_taps(kit):
    r = magic_drc(kit / "tct.gds", "tct")
    assert r.total == 0, r.by_rule


def test_magic_counts_li_spacing(kit):
    r = magic_drc(kit / "bad_li.gds", INV)
    assert "li.3" in _rule_ids(r.by_rule)
    assert r.total == sum(r.by_rule.values())


@pytest.mark.parametrize("gds,top", [("inv.gds", "missing_cell"), ("empty.gds", "empty"),
                                     ("nofile.gds", INV)])
def test_magic_errors_on_bad_input(kit, gds, top):
    with pytest.raises(CheckError):
        magic_drc(kit / gds, top)


def test_klayout_clean_and_damaged(kit):
    assert klayout_drc(kit / "inv.gds", INV).total == 0
    r = klayout_drc(kit / "bad_li.gds", INV)
    assert r.total > 0 and "li.3" in r.by_rule, r.by_rule


def test_klayout_errors_on_missing_cell(kit):
    with pytest.raises(CheckError):
        klayout_drc(kit / "inv.gds", "missing_cell")


def test_magic_step_is_the_sheets(tmp_path):
    """sheet_drc puts row i at a multiple of MAGIC_STEP_UM, Magic's DRC step (16 x its
    halo): measure both as Magic checks (`drc statistics`, squares of the step processed
    for a cell's bounding box grown by the halo) to the 5 nm grid, on four probe cells."""
    import re
    from idealfold.checks._common import run_magic
    from idealfold.checks.sheet_drc import MAGIC_STEP_UM
    step, halo, g = MAGIC_STEP_UM, MAGIC_STEP_UM / 16, 0.005
    probes = {  # name: (li1 squares at these lower-left corners, squares expected)
        "h_in": ([(50, halo)], 1), "h_out": ([(50, halo - g)], 2),          # y
        "s_in": ([(0, 0), (step - halo - 0.5, 0)], 4),                       # x
        "s_out": ([(0, 0), (step - halo - 0.5 + g, 0)], 6)}
    script = "drc style drc(full)\n"
    for name, (corners, _) in probes.items():  # one file each: a read cell awaits DRC
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        c = lib.new_cell(name)
        for x, y in corners:
            c.add(gdstk.rectangle((x, y), (x + 0.5, y + 0.5), layer=67, datatype=20))
        lib.write_gds(str(tmp_path / f"{name}.gds"))
        script += (f"gds read {tmp_path / name}.gds\nload {name}\nselect top cell\n"
                   "drc check\ndrc catchup\nputs IDF_PROBE\ndrc statistics\n")
    log = run_magic(script, tmp_path)
    got = [int(n) for n in re.findall(r"IDF_PROBE\s+Design-rule checker statistics.*?\n"
                                      r"\s+Squares processed: (\d+)/", log, re.S)]
    assert got == [want for _, want in probes.values()], (got, log[-1500:])


def test_sheet_violation_outside_every_row_is_an_error():
    """A violation that no single row holds (between rows, or in two) is never dropped."""
    from idealfold.checks.sheet_drc import ROW_PITCH_UM, _row_of
    rows = {"a": (0.0, 0.0, 5.0, 4.0), "b": (0.0, ROW_PITCH_UM, 5.0, ROW_PITCH_UM + 4.0)}
    assert _row_of((1.0, 1.0, 2.0, 2.0), rows) == "a"
    assert _row_of((1.0, ROW_PITCH_UM + 20.0, 2.0, ROW_PITCH_UM + 21.0), rows) == "b"
    for box in [(1.0, 100.0, 2.0, 101.0), (1.0, 1.0, 2.0, ROW_PITCH_UM + 1.0)]:
        with pytest.raises(CheckError):
            _row_of(box, rows)
