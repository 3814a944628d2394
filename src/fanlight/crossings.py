import argparse
import concurrent.futures
import csv
import io
import itertools
import math
import queue
import re
import shutil
import statistics
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from fanlight import files, kit, ngspice
from fanlight.errors import InputError
from fanlight.decks import IBIAS, bench_cells, deck, deck_lines, settings_of
from fanlight.files import write_text
from fanlight.inputs import read_toml
from fanlight.limits import read_limits
from fanlight.names import (CAP_CORNERS, DRIFT_POINTS, DRIFT_SETTING_FF, IBIAS_SCALES, PROCESSES, SUPPLIES,
                            TEMPERATURES, TRIM_TEMP, TRIM_VDD, corner_label, sized)

COMMAND = "python -m fanlight.crossings (make crossings)"

# the benches that run at every crossing, by block
BENCHES = {
    "feedback_bank": ("bank",),
    "integrator": ("zt", "psrr", "supply", "noise", "ringdown"),
}

# a ring-down transient takes about 9 s of CPU, so away from the locked corners the ringdown bench runs 150 fF alone
REDUCED = {"ringdown": ("150",)}

# the ringdown deck searches its trim code at this temperature before it runs at the crossing's
TRIMMED = {"ringdown": TRIM_TEMP}

# the benches whose Monte Carlo rows are also sampled at the drift points, at the settings that the
# configuration's own rows leave out
SAMPLED = ("ringdown",)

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
    settings: tuple = ()
    reduced: tuple = ()
    trim_temp: int = None
    sampled: tuple = ()
    samples: int = 0


@dataclass(frozen=True)
class Result:
    bench: str
    crossing: Crossing
    figures: dict
    error: str = ""
    seconds: float = 0.0
    settings: tuple = ()
    skipped: tuple = ()
    seed: int = None


@dataclass
class Verdict:
    row: object
    unit: str
    runs: int = 0
    failing: int = 0
    worst: float = math.nan
    where: Crossing = None
    failures: list = field(default_factory=list)


@dataclass
class Spread:
    row: object
    unit: str
    point: Crossing
    setting: str
    samples: int
    values: list = field(default_factory=list)
    mean: float = math.nan
    sigma: float = math.nan
    low: float = math.nan
    high: float = math.nan
    failures: list = field(default_factory=list)

    @property
    def reason(self):
        missed = [failure for failure in self.failures if failure.startswith("sample ")]
        if len(missed) > 1:
            return f"{len(missed)} of {self.samples} samples gave no figure, the first: {missed[0]}"
        return "; ".join(self.failures)


def crossings():
    return tuple(Crossing(process, cap, vdd, temp)
                 for process, cap, vdd, temp in itertools.product(PROCESSES, CAP_CORNERS, SUPPLIES, TEMPERATURES))


def runs(benches, locked=()):
    """Every run as its bench, crossing and settings. A reduced bench runs its own settings at the locked corners
    and its reduced ones elsewhere."""
    locked = {replace(corner, ibias=1.0) for corner in locked}
    found = []
    for bench in benches:
        scales = IBIAS_SCALES if bench.biased else (1.0,)
        for crossing in crossings():
            settings = bench.reduced if bench.reduced and crossing not in locked else bench.settings
            found += [(bench, replace(crossing, ibias=scale), settings) for scale in scales]
    return found


def drift_points():
    return tuple(Crossing("tt", "typ", vdd, temp) for vdd, temp in DRIFT_POINTS)


def sample_runs(benches):
    """Every Monte Carlo sample as its bench, drift point, settings and seed, seeded 1 and up as signoff seeds a row
    with samples."""
    return [(bench, point, bench.sampled, seed) for bench in benches if bench.sampled
            for point in drift_points() for seed in range(1, bench.samples + 1)]


def skipped_figures(bench, settings):
    """The wanted figures that name a setting of the deck that the run leaves out, level_err_300_mv say."""
    dropped = [setting for setting in bench.settings if setting not in settings]
    return tuple(name for name in bench.wanted if any(setting in name.split("_") for setting in dropped))


def split_figure(row):
    bench, dot, name = row.figure.partition(".")
    if not dot or not name:
        raise InputError("limits", row.name, f"figure {row.figure!r} is not BENCH.NAME")
    return bench, name.lower()


