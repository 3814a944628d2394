import csv
import itertools
import math
import re
import os
import queue
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from fanlight import crossings, decks, files, kit, ngspice
from fanlight.crossings import Bench, Crossing, Result
from fanlight.errors import InputError
from fanlight.limits import Row, read_limits
from fanlight.names import CAP_CORNERS, IBIAS_SCALES, PROCESSES, TEMPERATURES

CONFIG = "signoff/frontend.toml"
SIGNOFF_CORNERS = ("tt", "ss_cwcs_2v97_85c", "sf_cwcs_2v97_85c")
FIRST_LINE = ".. written by python -m fanlight.crossings (make crossings); generated, do not edit"


def command(root, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    return subprocess.run([sys.executable, "-m", "fanlight.crossings", *arguments], cwd=root, env=environment,
                          capture_output=True, text=True)


def worker(folder):
    folder.mkdir(parents=True, exist_ok=True)
    folders = queue.Queue()
    folders.put(folder)
    return folders


def toy_bench(body, wanted, biased=False):
    return Bench("toy", "feedback_bank", body, "* no cells\n", tuple(wanted), biased)


def result(value, crossing, bench="zt", name="ratio_150"):
    return Result(bench, crossing, {name: value})


def at(process="tt", cap="typ", vdd=3.3, temp=27, ibias=1.0):
    return Crossing(process, cap, vdd, temp, ibias)


TWO_SIDED = Row("zt_150", "zt.ratio_150", "integrator", 0.8, 1.2, False)
AT_LEAST = Row("psrr_150", "psrr.atten_150_db", "integrator", 26.0, math.inf, False)
AT_MOST = Row("idd", "supply.idd_max_ua", "integrator", -math.inf, 100.0, False)


# against signoff
@pytest.fixture(scope="module")
def signoff_runs(root, tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH"
    out = tmp_path_factory.mktemp("signoff")
    done = subprocess.run(["signoff", "sim", CONFIG, "bank", "zt", "psrr", "supply", "noise", "--schematic",
                           "--corner", ",".join(SIGNOFF_CORNERS), "--out", str(out)],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "spec"


def lines(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("corner_name", SIGNOFF_CORNERS)
def test_locked_corner_deck_and_figures_equal_signoffs(root, tmp_path, signoff_runs, corner_name):
    corners, _ = read_limits(root / files.LIMITS)
    corner = next(corner for corner in corners if corner.name == corner_name)
    crossing = Crossing(corner.process, corner.cap, corner.vdd, corner.temp)
    benches, _, _, _ = crossings.load(CONFIG, root)
    assert [bench.name for bench in benches] == ["bank", "zt", "psrr", "supply", "noise", "ringdown"]

    for bench in benches[:-1]:
        folder = signoff_runs / bench.name / corner_name
        assert decks.deck(bench, crossing) == (folder / "run.sp").read_text()
        assert lines(bench.cells) == lines((folder / "cells.spice").read_text())

        theirs = ngspice.parse_figures((folder / "run.log").read_text(), folder / "run.log")
        mine = crossings.simulate(bench, crossing, worker(tmp_path / bench.name), tmp_path / "failed")
        assert not mine.error
        assert set(mine.figures) == {name.lower() for name in theirs}
        for name, value in theirs.items():
            assert mine.figures[name.lower()] == pytest.approx(value, rel=1e-6, abs=0), name


def test_the_full_ringdown_deck_at_tt_is_signoffs(root, tmp_path):
    # tt is the trim point, so signoff's run is three transients; its samples are left out
    done = subprocess.run(["signoff", "sim", CONFIG, "ringdown", "--schematic", "--corner", "tt", "--samples", "0",
                           "--out", str(tmp_path)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = tmp_path / "spec" / "ringdown" / "tt"
    benches, _, _, locked = crossings.load(CONFIG, root)
    ringdown = benches[-1]
    assert ringdown.settings == ("150", "300", "600") and ringdown.reduced == ("150",)
    assert at() in locked
    assert decks.deck(ringdown, at(), ringdown.settings) == (folder / "run.sp").read_text()
    assert lines(ringdown.cells) == lines((folder / "cells.spice").read_text())
    figures = crossings.read_figures((folder / "run.log").read_text(), "run.log", ringdown.wanted, 27,
                                     ringdown.trim_temp)
    assert all(abs(figures[name]) < 15 for name in ringdown.wanted)


# the crossing set
def test_every_crossing_once():
    found = crossings.crossings()
    assert len(found) == 135
    keys = [(crossing.process, crossing.cap, crossing.vdd, crossing.temp) for crossing in found]
    assert len(set(keys)) == 135
    assert set(keys) == set(itertools.product(PROCESSES, CAP_CORNERS, (2.97, 3.3, 3.63), TEMPERATURES))
    assert {crossing.ibias for crossing in found} == {1.0}
    assert len({crossing.label for crossing in found}) == 135


def test_ibias_scales_only_the_biased_benches():
    plain = toy_bench("", ())
    biased = toy_bench(".param ibias_scale=1", (), biased=True)
    found = crossings.runs([plain, biased])
    assert sum(bench is plain for bench, _, _ in found) == 135
    scales = sorted(crossing.ibias for bench, crossing, _ in found if bench is biased)
    assert scales == [0.9] * 135 + [1.0] * 135 + [1.1] * 135


def test_ibias_is_substituted_in_the_fixture_text(root):
    benches, _, _, _ = crossings.load(CONFIG, root)
    zt = next(bench for bench in benches if bench.name == "zt")
    assert zt.biased
    for scale, written in ((0.9, "0.9"), (1.0, "1"), (1.1, "1.1")):
        text = decks.deck(zt, at(ibias=scale))
        assert [value for _, value in decks.IBIAS.findall(text)] == [written]


def test_ringdown_runs_every_setting_at_the_locked_corners_and_150_elsewhere(root):
    benches, _, _, locked = crossings.load(CONFIG, root)
    ringdown = next(bench for bench in benches if bench.name == "ringdown")
    found = crossings.runs([ringdown], locked)
    assert len(locked) == 8 and len(found) == 405
    assert len({crossing for _, crossing, _ in found}) == 405

    full = {crossing for _, crossing, settings in found if settings == ("150", "300", "600")}
    alone = {crossing for _, crossing, settings in found if settings == ("150",)}
    assert len(full) + len(alone) == 405
    assert full == {replace(corner, ibias=scale) for corner in locked for scale in IBIAS_SCALES}
    assert {replace(crossing, ibias=1.0) for crossing in alone} == set(crossings.crossings()) - set(locked)


def test_a_bench_without_reduced_settings_runs_its_deck_as_it_is(root):
    benches, _, _, locked = crossings.load(CONFIG, root)
    for bench in benches[:-1]:
        assert not bench.reduced and bench.trim_temp is None
        assert {settings for _, _, settings in crossings.runs([bench], locked)} == {()}


def test_a_reduced_deck_differs_only_in_its_settings_line_and_title(root):
    benches, _, _, _ = crossings.load(CONFIG, root)
    ringdown = benches[-1]
    place = at("ss", "wcs", 2.97, 85, 0.9)
    full = decks.deck(ringdown, place).splitlines()
    assert decks.deck(ringdown, place, ringdown.settings).splitlines() == full
    reduced = decks.deck(ringdown, place, ("150",)).splitlines()
    changed = [(old, new) for old, new in zip(full, reduced) if old != new]
    assert len(full) == len(reduced)
    assert changed == [(full[0], f"{full[0]}, settings 150"),
                       ("set settings = ( 150 300 600 )", "set settings = ( 150 )")]


@pytest.mark.parametrize("listing, count", [("", 0), ("set settings = ( 150 300 600 )\nset settings = ( 150 )\n", 2),
                                            ("set settings = ( 300 600 )\n", 1)])
def test_a_ringdown_deck_without_one_settings_line_with_150_is_refused(root, tmp_path, listing, count):
    deck = tmp_path / "ringdown.sp"
    deck.write_text(f"title\n.param ibias_scale=1\nxdut a b integrator\n.control\n{listing}.endc\n.end\n")
    config = tmp_path / "frontend.toml"
    config.write_text((root / CONFIG).read_text().replace('"benches/ringdown.sp"', f'"{deck}"'))
    with pytest.raises(InputError) as caught:
        crossings.load(config, root)
    assert caught.value.key == "settings" and str(deck) in str(caught.value)
    assert (f"not {count}" if count != 1 else "not 150") in str(caught.value)


def test_a_locked_corner_off_the_crossings_is_refused(root, tmp_path):
    limits = tmp_path / "frontend.limits.toml"
    limits.write_text((root / files.LIMITS).read_text().replace("vdd = 3.63\ntemp = 0", "vdd = 3.6\ntemp = 0", 1))
    config = tmp_path / "frontend.toml"
    config.write_text((root / CONFIG).read_text().replace('"signoff/frontend.limits.toml"', f'"{limits}"'))
    with pytest.raises(InputError) as caught:
        crossings.load(config, root)
    assert caught.value.key == "corner[3]" and str(limits) in str(caught.value)


@pytest.mark.parametrize("fixture", ["", ".param ibias_scale=1\n.param ibias_scale=1\n", ".param ibias_scale=2\n"])
def test_a_fixture_without_one_nominal_ibias_scale_is_refused(root, tmp_path, fixture):
    deck = tmp_path / "zt.sp"
    (tmp_path / "fixture.inc").write_text(fixture)
    deck.write_text("title\n.include fixture.inc\nxdut a b integrator\n.end\n")
    config = tmp_path / "frontend.toml"
    config.write_text((root / CONFIG).read_text().replace('"benches/zt.sp"', f'"{deck}"'))
    with pytest.raises(InputError) as caught:
        crossings.load(config, root)
    assert caught.value.key == "ibias_scale" and str(deck) in str(caught.value)


# the Monte Carlo decks and runs
# from a signoff sim of the row own_level_mc_150_2v97_85c: the heads of its nominal deck and of sample 10's, each
# sample's level_err_150_mv from its run.log, and the row's two bounds from values.csv
SIGNOFF_MC = Path(__file__).parent / "fixtures" / "ringdown_mc"
FIXTURE_MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def signoff_header(name):
    text = (SIGNOFF_MC / name).read_text().replace(FIXTURE_MODELS, str(kit.models()))
    return text.splitlines()


def test_the_ringdown_samples_300_and_600_at_the_drift_points(root):
    benches, _, _, locked = crossings.load(CONFIG, root)
    ringdown = benches[-1]
    assert (ringdown.sampled, ringdown.samples) == (("300", "600"), 30)
    assert all(not bench.sampled and not bench.samples for bench in benches[:-1])

    found = crossings.sample_runs(benches)
    assert len(found) == 60 and {bench.name for bench, _, _, _ in found} == {"ringdown"}
    points = [at("tt", "typ", 2.97, 85), at("tt", "typ", 3.63, 0)]
    assert [(crossing, seed) for _, crossing, _, seed in found] == [(point, seed) for point in points
                                                                  for seed in range(1, 31)]
    assert {settings for _, _, settings, _ in found} == {("300", "600")}
    assert not set(points) & set(locked)


def test_a_sample_deck_has_signoffs_mismatch_header_and_its_seed(root):
    benches, _, _, _ = crossings.load(CONFIG, root)
    ringdown = benches[-1]
    hot = at("tt", "typ", 2.97, 85)
    theirs = signoff_header("sample_10_header.sp")
    mine = decks.deck(ringdown, hot, ("300", "600"), 10).splitlines()
    # signoff writes the at table's numbers as floats, so the lines from .temp on differ in form only
    assert mine[1:9] == theirs[1:9]
    assert mine[0] == "* run at tt, 2.97 V, 85 C, settings 300 600, sample 10"
    assert mine[9:11] == [".temp 85", ".param vdd=2.97"]
    assert signoff_header("nominal_header.sp")[1:9] == decks.deck(ringdown, hot).splitlines()[1:9]


def test_a_sample_deck_differs_from_the_nominal_one_in_its_header_settings_and_title_alone(root):
    benches, _, _, _ = crossings.load(CONFIG, root)
    ringdown = benches[-1]
    for point in crossings.drift_points():
        nominal = decks.deck(ringdown, point).splitlines()
        sample = decks.deck(ringdown, point, ("300", "600"), 7).splitlines()
        changed = [(old, new) for old, new in zip(nominal, sample) if old != new]
        models = [f"{kit.models()}/corner{kind}.lib {section}" for kind, section in (
            ("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"))]
        assert len(nominal) == len(sample)
        assert changed == [(nominal[0], f"{nominal[0]}, settings 300 600, sample 7"),
                           *[(f".lib {line}", f".lib {line}_mismatch") for line in models],
                           (".option seed=1 ", ".option seed=7 "),
                           ("set settings = ( 150 300 600 )", "set settings = ( 300 600 )")]
        assert "set settings = ( $&only )" in sample


def test_every_sample_deck_has_its_own_seed(root):
    benches, _, _, _ = crossings.load(CONFIG, root)
    seeds = {}
    for bench, crossing, settings, seed in crossings.sample_runs(benches):
        text = decks.deck(bench, crossing, settings, seed)
        lines = text.splitlines()
        assert [line for line in lines if line.startswith(".option seed=")] == [f".option seed={seed} "]
        assert sum(line.endswith("_mismatch") for line in lines if line.startswith(".lib ")) == 5
        seeds.setdefault(crossing, []).append(seed)
    assert list(seeds.values()) == [list(range(1, 31))] * 2


def test_no_run_at_the_crossings_is_a_sample(root):
    benches, _, _, locked = crossings.load(CONFIG, root)
    found = crossings.runs(benches, locked)
    assert {len(run) for run in found} == {3}
    for bench, crossing, settings in found:
        if crossing in locked or bench.name == "ringdown":
            text = decks.deck(bench, crossing, settings)
            assert ".option seed=1 " in text.splitlines() and "_mismatch" not in text, (bench.name, crossing.label)


def test_the_settings_taken_from_a_variable_are_not_a_listing(root):
    benches, _, _, _ = crossings.load(CONFIG, root)
    assert "set settings = ( $&only )" in benches[-1].body
    assert decks.settings_of(benches[-1].body) == [("150", "300", "600")]
    assert decks.settings_of("set settings = ( 150 )\nset settings = ( $&only )\n") == [("150",)]


def test_three_sigma_gives_signoffs_bounds_exactly():
    values = [float(line.split("=")[1]) for line in (SIGNOFF_MC / "level_err_150_mv.txt").read_text().splitlines()]
    assert len(values) == 30
    with (SIGNOFF_MC / "values.csv").open() as stream:
        bounds = sorted(float(entry["value"]) for entry in csv.DictReader(stream))
    assert bounds == [-7.356571768107741, -1.3697602318922604]
    for order in (1, -1):
        _, _, low, high = crossings.three_sigma(values[::order])
        assert [low, high] == bounds


@pytest.mark.parametrize("order", [1, -1])
def test_three_sigma_against_a_hand_figure(order):
    # mean 3, squares about it 4 + 1 + 0 + 9 over 3 degrees of freedom
    mean, sigma, low, high = crossings.three_sigma([1.0, 2.0, 3.0, 6.0][::order])
    assert mean == 3.0 and sigma == pytest.approx(math.sqrt(14 / 3), rel=1e-12)
    assert (low, high) == pytest.approx((3 - 3 * math.sqrt(14 / 3), 3 + 3 * math.sqrt(14 / 3)), rel=1e-12)


MC_ROW = Row("level_mc_300", "ringdown.level_err_300_mv", "integrator", -15.0, 15.0, False)
MC_SPEC = {"level_mc_300": {"samples": 4, "statistic": "3sigma", "unit": "mV"}}
SAMPLED = Bench("ringdown", "integrator", "", "", ("level_err_300_mv",), False, ("150", "300"), ("150",), 27,
                ("300",), 4)


def sample(point, seed, value=None, error=""):
    figures = {} if value is None else {"level_err_300_mv": value}
    return Result("ringdown", point, figures, error, 1.0, ("300",), ("level_err_150_mv",), seed)


def samples(point, values):
    return [sample(point, seed, value) for seed, value in enumerate(values, 1)]


def spreads_of(results, row=MC_ROW):
    return {spread.point: spread for spread in crossings.judge_samples([SAMPLED], {row.name: row}, MC_SPEC, results)}


def scaled(bound):
    # four samples of +c and -c have mean 0 and sigma c * sqrt(4 / 3), so these put a bound at exactly +/-bound
    step = bound / (3 * math.sqrt(4 / 3))
    return (step, -step, step, -step)


@pytest.mark.parametrize("bound, passes", [(15 * (1 - 1e-9), True), (15 * (1 + 1e-9), False)])
@pytest.mark.parametrize("offset", [0.0, 1.0, -1.0])
def test_a_bound_just_past_the_limit_fails_the_point(bound, passes, offset):
    hot, cold = crossings.drift_points()
    values = [value + offset for value in scaled(bound - abs(offset))]
    found = spreads_of(samples(hot, values) + samples(cold, (1.0, 2.0, 3.0, 4.0)))
    assert [point.label for point in found] == [hot.label, cold.label]
    assert (not found[hot].failures) == passes
    assert not found[cold].failures
    if not passes:
        assert "level_mc_300 3 sigma bounds" in found[hot].reason


@pytest.mark.parametrize("order", [1, -1])
def test_each_point_is_judged_on_its_own_samples_in_either_order(order):
    hot, cold = crossings.drift_points()
    results = (samples(hot, (1.0, 2.0, 3.0, 6.0)) + samples(cold, (-14.0, -2.0, 0.0, 1.0)))[::order]
    found = spreads_of(results)
    assert (found[hot].mean, found[hot].failures) == (3.0, [])
    assert found[hot].values == [1.0, 2.0, 3.0, 6.0]
    assert found[cold].mean == -3.75 and found[cold].low < -15 and len(found[cold].failures) == 1


@pytest.mark.parametrize("broken, reason", [
    (lambda point: sample(point, 3, error="ngspice exited with 1"), "sample 3: ngspice exited with 1"),
    (lambda point: sample(point, 3), "sample 3: level_err_300_mv was not printed"),
    (None, "sample 3 was not run"),
])
def test_a_sample_without_its_figure_fails_the_point(broken, reason):
    hot, cold = crossings.drift_points()
    results = [result for result in samples(hot, (1.0, 2.0, 3.0, 4.0)) if result.seed != 3]
    results += ([broken(hot)] if broken else []) + samples(cold, (1.0, 2.0, 3.0, 4.0))
    found = spreads_of(results)
    assert found[hot].failures == [reason] and found[hot].reason == reason
    assert math.isnan(found[hot].low) and len(found[hot].values) == 3
    assert not found[cold].failures


def test_samples_missing_at_a_point_fail_it():
    hot, cold = crossings.drift_points()
    found = spreads_of(samples(cold, (1.0, 2.0, 3.0, 4.0)))
    assert found[hot].reason == "4 of 4 samples gave no figure, the first: sample 1 was not run"
    assert not found[cold].failures


def test_samples_that_give_one_value_fail_the_point():
    hot, cold = crossings.drift_points()
    found = spreads_of(samples(hot, (2.0,) * 4) + samples(cold, (2.0, 2.0, 2.0, 2.5)))
    assert found[hot].failures == ["all 4 samples gave 2, so mismatch did not act"]
    assert not found[cold].failures


def test_a_row_of_an_unsampled_setting_gets_no_spread():
    row = Row("level_mc_150", "ringdown.level_err_150_mv", "integrator", -15.0, 15.0, False)
    hot, _ = crossings.drift_points()
    spec = {"level_mc_150": MC_SPEC["level_mc_300"]}
    assert crossings.judge_samples([SAMPLED], {row.name: row}, spec, samples(hot, (1.0, 2.0))) == []
    _, left_out = crossings.judge({row.name: row}, spec, [ringdown_result(at(), FULL)])
    assert left_out == [("level_mc_150", "a Monte Carlo row of 4 samples that the crossings do not sample")]


def test_the_samples_count_for_no_row_at_the_crossings():
    hot, _ = crossings.drift_points()
    results = [ringdown_result(at(), FULL)] + [replace(result, figures={"level_err_300_mv": 40.0})
                                              for result in samples(hot, (1.0, 2.0, 3.0, 4.0))]
    verdicts, left_out = crossings.judge(LEVELS, {}, results)
    assert [(verdict.runs, verdict.failing) for verdict in verdicts] == [(1, 0), (1, 0), (1, 0)]
    assert crossings.failing_crossings(verdicts, results + [sample(hot, 5, error="ngspice exited with 1")]) == []


@pytest.mark.parametrize("change, key, message", [
    ('samples = 30\nstatistic = "worst"', "level_mc_300.statistic", "must be 3sigma, not 'worst'"),
    ("samples = 30\n", "level_mc_300.statistic", "must be 3sigma, not None"),
    ('samples = 1\nstatistic = "3sigma"', "level_mc_300.samples", "at least 2, not 1"),
    ('samples = 30.5\nstatistic = "3sigma"', "level_mc_300.samples", "not 30.5"),
])
def test_a_sampled_row_that_the_samples_cannot_judge_is_refused(root, tmp_path, change, key, message):
    text = (root / files.LIMITS).read_text()
    old = 'samples = 30\nstatistic = "3sigma"'
    start = text.index(old, text.index('name = "level_mc_300"'))
    limits = tmp_path / "frontend.limits.toml"
    limits.write_text(text[:start] + change + text[start + len(old):])
    config = tmp_path / "frontend.toml"
    config.write_text((root / CONFIG).read_text().replace('"signoff/frontend.limits.toml"', f'"{limits}"'))
    with pytest.raises(InputError) as caught:
        crossings.load(config, root)
    assert caught.value.key == key and str(limits) in str(caught.value) and message in str(caught.value)


def test_a_sampled_row_that_names_no_setting_is_refused(root, tmp_path):
    text = (root / files.LIMITS).read_text()
    limits = tmp_path / "frontend.limits.toml"
    limits.write_text(text.replace('name = "level_mc_600"\nfigure = "ringdown.level_err_600_mv"',
                                   'name = "level_mc_600"\nfigure = "ringdown.level_err_mv"'))
    config = tmp_path / "frontend.toml"
    config.write_text((root / CONFIG).read_text().replace('"signoff/frontend.limits.toml"', f'"{limits}"'))
    with pytest.raises(InputError) as caught:
        crossings.load(config, root)
    assert caught.value.key == "level_mc_600.figure" and str(limits) in str(caught.value)


# judging a row
@pytest.mark.parametrize("row, value", [
    (TWO_SIDED, 0.8 * (1 - 1e-9)), (TWO_SIDED, 1.2 * (1 + 1e-9)),
    (AT_LEAST, 26 * (1 - 1e-9)), (AT_MOST, 100 * (1 + 1e-9)),
])
def test_just_past_a_limit_fails(row, value):
    bench, name = crossings.split_figure(row)
    verdicts, _ = crossings.judge({row.name: row}, {}, [result(value, at(), bench, name)])
    assert verdicts[0].failing == 1 and verdicts[0].runs == 1
    failing = crossings.failing_crossings(verdicts, [result(value, at(), bench, name)])
    assert [(found, crossing) for found, crossing, _ in failing] == [(bench, at())]


@pytest.mark.parametrize("row, value", [(TWO_SIDED, 0.8), (TWO_SIDED, 1.2), (AT_LEAST, 26.0), (AT_MOST, 100.0)])
def test_at_the_limit_passes(row, value):
    bench, name = crossings.split_figure(row)
    verdicts, _ = crossings.judge({row.name: row}, {}, [result(value, at(), bench, name)])
    assert verdicts[0].failing == 0


def test_a_stretch_row_fails_no_crossing():
    row = Row("psrr_150_stretch", "psrr.atten_150_db", "integrator", 40.0, math.inf, True)
    results = [result(39.0, at(), "psrr", "atten_150_db")]
    verdicts, _ = crossings.judge({row.name: row}, {}, results)
    assert verdicts[0].failing == 1
    assert crossings.failing_crossings(verdicts, results) == []


@pytest.mark.parametrize("row, values, worst", [
    (AT_LEAST, (30.0, 27.0), 27.0),
    (AT_MOST, (40.0, 60.0), 60.0),
    (TWO_SIDED, (0.85, 1.17), 1.17),
    (TWO_SIDED, (1.15, 0.82), 0.82),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(row, values, worst, order):
    bench, name = crossings.split_figure(row)
    places = (at("ss", "wcs", 2.97, 85, 0.9), at("ff", "bcs", 3.63, 0, 1.1))
    results = [result(value, place, bench, name) for value, place in zip(values, places)][::order]
    verdicts, _ = crossings.judge({row.name: row}, {}, results)
    assert verdicts[0].worst == worst
    assert verdicts[0].where == places[values.index(worst)]


# runs that fail
def test_an_ngspice_error_is_a_failing_crossing(tmp_path):
    bench = toy_bench("v1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\nprint x\n.endc", ("x",))
    found = crossings.simulate(bench, at(), worker(tmp_path / "worker0"), tmp_path / "failed")
    assert found.error and not found.figures
    assert (tmp_path / "failed" / f"toy_{at().label}" / "ngspice.out").is_file()


def test_a_missing_figure_is_a_failing_crossing(tmp_path):
    bench = toy_bench("v1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet x = v(a)\nprint x\n.endc", ("x", "y"))
    found = crossings.simulate(bench, at(), worker(tmp_path / "worker0"), tmp_path / "failed")
    assert "y was not printed" in found.error

    row = Row("toy_y", "toy.y", "feedback_bank", 0.0, 2.0, False)
    fine = Result("toy", at("ff"), {"x": 1.0, "y": 1.0})
    verdicts, _ = crossings.judge({row.name: row}, {}, [found, fine])
    assert (verdicts[0].runs, verdicts[0].failing, verdicts[0].where) == (2, 1, at("ff"))
    assert [crossing for _, crossing, _ in crossings.failing_crossings(verdicts, [found, fine])] == [at()]


@pytest.mark.parametrize("text, message", [
    ("Doing analysis at TEMP = 27.000000\nx = nan\n", "not finite"),
    ("Doing analysis at TEMP = 27.000000\nx = four\n", "not a number"),
    ("Doing analysis at TEMP = 85.000000\nx = 1\n", "not 27 C"),
    ("x = 1\n", "no analysis"),
    ("Doing analysis at TEMP = 27.000000\nTimestep too small\nx = 1\n", "Timestep too small"),
])
def test_a_garbled_output_is_refused(text, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        crossings.read_figures(text, "out", ("x",), 27)


LEVELS = {row.name: row for row in (Row(f"level_{setting}", f"ringdown.level_err_{setting}_mv", "integrator", -15.0,
                                       15.0, False) for setting in (150, 300, 600))}
SKIPPED = ("level_err_300_mv", "level_err_600_mv")
WANTED = ("level_err_150_mv",) + SKIPPED
FULL = {"level_err_150_mv": 1.0, "level_err_300_mv": 2.0, "level_err_600_mv": 3.0}


def ringdown_result(crossing, figures, error="", alone=False):
    if alone:
        return Result("ringdown", crossing, figures, error, 1.0, ("150",), SKIPPED)
    return Result("ringdown", crossing, figures, error, 1.0, ("150", "300", "600"), ())


def test_a_run_at_150_alone_does_not_fail_level_300():
    results = [ringdown_result(at(), FULL), ringdown_result(at("ss"), {"level_err_150_mv": -4.0}, alone=True)]
    verdicts, _ = crossings.judge(LEVELS, {}, results)
    counts = {verdict.row.name: (verdict.runs, verdict.failing, verdict.worst) for verdict in verdicts}
    assert counts == {"level_150": (2, 0, -4.0), "level_300": (1, 0, 2.0), "level_600": (1, 0, 3.0)}
    assert crossings.failing_crossings(verdicts, results) == []


@pytest.mark.parametrize("error", ["", "ngspice exited with 1"])
def test_a_run_at_150_alone_without_its_figure_fails_level_150_only(error):
    results = [ringdown_result(at(), FULL), ringdown_result(at("ss"), {}, error, alone=True)]
    verdicts, _ = crossings.judge(LEVELS, {}, results)
    counts = {verdict.row.name: (verdict.runs, verdict.failing) for verdict in verdicts}
    assert counts == {"level_150": (2, 1), "level_300": (1, 0), "level_600": (1, 0)}
    failing = crossings.failing_crossings(verdicts, results)
    assert failing == [("ringdown", at("ss"), [error or "level_err_150_mv was not printed"])]


def test_a_full_run_without_its_600_figure_fails_level_600():
    results = [ringdown_result(at(), {"level_err_150_mv": 1.0, "level_err_300_mv": 2.0, "level_600_mv": 3.0})]
    verdicts, _ = crossings.judge(LEVELS, {}, results)
    assert [(verdict.runs, verdict.failing) for verdict in verdicts] == [(1, 0), (1, 0), (1, 1)]


def test_the_skipped_figures_are_those_of_the_settings_left_out():
    bench = Bench("ringdown", "integrator", "", "", WANTED, True, ("150", "300", "600"), ("150",))
    assert crossings.skipped_figures(bench, ("150",)) == SKIPPED
    assert crossings.skipped_figures(bench, ("150", "300", "600")) == ()
    assert crossings.skipped_figures(bench, ("600",)) == ("level_err_150_mv", "level_err_300_mv")


TOY_RINGDOWN = ("v1 a 0 dc 1\nr1 a 0 1k\n.control\nset settings = ( 150 300 600 )\nop\nforeach setting $settings\n"
                "echo \"level_err_{$setting}_mv = $setting\"\nend\n.endc")


@pytest.mark.parametrize("settings, printed", [(("150",), {"level_err_150_mv": 150.0}),
                                               (None, {"level_err_150_mv": 150.0, "level_err_300_mv": 300.0,
                                                       "level_err_600_mv": 600.0})])
def test_a_reduced_run_prints_only_its_settings(tmp_path, settings, printed):
    bench = Bench("ringdown", "integrator", TOY_RINGDOWN, "* no cells\n", WANTED, False, ("150", "300", "600"),
                  ("150",), 27)
    found = crossings.simulate(bench, at(), worker(tmp_path / "worker0"), tmp_path / "failed", settings)
    assert not found.error
    assert found.figures == printed
    assert found.skipped == (SKIPPED if settings else ())


def test_a_reduced_run_that_prints_a_skipped_figure_fails(tmp_path):
    # the loop runs over a list of its own, as if the settings line had been left alone
    body = TOY_RINGDOWN.replace("foreach setting $settings", "set every = ( 150 300 600 )\nforeach setting $every")
    bench = Bench("ringdown", "integrator", body, "* no cells\n", WANTED, False, ("150", "300", "600"), ("150",), 27)
    found = crossings.simulate(bench, at(), worker(tmp_path / "worker0"), tmp_path / "failed", ("150",))
    assert "level_err_300_mv, level_err_600_mv was printed" in found.error
    assert found.skipped == SKIPPED


@pytest.mark.parametrize("temperatures, trim, message", [
    ((85, 27, 27, 85), 27, None),
    ((27, 27, 27), 27, None),
    ((85, 27, 27, 85), None, "not 85 C"),
    ((85, 0, 85), 27, "not 85 C"),
    ((85, 27, 27), 27, "first and last analyses ran at 85 and 27 C"),
    ((27, 85), 27, "first and last analyses ran at 27 and 85 C"),
])
def test_a_trimmed_deck_may_run_at_the_trim_temperature_between(temperatures, trim, message):
    text = "".join(f"Doing analysis at TEMP = {value}.000000\n" for value in temperatures) + "x = 1\n"
    if message is None:
        assert crossings.read_figures(text, "out", ("x",), temperatures[0], trim) == {"x": 1.0}
    else:
        with pytest.raises(ngspice.SimulationError, match=message):
            crossings.read_figures(text, "out", ("x",), 85, trim)


def test_a_figure_printed_twice_is_refused_only_when_a_row_reads_it():
    text = "Doing analysis at TEMP = 27.000000\ncharge_end = 1e-13\nx = 1\ncharge_end = 2e-13\n"
    assert crossings.read_figures(text, "out", ("x",), 27) == {"x": 1.0}
    with pytest.raises(ngspice.SimulationError, match="charge_end is printed twice"):
        crossings.read_figures(text, "out", ("x", "charge_end"), 27)
    with pytest.raises(ngspice.SimulationError, match="charge_end is printed twice"):
        crossings.read_figures(text, "out", ("x",), 27, skipped=("charge_end",))


def test_the_report_lists_every_failing_crossing():
    rows = {row.name: row for row in (TWO_SIDED, AT_MOST)}
    results = [result(0.7, at("ss")), Result("zt", at("ff"), {}, "ngspice exited with 1"),
               result(0.9, at("tt")), result(50.0, at(), "supply", "idd_max_ua")]
    benches = [toy_bench("", ()), Bench("zt", "integrator", "", "", ("ratio_150",), True)]
    verdicts, left_out = crossings.judge(rows, {"zt_150": {"unit": "ratio"}}, results)
    text, failing = crossings.report(benches, verdicts, left_out, results, 4, 90.0)
    assert text.splitlines()[0] == FIRST_LINE
    assert [crossing for _, crossing, _ in failing] == [at("ss"), at("ff")]
    assert at("ss").label in text and at("ff").label in text and "ngspice exited with 1" in text
    assert "1.5 min on 4 jobs" in text
    for heading in ("Rows", "Failing crossings"):
        assert f"\n{heading}\n{'-' * len(heading)}\n" in text
    values = crossings.values_text(results).splitlines()
    assert len(values) == 5 and "ff,typ,3.3,27,1,,error,ngspice exited with 1" in values[2]


# bad input
def test_a_missing_config_writes_no_report(root, tmp_path):
    report = tmp_path / "crossings.rst"
    done = command(root, "--config", str(tmp_path / "nokit.toml"), "--out", str(report), "--run-dir",
                   str(tmp_path / "run"))
    assert done.returncode == 2
    assert f"{tmp_path / 'nokit.toml'}: (file): not found" in done.stderr
    assert not report.exists()


@pytest.mark.parametrize("replace, missing", [
    ('"benches/zt.sp"', "benches/nokit.sp"),
    ('"benches/psrr.sp"', None),
])
def test_a_missing_bench_file_writes_no_report(root, tmp_path, replace, missing):
    if missing is None:
        deck = tmp_path / "psrr.sp"
        deck.write_text("title\n.include build/benches/nokit.inc\n.end\n")
        new, missing = str(deck), "build/benches/nokit.inc"
    else:
        new = missing
    config = tmp_path / "frontend.toml"
    config.write_text((root / CONFIG).read_text().replace(replace, f'"{new}"'))
    report = tmp_path / "crossings.rst"
    done = command(root, "--config", str(config), "--out", str(report), "--run-dir", str(tmp_path / "run"))
    assert done.returncode == 2
    assert f"{missing}: (file): not found" in done.stderr
    assert not report.exists() and not (tmp_path / "run").exists()


def test_no_jobs_is_refused(root, tmp_path):
    done = command(root, "--jobs", "0", "--out", str(tmp_path / "crossings.rst"))
    assert done.returncode == 2 and "--jobs" in done.stderr
    assert not (tmp_path / "crossings.rst").exists()


# the command, with a fake ngspice at one crossing
@pytest.fixture
def project(cases, tmp_path, monkeypatch):
    folder = tmp_path / "project"
    shutil.copytree(cases / "crossings", folder)
    monkeypatch.chdir(folder)
    monkeypatch.setenv("PATH", f"{cases / 'ngspice'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(crossings, "crossings", lambda: (at(),))
    return folder


def section(text, heading):
    """The table lines of a report's section, without its rules and headings."""
    lines = text.split(f"\n{heading}\n{'-' * len(heading)}\n", 1)[1].split("\n\n")
    found = next(part.strip() for part in lines if part.strip().startswith("="))
    return [line for line in found.splitlines()[3:-1]]


def row_table(text):
    return section(text, "Rows")


def monte_carlo_table(text):
    return [[cell.strip() for cell in re.split(r"\s{2,}", line)] for line in section(text, "Monte Carlo")]


def run_command(project):
    status = crossings.main(["--config", "frontend.toml", "--out", "crossings.rst", "--run-dir", "run"])
    return status, (project / "crossings.rst").read_text()


def test_the_wanted_figures_are_those_the_rows_name(project):
    benches, _, _, _ = crossings.load("frontend.toml")
    assert {bench.name: bench.wanted for bench in benches} == {
        "bank": ("ratio_600_150",), "zt": ("ratio_150", "ratio_600"), "psrr": (), "supply": (), "noise": (),
        "ringdown": ("level_err_150_mv", "level_err_300_mv", "level_err_600_mv")}


def test_a_clean_run_passes(project):
    status, text = run_command(project)
    assert status == 0
    assert "None of the 16 runs at the crossings fails a row." in text
    assert "for 24 ngspice runs" in text
    assert [cells[-1] for cells in monte_carlo_table(text)] == ["pass"] * 4


def test_a_value_past_its_limit_fails_the_command(project):
    deck = project / "benches" / "zt.sp"
    deck.write_text(deck.read_text().replace("ratio_150 = 1", "ratio_150 = 1.3"))
    status, text = run_command(project)
    assert status == 1
    assert "zt_150 = 1.3" in text


@pytest.mark.parametrize("bench, stretch", [("zt", False), ("zt", True), ("psrr", False)])
def test_a_crashed_run_fails_the_command(project, bench, stretch):
    if stretch:
        limits = project / "limits.toml"
        limits.write_text(limits.read_text().replace("[[spec]]\n", "[[spec]]\nstretch = true\n"))
    deck = project / "benches" / f"{bench}.sp"
    deck.write_text(deck.read_text() + "crash\n")
    status, text = run_command(project)
    assert status == 1
    assert text.count("ngspice exited with 1") == 3


def run_edited(project, bench, old, new):
    """The command on the case with one text of a bench's deck replaced."""
    deck = project / "benches" / f"{bench}.sp"
    text = deck.read_text()
    assert old in text, old
    deck.write_text(text.replace(old, new))
    return run_command(project)


def test_a_deck_that_leaves_a_figure_out_fails_its_crossing(project):
    status, text = run_edited(project, "zt", "echo ratio_600 = 1\n", "")
    assert status == 1
    assert text.count("ratio_600 was not printed") == 3


@pytest.fixture
def two_crossings(project, monkeypatch):
    # tt is the case's one locked corner, so the ringdown runs at ss are at 150 fF alone
    monkeypatch.setattr(crossings, "crossings", lambda: (at(), at("ss", "wcs", 2.97, 85)))
    return project


def test_the_report_shows_the_ringdown_runs_and_their_settings(two_crossings):
    status, text = run_command(two_crossings)
    assert status == 0
    assert "None of the 32 runs at the crossings fails a row." in text
    table = [" ".join(line.split()) for line in text.splitlines() if line.startswith("integrator     ringdown")]
    assert table == ["integrator ringdown 150, 300, 600 the locked corner 0.9, 1, 1.1 3 0.0",
                     "integrator ringdown 150 the other 1 0.9, 1, 1.1 3 0.0",
                     "integrator ringdown 300, 600 2 drift points, sampled 1 8 0.0"]
    runs = {line.split()[0]: line.split()[-2] for line in row_table(text) if line.startswith("level_")}
    assert runs == {"level_150": "6", "level_300": "3", "level_600": "3"}
    # one worker, so its folder holds the last run's deck
    last = (two_crossings / "run" / "worker0" / "deck.sp").read_text()
    assert last.startswith(f"* run at {at('ss', 'wcs', 2.97, 85, 1.1).title}, settings 150\n")
    assert "\nset settings = ( 150 )\n" in last


def test_a_missing_150_figure_fails_every_ringdown_run(two_crossings):
    deck = two_crossings / "benches" / "ringdown.sp"
    deck.write_text(deck.read_text().replace("echo level_err_{$setting}_mv =", "echo level_err_{$setting}_v ="))
    status, text = run_command(two_crossings)
    assert status == 1
    failing = {line.split()[0]: line.split()[-1] for line in row_table(text) if line.startswith("level_")}
    assert failing == {"level_150": "6", "level_300": "3", "level_600": "3"}
    assert text.count("level_err_150_mv, level_err_300_mv, level_err_600_mv was not printed") == 3
    assert text.count("level_err_150_mv was not printed") == 3
    assert "level_err_300_mv was not printed" not in text
    assert [(cells[0], cells[3], cells[-1]) for cells in monte_carlo_table(text)] == [
        ("level_mc_300", "0 of 4", "fail"), ("level_mc_300", "0 of 4", "fail"),
        ("level_mc_600", "0 of 4", "fail"), ("level_mc_600", "0 of 4", "fail")]
    assert text.count("4 of 4 samples gave no figure, the first: sample 1: ") == 4


# the Monte Carlo samples, with the fake ngspice
def test_every_sample_runs_with_its_own_seed_at_the_drift_points_alone(project):
    status, text = run_command(project)
    assert status == 0
    rows = [line.split(",") for line in (project / "run" / "values.csv").read_text().splitlines()[1:]]
    sampled = [(cells[3], cells[4], cells[5], cells[6], cells[7], cells[8]) for cells in rows if cells[6]]
    assert sampled == [(vdd, temp, "1", str(seed), f"level_err_{setting}_mv", f"{seed / 10:g}")
                       for vdd, temp in (("2.97", "85"), ("3.63", "0")) for seed in range(1, 5)
                       for setting in (300, 600)]
    assert {(cells[0], cells[1], cells[2]) for cells in rows if cells[6]} == {("ringdown", "tt", "typ")}
    # the locked corner's runs are seeded 1, as the fake prints
    assert {cells[8] for cells in rows if cells[0] == "ringdown" and not cells[6]} == {"0.1"}
    assert [cells[:4] + cells[4:8] for cells in monte_carlo_table(text)][0] == [
        "level_mc_300", "2.97 V, 85 C", "300", "4 of 4", "0.25", "0.1291", "-0.1373", "0.6373"]


def test_a_point_past_its_limit_fails_the_command(project):
    limits = project / "limits.toml"
    text = limits.read_text()
    start = text.index('name = "level_mc_600"')
    limits.write_text(text[:start] + text[start:].replace("max = 15", "max = 0.63", 1))
    status, text = run_command(project)
    assert status == 1
    assert "None of the 16 runs at the crossings fails a row." in text
    assert [(cells[0], cells[1], cells[-1]) for cells in monte_carlo_table(text)] == [
        ("level_mc_300", "2.97 V, 85 C", "pass"), ("level_mc_300", "3.63 V, 0 C", "pass"),
        ("level_mc_600", "2.97 V, 85 C", "fail"), ("level_mc_600", "3.63 V, 0 C", "fail")]
    assert text.count("level_mc_600 3 sigma bounds -0.137298 to 0.637298 mV, limit -15 to 0.63") == 2


def test_samples_that_all_give_the_same_fail(project):
    status, text = run_edited(project, "ringdown", "{$seed}e-1", "1")
    assert status == 1
    assert text.count("all 4 samples gave 1, so mismatch did not act") == 4


def test_a_crashed_sample_is_kept_apart(project):
    deck = project / "benches" / "ringdown.sp"
    deck.write_text(deck.read_text() + "crash\n")
    status, text = run_command(project)
    assert status == 1
    kept = sorted(path.name for path in (project / "run" / "failed").iterdir())
    assert len(kept) == 3 + 8 and f"ringdown_{crossings.drift_points()[1].label}_sample4" in kept


def test_the_150_row_is_left_out_of_the_samples(project):
    _, text = run_command(project)
    assert {cells[0] for cells in monte_carlo_table(text)} == {"level_mc_300", "level_mc_600"}
    assert [line.split()[0] for line in section(text, "Rows left out")] == ["level_mc_150"]


def test_a_result_without_its_figure_fails_the_row():
    row = Row("zt_600", "zt.ratio_600", "integrator", 0.8, 1.2, False)
    verdicts, _ = crossings.judge({row.name: row}, {}, [result(1.0, at())])
    assert verdicts[0].failing == 1
    assert crossings.failing_crossings(verdicts, [result(1.0, at())])[0][2] == ["ratio_600 was not printed"]
