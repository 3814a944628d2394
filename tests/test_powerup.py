import json
import re

import pytest

from fanlight import files, ngspice
from fanlight.crossings import Bench, Crossing, read_figures
from fanlight.decks import bench_cells, deck, deck_lines
from fanlight.integrator import model, sizer
from fanlight.network import Network

TT = Crossing("tt", "typ", 3.3, 27)
RUNS = ("ramp", "controls_late", "ibias_late", "out_high", "out_low")
STATES = ("autozero", "reset", "integrate")
NETS = ("out", "gate", "sense")
GROUPS = ("150", "300", "600")
# candidate, corner and bias scale of tt at nominal ibias
AT_TT = (0, 0, 1)


def netlist_texts(root):
    return {cell: (root / "netlist" / f"{cell}.spice").read_text() for cell in ("feedback_bank", "integrator")}


def run_deck(root, folder, bench_path, texts, control=None, wanted=(), extra=()):
    """One bench at tt on the given netlist texts, with extra elements or its control section replaced."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = list(deck_lines(root / bench_path, root))
    start = lines.index(".control")
    lines = lines[:start] + list(extra) + (lines[start:] if control is None else control.strip().splitlines())
    for cell, text in texts.items():
        (folder / f"{cell}.netlist").write_text(text)
    cells = bench_cells(root / bench_path, bench_path, lines, list(texts), lambda cell: folder / f"{cell}.netlist")
    (folder / "cells.spice").write_text(cells)
    bench = Bench(bench_path, "integrator", "\n".join(lines), cells, tuple(wanted), True)
    output, _ = ngspice.execute(deck(bench, TT), folder)
    return read_figures(output.read_text(errors="replace"), output, wanted, TT.temp)


def powerup_figures(root, folder, texts, extra=()):
    wanted = ["vref_slow_peak_ua", "vref_slow_quiet_vdd_v", "start_spread_mv", "start_idd_spread_ua"]
    wanted += [f"vref_peak_{run}_ua" for run in RUNS]
    wanted += [f"{net}_{state}_{run}_v" for net in NETS for state in STATES for run in RUNS]
    wanted += [f"idd_{state}_{run}_ua" for state in STATES for run in RUNS]
    return run_deck(root, folder, "benches/powerup.sp", texts, wanted=wanted, extra=extra)


def spread_of(figures):
    """The largest difference of a net from the first run's, in mV, from the printed values."""
    return max(abs(figures[f"{net}_{state}_{run}_v"] - figures[f"{net}_{state}_ramp_v"]) * 1e3
               for state in STATES for net in NETS for run in RUNS[1:])


