import re
import tomllib

import pytest

from fanlight import files
from fanlight.crossings import Crossing
from fanlight.decks import deck_lines
from fanlight.inputs import read_settings
from fanlight.integrator import sizer
from fanlight.integrator.model import Evaluation
from fanlight.integrator.sizes import read_sizes
from fanlight.resonator import read_resonator

from bench_runs import run_bench

BENCH = "benches/autozero.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
TYPICAL = Crossing("tt", "typ", 3.3, 27)
LEVEL_SHARE_MV = 0.1 * 15

# the bench's own lines that the runs below change
PHASES = "foreach index 1 2 3 4 5"
STEP_LINE = 'echo "step_{$phase}_{$node}_{$setting}_mv = $&jump"'
# out's last point in mV about 1.6 V, so that six digits reach 0.1 uV
RESTING = STEP_LINE + '\nlet resting = (final - 1.6) * 1e3\necho "resting_{$phase}_{$node}_{$setting}_mv = $&resting"'
# each kick ends 30 ns before az or the reset opens, at the times of the sequence, so that a held phase leaves it
KICK_START = {"gate": "integrator_autozero - 40e-9",
              "sense": "integrator_autozero + integrator_reset_gap + integrator_unity_gain + 0.25 / resonator_fres"
                       " - 40e-9"}


def run(root, folder, changes=()):
    """The autozero bench at tt and 150 fF, with text changes to its flattened body."""
    chosen = [("foreach setting 150 300 600", "foreach setting 150"), *changes]
    output = run_bench(root, folder, "autozero", TYPICAL, chosen)
    return {name: float(value) for name, value in FIGURE.findall(output.read_text())}


def kicks(phases, gate=0, sense=0):
    """Changes that draw 10 ns of current out of the gate and out of sense, run only the phases given and print
    out's last point; every run has both sources, so that all have the same breakpoints."""
    sources = ""
    for node, amplitude in (("gate", gate), ("sense", sense)):
        start = KICK_START[node]
        sources += (f"ikick{node} {node} 0 pwl(0 0 {{{start}}} 0 {{{start} + 0.1e-9}} {amplitude} "
                    f"{{{start} + 9.9e-9}} {amplitude} {{{start} + 10e-9}} 0)\n")
    return [(".control", sources + ".control"), (PHASES, f"foreach index {phases}"), (STEP_LINE, RESTING)]


@pytest.fixture(scope="module")
def typical(root, tmp_path_factory):
    return run(root, tmp_path_factory.mktemp("typical"))


@pytest.fixture(scope="module")
def lengths(root):
    phases = read_settings(root / files.SETTINGS).phases
    period = 1 / read_resonator(root / files.RESONATOR).fres_hz
    return {"az": phases.autozero_ns, "rst_close": phases.unity_gain_ns, "hold_open": 1e9 * period / 4,
            "rst_open": 1e9 * period}


@pytest.fixture(scope="module")
def own_rows(root):
    rows = tomllib.loads((root / files.CONFIG).read_text())["spec"]
    return {row["name"]: row for row in rows if row["name"].startswith("own_")}


@pytest.fixture(scope="module")
def model(root, sizer_inputs):
    """By bank and corner, the share k of a change on sense that reaches the gate, and 1/beta - 1 by setting."""
    conditions, tables, _, _, _ = sizer_inputs
    design = sizer.design_of(sizer.vector_of(read_sizes(root / files.SIZES)))
    nominal = sizer.SCALES.index(1.0)
    found = {}
    for bank, bank_conditions in (("extracted", conditions), ("schematic", sizer.schematic_bank(conditions))):
        evaluation = Evaluation(tables, bank_conditions, design, sizer.SCALES)
        caz = evaluation.capacitor("caz")[0, :, nominal]
        gate = (evaluation.m1["cgg"] + evaluation.m1["cgsol"] + evaluation.m1["cgdol"])[0, :, nominal]
        gains = {setting: 1 / evaluation.feedback_factor(setting)[0, :, nominal] - 1 for setting in (150, 300, 600)}
        found[bank] = (caz / (caz + gate), gains)
    return found