def sampling(path, rows, specs, name, settings):
    """The settings of a bench that its Monte Carlo rows name, but for the one that the configuration's own rows
    hold at the drift points, and the most samples that one of those rows asks."""
    chosen, counts = [], []
    for row in rows.values():
        bench, figure = split_figure(row)
        spec = specs.get(row.name, {})
        if bench != name or "samples" not in spec:
            continue
        count, statistic = spec["samples"], spec.get("statistic")
        if isinstance(count, bool) or not isinstance(count, int) or count < 2:
            raise InputError(path, f"{row.name}.samples", f"must be a whole number of at least 2, not {count!r}")
        if statistic != "3sigma":
            raise InputError(path, f"{row.name}.statistic", f"must be 3sigma, not {statistic!r}")
        named = [setting for setting in settings if setting in figure.split("_")]
        if len(named) != 1:
            raise InputError(path, f"{row.name}.figure", f"{row.figure} names not one of the settings "
                             f"{' '.join(settings) or '(none)'}")
        if named[0] != str(DRIFT_SETTING_FF):
            chosen.append(named[0])
            counts.append(count)
    return tuple(setting for setting in settings if setting in chosen), max(counts, default=0)


def load(config, root="."):
    """The benches of BENCHES from a signoff configuration, with the rows and the locked corners of its limits."""
    root = Path(root)
    config = Path(config)
    table = read_toml(root / config)
    if "include" not in table:
        raise InputError(config, "include", "names no limits file")
    limits = root / table["include"]
    corners, rows = read_limits(limits)
    locked = tuple(Crossing(corner.process, corner.cap, corner.vdd, corner.temp) for corner in corners)
    for index, corner in enumerate(locked):
        if corner not in crossings():
            raise InputError(limits, f"corner[{index}]", f"{corner.label} is not one of the crossings")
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
            listed = settings_of(body)
            settings = listed[0] if len(listed) == 1 else ()
            reduced = REDUCED.get(name, ())
            if reduced and len(listed) != 1:
                raise InputError(path, "settings", f"must be listed by exactly one `set settings = ( ... )` line, "
                                 f"not {len(listed)}")
            if any(setting not in settings for setting in reduced):
                raise InputError(path, "settings", f"lists {' '.join(settings) or 'nothing'}, not {' '.join(reduced)}")
            sampled, samples = sampling(limits, rows, specs, name, settings) if name in SAMPLED else ((), 0)
            netlists = bench_cells(path, name, lines, cells, lambda cell: root / pattern.format(cell=cell))
            benches.append(Bench(name, block, body, netlists, tuple(dict.fromkeys(wanted.get(name, []))),
                                 biased, settings, reduced, TRIMMED.get(name), sampled, samples))
    return benches, rows, specs, locked


def read_figures(text, source, wanted, temp, trim_temp=None, skipped=()):
    """The figures of a run. A trimmed deck may also run at trim_temp, but its first and last analyses must be at
    the crossing's temperature. A figure printed more than once is kept only when no row reads it, because the
    ringdown deck's measures print their results at every transient."""
    rejected = REJECTED.search(text)
    if rejected:
        raise ngspice.SimulationError(f"{source}: {rejected.group(0).strip()}")
    temperatures = [float(value) for value in ANALYSIS_TEMP.findall(text)]
    if not temperatures:
        raise ngspice.SimulationError(f"{source}: the deck ran no analysis")
    allowed = [temp] + [trim_temp] * (trim_temp is not None)
    if any(min(abs(value - other) for other in allowed) > 0.01 for value in temperatures):
        raise ngspice.SimulationError(f"{source}: ran at {sorted(set(temperatures))} C, not {temp} C")
    if any(abs(temperatures[index] - temp) > 0.01 for index in (0, -1)):
        raise ngspice.SimulationError(f"{source}: its first and last analyses ran at {temperatures[0]:g} and "
                                      f"{temperatures[-1]:g} C, not {temp} C")

    printed = {}
    for line in text.splitlines():
        match = ngspice.FIGURE.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])
    figures = {}
    for name, values in printed.items():
        numbers = [ngspice.parse_figures(f"{name} = {value}", source)[name] for value in values]
        if len(numbers) == 1:
            figures[name] = numbers[0]
        elif name in wanted or name in skipped:
            raise ngspice.SimulationError(f"{source}: {name} is printed twice")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"{source}: {', '.join(missing)} was not printed")
    extra = [name for name in skipped if name in figures]
    if extra:
        raise ngspice.SimulationError(f"{source}: {', '.join(extra)} was printed, though the run leaves its "
                                      "setting out")
    return figures


