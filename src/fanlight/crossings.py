import argparse
import concurrent.futures
import csv
import io
import itertools
import math
import queue
import re
import shutil
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from fanlight import files, kit, ngspice
from fanlight.errors import InputError
from fanlight.decks import IBIAS, bench_cells, deck, deck_lines
from fanlight.files import write_text
from fanlight.inputs import read_toml
from fanlight.limits import read_limits
from fanlight.names import CAP_CORNERS, IBIAS_SCALES, PROCESSES, SUPPLIES, TEMPERATURES, corner_label, sized

COMMAND = "python -m fanlight.crossings (make crossings)"

# the benches that run at every crossing, by block
BENCHES = {
    "feedback_bank": ("bank",),
    "integrator": ("zt", "psrr", "supply", "noise"),
}

# the sized blocks take ibias, so their benches also run with ibias_scale off nominal
BIASED = tuple(sized())

ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")

# signoff rejects a run for these lines too, which the project's runner lets pass
REJECTED = re.compile(r"^\s*error:|timestep too small|interrupted due to error|no such command|^\s*undefined parameter|"
                      r"unable to open input file|^\s*too (few|many) parameters for subcircuit|"
                      r"^warning from checkvalid|^warning: (upper|lower) limit|^warning : ic on non-existent node",
                      re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Crossing:
    process: str
    cap: str
    vdd: float
    temp: int
    ibias: float = 1.0

    @property
    def key(self):
        return (PROCESSES.index(self.process), CAP_CORNERS.index(self.cap), SUPPLIES.index(self.vdd),
                TEMPERATURES.index(self.temp), IBIAS_SCALES.index(self.ibias))

    @property
    def label(self):
        name = corner_label(self.process, self.cap, self.vdd, self.temp)
        return name if self.ibias == 1 else f"{name}_ibias{round(100 * self.ibias)}"

    @property
    def title(self):
        # signoff's own title for a corner, so that the decks at a locked corner are alike to the byte
        parts = [self.process, f"{self.vdd:g} V", f"{self.temp:g} C"]
        parts += [f"cap {self.cap}"] * (self.cap != "typ")
        parts += [f"ibias_scale {self.ibias:g}"] * (self.ibias != 1)
        return ", ".join(parts)

    def cells(self):
        return (self.process, self.cap, f"{self.vdd:g}", f"{self.temp}", f"{self.ibias:g}")


@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    body: str
    cells: str
    wanted: tuple
    biased: bool


@dataclass(frozen=True)
class Result:
    bench: str
    crossing: Crossing
    figures: dict
    error: str = ""
    seconds: float = 0.0


@dataclass
class Verdict:
    row: object
    unit: str
    runs: int = 0
    failing: int = 0
    worst: float = math.nan
    where: Crossing = None
    failures: list = field(default_factory=list)


def crossings():
    return tuple(Crossing(process, cap, vdd, temp)
                 for process, cap, vdd, temp in itertools.product(PROCESSES, CAP_CORNERS, SUPPLIES, TEMPERATURES))


def runs(benches):
    found = []
    for bench in benches:
        scales = IBIAS_SCALES if bench.biased else (1.0,)
        found += [(bench, replace(crossing, ibias=scale)) for crossing in crossings() for scale in scales]
    return found


def split_figure(row):
    bench, dot, name = row.figure.partition(".")
    if not dot or not name:
        raise InputError("limits", row.name, f"figure {row.figure!r} is not BENCH.NAME")
    return bench, name.lower()


def load(config, root="."):
    """The benches of BENCHES from a signoff configuration, with the rows of its limits."""
    root = Path(root)
    config = Path(config)
    table = read_toml(root / config)
    if "include" not in table:
        raise InputError(config, "include", "names no limits file")
    limits = root / table["include"]
    _, rows = read_limits(limits)
    specs = {str(spec.get("name")): spec for spec in read_toml(limits).get("spec", [])}
    library = table.get("library", {})
    cells = [str(cell) for cell in library.get("cells", [])]
    pattern = library.get("schematic")
    if not cells or not isinstance(pattern, str) or "{cell}" not in pattern:
        raise InputError(config, "library", "needs cells and a schematic pattern with {cell}")
    decks = {str(entry.get("name")): entry.get("deck") for entry in table.get("bench", [])}

    wanted = {}
    for row in rows.values():
        bench, name = split_figure(row)
        wanted.setdefault(bench, []).append(name)

    benches = []
    for block, names in BENCHES.items():
        if block not in cells:
            raise InputError(config, "library.cells", f"has no cell {block}")
        for name in names:
            if not decks.get(name):
                raise InputError(config, "bench", f"has no bench {name} with a deck")
            path = root / decks[name]
            lines = list(deck_lines(path, root))
            body = "\n".join(lines)
            biased = block in BIASED
            if biased:
                values = [value for _, value in IBIAS.findall(body)]
                if values != ["1"]:
                    raise InputError(path, "ibias_scale", f"must be set to 1 by exactly one .param line, not {values}")
            netlists = bench_cells(path, name, lines, cells, lambda cell: root / pattern.format(cell=cell))
            benches.append(Bench(name, block, body, netlists, tuple(dict.fromkeys(wanted.get(name, []))),
                                 biased))
    return benches, rows, specs


def read_figures(text, source, wanted, temp):
    rejected = REJECTED.search(text)
    if rejected:
        raise ngspice.SimulationError(f"{source}: {rejected.group(0).strip()}")
    temperatures = {float(value) for value in ANALYSIS_TEMP.findall(text)}
    if not temperatures:
        raise ngspice.SimulationError(f"{source}: the deck ran no analysis")
    if any(abs(value - temp) > 0.01 for value in temperatures):
        raise ngspice.SimulationError(f"{source}: ran at {sorted(temperatures)} C, not {temp} C")
    figures = {name.lower(): value for name, value in ngspice.parse_figures(text, source).items()}
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"{source}: {', '.join(missing)} was not printed")
    return figures


