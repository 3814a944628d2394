import math
import re

import numpy as np
import pytest

from fanlight import files, kit, ngspice
from fanlight.errors import InputError
from fanlight.integrator import model, sizer
from fanlight.integrator.model import NODES
from fanlight.limits import read_limits

# the search's variables of an earlier design, a fixed case that does not follow make size
VECTOR = (8.5385, 5, 0.45, 134.0, 49.5, 297.8, 1.9)
# candidate, corner and bias scale of tt at nominal ibias
TT = (0, 0, 1)
EPSILON0 = 8.8541878128e-12
SETTINGS_FF = (150, 300, 600)


@pytest.fixture(scope="module")
def evaluation(sizer_inputs):
    conditions, tables, _, _, _ = sizer_inputs
    assert conditions.corners[0].name == "tt" and conditions.settings_ff == SETTINGS_FF
    return model.Evaluation(tables, conditions, sizer.design_of(VECTOR))


@pytest.fixture(scope="module")
def rows(root):
    return read_limits(root / files.LIMITS)[1]


def cascode_passes(evaluation):
    """The share of M1's drain current that the nmos cascode passes to out, the rest going into M1's gds."""
    cascode, m1 = evaluation.cascoden, evaluation.m1
    own = cascode["gm"] + cascode["gmb"] + cascode["gds"]
    return own / (own + m1["gds"])


# level budget

@pytest.fixture(scope="module")
def switches_at_tt(sizer_inputs):
    conditions, tables, _, _, _ = sizer_inputs
    lengths = {**sizer.SEARCHED, "autozero": sizer.FIXED["autozero"][1]}
    figures = model.switch_figures(tables, conditions.corners[:1], conditions.vref_v, lengths, conditions.reset_gate_v)
    return {name: per_corner["tt"] for name, per_corner in figures.items()}


@pytest.mark.parametrize("setting", SETTINGS_FF)
def test_level_terms_against_hand_figures(sizer_inputs, evaluation, switches_at_tt, setting):
    conditions = sizer_inputs[0]
    design = evaluation.design
    terms, slope = evaluation.level_terms(setting)
    terms = {name: value[TT] for name, value in terms.items()}

    # at the typical CAP corner a group is exactly its extracted capacitance
    cf = conditions.bank[f"c{setting:g}_ff"] * 1e-15
    caz = kit.mim(design["caz"][0], *kit.mim_constants("cap_typ"))
    current = conditions.drive_v / conditions.rm_ohm
    reset, autozero, hold = (switches_at_tt[name] for name in ("reset", "autozero", "hold"))
    reset_w, hold_w = design["reset_w"][0], design["hold_w"][0]
    autozero_w = sizer.FIXED["autozero"][0]
    gm = evaluation.m1["gm"][TT]
    share = evaluation.gate_share()[TT]
    csense = evaluation.sense_capacitance(setting)[TT]

    # the charge terms reach out through the loop gain, which keeps about 1 % on sense
    reaching = evaluation.release(setting)[2][TT]
    assert 0.98 < reaching < 0.999
    assert terms["injection"] == pytest.approx(reaching * reset["charge"] * reset_w / cf, rel=0.01)
    assert terms["switch_r"] == pytest.approx(current * reset["resistance"] / reset_w, rel=0.03)
    assert terms["autozero"] == pytest.approx(autozero["charge"] * autozero_w / (caz * share), rel=0.01)
    assert terms["turn_off"] == pytest.approx(reaching * current / cf * reset["turn_off"], rel=0.01)
    assert slope[TT] == pytest.approx(current / cf, rel=0.01)

    # the junctions on sense leak onto Cf, the gate's through CAZ over beta and its share over Cf, at 27 C a
    # 2 ** (58/20) part of the 85 C figure, up to the middle of the read, 194 cycles after the release
    window = 194 / conditions.fres_hz
    cooler = 2 ** (-58 / 20)
    on_sense = (hold_w * 2.4e-15 + reset_w * 5.9e-15) * cooler
    on_gate = autozero_w * 2.6e-15 * cooler * (1 / (evaluation.feedback_factor(setting)[TT] * caz) + share / cf)
    assert terms["leakage"] == pytest.approx(reaching * window * (on_sense / cf + on_gate), rel=0.01)

    # the network's sense error at fres against 1/(gm share): out's load and the phase add about 7 %
    assert terms["gm"] == pytest.approx(current * csense / (gm * share * cf), rel=0.1)
    assert terms["gm"] > current * csense / (gm * share * cf)

    # sense's error lags the current through everything on sense, by about (w Csense/(gm share))^2 of the slope,
    # and the loop gain keeps its share; the network's deficit is held within a factor of two of that
    lag = (2 * math.pi * conditions.fres_hz * csense / (gm * share)) ** 2
    deficit = 1 - evaluation.release_slope(setting)[TT] / slope[TT]
    assert 0.5 < deficit / (1 - reaching * (1 - lag)) < 2


