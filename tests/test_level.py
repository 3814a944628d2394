from types import SimpleNamespace

import numpy as np
import pytest

from fanlight.integrator.model import LEVEL_SIGNS, TRIM_STEP_S, level_after_trim

SLOPE = 10e-3 / 1e-9


def evaluation(held=SLOPE, **terms):
    values = {name: np.array([[[0.0]]]) for name in LEVEL_SIGNS}
    values.update({name: np.array([[[value]]]) for name, value in terms.items()})
    return SimpleNamespace(level_terms=lambda setting: (values, np.array([[[SLOPE]]])),
                           release_slope=lambda setting: np.array([[[held]]]))


def test_the_code_from_the_twin_is_held_at_the_corner():
    # twin at -50 mV: 50 mV over 10 mV/ns is 5 ns, 20 steps; the corner at -60 mV ends at -10 mV
    corner, twin = evaluation(gm=60e-3), evaluation(gm=50e-3)
    level, code = level_after_trim(corner, twin, [0], 150)
    assert code[0, 0, 0] == 20
    assert level[0, 0, 0] == pytest.approx(-10e-3)


@pytest.mark.parametrize("twin_mv, code", [(-51.24, 20), (-51.26, 21), (51.24, -20), (51.26, -21)])
def test_the_code_rounds_to_the_nearest_step(twin_mv, code):
    twin = evaluation(injection=twin_mv * 1e-3)
    level, found = level_after_trim(twin, twin, [0], 150)
    assert found[0, 0, 0] == code
    assert abs(level[0, 0, 0]) <= 0.5 * SLOPE * TRIM_STEP_S + 1e-12


def test_each_term_counts_with_its_sense():
    for name, sign in LEVEL_SIGNS.items():
        level, _ = level_after_trim(evaluation(**{name: 1e-3}), evaluation(), [0], 150)
        assert level[0, 0, 0] == pytest.approx(sign * 1e-3, abs=1e-15), name


def test_the_code_is_held_at_the_corner_release_slope():
    # the code of 20 steps comes from I0/Cf at the twin; at the corner each step raises the level 2 % less
    corner, twin = evaluation(held=0.98 * SLOPE, gm=60e-3), evaluation(gm=50e-3)
    level, code = level_after_trim(corner, twin, [0], 150)
    assert code[0, 0, 0] == 20
    assert level[0, 0, 0] == pytest.approx(-60e-3 + 0.98 * 50e-3)
