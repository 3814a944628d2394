import math

import numpy as np
import pytest

from fanlight import ngspice

RM, LM, CM = 126e3, 3.01, 2.16e-15
CF, CSENSE = 150e-15, 6.38e-12
DRIVE = 0.2
OTA = "gota out 0 sense 0 1m\n"

# at 1 mS the simulation lies 2.5 % beyond the hand figure, mostly the 1.44 mV that the current still delivers
# after release, and as that remainder does not shrink with gm it is 7.5 % at 2 mS
TOLERANCE = 0.03


def level(time, out):
    # asymptote of L + exp(-t/tau) (a cos wt + b sin wt) over 19 whole cycles ending near two time constants
    omega = 1 / math.sqrt(LM * CM)
    tau = 2 * LM / RM
    stop = 99.9e-6
    start = stop - 19 * 2 * math.pi / omega
    grid = np.arange(start, stop, 0.5e-9)
    values = np.interp(grid, time, out)
    x = grid - start
    envelope = np.exp(-x / tau)
    basis = np.column_stack([np.ones_like(x), envelope * np.cos(omega * x), envelope * np.sin(omega * x)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients[0]


def hand_level(gm):
    peak = DRIVE / RM
    return -peak * CSENSE / (gm * CF)


@pytest.mark.parametrize("gm, expected", [(1e-3, -0.0675), (2e-3, -0.0338)])
def test_hand_figure(gm, expected):
    assert hand_level(gm) == pytest.approx(expected, abs=1e-4)


# ngspice trouble fails through pytest.fail, so the strict xfail below can only pass on the level itself
@pytest.mark.parametrize("gm", [
    1e-3,
    pytest.param(2e-3, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="at 2 mS the simulated level, -36.3 mV, lies 7.5 % beyond the hand figure of -33.8 mV")),
], ids=["1mS", "2mS"])
def test_release_at_the_peak_leaves_the_sense_charge_on_cf(cases, tmp_path, gm):
    """The integrator sizer's level model must carry this term; the integrator does not exist yet."""
    deck = (cases / "release_charge" / "release_150.sp").read_text()
    if deck.count(OTA) != 1:
        pytest.fail(f"release_150.sp holds {deck.count(OTA)} lines of {OTA.strip()!r}, not one")
    try:
        ngspice.execute(deck.replace(OTA, f"gota out 0 sense 0 {gm * 1e3:g}m\n"), tmp_path)
    except ngspice.SimulationError as error:
        pytest.fail(str(error))
    data = np.loadtxt(tmp_path / "release.dat", skiprows=1)
    simulated = level(data[:, 0], data[:, 1])
    assert simulated == pytest.approx(hand_level(gm), rel=TOLERANCE)
