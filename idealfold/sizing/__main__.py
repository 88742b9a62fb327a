import argparse
import sys
from pathlib import Path

from .sizer import CELLS, apply, check, run


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m idealfold.sizing",
                                 description="Size the if12t cell netlists.")
    ap.add_argument("--check", action="store_true",
                    help="fail if cells/*.spice differ from what the sizer would "
                         "write with the ratio recorded in SIZING.md (no ngspice)")
    ap.add_argument("--apply", action="store_true",
                    help="rewrite cells/*.spice from the factors recorded in SIZING.md "
                         "(no ngspice), e.g. after a change of the rounding rule")
    ap.add_argument("--cells", type=Path, default=CELLS, help="cells directory")
    a = ap.parse_args(argv)
    if a.check:
        errs = check(a.cells)
        for e in errs:
            print("MISMATCH:", e)
        print("sizing check:", "FAIL" if errs else "OK")
        return 1 if errs else 0
    if a.apply:
        for line in apply(a.cells):
            print(line)
        return 0
    run(a.cells)
    return 0


if __name__ == "__main__":
    sys.exit(main())
