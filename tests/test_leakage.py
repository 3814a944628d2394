import copy
import math
import re
from dataclasses import replace

import pytest

from fanlight import files, ngspice
from fanlight.crossings import Crossing
from fanlight.decks import header
from fanlight.inputs import read_toml
from fanlight.integrator import model, sizer
from fanlight.integrator.sizes import read_sizes
from fanlight.limits import read_limits

from bench_runs import run_bench

BENCH = "benches/leakage.sp"
HOT = Crossing("ff", "bcs", 2.97, 85)
HOT_NAME = "ff_cbcs_2v97_85c"
SETTINGS = (150, 300, 600)
NOMINAL = sizer.SCALES.index(1.0)
READ_LINE = re.compile(r"(?m)^let read_time = .*$")

IDEAL = (".csparam fres", ".model ideal_reset sw vt={integrator_reset_gate - 0.05} vh=0 ron=1 roff=1e18\n"
         ".model ideal_vdd sw vt={vdd - 0.05} vh=0 ron=1 roff=1e18\n.csparam fres")
SWITCHES = [("xreset out rst sense vss ", "sreset out sense rst vss ideal_reset\n*"),
            ("xhold sense hold vref vss ", "shold sense vref hold vss ideal_vdd\n*"),
            ("xautozero gate az out vss ", "sautozero gate out az vss ideal_vdd\n*")]


def run(root, folder, crossing=HOT, changes=(), settings="150 300 600", cell_changes=()):
    """The leakage bench at one crossing, with text changes to its flattened body and to its cells."""
    chosen = [("foreach setting 150 300 600", f"foreach setting {settings}"), *changes]
    output = run_bench(root, folder, "leakage", crossing, chosen, cell_changes)
    return ngspice.parse_figures(output.read_text(), output)


def injected(current, node):
    return [("cload out vss", f"iinjected {node} vss {current}\ncload out vss")]


@pytest.fixture(scope="module")
def hot(root, tmp_path_factory):
    return run(root, tmp_path_factory.mktemp("hot"))


@pytest.fixture(scope="module")
def evaluation(root, sizer_inputs):
    """The model at the hot corner with the bank of the schematic that the bench runs."""
    conditions, tables, _, _, _ = sizer_inputs
    design = sizer.design_of(sizer.vector_of(read_sizes(root / files.SIZES)))
    corners = tuple(corner for corner in conditions.corners if corner.name == HOT_NAME)
    return model.Evaluation(tables, replace(sizer.schematic_bank(conditions), corners=corners), design, sizer.SCALES)


def leaking(root, sizer_inputs, currents):
    """The model at the hot corner with each switch on sense or gate leaking the current given for it, or none."""
    conditions, tables, _, _, _ = sizer_inputs
    design = sizer.design_of(sizer.vector_of(read_sizes(root / files.SIZES)))
    switches = copy.deepcopy(conditions.switches)
    for name in ("hold", "reset", "autozero"):
        for figures in switches[name].values():
            figures["leakage"] = currents.get(name, 0.0) / float(design[f"{name}_w"][0])
    corners = tuple(corner for corner in conditions.corners if corner.name == HOT_NAME)
    chosen = replace(sizer.schematic_bank(conditions), corners=corners, switches=switches)
    return model.Evaluation(tables, chosen, design, sizer.SCALES)


def at_hot(value):
    return float(value[0, 0, NOMINAL])


# read time

def test_the_bench_reads_at_the_model_read_time(hot, sizer_inputs):
    assert hot["read_time_us"] == pytest.approx(model.read_time(sizer_inputs[0]) * 1e6, abs=1e-3)


def test_the_read_is_two_decay_times_and_ten_cycles_in_whole_cycles(sizer_inputs):
    conditions = sizer_inputs[0]
    # 2 x 2 Lm/Rm is 188.6 cycles of the recomputed fres, rounded up to 189
    cycles = model.read_time(conditions) * conditions.fres_hz
    assert cycles == pytest.approx(189 + model.READ_CYCLES, abs=1e-9)


