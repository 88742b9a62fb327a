"""Pictures of the cells: BUILD/png/<cell>.png rendered by KLayout (batch mode,
`LayoutView.save_image`) from BUILD/gds/<cell>.gds with the kit's layer colours
(libs.tech/klayout/tech/sky130A.lyp), every hierarchy level shown (composed cells
draw their pieces). Not committed; each datasheet links its picture.

    python -m idealfold.views.pictures [--build build] [CELL ...]     (make pictures)

One KLayout process renders every cell. A picture is PX_PER_UM pixels a micrometre
(the height 4.08 um plus a margin), so cells of one width look the same size.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..checks._common import KIT, CheckError, cli, run_tool

LYP = KIT / "libs.tech/klayout/tech/sky130A.lyp"
PX_PER_UM = 120
MARGIN_UM = 0.6

_SCRIPT = """
import pya
jobs = [l.split("\\t") for l in open(job_list).read().splitlines() if l]
for gds, png, w, h in jobs:
    lv = pya.LayoutView()
    lv.load_layout(gds, True)
    lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(png, int(w), int(h))
    print("IDF_PNG " + png)
"""


def png_path(build: Path, cell: str) -> Path:
    return Path(build) / "png" / f"{cell}.png"


def render(build: str | Path, cells: list[str] | None = None) -> list[Path]:
    """Render the cells (default: every GDS in BUILD/gds); returns the PNG paths."""
    import gdstk
    build = Path(build).resolve()
    gds_dir = build / "gds"
    names = cells or sorted(p.stem for p in gds_dir.glob("if12t__*.gds"))
    if not names:
        raise CheckError(f"no cell layouts in {gds_dir} (run `make cells`)")
    out = build / "png"
    out.mkdir(parents=True, exist_ok=True)
    jobs = []
    for name in names:
        gds = gds_dir / f"{name}.gds"
        if not gds.is_file():
            raise CheckError(f"{name}: no layout {gds}")
        (x0, y0), (x1, y1) = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
        w, h = (x1 - x0 + 2 * MARGIN_UM) * PX_PER_UM, (y1 - y0 + 2 * MARGIN_UM) * PX_PER_UM
        jobs.append(f"{gds}\t{png_path(build, name)}\t{round(w)}\t{round(h)}")
    job_list = out / "jobs.txt"
    job_list.write_text("\n".join(jobs) + "\n")
    script = out / "render.py"
    script.write_text(_SCRIPT)
    log = run_tool(["klayout", "-zz", "-rd", f"job_list={job_list}", "-rd", f"lyp={LYP}",
                    "-r", str(script)], out, timeout=1800)
    done = [Path(l.split(" ", 1)[1]) for l in log.splitlines() if l.startswith("IDF_PNG ")]
    missing = [p for p in (png_path(build, n) for n in names)
               if p not in done or not p.is_file() or p.stat().st_size == 0]
    if missing:
        raise CheckError(f"KLayout wrote no picture for {[p.stem for p in missing]}:\n"
                         + log[-1500:])
    return done


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("cells", nargs="*", help="cell names (default: every GDS)")
    a = ap.parse_args(argv)
    cells = [c if "__" in c else f"if12t__{c}" for c in a.cells]
    done = render(a.build, cells or None)
    print(f"pictures: {len(done)} cells -> {Path(a.build) / 'png'}")
    return 0


if __name__ == "__main__":
    sys.exit(cli(main))
