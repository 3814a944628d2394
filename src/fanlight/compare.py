import argparse
import csv
import math
import re
import sys
from pathlib import Path

from fanlight.errors import InputError
from fanlight.files import CONFIG, LIMITS, SIZES, read_json
from fanlight.inputs import read_toml
from fanlight.limits import read_limits, read_own_rows
from fanlight.names import corner_label

# relative tolerance, absolute in dB for the figures in dB, and for the level the larger of 2 mV and 30 %
TOLERANCES = {"zt.": ("relative", 0.05), "supply.": ("relative", 0.05), "psrr.": ("absolute", 2.0),
              "noise.": ("relative", 0.05), "ringdown.": ("level", (2.0, 0.3))}
MISSES = "signoff/compare_misses.toml"
# signoff's place of a row with samples: the corner, any parameters it is held at, and the statistic
SAMPLED = re.compile(r"^(\S+)((?: \w+=\S+)*), (3sigma) of \d+ samples$")
PENDING = "signoff/pending"

# the netlist column of signoff's values, and the set of predictions that each is held to
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}
COLUMNS = ("row", "where", "value", "netlist")


def tolerance(figure):
    for prefix, value in TOLERANCES.items():
        if figure.startswith(prefix):
            return value
    raise InputError("predictions", figure, "no tolerance is set for this kind of figure")


def place(where, corners):
    """The key of a measured place among the predictions: a corner's name, or for a row with samples the corner,
    renamed when a supply or temperature moves it, and its statistic, tt_ctyp_2v97_85c 3sigma say."""
    match = SAMPLED.match(where)
    if not match:
        return where
    name, held, statistic = match.groups()
    values = dict(item.split("=", 1) for item in held.split())
    if {"vdd", "temp"} & set(values):
        corner = corners.get(name)
        if corner is None:
            raise ValueError(f"{name!r} is not a corner of the limits")
        try:
            vdd, temp = float(values.get("vdd", corner.vdd)), round(float(values.get("temp", corner.temp)))
        except ValueError:
            raise ValueError(f"a supply or temperature of {where!r} is not a number") from None
        name = corner_label(corner.process, corner.cap, vdd, temp)
    return f"{name} {statistic}"


