import re
import subprocess

import pytest

FIGURE = re.compile(r"^psrr ss_cbcs_2v97_0c integrator_port=(\S+): .*atten_150_db=([-\d.e+]+)", re.MULTILINE)


def test_the_port_wire_leaves_the_supply_rejection_alone(root, tmp_path):
    # ibias enters a cascoded nmos diode, so the port's wire to vss no longer draws current from the pmos stack;
    # with the port on the stack itself 10 fF there had taken psrr_150 under 26 dB
    done = subprocess.run(["signoff", "sim", "signoff/frontend.toml", "psrr", "--schematic", "--corner",
                           "ss_cbcs_2v97_0c", "--at", "integrator_port=1e-18,5e-14,5e-13", "-j", "1",
                           "--out", str(tmp_path / "sim")], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"signoff sim exited with {done.returncode}: {(done.stdout + done.stderr)[-1000:]}")
    found = {float(port): float(value) for port, value in FIGURE.findall(done.stdout)}
    if sorted(found) != [1e-18, 5e-14, 5e-13]:
        pytest.fail(f"signoff sim printed figures for {sorted(found)}: {done.stdout[-1000:]}")
    assert abs(found[5e-13] - found[1e-18]) < 0.5
    assert min(found.values()) > 26
