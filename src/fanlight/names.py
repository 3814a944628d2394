import argparse
import pkgutil
import sys
from pathlib import Path

BLOCKS = ("feedback_bank", "integrator")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 27, 85)


def table_names():
    return [f"{process}_{temperature}" for process in PROCESSES for temperature in TEMPERATURES]


def check_block(block):
    if block not in BLOCKS:
        raise ValueError(f"{block!r} is not a block; the blocks are {', '.join(BLOCKS)}")
    return block


def leaf_cells(block):
    """The leaf cells of a block are the modules of its cells package, named with the block as prefix."""
    folder = Path(__file__).parent / check_block(block) / "cells"
    return sorted(f"{block}_{module.name}" for module in pkgutil.iter_modules([str(folder)]))


def laid_out():
    """The blocks that have a layout generator so far."""
    return [block for block in BLOCKS if (Path(__file__).parent / block / "layout.py").is_file()]


def split_cell(name):
    for block in BLOCKS:
        if name.startswith(f"{block}_") and name in leaf_cells(block):
            return block, name[len(block) + 1:]
    raise ValueError(f"{name!r} is not a leaf cell of any block")


# the Makefile reads its lists here with the system python, so this module imports nothing of the package's
def main(argv=None):
    parser = argparse.ArgumentParser(description="the lists that the Makefile shares with the package")
    parser.add_argument("what", choices=("tables", "blocks", "laid-out", "cells"))
    parser.add_argument("block", nargs="?")
    args = parser.parse_args(argv)
    try:
        if args.what == "tables":
            names = table_names()
        elif args.what == "blocks":
            names = list(BLOCKS)
        elif args.what == "laid-out":
            names = laid_out()
        else:
            names = leaf_cells(args.block or "")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
