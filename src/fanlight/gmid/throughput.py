import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from fanlight.gmid.tables import (DEVICES, LENGTHS_UM, SOURCE_BULK_V, drain_axis, gate_axis, points_per_table,
                                  table_file)
from fanlight.names import table_names


def positive_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive count")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="times a fresh build of every gm/ID table with make -j")
    parser.add_argument("--jobs", type=positive_count, default=os.cpu_count())
    parser.add_argument("--folder", default="build/gmid-throughput", help="made for the run and removed after it")
    args = parser.parse_args(argv)

    # the folder is removed after the run, so one that holds anything, build/gmid say, is refused
    folder = Path(args.folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        print(f"bench-tables: {folder} exists and is not an empty folder; name another with --folder",
              file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    start = time.perf_counter()
    done = subprocess.run(["make", "--no-print-directory", f"-j{args.jobs}", "tables", f"GMID={folder}"],
                          stdout=subprocess.DEVNULL)
    total = time.perf_counter() - start
    if done.returncode != 0:
        print(f"bench-tables: make tables failed with {done.returncode}", file=sys.stderr)
        shutil.rmtree(folder, ignore_errors=True)
        return 1

    per_table = points_per_table()
    print(f"grid: {len(DEVICES)} devices x {len(LENGTHS_UM)} L x {len(SOURCE_BULK_V)} VSB x "
          f"{len(drain_axis())} VDS x {len(gate_axis())} VGS = {per_table} points a table")
    seconds = []
    for name in table_names():
        path = table_file(folder, name)
        try:
            with np.load(path) as table:
                value = float(table["seconds"])
            reason = None if math.isfinite(value) and value > 0 else f"{value:g} s is not a positive time"
        except (OSError, KeyError, ValueError, TypeError) as error:
            reason = error
        if reason is not None:
            print(f"bench-tables: {path}: seconds cannot be read: {reason}", file=sys.stderr)
            shutil.rmtree(folder, ignore_errors=True)
            return 1
        seconds.append(value)
        print(f"table {name}: {value:.1f} s of ngspice, {per_table / value:.0f} points/s")
    count = len(seconds)
    print(f"set of {count} tables with make -j{args.jobs}: {total:.1f} s wall, "
          f"{count * per_table / total:.0f} points/s, {sum(seconds):.1f} s of ngspice in all")
    shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