# headroom

def test_cascode_saturation_against_ngspice(sizer_inputs, evaluation, tmp_path):
    conditions = sizer_inputs[0]
    design = evaluation.design
    cascode = evaluation.cascoden
    source = evaluation.drain1[TT]
    gate = source + cascode["vgs"][TT]
    width, length = design["cascoden_w"][0], design["cascoden_l"][0]
    estimate = model.saturation(cascode)[TT]
    assert estimate > 1.5 * model.SATURATION_FLOOR_V

    # out at vref, the cascode's gate on vref and its source on M1's drain, as the model biases it
    deck = "\n".join([
        "nmos cascode saturation voltage",
        *kit.model_lines("tt"),
        ".temp 27",
        f"xn d g s 0 sg13_hv_nmos w={width:g}u l={length:g}u ng=1",
        f"vd d 0 {conditions.vref_v:.6f}", f"vg g 0 {gate:.6f}", f"vs s 0 {source:.6f}",
        ".control", "op",
        "let vdss = @n.xn.nsg13_hv_nmos[vdss]", "let ids = @n.xn.nsg13_hv_nmos[ids]",
        "print vdss ids", ".endc", ".end", ""])
    direct = ngspice.run(deck, tmp_path, ["vdss", "ids"])
    assert direct["ids"] == pytest.approx(evaluation.current[TT], rel=0.03)

    implied = conditions.vref_v - source - evaluation.headroom["cascoden"][TT]
    assert implied == pytest.approx(estimate, rel=1e-9)
    # 2 ID/gm is VGS - VT in the square law while the PSP's vdss is near (VGS - VT)/n and lower still with
    # velocity saturation, so the estimate is expected at 1 to 1.5 times vdss (1.15 here); 0.8 to 1.6 fails a
    # factor of two either way
    assert 0.8 < implied / direct["vdss"] < 1.6


@pytest.mark.parametrize("first, second", [(0.21, 0.13), (0.13, 0.21)])
def test_headroom_takes_the_least_device_in_either_order(monkeypatch, sizer_inputs, evaluation, first, second):
    conditions, tables, _, twins, references = sizer_inputs

    def headroom(self):
        values = {"m1": first, "cascoden": second, "load": 0.4, "cascodep": 0.5}
        return {name: np.full(self.shape, value) for name, value in values.items()}

    # the model sets headroom while it biases the devices, so the setter drops its own figures
    monkeypatch.setattr(model.Evaluation, "headroom", property(headroom, lambda self, value: None),
                        raising=False)
    result = sizer.figures(tables, conditions, evaluation.design, twins, references, detail=False)
    assert result["headroom"].shape == (1, len(conditions.corners), 3)
    assert np.all(result["headroom"] == min(first, second))


# margins

def comfortable(corners=8, scales=3):
    shape = (1, corners, scales)
    result = {"idd": np.full(shape, 50e-6), "noise": np.full(shape, 1e-3), "headroom": np.full(shape, 0.3)}
    for value in SETTINGS_FF:
        result[f"zt_{value}"] = np.full(shape, 1.0)
        result[f"psrr_{value}"] = np.full(shape, 40.0)
        result[f"level_{value}"] = np.full(shape, 5e-3)
    for state in model.STATES:
        result[f"phase_{state}"] = np.full(shape, 80.0)
    return result


