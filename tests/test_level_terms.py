from dataclasses import replace

import numpy as np
import pytest

from fanlight import files
from fanlight.crossings import Crossing
from fanlight.integrator import sizer
from fanlight.integrator.model import LEVEL_SIGNS, Evaluation
from fanlight.integrator.sizes import read_sizes
from test_ringdown import run

SETTING = 150
TYPICAL = Crossing("tt", "typ", 3.3, 27)
NOMINAL = sizer.SCALES.index(1.0)

# the held run is left out, so each variant's level is the untrimmed one at the trim point
HELD = ("alterparam vdd = $corner_vdd_text\nalterparam trim_delay = $delay_text\nreset\noption temp = $corner_temp_text\n"
        "let finish = $run_length_text + $delay_text\nset finish_text = \"$&finish\"\nlet run_end = finish + $step_text\n"
        "set run_end_text = \"$&run_end\"\ntran $step_text $run_end_text 0 $step_text\n")
IDEAL = (".model ideal_reset sw vt={integrator_reset_gate - 0.05} vh=0 ron=1 roff=1e15\n"
         ".model ideal_vdd sw vt={vdd - 0.05} vh=0 ron=1 roff=1e15\n.csparam fres")
SWITCHES = {"reset": ("xreset out rst sense vss ", "sreset out sense rst vss ideal_reset\n*"),
            "hold": ("xhold sense hold vref vss ", "shold sense vref hold vss ideal_vdd\n*"),
            "autozero": ("xautozero gate az out vss ", "sautozero gate out az vss ideal_vdd\n*")}
NO_CP = ("cfeedthrough drive sense {resonator_cp}", "cfeedthrough drive sense 1e-18")
NO_DRIVE = ("{stop + 1p} {-cm_swing})", "{stop + 1p} 0)")

VARIANTS = {"full": (), "reset": ("reset",), "hold": ("hold",), "autozero": ("autozero",), "cp": ("cp",),
            "offset": ("reset", "hold", "autozero", "cp", "drive")}


def variant_changes(parts):
    body = [(HELD, ""), (".csparam fres", IDEAL)]
    cells = [SWITCHES[part] for part in parts if part in SWITCHES]
    body += [NO_CP] * ("cp" in parts) + [NO_DRIVE] * ("drive" in parts)
    return body, cells


@pytest.fixture(scope="module")
def bench(root, tmp_path_factory):
    levels = {}
    for name, parts in VARIANTS.items():
        body, cells = variant_changes(parts)
        figures = run(root, tmp_path_factory.mktemp(name), TYPICAL, body, cell_changes=cells)
        levels[name] = figures[f"trim_level_{SETTING}_mv"]
    return levels


@pytest.fixture(scope="module")
def model(root, sizer_inputs):
    conditions, tables, _, _, _ = sizer_inputs
    design = sizer.design_of(sizer.vector_of(read_sizes(root / files.SIZES)))
    typical = replace(sizer.schematic_bank(conditions), corners=conditions.corners[:1])
    terms = {}
    for label, chosen in (("with", typical), ("without", replace(typical, cp_f=0.0))):
        found, _ = Evaluation(tables, chosen, design, sizer.SCALES).level_terms(SETTING)
        terms[label] = {name: 1e3 * LEVEL_SIGNS[name] * float(value[0, 0, NOMINAL]) for name, value in found.items()}
    return terms


def within(measured, predicted):
    return abs(measured - predicted) <= max(0.5, 0.3 * abs(measured))


def test_the_reset_switch(bench, model):
    terms = model["with"]
    predicted = terms["switch_r"] + terms["injection"] + terms["turn_off"]
    assert within(bench["full"] - bench["reset"], predicted), (bench, predicted)


def test_the_hold_switch_opens_before_the_release_and_adds_nothing(bench):
    assert within(bench["full"] - bench["hold"], 0.0), bench


def test_the_auto_zero_switch(bench, model):
    assert within(bench["full"] - bench["autozero"], model["with"]["autozero"]), bench


def test_the_feedthrough_capacitance(bench, model):
    predicted = model["with"]["gm"] - model["without"]["gm"]
    assert within(bench["full"] - bench["cp"], predicted), (bench, predicted)


@pytest.mark.xfail(strict=True, reason="the amplifier's own offset with ideal switches, no Cp and no drive is about "
                   "2.8 mV lower than the model's (unbuilt:case:level_offset)")
def test_the_amplifier_offset(bench, model):
    assert within(bench["offset"], model["with"]["offset"]), (bench, model["with"]["offset"])