def simulate(bench, crossing, folders, kept, settings=None, seed=None):
    settings = bench.settings if settings is None else tuple(settings)
    skipped = skipped_figures(bench, settings)
    wanted = tuple(name for name in bench.wanted if name not in skipped)
    folder = folders.get()
    try:
        try:
            (folder / "cells.spice").write_text(bench.cells)
            output, seconds = ngspice.execute(deck(bench, crossing, settings, seed), folder)
            text = output.read_text(errors="replace")
            figures = read_figures(text, output, wanted, crossing.temp, bench.trim_temp, skipped)
            return Result(bench.name, crossing, figures, "", seconds, settings, skipped, seed)
        except (ngspice.SimulationError, OSError) as error:
            # the worker's folder is reused by its next run, so a failing run is copied out first
            copy = kept / f"{bench.name}_{crossing.label}{f'_sample{seed}' * (seed is not None)}"
            shutil.copytree(folder, copy, dirs_exist_ok=True)
            message = " ".join(str(error).split())[:240]
            return Result(bench.name, crossing, {}, f"{message} (kept in {copy})", 0.0, settings, skipped, seed)
    finally:
        folders.put(folder)


def run_all(benches, run_dir, jobs, locked=()):
    run_dir = Path(run_dir)
    kept = run_dir / "failed"
    shutil.rmtree(kept, ignore_errors=True)
    kept.mkdir(parents=True)
    folders = queue.Queue()
    for index in range(jobs):
        folder = run_dir / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)
    # the samples are among the longest runs, so they are queued first to shorten the tail of the pool
    queued = sample_runs(benches) + [(*run, None) for run in runs(benches, locked)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, bench, crossing, folders, kept, settings, seed)
                   for bench, crossing, settings, seed in queued]
        results = [future.result() for future in futures]
    order = {bench.name: index for index, bench in enumerate(benches)}
    return sorted(results, key=lambda result: (order[result.bench], result.seed is not None, result.crossing.key,
                                               result.seed or 0))


def margin(row, value):
    return min(value - row.low, row.high - value)


def judge(rows, specs, results, sampled=()):
    """A verdict per row that a run bench measures at the crossings, and the rows left out with the reason. The
    Monte Carlo rows are left out too, but for those named in sampled, which are judged on their samples."""
    by_bench = {}
    for result in results:
        if result.seed is None:
            by_bench.setdefault(result.bench, []).append(result)
    verdicts, left_out = [], []
    for row in rows.values():
        bench, name = split_figure(row)
        spec = specs.get(row.name, {})
        if bench not in by_bench:
            left_out.append((row.name, f"bench {bench} is not among the crossings"))
            continue
        if "samples" in spec:
            if row.name not in sampled:
                left_out.append((row.name, f"a Monte Carlo row of {spec['samples']} samples that the crossings do "
                                 "not sample"))
            continue
        verdict = Verdict(row, str(spec.get("unit", "")))
        for result in by_bench[bench]:
            if name in result.skipped:
                continue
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


