import re

import pytest

from fanlight import files, ngspice
from fanlight.crossings import Bench, Crossing
from fanlight.decks import bench_cells, deck, deck_lines
from fanlight.integrator.sizes import read_sizes
from fanlight.names import BLOCKS

BENCH = "benches/ringdown.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run(root, folder, crossing, changes=(), settings="150"):
    """The ringdown bench at one crossing, at the settings given, with text changes to its flattened body."""
    lines = list(deck_lines(root / BENCH, root))
    body = "\n".join(lines)
    assert "\nset settings = ( 150 300 600 )\n" in body
    body = body.replace("set settings = ( 150 300 600 )", f"set settings = ( {settings} )")
    for old, new in changes:
        assert old in body, old
        body = body.replace(old, new)
    cells = bench_cells(root / BENCH, "ringdown", lines, list(BLOCKS),
                        lambda cell: root / "build" / "netlist" / f"{cell}.spice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    output, _ = ngspice.execute(deck(Bench("ringdown", "integrator", body, cells, (), True), crossing), folder)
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


def test_the_trim_point_needs_no_second_run(typical):
    code = typical["trim_code_150"]
    slope_mv = 0.2 / 126e3 / 150.183e-15 * 0.25e-9 * 1e3
    assert typical["level_err_150_mv"] == pytest.approx(typical["trim_level_150_mv"] + code * slope_mv, abs=0.01)
    assert abs(typical["level_err_150_mv"]) <= 0.5 * slope_mv * 1.01


def test_half_the_time_step_moves_the_level_less_than_a_millivolt(root, tmp_path, typical):
    finer = run(root, tmp_path, Crossing("tt", "typ", 3.3, 27),
                [("let step = period / 100", "let step = period / 200")], settings="150 300 600")
    for setting in (150, 300, 600):
        assert abs(finer[f"trim_level_{setting}_mv"] - typical[f"trim_level_{setting}_mv"]) < 1.0, setting


def test_a_later_release_raises_the_level_by_i0_over_cf(root, tmp_path, typical):
    later = run(root, tmp_path, Crossing("tt", "typ", 3.3, 27),
                [("alterparam trim_delay = 0\n", "alterparam trim_delay = 1e-9\n")])
    slope = (later["trim_level_150_mv"] - typical["trim_level_150_mv"]) / 1.0
    # I0/Cf: 0.2 V over 126 kohm into the 150 fF group at CAP typ, 10.57 mV per ns
    assert slope == pytest.approx(0.2 / 126e3 / 150.183e-15 * 1e-9 * 1e3, rel=0.05)
