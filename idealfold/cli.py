"""Command line: `idealfold generate`, `idealfold build`."""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .netlist import NetlistError


def _gen_one(args):
    from .cellgen.generate import generate
    netlist, out = args
    return generate(netlist, out)


def cmd_generate(a) -> int:
    from .cellgen.generate import generate
    try:
        g = generate(a.netlist, a.out)
    except NetlistError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{g.name}: {g.width_nm / 460:.0f} sites, {g.width_nm / 1000:.2f} x "
          f"{g.height_nm / 1000:.2f} um -> {g.gds}, {g.mag} ({g.seconds:.2f} s)")
    return 0


def cmd_build(a) -> int:
    nets = sorted(Path(a.cells).glob("*.spice"))
    if not nets:
        print(f"error: no *.spice netlists in {a.cells}", file=sys.stderr)
        return 2
    t0 = time.perf_counter()
    failed = 0
    with ProcessPoolExecutor(max_workers=a.jobs) as pool:
        futs = {pool.submit(_gen_one, (str(n), a.out)): n for n in nets}
        for k, f in enumerate(as_completed(futs), 1):
            n = futs[f]
            try:
                g = f.result()
                print(f"[{k}/{len(nets)}] {g.name}: {g.width_nm / 460:.0f} sites "
                      f"({g.seconds:.2f} s)", flush=True)
            except NetlistError as e:
                failed += 1
                print(f"[{k}/{len(nets)}] error: {e}", file=sys.stderr, flush=True)
    print(f"timing: build {len(nets)} cells in {time.perf_counter() - t0:.1f} s "
          f"({a.jobs} jobs), {failed} failed")
    return 1 if failed else 0


def main(argv=None) -> int:
    from .checks._common import usable_cores
    p = argparse.ArgumentParser(prog="idealfold", description="SKY130 standard-cell layout "
                                "synthesiser: transistor netlist in, GDS and Magic .mag out.")
    sub = p.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("generate", help="generate one cell from its .subckt netlist")
    g.add_argument("netlist")
    g.add_argument("-o", "--out", default="build", help="folder for gds/ and mag/ (default build)")
    g.set_defaults(func=cmd_generate)
    b = sub.add_parser("build", help="generate every cell of a folder of netlists, in parallel")
    b.add_argument("--cells", default="cells")
    b.add_argument("-o", "--out", default="build")
    b.add_argument("-j", "--jobs", type=int, default=usable_cores())
    b.set_defaults(func=cmd_build)
    a = p.parse_args(argv)
    return a.func(a)


if __name__ == "__main__":
    sys.exit(main())