def three_sigma(values):
    """The mean, the sample standard deviation and the mean less and plus 3 sigma, as signoff computes them."""
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def judge_samples(benches, rows, specs, results):
    """A spread per sampled Monte Carlo row and drift point. A point fails when a sample gave no figure, when every
    sample gave the same, or when a bound is outside the row's limit."""
    found = {}
    for result in results:
        if result.seed is not None:
            found[(result.bench, result.crossing, result.seed)] = result
    spreads = []
    for bench in benches:
        for row in rows.values():
            source, figure = split_figure(row)
            spec = specs.get(row.name, {})
            setting = next((setting for setting in bench.sampled if setting in figure.split("_")), None)
            if source != bench.name or "samples" not in spec or setting is None:
                continue
            for point in drift_points():
                spread = Spread(row, str(spec.get("unit", "")), point, setting, spec["samples"])
                for seed in range(1, spread.samples + 1):
                    result = found.get((bench.name, point, seed))
                    if result is None:
                        spread.failures.append(f"sample {seed} was not run")
                    elif result.error:
                        spread.failures.append(f"sample {seed}: {result.error}")
                    elif figure not in result.figures:
                        spread.failures.append(f"sample {seed}: {figure} was not printed")
                    else:
                        spread.values.append(result.figures[figure])
                if not spread.failures and len(set(spread.values)) == 1:
                    spread.failures.append(f"all {spread.samples} samples gave {spread.values[0]:.6g}, so mismatch "
                                           "did not act")
                if not spread.failures:
                    spread.mean, spread.sigma, spread.low, spread.high = three_sigma(spread.values)
                    if spread.low < row.low or spread.high > row.high:
                        spread.failures.append(f"{row.name} 3 sigma bounds {spread.low:.6g} to {spread.high:.6g} "
                                               f"{spread.unit}, limit {limit(row)}")
                spreads.append(spread)
    return spreads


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
    results = [result for result in results if result.seed is None]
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


def locked_words(locked):
    return "the locked corner" if len(locked) == 1 else f"the {len(locked)} locked corners"


def coverage(places, locked):
    every = set(crossings())
    if places == every:
        return f"all {len(every)}"
    if places == locked:
        return locked_words(locked)
    if places == every - locked:
        return f"the other {len(places)}"
    return f"{len(places)} of {len(every)}"


def bench_lines(benches, results, locked):
    """One line per bench, settings and kind of run, with the crossings that the runs cover and their simulation
    time."""
    groups = {}
    for result in results:
        groups.setdefault((result.bench, result.settings, result.seed is not None), []).append(result)
    lines = []
    for bench in benches:
        for (name, settings, sampled), found in groups.items():
            if name != bench.name:
                continue
            places = {replace(result.crossing, ibias=1.0) for result in found}
            scales = sorted({result.crossing.ibias for result in found})
            where = f"{len(places)} drift points, sampled" if sampled else coverage(places, locked)
            lines.append((bench.block, bench.name, ", ".join(settings) or "all", where,
                          ", ".join(f"{scale:g}" for scale in scales), len(found),
                          f"{sum(result.seconds for result in found) / 60:.1f}"))
    return table(("Block", "Bench", "Settings", "Crossings", "ibias", "Runs", "Simulation (min)"), lines)


def point_words(point):
    return f"{point.vdd:g} V, {point.temp} C"


def spread_lines(spreads):
    headings = ("Row", "Point", "Setting (fF)", "Samples", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma",
                "Unit", "Limit", "Result")
    lines = []
    for spread in spreads:
        figures = [f"{value:.4g}" if math.isfinite(value) else "none"
                   for value in (spread.mean, spread.sigma, spread.low, spread.high)]
        lines.append((spread.row.name, point_words(spread.point), spread.setting,
                      f"{len(spread.values)} of {spread.samples}", *figures, spread.unit or "none", limit(spread.row),
                      "fail" if spread.failures else "pass"))
    return table(headings, lines)


def monte_carlo_lines(benches, spreads):
    sampled = [bench for bench in benches if bench.sampled]
    if not sampled and not spreads:
        return []
    lines = ["Monte Carlo", "-----------", ""]
    points = words(f"{point.vdd:g} V with {point.temp} C" for point in drift_points())
    for bench in sampled:
        lines += [f"The {bench.name} deck also ran {bench.samples} Monte Carlo samples at each drift point ({points}) "
                  f"at tt, the typical CAP corner and nominal ibias, with the {words(bench.sampled)} fF settings. "
                  f"The {DRIFT_SETTING_FF} fF setting at these points is left to the configuration's own rows. Each "
                  "sample is a deck of its own whose header takes the kit's mismatch sections and the sample's seed, "
                  f"1 to {bench.samples}, as signoff writes them for a row with samples."
                  + (f" Every sample searches its own trim code at {TRIM_VDD:g} V and {bench.trim_temp} C."
                     if bench.trim_temp is not None else ""), ""]
    lines += ["A point passes when the mean less and plus 3 sigma both lie within the row's limit, where sigma is "
              "the sample standard deviation. It fails when a sample gave no figure or when every sample gave the "
              "same.", ""]
    lines += spread_lines(spreads) + [""]
    failing = [spread for spread in spreads if spread.failures]
    if failing:
        lines += table(("Row", "Point", "Reason"),
                       [(spread.row.name, point_words(spread.point), spread.reason) for spread in failing]) + [""]
    return lines


