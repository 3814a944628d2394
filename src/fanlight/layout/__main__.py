import argparse
import importlib
import sys

from fanlight.errors import InputError
from fanlight.files import SETTINGS
from fanlight.names import check_block


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fanlight.layout", description="the GDS of a block from its leaf cells")
    parser.add_argument("block", help="for example feedback_bank")
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--cells", default="build/gds/cells")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    from fanlight.inputs import read_settings
    from fanlight.layout.draw import write

    try:
        module = importlib.import_module(f"fanlight.{check_block(args.block)}.layout")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        layout, report = module.assemble(read_settings(args.settings), args.cells)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(report)
    write(layout, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
