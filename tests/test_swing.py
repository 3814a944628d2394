import math
import tomllib
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from fanlight import files, kit
from fanlight.inputs import read_settings
from fanlight.integrator import sizer
from fanlight.integrator.model import groups_at_corners, ringdown_amplitude
from fanlight.limits import Corner

SWING = "integrator/swing"


@pytest.fixture(scope="module")
def conditions(root):
    conditions, _ = sizer.read_conditions(root / files.SETTINGS, root / files.RESONATOR,
                                          root / files.LIMITS,
                                          root / files.PARASITICS)
    return conditions


def with_drive(conditions, path):
    return replace(conditions, drive_v=read_settings(path).drive_mv * 1e-3)


# amplitude

def test_amplitude_against_a_hand_calculation(conditions):
    # 150 fF is 16 units of the bank at CAP bcs with its extracted wiring at typ on top
    constants = conditions.cap_constants
    side = conditions.unit_side_um
    unit = {cap: kit.mim(side, constants[cap]["carea"], constants[cap]["cperi"]) for cap in constants}
    units = conditions.group_units[0]
    cf = units * unit["bcs"] + conditions.bank["c150_ff"] * 1e-15 - units * unit["typ"]
    fres = 1 / (2 * math.pi * math.sqrt(3.01 * 2.16e-15))
    expected = 0.2 / 126e3 / (2 * math.pi * fres * cf)
    corner = [corner.cap for corner in conditions.corners].index("bcs")
    assert ringdown_amplitude(conditions)[150][corner] == pytest.approx(expected, rel=1e-3)
    assert 0.85 < expected < 0.95


def test_amplitude_halves_as_cf_doubles(conditions):
    amplitude = ringdown_amplitude(conditions)
    assert np.all(amplitude[150] > 1.9 * amplitude[300])
    assert np.all(amplitude[300] > 1.9 * amplitude[600])


# rails

def test_a_swing_past_the_rails_names_the_setting_and_both_figures(conditions, cases):
    with pytest.raises(sizer.SizingError) as caught:
        sizer.check_rails(with_drive(conditions, cases / SWING / "rails_past.toml"))
    message = str(caught.value)
    assert "150 fF" in message and "ss_cbcs_2v97_0c" in message and "2.97 V" in message
    assert "2 A0 = 2.97" in message


def test_a_swing_just_inside_the_rails_is_accepted(conditions, cases):
    sizer.check_rails(with_drive(conditions, cases / SWING / "rails_inside.toml"))


def test_the_default_swing_fits_the_rails(conditions):
    sizer.check_rails(conditions)


def test_the_rails_take_each_corner_with_its_own_supply(conditions):
    # at 3.63 V alone, the drive of the past case fits
    high = tuple(Corner(corner.name, corner.process, corner.cap, 3.63, corner.temp) for corner in conditions.corners)
    sizer.check_rails(replace(conditions, drive_v=0.3227, corners=high))


# saturated range

def stub(conditions, low, high):
    shape = (1, len(conditions.corners), len(sizer.SCALES))

    def grid(values, axis):
        return np.broadcast_to(np.asarray(values, dtype=float).reshape(1, -1, 1), shape)

    return SimpleNamespace(conditions=conditions, swing=(np.full(shape, low), np.full(shape, high)), grid=grid)


@pytest.mark.parametrize("case, warned", [("past", True), ("inside", False)])
def test_the_saturated_range_warns_just_past_its_room(conditions, cases, case, warned):
    table = tomllib.loads((cases / SWING / "saturation.toml").read_text())
    smallest = groups_at_corners(conditions)[0].min()
    drive = table[case]["amplitude_v"] * conditions.rm_ohm * 2 * math.pi * conditions.fres_hz * smallest
    conditioned = replace(conditions, drive_v=drive)
    result = sizer.swing(stub(conditioned, table["range"]["low_v"], table["range"]["high_v"]))
    summary = sizer.swing_summary(result, conditions.corners)
    entry = summary["150"]
    assert entry["room_v"] == pytest.approx(0.4, abs=1e-9)
    assert entry["amplitude_v"] == pytest.approx(table[case]["amplitude_v"], abs=1e-6)
    assert entry["margin_v"] == pytest.approx(0.4 - table[case]["amplitude_v"], abs=1e-6)
    warnings = sizer.swing_warnings(summary)
    assert any("150 fF" in line for line in warnings) is warned


@pytest.mark.parametrize("low, high, side", [(1.25, 2.30, "below"), (1.00, 1.95, "above")])
def test_the_room_is_the_nearer_end_of_the_range(conditions, low, high, side):
    result = sizer.swing(stub(conditions, low, high))
    room = result[150]["room"]
    assert np.allclose(room, 0.4 if side == "below" else 0.3)


def test_the_summary_picks_the_worst_corner_and_scale_in_both_orders(conditions):
    for worst in (0, len(conditions.corners) - 1):
        margin = np.full((1, len(conditions.corners), len(sizer.SCALES)), 0.5)
        margin[0, worst, 2] = -0.2
        result = {150: {"amplitude": np.full_like(margin, 0.3), "room": margin + 0.3, "margin": margin}}
        entry = sizer.swing_summary(result, conditions.corners)["150"]
        assert entry["corner"] == conditions.corners[worst].name and entry["ibias_scale"] == sizer.SCALES[2]
        assert entry["margin_v"] == pytest.approx(-0.2)


@pytest.mark.parametrize("first, second", [(2.97, 2.80), (2.80, 2.97)])
def test_the_rails_name_the_worse_of_two_failing_corners_in_either_order(conditions, first, second):
    # at 340 mV of drive 2 A0 is about 3.1 V at CAP bcs, past both supplies; the lower one is the worse
    picked = [corner for corner in conditions.corners if corner.cap == "bcs"][:2]
    corners = (Corner("one", picked[0].process, "bcs", first, picked[0].temp),
               Corner("two", picked[1].process, "bcs", second, picked[1].temp))
    with pytest.raises(sizer.SizingError) as caught:
        sizer.check_rails(replace(conditions, drive_v=0.34, corners=corners))
    assert ("one" if first < second else "two") in str(caught.value)