# row, figure in the result, margin, the result's unit in the row's, and whether the row is a floor; the level
# figure is a magnitude, so its row binds at its max
EDGES = [(f"psrr_{value}", f"psrr_{value}", "psrr_db", 1.0, True) for value in SETTINGS_FF]
EDGES += [(f"level_{value}", f"level_{value}", "level_mv", 1e-3, False) for value in SETTINGS_FF]
EDGES += [("idd", "idd", "idd_ua", 1e-6, False), ("noise_300", "noise", "noise_mv", 1e-3, False),
          ("headroom", "headroom", "headroom_v", 1.0, True)]


@pytest.mark.parametrize("row, figure, margin, unit, floor", EDGES)
@pytest.mark.parametrize("place, expected", [("inside", 1.02), ("past margin", 0.98), ("past limit", -0.02)])
def test_margin_just_inside_and_past(rows, row, figure, margin, unit, floor, place, expected):
    required = sizer.MARGIN[margin]
    if row == "headroom":
        bound = 0.0
    else:
        bound = rows[row].low if floor else rows[row].high
        assert math.isfinite(bound)
    step = {"inside": required * 1.02, "past margin": required * 0.98, "past limit": -required * 0.02}[place]
    value = bound + step if floor else bound - step
    result = comfortable()
    result[figure][0, 5, 2] = value * unit
    worst, _ = sizer.margins(result, rows, SETTINGS_FF)
    assert worst[row][0] == pytest.approx(expected, abs=1e-6)
    assert worst[row][0] == min(other[0] for other in worst.values())


@pytest.mark.parametrize("missing", ["psrr_300", "level_600", "idd", "noise_300"])
def test_margins_without_a_row_name_it(rows, missing):
    kept = {name: row for name, row in rows.items() if name != missing}
    with pytest.raises(InputError) as caught:
        sizer.margins(comfortable(), kept, SETTINGS_FF)
    assert caught.value.key == missing


def test_limits_without_a_constrained_row_name_the_file(root, tmp_path):
    text = (root / files.LIMITS).read_text()
    blocks = text.split("[[spec]]")
    kept = [block for block in blocks if not block.lstrip().startswith('name = "idd"\n')]
    assert len(kept) == len(blocks) - 1
    limits = tmp_path / "frontend.limits.toml"
    limits.write_text("[[spec]]".join(kept))
    with pytest.raises(InputError) as caught:
        sizer.read_inputs(root / files.SETTINGS, root / files.RESONATOR, limits,
                          root / files.PARASITICS, root / files.TABLES)
    assert caught.value.path == str(limits) and caught.value.key == "idd"


# phase margins

@pytest.mark.parametrize("order", [(61.0, 72.0, 83.0), (83.0, 72.0, 61.0)])
@pytest.mark.parametrize("detail", [False, True])
def test_phase_takes_the_least_setting_in_either_order(monkeypatch, sizer_inputs, evaluation, order, detail):
    conditions, tables, _, twins, references = sizer_inputs
    margins = dict(zip(SETTINGS_FF, order))

    def phase_margins(self, pairs):
        return (np.array([np.full(self.shape, margins[setting]) for _, setting in pairs]),
                np.full((len(pairs),) + self.shape, 1e7))

    monkeypatch.setattr(model.Evaluation, "phase_margins", phase_margins)
    result = sizer.figures(tables, conditions, evaluation.design, twins, references, detail=detail)
    for state in ("reset", "autozero"):
        assert np.all(result[f"phase_{state}"] == 61.0)
    assert np.all(result["phase_integrate"] == margins[600])