def test_the_ringdown_bench_states_the_same_read_time(root):
    ringdown = READ_LINE.findall((root / "benches" / "ringdown.sp").read_text())
    leakage = READ_LINE.findall((root / BENCH).read_text())
    assert len(ringdown) == 1 and ringdown == leakage
    assert f"+ {model.READ_CYCLES}) * period" in ringdown[0]
    assert f"let from = finish - {model.READ_CYCLES} * period" in (root / "benches" / "ringdown_level.inc").read_text()


# the bench's figures at ff_cbcs_2v97_85c

def test_leakage_raises_out(hot):
    assert model.LEVEL_SIGNS["leakage"] == 1
    assert all(hot[f"drift_{setting}_mv"] > 0 for setting in SETTINGS)


def test_every_setting_implies_the_same_current(hot):
    # everything leaks out of sense and gate, so Cf times the slope is the same at every setting
    currents = [hot[f"leakage_{setting}_fa"] for setting in SETTINGS]
    assert max(currents) < 1.1 * min(currents), currents


@pytest.mark.parametrize("setting", SETTINGS)
def test_the_level_term_against_the_bench(hot, evaluation, setting):
    predicted = 1e3 * at_hot(evaluation.leakage(setting))
    measured = hot[f"drift_{setting}_mv"]
    assert predicted == pytest.approx(measured, rel=0.3), (predicted, measured)


@pytest.mark.xfail(strict=True, reason="with every switch on sense and gate ideal the bench reads -7.0 fA at T/10 "
                   "(-1.0 at T/20, -11.9 at T/40), 12 % of the 57.7 fA of the present hold switch of 16.1 um "
                   "(signoff/pending unbuilt:check:leakage_floor)")
def test_the_rounding_floor_is_a_tenth_of_the_hot_current(root, tmp_path, hot):
    # with no junction on sense or gate, what is left is the solver's own rounding
    floor = run(root, tmp_path, changes=[IDEAL], settings="150", cell_changes=SWITCHES)
    assert abs(floor["leakage_150_fa"]) < 0.1 * hot["leakage_150_fa"], floor


def test_the_drift_is_counted_to_the_middle_of_the_read(hot, evaluation):
    # the drift and the current are the same slope, taken over the window and times Cf
    cf = at_hot(dict(zip(SETTINGS, evaluation.groups_f()))[150])
    window = model.read_time(evaluation.conditions) - 0.5 * model.READ_CYCLES / evaluation.conditions.fres_hz
    assert 1e-3 * hot["drift_150_mv"] / (1e-15 * hot["leakage_150_fa"]) * cf == pytest.approx(window, rel=1e-3)


@pytest.mark.parametrize("name, node, tolerance", [("hold", "sense", 0.02), ("autozero", "gate", 0.05)])
def test_a_current_drawn_out_of_a_node_against_the_model(root, tmp_path, sizer_inputs, hot, evaluation, name, node,
                                                         tolerance):
    more = run(root, tmp_path, changes=injected("1p", node), settings="150")
    rise = 1e-3 * (more["drift_150_mv"] - hot["drift_150_mv"])
    alone = leaking(root, sizer_inputs, {name: 1e-12})
    # the model scales the auto-zero switch's figure to the gate node's voltage, which a drawn current does not follow
    junction = at_hot(model.gate_junction_scale(alone.m1["vgs"])) if name == "autozero" else 1.0
    assert rise == pytest.approx(at_hot(alone.leakage(150)) / junction, rel=tolerance)
    if node == "gate":
        # over beta CAZ alone it would read about a third low
        beta, caz = at_hot(evaluation.feedback_factor(150)), at_hot(evaluation.capacitor("caz"))
        window = model.read_time(evaluation.conditions) - 0.5 * model.READ_CYCLES / evaluation.conditions.fres_hz
        assert rise > 1.3 * 1e-12 * window / (beta * caz)