def with_vref_pmos(text, wells=False):
    """The integrator as it was, with a pmos beside each nmos switch to vref, its gate on the select; with wells
    the n-well of each bank pmos is on its own net, fed from vdd through a 0 V source."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        match = re.fullmatch(r"xvref(\d+)n", words[0]) if words else None
        if match:
            group = match.group(1)
            width = re.search(rf"^xout{group}p \S+ \S+ \S+ vdd (sg13_hv_pmos .*)$", text, re.MULTILINE)
            assert width, f"no pmos to out in group {group}"
            lines += [line, f"xvref{group}p bottom{group} sel{group} vref vdd {width.group(1)}"]
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    if wells:
        for group in GROUPS:
            for side in ("vref", "out"):
                name = f"{side}{group}p"
                text, count = re.subn(rf"^(x{name} \S+ \S+ \S+) vdd ", rf"\1 well_{name} ", text, flags=re.MULTILINE)
                assert count == 1, name
                text = text.replace(".ends integrator\n", f"vwell_{name} vdd well_{name} 0\n.ends integrator\n")
    return text


@pytest.fixture(scope="module")
def figures(root, tmp_path_factory):
    return powerup_figures(root, tmp_path_factory.mktemp("powerup"), netlist_texts(root))


@pytest.fixture(scope="module")
def supply_figures(root, tmp_path_factory):
    wanted = [f"idd_{state}_150_ua" for state in STATES]
    return run_deck(root, tmp_path_factory.mktemp("supply"), "benches/supply.sp", netlist_texts(root), wanted=wanted)


# the mended circuit

@pytest.mark.parametrize("view", ["spice", "cdl"])
def test_only_nmos_touch_vref(root, view):
    # the integrator and the amplifier that it instantiates, devices only
    text = (root / "netlist" / f"integrator.{view}").read_text()
    on_vref = [line.split() for line in text.splitlines()
               if line.split()[:1] and line[0] in "xXmM" and "vref" in line.split()[1:5] and "sg13_hv" in line]
    assert on_vref
    assert all(words[5] == "sg13_hv_nmos" and words[4] == "vss" for words in on_vref), on_vref
    for group in GROUPS:
        # the switch to vref closes when the select is low, through the select's inverter
        (switch,) = [words for words in on_vref if f"bottom{group}" in words[1:4]]
        assert switch[2] == f"sel{group}_b"


def test_vref_gives_no_conduction_current(figures):
    # over 1 ms, charging sense, CAZ and the bank to vref takes about 26 nA
    assert figures["vref_slow_peak_ua"] < 0.1
    assert figures["vref_slow_quiet_vdd_v"] == 0.0
    assert 0.1 < figures["vref_peak_ramp_ua"] < 10


def test_every_start_reaches_the_same_state(figures):
    spread = spread_of(figures)
    assert spread < 1.0
    # the deck's own spread over the same values, which it prints to six digits, 10 uV at 1.6 V
    assert figures["start_spread_mv"] == pytest.approx(spread, abs=0.011)
    assert figures["start_idd_spread_ua"] < 0.01


def test_the_ramp_ends_in_the_operating_point(figures, supply_figures):
    assert figures["sense_autozero_ramp_v"] == pytest.approx(1.65, abs=1e-4)
    assert figures["out_autozero_ramp_v"] == pytest.approx(figures["gate_autozero_ramp_v"], abs=1e-5)
    assert figures["out_reset_ramp_v"] == pytest.approx(figures["sense_reset_ramp_v"], abs=1e-5)
    # after the release the gate keeps what CAZ holds
    assert figures["gate_integrate_ramp_v"] == pytest.approx(figures["gate_reset_ramp_v"], abs=1e-4)
    for state in STATES:
        assert figures[f"idd_{state}_ramp_ua"] == pytest.approx(supply_figures[f"idd_{state}_150_ua"], abs=0.01)


# the path, and the bench against planted faults

def test_the_vref_current_leaves_through_the_bank_pmos_wells(root, tmp_path):
    # at vdd 0 the p+ diffusions on vref are forward-biased into their n-wells on vdd, and the pmos channels pass
    # vref to the bottom plates, whose pmos switches to out leak into their wells too
    probe = """
