"""Build the library's layouts and LEF abstracts."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb

from wardix import lef
from wardix.cells import dicelat, dupdff, duplat

GENERATORS = {dicelat.NAME: dicelat, duplat.NAME: duplat, dupdff.NAME: dupdff}


def build_gds(out):
    out.mkdir(parents=True, exist_ok=True)
    for name, module in GENERATORS.items():
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = module.build(layout)
        path = out / f"{name}.gds"
        cell.write(str(path))
        print(f"wrote {path}")


def build_lef(gds, out):
    out.mkdir(parents=True, exist_ok=True)
    for name, module in GENERATORS.items():
        path = out / f"{name}.lef"
        lef.write_lef(gds / f"{name}.gds", name, path, module.PINS)
        print(f"wrote {path}")


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.build")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds")
    gds.add_argument("--out", type=Path, default=Path("build/gds"))
    lef_command = commands.add_parser("lef")
    lef_command.add_argument("--gds", type=Path, default=Path("build/gds"))
    lef_command.add_argument("--out", type=Path, default=Path("build/lef"))
    args = parser.parse_args(argv)

    try:
        if args.command == "gds":
            build_gds(args.out)
        else:
            build_lef(args.gds, args.out)
    except (OSError, ValueError) as error:
        print(f"wardix.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