# every node settles before the next change in the phases that a loop or a switch holds. In the gap before the reset
# closes out is in open loop, so that phase has no time to keep.
@pytest.mark.parametrize("phase", ["az", "rst_close", "hold_open"])
@pytest.mark.parametrize("node", ["out", "sense", "gate"])
def test_each_held_node_settles_inside_its_phase(typical, lengths, phase, node):
    assert 0 < typical[f"settle_{phase}_{node}_150_ns"] < lengths[phase]


@pytest.mark.parametrize("node", ["out", "sense", "gate"])
def test_integration_settles_inside_the_first_period(typical, lengths, node):
    assert 0 < typical[f"settle_rst_open_{node}_150_ns"] < lengths["rst_open"]


# the loop in auto-zero holds the gate and in the reset state sense; out carries each loop's current and is left out
@pytest.mark.parametrize("phase, node", [("az", "gate"), ("hold_open", "sense")])
def test_the_unity_gain_states_barely_overshoot(typical, phase, node):
    step = abs(typical[f"step_{phase}_{node}_150_mv"])
    assert step > 1.0
    assert 0 <= typical[f"overshoot_{phase}_{node}_150_mv"] < 0.05 * step


@pytest.mark.parametrize("row, figure", [("own_az_residual_150", "residual_az_gate_150_mv"),
                                         ("own_unity_residual_150", "residual_rst_sense_150_mv")])
def test_the_residuals_keep_their_rows(typical, own_rows, row, figure):
    limits = own_rows[row]
    assert limits["figure"] == f"autozero.{figure}"
    assert limits["min"] < typical[figure] < limits["max"]


@pytest.fixture(scope="module")
def unkicked(root, tmp_path_factory):
    return run(root, tmp_path_factory.mktemp("unkicked"), kicks("1 4 5"))


def level_moved(figures, unkicked):
    return figures["resting_rst_open_out_150_mv"] - unkicked["resting_rst_open_out_150_mv"]


def test_a_residual_on_sense_moves_the_level_by_one_over_beta_less_one(root, tmp_path, unkicked, model):
    _, gains = model["schematic"]
    figures = run(root, tmp_path, kicks("4 5", sense="1u"))
    sense = figures["residual_rst_sense_150_mv"] - unkicked["residual_rst_sense_150_mv"]
    drop = figures["residual_rst_out_sense_150_mv"] - unkicked["residual_rst_out_sense_150_mv"]
    assert abs(sense) > 0.01
    assert level_moved(figures, unkicked) == pytest.approx(drop - gains[150][0] * sense, rel=0.03)


@pytest.mark.xfail(strict=True, reason="on the present design the level moves by 1.21 times the gate's residual at "
                   "kicks of -20, 10, 20 and 40 uA against the model's 1/k of 1.057 (signoff/pending "
                   "unbuilt:case:gate_share)")
def test_a_residual_on_the_gate_moves_the_level_by_one_over_k(root, tmp_path, unkicked, model):
    shares, _ = model["schematic"]
    figures = run(root, tmp_path, kicks("1 5", gate="20u"))
    gate = figures["residual_az_gate_150_mv"] - unkicked["residual_az_gate_150_mv"]
    assert abs(gate) > 0.01
    assert level_moved(figures, unkicked) == pytest.approx(-gate / shares[0], rel=0.03)


# the rows' limits against the worst gain over the locked corners, with either bank
@pytest.mark.parametrize("setting", [150, 300, 600])
def test_the_rows_keep_a_tenth_of_the_level_limit(own_rows, model, setting):
    unity = own_rows[f"own_unity_residual_{setting}"]
    autozero = own_rows[f"own_az_residual_{setting}"]
    assert unity["min"] == -unity["max"] and autozero["min"] == -autozero["max"]
    for shares, gains in model.values():
        assert unity["max"] * gains[setting].max() <= LEVEL_SHARE_MV
        assert autozero["max"] / shares.min() <= LEVEL_SHARE_MV


@pytest.mark.parametrize("bench", ["benches/ringdown.sp", BENCH])
def test_the_benches_take_the_phase_lengths_from_the_include(root, bench):
    text = "\n".join(deck_lines(root / bench, root))
    for pattern in (r"\baz_release=\{integrator_autozero\b", r"\breset_close=\{az_release \+ integrator_reset_gap\b",
                    r"\bstop=\{reset_close \+ integrator_unity_gain\b"):
        assert re.search(pattern, text), pattern
