import argparse
import os
import sys
import time

import numpy as np

from fanlight.files import TABLES
from fanlight.gmid.lookup import RangeError, Tables
from fanlight.gmid.tables import DEVICES, TableError, parse_name

QUERIES = 10_000
KINDS = {"density": "ID/W", "gmid": "gm/ID"}


def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive count")
    return value


def corner_names(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise argparse.ArgumentTypeError("no corner was named")
    for name in names:
        try:
            parse_name(name)
        except TableError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return names


def draw(points, seed, tables):
    """Random biases across the grid away from VDS 0, with targets that the curves of both devices reach."""
    rng = np.random.default_rng(seed)
    return {
        "l_um": np.exp(rng.uniform(np.log(tables.lengths.min()), np.log(tables.lengths.max()), points)),
        "vds": rng.uniform(0.3, tables.drain.max(), points),
        "vsb": rng.uniform(tables.bulk.min(), tables.bulk.max(), points),
        "density": np.exp(rng.uniform(np.log(1e-9), np.log(1e-6), points)),
        "gmid": rng.uniform(5.0, 18.0, points),
    }


def vector_call(tables, kind, device, bias):
    method = getattr(tables, f"by_{kind}_vector")
    return lambda: method(device, bias[kind], bias["l_um"], bias["vds"], bias["vsb"])


def best(call, repeats):
    seconds = []
    for _ in range(repeats):
        start = time.perf_counter()
        call()
        seconds.append(time.perf_counter() - start)
    return min(seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(description="times the gm/ID lookup, vector path against single points")
    parser.add_argument("--queries", type=count, default=QUERIES,
                        help="queries of the vector path, one bias point at one corner each")
    parser.add_argument("--single-queries", type=count, default=60, help="queries of the single-point path")
    parser.add_argument("--corners", type=corner_names, default=["tt_27", "ss_85"], help="for example tt_27,ss_85")
    parser.add_argument("--folder", default=TABLES)
    parser.add_argument("--device", choices=DEVICES, default="nmos")
    parser.add_argument("--repeats", type=count, default=7)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    corners = len(args.corners)
    points = -(-args.queries // corners)
    single_points = -(-args.single_queries // corners)
    load = os.getloadavg()
    print(f"lookup of {args.device} at {', '.join(args.corners)}: {points} points at {corners} corners = "
          f"{points * corners} queries; load {load[0]:.1f} {load[1]:.1f} {load[2]:.1f} on {os.cpu_count()} cores")
    try:
        start = time.perf_counter()
        tables = Tables(args.corners, folder=args.folder)
        print(f"tables loaded: {time.perf_counter() - start:.2f} s")
        bias = draw(points, args.seed, tables)

        calls = {kind: vector_call(tables, kind, args.device, bias) for kind in KINDS}
        start = time.perf_counter()
        calls["density"]()
        warm = time.perf_counter() - start
        held = tables.prepare(args.device)
        print(f"warm-up, preparing the arrays: {warm:.2f} s; {held / 1e6:.1f} MB held for {args.device}, "
              f"{held / corners / 1e6:.1f} MB a corner")
        calls["gmid"]()

        vector = {}
        for kind in KINDS:
            vector[kind] = best(calls[kind], args.repeats) / (points * corners)
            print(f"vector {KINDS[kind]}: {points * corners} queries in {vector[kind] * points * corners:.4f} s "
                  f"(best of {args.repeats}), {1 / vector[kind]:,.0f} queries/s")

        # the single path builds its interpolators on first use, so a fixed-bias query builds them all first
        tables.at(args.device, 1.0, 1.0, 1.6, 0.0)
        single = {}
        for kind in KINDS:
            method = getattr(tables, f"by_{kind}")
            raised = []
            start = time.perf_counter()
            for index in range(single_points):
                try:
                    method(args.device, bias[kind][index], bias["l_um"][index], bias["vds"][index], bias["vsb"][index])
                except RangeError:
                    raised.append(index)
            single[kind] = (time.perf_counter() - start) / (single_points * corners)
            refused = f", {len(raised)} of the {single_points} points refused" if raised else ""
            print(f"single {KINDS[kind]}: {single_points * corners} queries in "
                  f"{single[kind] * single_points * corners:.2f} s, {1 / single[kind]:,.1f} queries/s{refused}")
    except (TableError, RangeError) as error:
        print(f"lookup_rate: {error}", file=sys.stderr)
        return 1

    figures = "; ".join(f"{KINDS[kind]} vector {vector[kind] * QUERIES:.4f} s against single "
                        f"{single[kind] * QUERIES:.0f} s, {single[kind] / vector[kind]:,.0f} times faster"
                        for kind in KINDS)
    print(f"{QUERIES:,} queries: {figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
