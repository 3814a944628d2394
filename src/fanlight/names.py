import argparse
import pkgutil
import sys
from pathlib import Path

BLOCKS = ("feedback_bank", "integrator")

# the axes of the corners: the tables cover process and temperature, the crossings add the others
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 27, 85)
CAP_CORNERS = ("typ", "bcs", "wcs")
SUPPLIES = (2.97, 3.3, 3.63)
IBIAS_SCALES = (0.9, 1.0, 1.1)

# dies are trimmed here, at each process and CAP corner
TRIM_VDD = 3.3
TRIM_TEMP = 27
# and held in the Monte Carlo rows of our own at the two far ends of supply and temperature
DRIFT_POINTS = ((min(SUPPLIES), max(TEMPERATURES)), (max(SUPPLIES), min(TEMPERATURES)))
# the setting that those rows simulate in CI; make crossings adds the others
DRIFT_SETTING_FF = 150


def table_name(process, temperature):
    return f"{process}_{temperature}"


def table_names():
    return [table_name(process, temperature) for process in PROCESSES for temperature in TEMPERATURES]


def corner_label(process, cap, vdd, temp):
    """A crossing's name in the manner of the locked corners, ss_cwcs_2v97_85c say."""
    return f"{process}_c{cap}_{vdd:g}_{temp}c".replace(".", "v")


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


def sized():
    """The blocks that have a sizer, whose netlists take its sizes file."""
    return [block for block in BLOCKS if (Path(__file__).parent / block / "sizer.py").is_file()]


def split_cell(name):
    for block in BLOCKS:
        if name.startswith(f"{block}_") and name in leaf_cells(block):
            return block, name[len(block) + 1:]
    raise ValueError(f"{name!r} is not a leaf cell of any block")


# the Makefile reads its lists here with the system python, so this module imports nothing of the package's
def main(argv=None):
    parser = argparse.ArgumentParser(description="the lists that the Makefile shares with the package")
    parser.add_argument("what", choices=("tables", "blocks", "laid-out", "sized", "cells"))
    parser.add_argument("block", nargs="?")
    args = parser.parse_args(argv)
    try:
        if args.what == "tables":
            names = table_names()
        elif args.what == "blocks":
            names = list(BLOCKS)
        elif args.what == "laid-out":
            names = laid_out()
        elif args.what == "sized":
            names = sized()
        else:
            names = leaf_cells(args.block or "")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