def simulate(bench, crossing, folders, kept):
    folder = folders.get()
    try:
        try:
            (folder / "cells.spice").write_text(bench.cells)
            output, seconds = ngspice.execute(deck(bench, crossing), folder)
            text = output.read_text(errors="replace")
            return Result(bench.name, crossing, read_figures(text, output, bench.wanted, crossing.temp), "", seconds)
        except (ngspice.SimulationError, OSError) as error:
            # the worker's folder is reused by its next run, so a failing run is copied out first
            copy = kept / f"{bench.name}_{crossing.label}"
            shutil.copytree(folder, copy, dirs_exist_ok=True)
            message = " ".join(str(error).split())[:240]
            return Result(bench.name, crossing, {}, f"{message} (kept in {copy})")
    finally:
        folders.put(folder)


def run_all(benches, run_dir, jobs):
    run_dir = Path(run_dir)
    kept = run_dir / "failed"
    shutil.rmtree(kept, ignore_errors=True)
    kept.mkdir(parents=True)
    folders = queue.Queue()
    for index in range(jobs):
        folder = run_dir / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, bench, crossing, folders, kept) for bench, crossing in runs(benches)]
        results = [future.result() for future in futures]
    order = {bench.name: index for index, bench in enumerate(benches)}
    return sorted(results, key=lambda result: (order[result.bench], result.crossing.key))


def margin(row, value):
    return min(value - row.low, row.high - value)


def judge(rows, specs, results):
    """A verdict per row that a run bench measures, and the rows left out with the reason."""
    by_bench = {}
    for result in results:
        by_bench.setdefault(result.bench, []).append(result)
    verdicts, left_out = [], []
    for row in rows.values():
        bench, name = split_figure(row)
        spec = specs.get(row.name, {})
        if bench not in by_bench:
            left_out.append((row.name, f"bench {bench} is not among the crossings"))
            continue
        if "samples" in spec:
            left_out.append((row.name, f"a Monte Carlo row of {spec['samples']} samples, not judged per crossing"))
            continue
        verdict = Verdict(row, str(spec.get("unit", "")))
        for result in by_bench[bench]:
            verdict.runs += 1
            if result.error or name not in result.figures:
                verdict.failing += 1
                verdict.failures.append((result, result.error or f"{name} was not printed"))
                continue
            value = result.figures[name]
            if verdict.where is None or margin(row, value) < margin(row, verdict.worst):
                verdict.worst, verdict.where = value, result.crossing
            if margin(row, value) < 0:
                verdict.failing += 1
                verdict.failures.append((result, f"{row.name} = {value:.6g} {verdict.unit}, limit {limit(row)}"))
        verdicts.append(verdict)
    return verdicts, left_out


def limit(row):
    if row.low > -math.inf and row.high < math.inf:
        return f"{row.low:g} to {row.high:g}"
    return f"at least {row.low:g}" if row.low > -math.inf else f"at most {row.high:g}"


def failing_crossings(verdicts, results):
    """Every failing run once, in the order of the results, with its reasons."""
    reasons = {}
    for verdict in verdicts:
        if verdict.row.stretch:
            continue
        for result, reason in verdict.failures:
            reasons.setdefault((result.bench, result.crossing), [])
            if reason not in reasons[(result.bench, result.crossing)]:
                reasons[(result.bench, result.crossing)].append(reason)
    for result in results:
        if result.error:
            reasons.setdefault((result.bench, result.crossing), [result.error])
    return [(bench, crossing, reasons[(bench, crossing)])
            for bench, crossing in ((result.bench, result.crossing) for result in results)
            if (bench, crossing) in reasons]


def table(headings, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(headings), rule, *map(line, lines), rule]


