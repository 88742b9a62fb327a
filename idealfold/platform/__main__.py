"""python3 -m idealfold.platform cdl [-o FILE] [--check]: the platform's CDL."""
import argparse
import sys
from pathlib import Path

from .cdl import OUT, CdlError, cdl_text, write_cdl


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m idealfold.platform")
    ap.add_argument("what", choices=["cdl"])
    ap.add_argument("-o", type=Path, default=OUT)
    ap.add_argument("--check", action="store_true",
                    help="fail if the file differs from what would be written")
    a = ap.parse_args(argv)
    try:
        if a.check:
            same = a.o.is_file() and a.o.read_text() == cdl_text()
            print(f"{a.o}: {'up to date' if same else 'STALE (run without --check)'}")
            return 0 if same else 1
        print(f"wrote {write_cdl(a.o)}")
        return 0
    except CdlError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
