"""Draw every rift12t cell into one GDS library: python3 -m rift.layout.build OUT.gds"""
import argparse
import sys

from rift.cells import SHORT_NAMES, describe, UnknownCell
from rift.layout.geometry import build, LayoutError
from rift.layout.gds import new_layout, add_cell, write_atomic


def build_library(names, out):
    layout = new_layout()
    for name in names:
        cell = describe(name)
        print(f"[gds] {cell.full_name}", flush=True)
        add_cell(layout, build(cell))
    write_atomic(layout, out)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("out")
    ap.add_argument("--cells", nargs="*", default=SHORT_NAMES)
    args = ap.parse_args(argv)
    try:
        build_library(args.cells, args.out)
    except (LayoutError, UnknownCell) as err:
        sys.exit(f"{args.out}: {err}")


if __name__ == "__main__":
    main()
