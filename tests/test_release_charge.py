import math
import shutil
import subprocess

import numpy as np
import pytest

RM, LM, CM = 126e3, 3.01, 2.16e-15
CF, CSENSE = 150e-15, 6.38e-12
GM = 1e-3
DRIVE = 0.2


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


def test_release_at_the_peak_leaves_the_sense_charge_on_cf(cases, tmp_path):
    """The integrator sizer's level model must carry this term; the integrator does not exist yet."""
    shutil.copy(cases / "release_charge" / "release_150.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "release_150.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    data = np.loadtxt(tmp_path / "release.dat", skiprows=1)
    simulated = level(data[:, 0], data[:, 1])

    peak = DRIVE / RM
    hand = -peak * CSENSE / (GM * CF)
    assert hand == pytest.approx(-0.0675, abs=0.5e-3)
    assert simulated == pytest.approx(hand, rel=0.10)
