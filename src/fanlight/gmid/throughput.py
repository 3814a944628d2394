import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from fanlight.gmid.tables import DEVICES, LENGTHS_UM, SOURCE_BULK_V, drain_axis, gate_axis, points_per_table
from fanlight.names import table_names


def main(argv=None):
    parser = argparse.ArgumentParser(description="times a fresh build of every gm/ID table with make -j")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--folder", default="build/gmid-throughput")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    shutil.rmtree(folder, ignore_errors=True)
    start = time.perf_counter()
    done = subprocess.run(["make", "--no-print-directory", f"-j{args.jobs}", "tables", f"GMID={folder}"],
                          stdout=subprocess.DEVNULL)
    total = time.perf_counter() - start
    if done.returncode != 0:
        print(f"bench-tables: make tables failed with {done.returncode}", file=sys.stderr)
        return 1

    per_table = points_per_table()
    print(f"grid: {len(DEVICES)} devices x {len(LENGTHS_UM)} L x {len(SOURCE_BULK_V)} VSB x "
          f"{len(drain_axis())} VDS x {len(gate_axis())} VGS = {per_table} points a table")
    seconds = []
    for name in table_names():
        path = folder / f"{name}.npz"
        with np.load(path) as table:
            value = float(table["seconds"])
        seconds.append(value)
        print(f"table {name}: {value:.1f} s of ngspice, {per_table / value:.0f} points/s")
    count = len(seconds)
    print(f"set of {count} tables with make -j{args.jobs}: {total:.1f} s wall, "
          f"{count * per_table / total:.0f} points/s, {sum(seconds):.1f} s of ngspice in all")
    shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
