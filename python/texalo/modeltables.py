# ==============================================================================
# modeltables.py  Model tables of all eight codes at one corner
# ==============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

from texalo import mapgate
from texalo.model import table_path, write_table
from texalo.records import DataError


def corners(root, limits="signoff/texalo.limits.toml"):
    return tomllib.loads((Path(root) / limits).read_text())["corner"]


def corner_named(root, name):
    corner = next((c for c in corners(root) if c["name"] == name), None)
    if corner is None:
        raise DataError(f"no corner '{name}' in the limits")
    return corner


def corner_tables(root, corner, folder):
    """DC tables of every code at a corner, from the map gate's sweep deck."""
    return [table for table, _ in mapgate.sweep(Path(root).resolve(), corner, Path(folder))]


def write_corner(root, corner, work, out, generator):
    tables = corner_tables(root, corner, work)
    for code, table in enumerate(tables):
        write_table(table_path(out, code), table.inputs, table.outputs,
                    f"{generator} from the map gate sweep at {corner['name']}, code {code}")
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texalo.modeltables",
                                     description="Model tables of every select code at a corner.")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", type=Path, default=Path("build/model_tables"))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        corner = corner_named(args.root, args.corner)
        write_corner(args.root, corner, args.work / args.corner, args.out,
                     "make model-cases (python3 -m texalo.modeltables)")
    except DataError as error:
        print(f"model tables: {error}", file=sys.stderr)
        return 1
    print(f"model tables: codes 0 to {mapgate.CODES - 1} at {args.corner} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
