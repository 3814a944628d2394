import argparse
import importlib
import sys

from fanlight.errors import InputError
from fanlight.files import SETTINGS
from fanlight.names import split_cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="one leaf cell of a block, named BLOCK_CELL")
    parser.add_argument("cell", help="for example feedback_bank_unit_cap")
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--sizes", help="the sizing JSON of a sized block, for example build/sizing/integrator.json")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    from fanlight.inputs import read_settings
    from fanlight.layout.draw import new_layout, write

    try:
        block, leaf = split_cell(args.cell)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        settings = read_settings(args.settings)
        layout = new_layout()
        sizes = [args.sizes] if args.sizes else []
        importlib.import_module(f"fanlight.{block}.cells.{leaf}").draw(layout, settings, args.cell, *sizes)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write(layout, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
