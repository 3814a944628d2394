import re

import pytest

from conftest import ROOT, write_settings
from fanlight import files
from fanlight.feedback_bank.netlist import view as feedback_bank
from fanlight.feedback_bank.plan import plan_bank
from fanlight.inputs import read_settings
from fanlight.integrator.netlist import views as integrator_views


@pytest.fixture(scope="module")
def bank(root):
    return plan_bank(read_settings(root / files.SETTINGS))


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


# pass gates of the bank in the integrator

SIZES = ROOT / files.SIZES
KINDS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


def transistors(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in KINDS:
            found.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                          "kind": KINDS[words[5]]})
    return found


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    assert match, name
    return match.group(1).split()


def complement(devices, select):
    """The output of the inverter that the select drives, from an nmos to vss and a pmos to vdd."""
    driven = [device for device in devices if device["gate"] == select
              and (device["kind"], device["source"]) in (("n", "vss"), ("p", "vdd"))]
    outputs = {device["drain"] for device in driven}
    assert sorted(device["kind"] for device in driven) == ["n", "p"] and len(outputs) == 1, (select, driven)
    return outputs.pop()


@pytest.mark.parametrize("cf_ff", ["[150, 300, 600]", "[150]", "[150, 300, 600, 1200]"])
@pytest.mark.parametrize("view", ["spice", "cdl"])
def test_bank_pass_gates_take_both_phases(tmp_path, cf_ff, view):
    settings = read_settings(write_settings(tmp_path, cf_ff=cf_ff))
    text = integrator_views(settings, SIZES)[view]
    ports = subckt_ports(text, "integrator")
    devices = transistors(text)

    # the bank's bottom-plate pins as the integrator wires them
    bank_pins = subckt_ports(feedback_bank(plan_bank(settings), "spice"), "feedback_bank")
    wired = [line.split() for line in text.splitlines() if line.split()[-1:] == ["feedback_bank"]]
    assert len(wired) == 1 and len(wired[0]) == len(bank_pins) + 2
    net_of = dict(zip(bank_pins, wired[0][1:-1]))

    for setting in settings.cf_ff:
        name = f"{setting:g}"
        select = f"sel{name}"
        assert select in ports
        inverse = complement(devices, select)
        assert inverse != select and inverse not in ports
        bottom = net_of[f"b{name}"]
        gates = {}
        for device in devices:
            ends = {device["drain"], device["source"]}
            if bottom in ends:
                (other,) = ends - {bottom}
                gates.setdefault(other, {}).setdefault(device["kind"], []).append(device["gate"])
        # a select at vdd closes the gate to out and opens the NMOS switch to vref, the only device on vref
        assert gates == {"out": {"n": [select], "p": [inverse]}, "vref": {"n": [inverse]}}, name