.control
op
let vref_current = -i(vref)
echo "vref_ua = $&vref_current"
let vref_wells = -(i(v.xdut.vwell_vref150p) + i(v.xdut.vwell_vref300p) + i(v.xdut.vwell_vref600p))
echo "vref_wells_ua = $&vref_wells"
let out_wells = -(i(v.xdut.vwell_out150p) + i(v.xdut.vwell_out300p) + i(v.xdut.vwell_out600p))
echo "out_wells_ua = $&out_wells"
let supply = v(vdd)
echo "vdd_v = $&supply"
.endc
"""
    texts = netlist_texts(root)
    texts["integrator"] = with_vref_pmos(texts["integrator"], wells=True)
    found = run_deck(root, tmp_path, "benches/powerup.sp", texts, control=probe,
                     wanted=["vref_ua", "vref_wells_ua", "out_wells_ua", "vdd_v"])
    assert found["vdd_v"] == 0.0
    assert found["vref_ua"] > 0.5e-3
    assert found["vref_wells_ua"] > 0.7 * found["vref_ua"]
    assert found["vref_wells_ua"] + found["out_wells_ua"] > 0.9 * found["vref_ua"]


def test_the_bench_catches_a_pmos_on_vref(root, tmp_path):
    texts = netlist_texts(root)
    texts["integrator"] = with_vref_pmos(texts["integrator"])
    found = powerup_figures(root, tmp_path, texts)
    assert found["vref_slow_peak_ua"] > 500
    assert found["vref_peak_ramp_ua"] > 500
    # the junctions stop conducting once vdd is within about 0.4 V of vref
    assert 1.0 < found["vref_slow_quiet_vdd_v"] < 1.5


def test_a_planted_resistor_reads_as_its_hand_figures(root, tmp_path):
    # 1.5 MOhm from vref into vdd while vdd is below vref gives 1.1 uA at vdd 0, just past own_vref_forward_ua,
    # and 1 uA at vdd 0.15 V
    texts = netlist_texts(root)
    planted = "bplanted vref vdd i = max(v(vref) - v(vdd), 0) / 1.5meg"
    texts["integrator"] = texts["integrator"].replace(".ends integrator\n", f"{planted}\n.ends integrator\n")
    found = powerup_figures(root, tmp_path, texts)
    assert found["vref_slow_peak_ua"] == pytest.approx(1.1, abs=0.05)
    assert found["vref_slow_quiet_vdd_v"] == pytest.approx(0.15, abs=0.02)


@pytest.mark.parametrize("into", ["sense", "ground"])
def test_a_planted_drift_in_one_start_is_the_spread(root, tmp_path, into):
    # 20 pA on sense in the out_high run alone moves out by about 1.3 mV over the integrate state, just past
    # own_start_spread_mv, one way or the other
    ends = "0 sense" if into == "sense" else "sense 0"
    found = powerup_figures(root, tmp_path, netlist_texts(root), extra=[f"iplanted {ends} dc {{kick_high * 20p}}"])
    moved = found["out_integrate_out_high_v"] - found["out_integrate_ramp_v"]
    assert (moved < 0) == (into == "sense")
    assert 1.0 < found["start_spread_mv"] < 2.0
    assert found["start_spread_mv"] == pytest.approx(spread_of(found), abs=0.011)


def test_a_bench_without_the_integrator_fails(root, tmp_path):
    texts = netlist_texts(root)
    texts["integrator"] = ""
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        powerup_figures(root, tmp_path, texts)


# the model's bank against the circuit

@pytest.mark.parametrize("setting", [150, 300, 600])
def test_bank_capacitance_from_out_to_vdd(sizer_inputs, root, setting):
    conditions, tables, _, _, _ = sizer_inputs
    sizes = json.loads((root / files.SIZES).read_text())
    evaluation = model.Evaluation(tables, conditions, sizer.design_of(sizer.vector_of(sizes)))
    network = Network(model.NODES, evaluation.shape, {"out": 1.0})
    evaluation.add_bank_and_switches(network, "integrate", setting)
    found = network.capacitive_currents[AT_TT + (model.NODES.index("out"),)].real

    def switch(name, key):
        return evaluation.switch(name, key)[AT_TT]

    # the selected gate to out conducts, with the nmos gate on vdd, and every other gate to out is open with its
    # pmos gate on vdd; the switches to vref, nmos alone, put nothing on vdd
    selected = 0.5 * switch("bank_n", "channel") + switch("bank_n", "overlap") + switch("bank_p", "junction")
    unselected = switch("bank_p", "overlap") + switch("bank_p", "junction")
    expected = selected + (len(conditions.settings_ff) - 1) * unselected
    # in fF, because approx takes any two values under its 1e-12 default tolerance as equal
    assert found * 1e15 == pytest.approx(expected * 1e15, rel=1e-9)