@pytest.mark.parametrize("state", ["reset", "autozero"])
@pytest.mark.parametrize("setting", SETTINGS_FF)
def test_unity_gain_return_ratio_against_a_hand_figure(evaluation, state, setting):
    # at 100 kHz every node but the output is fast, so |T| = passed gm1 share / (w C) with C what the nodes
    # that move with out carry to everything else
    frequency = 1e5
    ratio = np.abs(evaluation.return_ratio(np.array([frequency]), state, setting)[..., 0])
    capacitances = evaluation.network(state, setting).capacitances
    out, sense, gate = (NODES.index(node) for node in ("out", "sense", "gate"))
    if state == "reset":
        # the reset switch ties sense to out and the gate follows sense through CAZ by the gate share
        share = evaluation.gate_share()
        tied = [out, sense]
        load = (capacitances[..., tied, :][..., :, tied].sum(axis=(-1, -2))
                + share * capacitances[..., tied, gate].sum(axis=-1))
    else:
        # the auto-zero switch ties the gate to out and the hold switch holds sense
        share = 1.0
        tied = [out, gate]
        load = capacitances[..., tied, :][..., :, tied].sum(axis=(-1, -2))
    hand = cascode_passes(evaluation) * evaluation.m1["gm"] * share / (2 * math.pi * frequency * load)
    assert np.all(np.abs(ratio / hand - 1) < 0.02), (ratio / hand).ravel()


# supply rejection

def test_load_current_share_against_a_hand_figure(sizer_inputs, evaluation):
    conditions = sizer_inputs[0]
    omega = 2 * math.pi * conditions.fres_hz
    _, terms = evaluation.supply_rejection(detail=True)
    load, diode, cascode = evaluation.load, evaluation.diode, evaluation.cascodep
    lower, sink = evaluation.sink_cascode, evaluation.sink

    # the bias chain follows vdd down to the nmos sink, which draws the ripple current of its cascoded output
    # conductance and of the capacitance that the moving nodes see to ground; what the port takes through the
    # lower cascode's gate-drain capacitance is mirrored by the sink and drawn twice
    sink_swing = lower["gds"] / (lower["gm"] + lower["gmb"] + lower["gds"] + sink["gds"])
    sink_node = sink["cdb"] + sink["cjd"] + sink["cgd"] + sink["cgdol"] + lower["cjs"] + lower["cgs"] + lower["cgsol"]
    bias_node = lower["cdb"] + lower["cjd"] + 2 * (lower["cgd"] + lower["cgdol"]) + cascode["cgd"] + cascode["cgdol"]
    chain = sink["gds"] * sink_swing + 1j * omega * (bias_node + sink_node * sink_swing)

    # that current leaves a source-gate ripple on the diode and its decoupling, which the load mirrors into out
    # with the pmos cascode's gate-drain coupling
    pbias = evaluation.capacitor("decouple") + diode["cgg"] + load["cgg"]
    ripple = chain / (diode["gm"] + diode["gds"] + 1j * omega * pbias)
    current = load["gm"] * ripple + 1j * omega * (cascode["cgd"] + cascode["cgdol"])

    # the closed loop holds out by gm1 through the gate share and beta, against what out carries with sense
    # moving by beta
    out, sense = NODES.index("out"), NODES.index("sense")
    for setting in SETTINGS_FF:
        beta = evaluation.feedback_factor(setting)
        capacitances = evaluation.network("integrate", setting).capacitances
        held = capacitances[..., out, out] + beta * capacitances[..., out, sense]
        admittance = cascode_passes(evaluation) * evaluation.m1["gm"] * evaluation.gate_share() * beta
        admittance = admittance + 1j * omega * held
        hand = -20 * np.log10(np.abs(current / admittance))
        # the couplings the hand figure leaves out put the model's figure 0.7 to 0.9 dB under it at tt
        assert terms[setting]["load current"][TT] == pytest.approx(hand[TT], abs=1.5), setting


# the network and the sizes

@pytest.mark.parametrize("state", model.STATES)
@pytest.mark.parametrize("setting", SETTINGS_FF)
def test_capacitances_are_passive(evaluation, state, setting):
    capacitances = evaluation.network(state, setting).capacitances
    assert np.array_equal(capacitances, np.swapaxes(capacitances, -1, -2))
    diagonal = np.diagonal(capacitances, axis1=-2, axis2=-1)
    off = capacitances - diagonal[..., None] * np.eye(len(NODES))
    assert np.all(diagonal >= 0)
    assert np.all(off <= 0), [NODES[index] for index in np.argwhere(off > 0)[0, -2:]]