def row_lines(verdicts, failing_heading):
    headings = ("Row", "Limit", "Worst", "Unit", "Process", "CAP", "VDD (V)", "Temp (C)", "ibias", "Runs",
                failing_heading)
    lines = []
    for verdict in verdicts:
        where = verdict.where.cells() if verdict.where else ("none",) * 5
        worst = f"{verdict.worst:.6g}" if verdict.where else "none"
        lines.append((verdict.row.name, limit(verdict.row), worst, verdict.unit or "none", *where, verdict.runs,
                      verdict.failing))
    return table(headings, lines)


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def report(benches, verdicts, left_out, results, jobs, seconds, values_name="build/crossings/values.csv"):
    failing = failing_crossings(verdicts, results)
    simulated = sum(result.seconds for result in results)
    biased = [block for block in BENCHES if block in BIASED]
    plain = [block for block in BENCHES if block not in BIASED]
    lines = [f".. written by {COMMAND}; generated, do not edit", "", "Crossings", "=========", ""]
    text = (f"The shortest benches of each block were run at every crossing of process ({', '.join(PROCESSES)}), "
            f"CAP corner ({', '.join(CAP_CORNERS)}), supply ({words(f'{vdd:g}' for vdd in SUPPLIES)} V) and "
            f"temperature ({words(str(temp) for temp in TEMPERATURES)} C), {len(crossings())} crossings in all.")
    if biased:
        scales = words(f"{scale:g}" for scale in IBIAS_SCALES if scale != 1)
        text += f" The benches of {words(biased)} were also run with ibias scaled by {scales}."
    if plain:
        text += f" The benches of {words(plain)} take no bias and were run once at each crossing, shown with ibias 1."
    text += (" Every deck has the header and the inlined includes that signoff gives it, and the cells are the "
             "schematic netlists, as with signoff sim --schematic. The figures of every run are in "
             f"{values_name}.")
    lines += [text, ""]

    counts = {}
    for result in results:
        counts[result.bench] = counts.get(result.bench, 0) + 1
    lines += table(("Block", "Bench", "ibias", "Runs"),
                   [(bench.block, bench.name, ", ".join(f"{scale:g}" for scale in IBIAS_SCALES) if bench.biased
                     else "1", counts.get(bench.name, 0)) for bench in benches]) + [""]
    lines += [f"The run took {seconds / 60:.1f} min on {jobs} jobs, for {len(results)} ngspice runs with "
              f"{simulated / 60:.1f} min of simulation in all.", ""]

    lines += ["Rows", "----", ""]
    lines += ["A row fails at a crossing when its figure is outside the limit or when the run gave no figure. The "
              "worst value is the one nearest to a limit or furthest past it.", ""]
    lines += row_lines([verdict for verdict in verdicts if not verdict.row.stretch], "Failing") + [""]

    stretch = [verdict for verdict in verdicts if verdict.row.stretch]
    if stretch:
        lines += ["Stretch rows", "------------", ""]
        lines += ["The stretch rows are shown apart and fail no crossing.", ""]
        lines += row_lines(stretch, "Missed") + [""]

    lines += ["Failing crossings", "-----------------", ""]
    if failing:
        lines += table(("Bench", "Crossing", "Reason"),
                       [(bench, crossing.label, "; ".join(reasons)) for bench, crossing, reasons in failing]) + [""]
    else:
        lines += [f"None of the {len(results)} runs fails a row.", ""]

    if left_out:
        lines += ["Rows left out", "-------------", ""]
        lines += table(("Row", "Reason"), left_out) + [""]
    return "\n".join(lines), failing


def values_text(results):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(("bench", "process", "cap", "vdd", "temp", "ibias", "figure", "value"))
    for result in results:
        if result.error:
            writer.writerow((result.bench, *result.crossing.cells(), "error", result.error))
        for name, value in result.figures.items():
            writer.writerow((result.bench, *result.crossing.cells(), name, f"{value:.10g}"))
    return stream.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="the shortest benches at every crossing of the ranges")
    parser.add_argument("--config", default=files.CONFIG)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--run-dir", default="build/crossings")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")

    try:
        benches, rows, specs = load(args.config)
        kit.spiceinit()
        if shutil.which("ngspice") is None:
            raise InputError("PATH", "ngspice", "not found")
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    start = time.perf_counter()
    results = run_all(benches, args.run_dir, args.jobs)
    seconds = time.perf_counter() - start
    verdicts, left_out = judge(rows, specs, results)
    values = Path(args.run_dir) / "values.csv"
    write_text(values, values_text(results))
    text, failing = report(benches, verdicts, left_out, results, args.jobs, seconds, values)
    write_text(args.out, text)

    print(f"crossings: {len(results)} runs on {args.jobs} jobs in {seconds / 60:.1f} min, "
          f"{len(failing)} failing; written to {args.out}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
