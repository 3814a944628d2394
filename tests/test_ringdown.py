import re
from dataclasses import replace

import pytest

from fanlight import files
from fanlight.crossings import Crossing
from fanlight.integrator import sizer
from fanlight.integrator.model import Evaluation
from fanlight.integrator.sizes import read_sizes

from bench_runs import run_bench

BENCH = "benches/ringdown.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run(root, folder, crossing, changes=(), settings="150", cell_changes=()):
    """The ringdown bench at one crossing, at the settings given, with text changes to its flattened body and to
    the cells it instantiates."""
    chosen = [("\nset settings = ( 150 300 600 )\n", f"\nset settings = ( {settings} )\n"), *changes]
    output = run_bench(root, folder, "ringdown", crossing, chosen, cell_changes)
    return {name: float(value) for name, value in FIGURE.findall(output.read_text())}


@pytest.fixture(scope="module")
def typical(root, tmp_path_factory):
    return run(root, tmp_path_factory.mktemp("typical"), Crossing("tt", "typ", 3.3, 27), settings="150 300 600")


def test_the_trim_runs_at_27_c_at_a_hot_corner(root, tmp_path):
    # reset brings back the deck's own 85 C, so a trim taken before option temp would print 1.193 times as much
    nominal = read_sizes(root / files.SIZES)["ibias_ua"]
    figures = run(root, tmp_path, Crossing("ss", "wcs", 2.97, 85))
    assert figures["trim_ibias_150_ua"] == pytest.approx(nominal, abs=1e-3)
    assert -20 < figures["level_err_150_mv"] < 20


@pytest.fixture(scope="module")
def release_slopes(root, sizer_inputs):
    """The model's rise of the level per ns of release delay at tt, in mV, by setting."""
    conditions, tables, _, _, _ = sizer_inputs
    design = sizer.design_of(sizer.vector_of(read_sizes(root / files.SIZES)))
    typical = replace(sizer.schematic_bank(conditions), corners=conditions.corners[:1])
    evaluation = Evaluation(tables, typical, design, sizer.SCALES)
    nominal = sizer.SCALES.index(1.0)
    return {setting: 1e-6 * float(evaluation.release_slope(setting)[0, 0, nominal]) for setting in (150, 300, 600)}


def test_the_trim_point_holds_its_code_in_a_second_run(typical, release_slopes):
    for setting, slope in release_slopes.items():
        code = typical[f"trim_code_{setting}"]
        expected = typical[f"trim_level_{setting}_mv"] + code * 0.25 * slope
        assert typical[f"level_err_{setting}_mv"] == pytest.approx(expected, abs=0.5), setting


def test_half_the_time_step_moves_the_level_less_than_a_millivolt(root, tmp_path, typical):
    finer = run(root, tmp_path, Crossing("tt", "typ", 3.3, 27),
                [("let step = period / 100", "let step = period / 200")], settings="150 300 600")
    for setting in (150, 300, 600):
        assert abs(finer[f"trim_level_{setting}_mv"] - typical[f"trim_level_{setting}_mv"]) < 1.0, setting


def test_a_later_release_raises_the_level_by_the_model_release_slope(root, tmp_path, typical, release_slopes):
    later = run(root, tmp_path, Crossing("tt", "typ", 3.3, 27),
                [("alterparam trim_delay = 0\n", "alterparam trim_delay = 1e-9\n")])
    slope = (later["trim_level_150_mv"] - typical["trim_level_150_mv"]) / 1.0
    assert slope == pytest.approx(release_slopes[150], rel=0.01)
    # about 2 % short of I0/Cf: 0.2 V over 126 kohm into the 150 fF group at CAP typ, 10.57 mV per ns
    assert slope < 0.99 * 0.2 / 126e3 / 150.183e-15 * 1e-9 * 1e3