def oxide_capacitance(device):
    """The gate oxide capacitance of a hv device at tt, F/um2, from the kit's toxo, epsroxo and tt factor."""
    parameters = kit.models() / "sg13g2_moshv_parm.lib"
    corners = kit.models() / "cornerMOShv.lib"
    name = f"sg13g2_hv_{device}_psp"
    block = re.search(rf"^\.model\s+{name}\s+psp103va\b(.*?)(?=^\.model|\Z)", parameters.read_text(),
                      re.MULTILINE | re.DOTALL)
    assert block, f"{parameters}: {name} not found"
    thickness = re.search(r"\btoxo\s*=\s*'([-+0-9.eE]+)\*(\w+)'", block.group(1))
    permittivity = re.search(r"\bepsroxo\s*=\s*([-+0-9.eE]+)", block.group(1))
    assert thickness and permittivity, f"{parameters}: {name}.toxo or epsroxo not found"
    section = re.search(r"^\.LIB\s+mos_tt\s*$(.*?)^\.ENDL", corners.read_text(), re.MULTILINE | re.DOTALL)
    assert section, f"{corners}: mos_tt not found"
    factor = re.search(rf"\.param\s+{thickness.group(2)}\s*=\s*([-+0-9.eE]+)", section.group(1))
    assert factor, f"{corners}: {thickness.group(2)} not found in mos_tt"
    meters = float(thickness.group(1)) * float(factor.group(1))
    return float(permittivity.group(1)) * EPSILON0 / meters * 1e-12


@pytest.mark.parametrize("name, device", [("bank_n", "nmos"), ("bank_p", "pmos")])
def test_bank_switch_channel_against_the_oxide(evaluation, name, device):
    design = evaluation.design
    width, length = design[f"{name}_w"][0], design[f"{name}_l"][0]
    channel = evaluation.switch(name, "channel")[TT]
    # the intrinsic cgg of a conducting channel is Cox W L with L shortened by the overlaps, 0.8 of the drawn
    # length here; 0.6 to 1.2 fails a factor of two either way
    assert 0.6 < channel / (oxide_capacitance(device) * width * length) < 1.2


def test_switch_figures_follow_the_width(sizer_inputs, evaluation):
    conditions, tables, _, _, _ = sizer_inputs
    design = dict(evaluation.design)
    for name in ("bank_n", "bank_p", "reset", "hold"):
        design[f"{name}_w"] = np.array([3.0])
    wider = model.Evaluation(tables, conditions, design)
    for name in ("bank_n", "bank_p", "reset", "hold"):
        ratio = 3.0 / evaluation.design[f"{name}_w"][0]
        for key, power in (("channel", 1), ("overlap", 1), ("junction", 1), ("charge", 1), ("leakage", 1),
                           ("resistance", -1), ("turn_off", 0)):
            scaled = wider.switch(name, key)[TT] / evaluation.switch(name, key)[TT]
            assert scaled == pytest.approx(ratio ** power, rel=1e-9), (name, key)


def test_fixed_sizes_through_design_of():
    vectors = np.array([VECTOR, (6.02, 7.4, 0.93, 250.04, 31.26, 123.44, 1.96)])
    design = sizer.design_of(vectors)
    for name, (width, length) in sizer.FIXED.items():
        assert np.all(design[f"{name}_l"] == length) and np.all(design[f"{name}_w"] == width), name
    for name, length in sizer.SEARCHED.items():
        assert np.all(design[f"{name}_l"] == length), name
    assert design["hold_w"] == pytest.approx([297.8, 123.4])
    assert design["reset_w"] == pytest.approx([1.9, 2.0])
    assert design["mirror"] == pytest.approx([5, 7])
    assert design["load_w"] == pytest.approx(design["mirror"] * design["diode_w"])
    assert np.all(design["load_l"] == design["diode_l"])
    currents = design["mirror"] * design["ibias_a"] * 1e6
    for name, (density, length) in sizer.DENSITY.items():
        flowing = currents if name.startswith("cascode") else design["ibias_a"] * 1e6
        assert design[f"{name}_w"] == pytest.approx(flowing / density, abs=0.05 + 1e-9), name
        assert np.all(design[f"{name}_l"] == length), name