def report(benches, verdicts, left_out, results, jobs, seconds, values_name="build/crossings/values.csv",
           locked=(), spreads=()):
    failing = failing_crossings(verdicts, results)
    simulated = sum(result.seconds for result in results)
    crossing_runs = [result for result in results if result.seed is None]
    locked = {replace(corner, ibias=1.0) for corner in locked}
    biased = [block for block in BENCHES if block in BIASED]
    plain = [block for block in BENCHES if block not in BIASED]
    lines = [f".. written by {COMMAND}; generated, do not edit", "", "Crossings", "=========", ""]
    text = (f"The benches below were run at every crossing of process ({', '.join(PROCESSES)}), "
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

    for bench in benches:
        sentences = []
        if bench.trim_temp is not None:
            sentences.append(f"The {bench.name} deck searches its release trim at {TRIM_VDD:g} V and "
                             f"{bench.trim_temp} C at the crossing's process, CAP corner and ibias scale and holds it "
                             "at the crossing's supply and temperature.")
        if bench.reduced:
            sentences.append(f"The {bench.name} transients are long, so the bench ran its settings "
                             f"({words(bench.settings)} fF) at {locked_words(locked)} and "
                             f"{words(bench.reduced)} fF alone at the other crossings. Such a reduced deck differs "
                             "from the full one only in its settings line and title.")
        if sentences:
            lines += [" ".join(sentences), ""]

    lines += bench_lines(benches, results, locked) + [""]
    lines += [f"The run took {seconds / 60:.1f} min on {jobs} jobs, for {len(results)} ngspice runs with "
              f"{simulated / 60:.1f} min of simulation in all.", ""]

    lines += ["Rows", "----", ""]
    text = ("A row fails at a crossing when its figure is outside the limit or when the run gave no figure. The "
            "worst value is the one nearest to a limit or furthest past it.")
    if any(result.skipped for result in results):
        text += " A run that leaves a setting out by design counts only for the rows of the settings that it ran."
    lines += [text, ""]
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
        lines += [f"None of the {len(crossing_runs)} runs at the crossings fails a row.", ""]

    lines += monte_carlo_lines(benches, spreads)

    if left_out:
        lines += ["Rows left out", "-------------", ""]
        lines += table(("Row", "Reason"), left_out) + [""]
    return "\n".join(lines), failing


def values_text(results):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(("bench", "process", "cap", "vdd", "temp", "ibias", "sample", "figure", "value"))
    for result in results:
        where = (result.bench, *result.crossing.cells(), result.seed or "")
        if result.error:
            writer.writerow((*where, "error", result.error))
        for name, value in result.figures.items():
            writer.writerow((*where, name, f"{value:.10g}"))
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
        benches, rows, specs, locked = load(args.config)
        kit.spiceinit()
        if shutil.which("ngspice") is None:
            raise InputError("PATH", "ngspice", "not found")
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    start = time.perf_counter()
    results = run_all(benches, args.run_dir, args.jobs, locked)
    seconds = time.perf_counter() - start
    spreads = judge_samples(benches, rows, specs, results)
    verdicts, left_out = judge(rows, specs, results, {spread.row.name for spread in spreads})
    values = Path(args.run_dir) / "values.csv"
    write_text(values, values_text(results))
    text, failing = report(benches, verdicts, left_out, results, args.jobs, seconds, values, locked, spreads)
    write_text(args.out, text)

    missed = [spread for spread in spreads if spread.failures]
    print(f"crossings: {len(results)} runs on {args.jobs} jobs in {seconds / 60:.1f} min, {len(failing)} failing "
          f"crossings and {len(missed)} failing Monte Carlo points; written to {args.out}")
    return 1 if failing or missed else 0


if __name__ == "__main__":
    sys.exit(main())
