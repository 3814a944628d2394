import re

import pytest

from fanlight.feedback_bank.netlist import view as feedback_bank
from fanlight.feedback_bank.plan import plan_bank
from fanlight.inputs import read_settings


@pytest.fixture(scope="module")
def bank(root):
    return plan_bank(read_settings(root / "inputs" / "settings.toml"))


def devices(text):
    return [line.split() for line in text.splitlines() if "cap_cmim" in line and not line.startswith("*")]


def test_simulation_view_calls_the_kit_subcircuit(bank):
    text = feedback_bank(bank, "spice")
    assert text.splitlines()[0].startswith("* written by python -m fanlight.netlist")
    lines = devices(text)
    assert all(line[0].startswith("XC") for line in lines)
    assert len(lines) == 64
    assert sum(1 for line in lines if line[1:3] == ["vss", "vss"]) == 36


def test_lvs_view_uses_device_elements_and_no_dummies(bank):
    lines = devices(feedback_bank(bank, "cdl"))
    assert all(re.fullmatch(r"C\d+", line[0]) for line in lines)
    assert len(lines) == 28


@pytest.mark.parametrize("view", ["spice", "cdl"])
def test_top_plate_first_and_unit_size(bank, view):
    counts = {}
    for line in devices(feedback_bank(bank, view)):
        if line[1] == "vss":
            continue
        assert line[1] == "top"
        counts[line[2]] = counts.get(line[2], 0) + 1
        assert line[4:] == ["w=4.95u", "l=4.95u"]
    assert counts == {"b150": 4, "b300": 8, "b600": 16}


@pytest.mark.parametrize("view", ["spice", "cdl"])
def test_ports_and_no_multiplier(bank, view):
    text = feedback_bank(bank, view)
    assert re.search(r"^\.subckt feedback_bank top b150 b300 b600 vss$", text, re.MULTILINE)
    assert not re.search(r"\bm\s*=", text)



def test_netlister_does_not_import_the_layout(root):
    import subprocess
    import sys

    code = ("import sys, fanlight.netlist.writer, fanlight.feedback_bank.netlist; "
            "print(sorted(name for name in sys.modules if name.startswith('fanlight.layout') or name == 'klayout'))")
    done = subprocess.run([sys.executable, "-c", code], cwd=root, capture_output=True, text=True,
                          env={"PYTHONPATH": str(root / "src"), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"
