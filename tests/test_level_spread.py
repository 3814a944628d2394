import math

import numpy as np
import pytest

from fanlight import files
from fanlight.inputs import read_toml
from fanlight.integrator import model, sizer
from fanlight.integrator.sizes import read_sizes
from fanlight.names import DRIFT_POINTS, DRIFT_SETTING_FF


@pytest.fixture(scope="module")
def spread(root, sizer_inputs):
    conditions, tables, _, _, _ = sizer_inputs
    design = sizer.design_of(sizer.vector_of(read_sizes(root / files.SIZES)))
    return sizer.level_spread(tables, sizer.schematic_bank(conditions), design)


def test_the_points_are_those_of_the_rows_of_our_own(root, sizer_inputs):
    conditions = sizer_inputs[0]
    points = sizer.monte_carlo_points(conditions.corners)
    assert [point.name for point in points] == ["tt", "tt_ctyp_2v97_85c", "tt_ctyp_3v63_0c"]
    held = set()
    for row in read_toml(root / files.CONFIG)["spec"]:
        if row["name"].startswith("own_level_mc"):
            assert row["figure"] == f"ringdown.level_err_{DRIFT_SETTING_FF}_mv"
            assert row["at"]["ringdown_setting"] == DRIFT_SETTING_FF and row["samples"] == 30
            held.add((row["at"]["vdd"], row["at"]["temp"]))
    assert held == set(DRIFT_POINTS)


@pytest.mark.parametrize("setting", (150, 300, 600))
def test_the_trim_step_is_a_uniform_residual(spread, setting):
    entry = spread[setting]
    # one step of the release slope, about 2 % under 0.25 ns times I0/Cf, over the root of twelve
    nominal = 0.2 / 126e3 / (setting * 1e-15) * model.TRIM_STEP_S / math.sqrt(12)
    assert entry["parts"]["trim step"] == pytest.approx(nominal, rel=0.04)
    assert all(np.all(entry["sigma"] >= part) for part in entry["parts"].values())


def test_the_mean_at_the_trim_point_is_the_unrounded_trim(spread, sizer_inputs, root):
    # at tt the code takes the level out but for the release slope's shortfall of about 2 %
    entry = spread[150]
    assert abs(entry["mean"][0, 0, 0]) < 0.05 * 60e-3


def test_a_higher_threshold_takes_charge_and_drive_from_the_reset_switch(sizer_inputs):
    conditions, tables, _, _, _ = sizer_inputs
    corners = conditions.corners[:1]
    lengths = {"reset": sizer.SWITCH_LENGTHS["reset"]}
    nominal = model.switch_figures(tables, corners, conditions.vref_v, lengths, conditions.reset_gate_v)["reset"]["tt"]
    for shift in (0.01, -0.01):
        moved = model.switch_figures(tables, corners, conditions.vref_v, lengths, conditions.reset_gate_v,
                                     {"reset": shift})["reset"]["tt"]
        # the channel's share loses ON_SHARE of the gate's capacitance times the shift, the overlap gains it
        assert np.sign(moved["resistance"] - nominal["resistance"]) == np.sign(shift)
        assert np.sign(nominal["charge"] - moved["charge"]) == np.sign(shift)
        assert abs(moved["turn_off"] - nominal["turn_off"]) == pytest.approx(
            model.CONTROL_EDGE_S * abs(shift) / conditions.reset_gate_v, rel=0.05)