def test_a_run_that_stops_before_the_read_fails(root, tmp_path):
    short = [("let run_end = release_time + read_time + step", "let run_end = release_time + read_time / 2")]
    with pytest.raises(ngspice.SimulationError, match="error"):
        run(root, tmp_path, changes=short, settings="150")


# the switches' figures against one-device runs of the kit

GEOMETRIES = {"single": (4.5, 1, 1.65), "fingered": (40.0, 4, 1.65), "gate": (2.0, 1, model.NODE_OF_AUTOZERO_V)}
# the auto-zero switch with the gate node lower, as at a fast corner where M1's VGS is about 0.5 V
LOW_GATE = {"gate_low": (2.0, 1, 0.35), "gate_middle": (2.0, 1, 0.5)}


def device_leakage(folder, crossing):
    """The leakage per um out of the drain of an off switch in each geometry, with its source at the same voltage
    and gate and body on vss."""
    lines = ["vgate g 0 0"]
    geometries = GEOMETRIES | LOW_GATE
    for name, (width, fingers, volts) in geometries.items():
        lines += [f"vd{name} d{name} 0 {volts}", f"vs{name} s{name} 0 {volts}",
                  f"x{name} d{name} g s{name} 0 sg13_hv_nmos w={width}u l=0.45u ng={fingers}"]
    lines += [".control", "op"]
    for name, (width, _, _) in geometries.items():
        lines += [f"let {name} = -i(vd{name}) / {width}", f'echo "{name} = $&{name}"']
    lines += [".endc"]
    return ngspice.run(header(crossing) + "\n".join(lines) + "\n.end\n", folder, wanted=tuple(geometries))


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    found = {}
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for temp in (27, 85):
            crossing = Crossing(process, "typ", 3.3, temp)
            found[(process, temp)] = device_leakage(tmp_path_factory.mktemp(f"{process}_{temp}"), crossing)
    return found


@pytest.mark.parametrize("junction", GEOMETRIES)
def test_the_figure_per_um_is_the_largest_of_the_processes(devices, junction):
    largest = max(figures[junction] for (_, temp), figures in devices.items() if temp == 85)
    assert model.LEAKAGE_A_PER_UM[junction] / largest == pytest.approx(1, rel=0.05)


@pytest.mark.parametrize("junction", LOW_GATE)
def test_the_gate_junction_follows_the_node_voltage(devices, junction):
    # the model takes the gate node at M1's VGS, which is 0.50 V at the fast 85 C corners
    largest = max(figures[junction] for (_, temp), figures in devices.items() if temp == 85)
    volts = LOW_GATE[junction][2]
    assert model.LEAKAGE_A_PER_UM["gate"] * model.gate_junction_scale(volts) / largest == pytest.approx(1, rel=0.03)
    # a figure that stayed at 0.65 V would read 15 % or more high here
    assert model.LEAKAGE_A_PER_UM["gate"] / largest > 1.15


def test_the_temperature_law_lies_among_the_junctions(devices):
    doubling = [58 / math.log2(devices[("tt", 85)][name] / devices[("tt", 27)][name]) for name in GEOMETRIES]
    assert all(17 < value < 25 for value in doubling), doubling
    assert min(doubling) <= model.LEAKAGE_DOUBLING_C <= max(doubling)


# the project's own row

def test_the_own_row_takes_the_level_margin_at_every_hot_corner(root):
    rows = {row["name"]: row for row in read_toml(root / "signoff" / "frontend.toml").get("spec", [])}
    row = rows["own_leakage_drift_150"]
    assert row["figure"] == "leakage.drift_150_mv"
    assert row["max"] == sizer.MARGIN["level_mv"] and row["min"] == -sizer.MARGIN["level_mv"]
    corners, _ = read_limits(root / files.LIMITS)
    assert sorted(row["corners"]) == sorted(corner.name for corner in corners if corner.temp == 85)
