import re
import subprocess

import pytest

FIGURE = re.compile(r"^noise tt hold_inductance=(\S+): .*vout_rms_300_mv=(\S+)", re.MULTILINE)


def noise_at(root, tmp_path, inductances):
    values = ",".join(f"{value:g}" for value in inductances)
    done = subprocess.run(["signoff", "sim", "signoff/frontend.toml", "noise", "--schematic", "--corner", "tt",
                           "--at", f"hold_inductance={values}", "-j", "1", "--out", str(tmp_path / "sim")],
                          cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"signoff sim exited with {done.returncode}: {(done.stdout + done.stderr)[-1000:]}")
    found = {float(inductance): float(value) for inductance, value in FIGURE.findall(done.stdout)}
    if sorted(found) != sorted(float(value) for value in inductances):
        pytest.fail(f"signoff sim printed figures for {sorted(found)}, not {inductances}: {done.stdout[-1000:]}")
    return found


def test_holding_elements_leave_the_noise_alone_down_to_10_khz(root, tmp_path):
    # the 1 MH links must sit far above the 1/(w Cf) of the loop at 10 kHz, so a tenth or ten times as much
    # moves the figure by less than 0.1 %, while 1 kH, which no longer does, moves it by several percent
    figures = noise_at(root, tmp_path, [1e3, 1e5, 1e6, 1e7])
    nominal = figures[1e6]
    assert figures[1e5] == pytest.approx(nominal, rel=1e-3)
    assert figures[1e7] == pytest.approx(nominal, rel=1e-3)
    assert figures[1e3] > nominal * 1.02