def read_values(path, corners=None):
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise InputError(path, "(file)", "not found; run signoff first") from None
    values = {}
    for number, row in enumerate(rows, start=2):
        if not set(COLUMNS) <= set(row):
            raise InputError(path, f"line {number}", f"lacks one of the columns {', '.join(COLUMNS)}")
        if row["netlist"] not in NETLISTS:
            raise InputError(path, f"line {number}", f"netlist {row['netlist']!r} is not one of {', '.join(NETLISTS)}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise InputError(path, f"line {number}", f"value {row['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(path, f"line {number}", f"value {row['value']} is not finite")
        try:
            where = place(row["where"], corners or {})
        except ValueError as error:
            raise InputError(path, f"line {number}", str(error)) from None
        # a row that prints several values at a corner has a line for each, and every one is compared
        values.setdefault((row["row"], where), []).append((value, row["netlist"]))
    return values


def read_predictions(path):
    """The predictions for the extracted netlists and, where the sizer gives them, for the schematic."""
    path = Path(path)
    document = read_json(path, "make size writes it")
    result = {}
    for key, netlist in (("predictions", "extracted"), ("predictions_schematic", "schematic")):
        predictions = document.get(key)
        if predictions is None and key != "predictions":
            continue
        if not isinstance(predictions, dict) or not predictions:
            raise InputError(path, key, "missing or empty")
        result[netlist] = predictions
    return result


def read_misses(path, pending=PENDING):
    """The listed misses, (figure, corner) pairs that are known to lie outside their tolerance, each with the row
    of signoff/pending that keeps it open."""
    document = read_toml(path)
    entries = document.get("miss", [])
    if not isinstance(entries, list):
        raise InputError(path, "miss", "is not a list of tables")
    try:
        open_rows = {line.split()[0] for line in Path(pending).read_text().splitlines() if line.strip()}
    except FileNotFoundError:
        raise InputError(pending, "(file)", "not found") from None
    misses = {}
    for number, entry in enumerate(entries, start=1):
        key = f"miss[{number}]"
        if not isinstance(entry, dict) or set(entry) != {"figure", "corner", "row", "reason"}:
            raise InputError(path, key, "must hold exactly figure, corner, row and reason")
        if not all(isinstance(value, str) and value for value in entry.values()):
            raise InputError(path, key, "figure, corner, row and reason must be text")
        if entry["row"] not in open_rows:
            raise InputError(path, f"{key}.row", f"{entry['row']!r} is not a row of {pending}")
        misses[(entry["figure"], entry["corner"])] = entry["row"]
    return misses


def judge(kind, allowed, expected, value):
    """The signed error, its text, the bound's text and whether it is inside."""
    if kind == "relative":
        error = (expected - value) / abs(value)
        return f"{100 * error:+.2f} %", f"{100 * allowed:g} %", abs(error) <= allowed
    error = expected - value
    if kind == "absolute":
        return f"{error:+.2f} dB", f"{allowed:g} dB", abs(error) <= allowed
    bound = max(allowed[0], allowed[1] * abs(value))
    return f"{error:+.2f} mV", f"{bound:.2f} mV", abs(error) <= bound


def expectations(predictions, primary, figure, corner, entries):
    """Each measured value with the prediction of its own netlist's set; a prediction of several values, the
    bounds of a row with samples, is matched to the values in order."""
    paired = []
    for value, netlist in sorted(entries):
        chosen = predictions.get(NETLISTS[netlist]) or primary
        expected = chosen.get(figure, {}).get(corner, primary[figure][corner])
        paired.append((value, netlist, expected))
    if not isinstance(primary[figure][corner], list):
        return paired
    if any(len(expected) != len(entries) for _, _, expected in paired):
        return None
    return [(value, netlist, sorted(expected)[index]) for index, (value, netlist, expected) in enumerate(paired)]


def compare(predictions, values, rows, misses=None):
    """One line per measured value of a predicted figure and corner, and the faults: a prediction without a
    measurement or outside its tolerance, unless it is a listed miss, and a listed miss that is inside or was not
    measured. values holds every value of a row at a corner. predictions holds a set for each netlist that signoff
    may have measured (extracted, schematic), and each measurement is held to the set of its own netlist, the
    extracted one where the other is missing."""
    misses = misses or {}
    primary = predictions.get("extracted") or predictions["schematic"]
    by_figure = {}
    for row in rows.values():
        if not row.stretch:
            by_figure.setdefault(row.figure, []).append(row.name)
    lines, faults, seen = [], [], set()
    for figure, corners in primary.items():
        kind, allowed = tolerance(figure)
        names = by_figure.get(figure)
        if not names:
            faults.append(f"{figure}: no row of the limits measures it")
            continue
        for corner, predicted in corners.items():
            found = {name: values[(name, corner)] for name in names if values.get((name, corner))}
            if not found:
                text = ", ".join(f"{value:g}" for value in predicted) if isinstance(predicted, list) else f"{predicted:g}"
                faults.append(f"{figure} at {corner}: predicted {text}, no measurement")
                lines.append(f"{figure:26s} {corner:24s} {text:>10s} {'none':>10s}")
                continue
            for name, entries in found.items():
                paired = expectations(predictions, primary, figure, corner, entries)
                if paired is None:
                    faults.append(f"{figure} at {corner}: {len(predicted)} values predicted, {len(entries)} "
                                  f"measured by {name}")
                    continue
                for value, netlist, expected in paired:
                    shown, bound, inside = judge(kind, allowed, expected, value)
                    listed = (figure, corner) in misses
                    seen.add((figure, corner))
                    verdict = "ok" if inside else f"MISS ({misses[(figure, corner)]})" if listed else "OUTSIDE"
                    lines.append(f"{figure:26s} {corner:24s} {expected:10.4g} {value:10.4g} {shown:>10s} "
                                 f"{bound:>8s} {verdict} ({netlist})")
                    if inside and listed:
                        faults.append(f"{figure} at {corner}: listed as a miss but within {bound}; take it off the "
                                      "list")
                    elif not inside and not listed:
                        faults.append(f"{figure} at {corner}: predicted {expected:g}, measured {value:g}, {shown} "
                                      f"against {bound}")
    faults += [f"{figure} at {corner}: listed as a miss but not compared" for figure, corner in misses
               if (figure, corner) not in seen]
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="the sizer's predictions beside signoff's measurements")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--values", default="build/signoff/frontend/spec/values.csv")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--misses", default=MISSES)
    parser.add_argument("--pending", default=PENDING)
    args = parser.parse_args(argv)
    try:
        corners, rows = read_limits(args.limits)
        rows = rows | read_own_rows(args.config, rows)
        misses = read_misses(args.misses, args.pending)
        values = read_values(args.values, {corner.name: corner for corner in corners})
        lines, faults = compare(read_predictions(args.sizes), values, rows, misses)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{'figure':26s} {'corner':24s} {'predicted':>10s} {'measured':>10s} {'error':>10s} {'bound':>8s}")
    print("\n".join(lines))
    if faults:
        print(f"compare: {len(faults)} faults", file=sys.stderr)
        for fault in faults:
            print(f"  {fault}", file=sys.stderr)
        return 1
    print("compare: every prediction is within its tolerance of signoff's value")
    return 0


if __name__ == "__main__":
    sys.exit(main())
