import argparse
import json
import math
import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import differential_evolution

from fanlight import files, kit
from fanlight.calibrate import TOP_FIGURE, bottom_figure, group_figure, read_parasitics
from fanlight.errors import InputError
from fanlight.feedback_bank.plan import plan_bank
from fanlight.files import write_text
from fanlight.gmid.lookup import RangeError, Tables
from fanlight.gmid.tables import TableError
from fanlight.inputs import read_settings
from fanlight.gmid import mismatch
from fanlight.integrator.model import (LEVEL_SIGNS, STATES, TRIM_STEP_S, UNMODELLED_TERMS, Conditions, Evaluation,
                                      level_after_trim, level_budget, ringdown_amplitude, scheme_one, switch_figures,
                                      trim_twin, with_trim_corners)
from fanlight.integrator.sizes import CAPACITORS, MOS, NMOS
from fanlight.limits import Corner, read_limits
from fanlight.names import DRIFT_POINTS, DRIFT_SETTING_FF, IBIAS_SCALES, corner_label
from fanlight.resonator import read_resonator

COMMAND = "python -m fanlight.integrator.sizer (make size)"
SCALES = IBIAS_SCALES
# the report and the predictions are of one candidate, at the typical corner, which the lock lists first
CANDIDATE, TYPICAL, NOMINAL = 0, 0, SCALES.index(1.0)
SEED = 20261221
GENERATIONS = 60
POPULATION = 12
WIDTH_STEP_UM = 0.1
SIDE_STEP_UM = 0.5
FINGER_UM = 10.0

# the search's variables and their bounds
VARIABLES = (
    ("ibias_ua", 4.0, 14.0),
    ("mirror", 4, 8),
    ("m1_l", 0.45, 2.0),
    ("m1_w", 20.0, 400.0),
    ("caz", 20.0, 50.0),
    ("hold_w", 5.0, 300.0),
    ("reset_w", 0.5, 10.0),
)

# devices sized by a current density (uA/um) and a length, the switches whose width is searched, by their length,
# and the devices and capacitors of fixed size
DENSITY = {"diode": (0.67, 1.0), "stack": (0.2, 0.5), "cascodep": (6.4, 0.5), "cascoden": (3.2, 1.0),
           "receiver": (0.4, 1.0), "receiver_cascode": (2.0, 0.5), "sink": (0.4, 1.0), "sink_cascode": (2.0, 0.5)}
SEARCHED = {"reset": 0.45, "hold": 0.45}
FIXED = {"autozero": (2.0, 0.45), "inverter_n": (1.0, 0.45), "inverter_p": (2.0, 0.45), "bank_n": (1.0, 0.45),
         "bank_p": (2.0, 0.45)}
DECOUPLE_UM = 30.0
SWITCH_LENGTHS = {**SEARCHED, **{name: length for name, (_, length) in FIXED.items()}}

# the Monte Carlo current-factor sigma of the hv devices against the Pelgrom figure of the kit's coefficients, as
# tests/test_gmid.py measures it at W 10 um, L 1 um
BETA_SPREAD = {"nmos": 1.44, "pmos": 1.32}

# the margins that the search keeps on every binding row
MARGIN = {"zt": 0.01, "phase_deg": 5.0, "psrr_db": 3.0, "idd_ua": 5.0, "level_mv": 2.0, "headroom_v": 0.05,
          "noise_mv": 0.2}
PHASE_MARGIN_DEG = 60.0
NOISE_SETTING_FF = 300
class SizingError(Exception):
    pass


# inputs

def read_conditions(settings_path, resonator_path, limits_path, parasitics_path):
    """The conditions but the switch figures, which need the tables, and the limit rows."""
    settings = read_settings(settings_path)
    bank = plan_bank(settings)
    resonator = read_resonator(resonator_path)
    corners, rows = read_limits(limits_path)
    lowest = min(corner.vdd for corner in corners)
    if not settings.vref_v < settings.reset_gate_v <= lowest:
        raise InputError(settings_path, "reset_gate_v", f"{settings.reset_gate_v:g} V must lie above vref "
                         f"({settings.vref_v:g} V) and at most the lowest supply ({lowest:g} V), as a regulated level")
    constrained = [f"{kind}_{group.cf_ff:g}" for kind in ("zt", "psrr", "level") for group in bank.groups]
    for name in constrained + ["idd", f"noise_{NOISE_SETTING_FF}"]:
        if name not in rows:
            raise InputError(limits_path, name, "the row the sizer constrains is not in the limits file")
    parasitics = read_parasitics(parasitics_path, bank)
    constants = {}
    for cap in ("typ", "bcs", "wcs"):
        carea, cperi = kit.mim_constants(f"cap_{cap}")
        constants[cap] = {"carea": carea, "cperi": cperi}
    conditions = Conditions(
        fres_hz=resonator.fres_hz, drive_v=settings.drive_mv * 1e-3, rm_ohm=resonator.rm_ohm,
        lm_h=resonator.lm_h, cp_f=resonator.cp_f, vref_v=settings.vref_v, reset_gate_v=settings.reset_gate_v,
        load_f=settings.load_pf * 1e-12,
        port_f=settings.bias_port_ff * 1e-15,
        settings_ff=tuple(group.cf_ff for group in bank.groups),
        group_units=tuple(group.units for group in bank.groups), unit_side_um=bank.side_um, bank=parasitics,
        corners=tuple(corners), cap_constants=constants, switches={},
        flicker_exponents={device: kit.flicker_exponent(device) for device in ("nmos", "pmos")})
    return conditions, rows


def read_inputs(settings_path, resonator_path, limits_path, parasitics_path, tables_folder):
    conditions, rows = read_conditions(settings_path, resonator_path, limits_path, parasitics_path)
    check_rails(conditions)
    twins, references = with_trim_corners(conditions.corners)
    extended = conditions.corners + twins + monte_carlo_points(conditions.corners)[1:]
    names = sorted({corner.table for corner in extended})
    try:
        tables = Tables(names, folder=tables_folder)
    except TableError as error:
        raise SizingError(f"{error}; make tables builds them") from None
    switches = switch_figures(tables, extended, conditions.vref_v, SWITCH_LENGTHS, conditions.reset_gate_v)
    return replace(conditions, switches=switches), tables, rows, twins, references


# candidates

def snap(value, step):
    return np.maximum(np.round(np.asarray(value, dtype=float) / step) * step, step)


def design_of(vectors):
    """Sizes of every device for candidate vectors of the search's variables, one row each."""
    vectors = np.atleast_2d(vectors)
    values = {name: vectors[:, index] for index, (name, _, _) in enumerate(VARIABLES)}
    ibias = values["ibias_ua"]
    mirror = np.round(values["mirror"])
    current = mirror * ibias
    design = {"ibias_a": ibias * 1e-6, "mirror": mirror}
    design["m1_w"], design["m1_l"] = snap(values["m1_w"], WIDTH_STEP_UM), snap(values["m1_l"], 0.05)
    for name, (density, length) in DENSITY.items():
        flowing = current if name.startswith("cascode") else ibias
        design[f"{name}_w"], design[f"{name}_l"] = snap(flowing / density, WIDTH_STEP_UM), np.full_like(ibias, length)
    design["load_w"], design["load_l"] = mirror * design["diode_w"], design["diode_l"]
    for name, (width, length) in FIXED.items():
        design[f"{name}_w"], design[f"{name}_l"] = np.full_like(ibias, width), np.full_like(ibias, length)
    for name, length in SEARCHED.items():
        design[f"{name}_w"], design[f"{name}_l"] = snap(values[f"{name}_w"], WIDTH_STEP_UM), np.full_like(ibias, length)
    design["caz"] = snap(values["caz"], SIDE_STEP_UM)
    design["decouple"] = np.full_like(ibias, DECOUPLE_UM)
    return design


def vector_of(sizes):
    """The search's variables of a sizes document, from which design_of gives the design back."""
    devices, capacitors = sizes["devices"], sizes["capacitors"]
    values = {"ibias_ua": sizes["ibias_ua"], "mirror": sizes["mirror"], "m1_l": devices["m1"]["l"],
              "m1_w": devices["m1"]["w"], "caz": capacitors["caz"], "hold_w": devices["hold"]["w"],
              "reset_w": devices["reset"]["w"]}
    return np.array([values[name] for name, _, _ in VARIABLES], dtype=float)


def fingers(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


def sizes_of(design, index=0):
    """The sizing JSON's devices and capacitors of one candidate."""
    devices = {}
    mirror = int(design["mirror"][index])
    for name in MOS:
        width, length = float(design[f"{name}_w"][index]), float(design[f"{name}_l"][index])
        devices[name] = {"kind": "nmos" if name in NMOS else "pmos", "w": round(width, 3), "l": round(length, 3),
                         "ng": fingers(width)}
    diode = devices["diode"]
    devices["load"] = dict(diode, w=round(mirror * diode["w"], 3), ng=mirror * diode["ng"])
    capacitors = {name: round(float(design[name][index]), 3) for name in CAPACITORS}
    return {"ibias_ua": round(float(design["ibias_a"][index]) * 1e6, 4), "mirror": mirror, "devices": devices,
            "capacitors": capacitors}


# figures and margins

def figures(tables, conditions, design, twins, references, scales=SCALES, detail=True, signed=None):
    """Every predicted figure at the locked corners, as arrays (candidates, corners, scales); without detail the
    supply rejection is not split into its terms, for the search."""
    evaluation = Evaluation(tables, conditions, design, scales)
    trimmed = Evaluation(tables, replace(conditions, corners=twins), design, scales)
    zt, loop, ideal_only = evaluation.transimpedance()
    psrr, psrr_terms = evaluation.supply_rejection(detail)
    result = {"evaluation": evaluation, "loop": loop, "psrr_terms": psrr_terms, "zt_ideal": ideal_only}
    for value in conditions.settings_ff:
        result[f"zt_{value:g}"] = zt[value]
        result[f"psrr_{value:g}"] = psrr[value]
        result[f"beta_{value:g}"] = evaluation.feedback_factor(value)
        result[f"level_{value:g}"], result[f"level_terms_{value:g}"] = level_budget(evaluation, trimmed,
                                                                                   references, value)
        if detail if signed is None else signed:
            result[f"level_signed_{value:g}"], result[f"level_code_{value:g}"] = level_after_trim(
                evaluation, trimmed, references, value)

    # the search takes phase margins at nominal ibias only, because +/-10 % moves them by under a degree
    margin_scales = evaluation if detail else evaluation.at_scale(1.0)
    pairs = [(state, value) for state in STATES
             for value in ([max(conditions.settings_ff)] if state == "integrate" else conditions.settings_ff)]
    margins, _ = margin_scales.phase_margins(pairs)
    for state in STATES:
        chosen = [margin for (name, _), margin in zip(pairs, margins) if name == state]
        result[f"phase_{state}"] = np.broadcast_to(np.min(chosen, axis=0), evaluation.shape)
    noise, by_device = (evaluation if detail else margin_scales).output_noise(NOISE_SETTING_FF)
    result["noise"] = np.broadcast_to(noise, evaluation.shape)
    result["noise_by_device"] = by_device
    if detail:
        result["scheme_one"] = scheme_one(tables, conditions, design, scales)
    result["idd"] = evaluation.supply_current()
    result["headroom"] = np.min(list(evaluation.headroom.values()), axis=0)
    result["swing_low"], result["swing_high"] = evaluation.swing
    result["swing"] = swing(evaluation)
    result["gate_share"] = evaluation.gate_share()
    result["gm1"] = evaluation.m1["gm"]
    result["m1_current"] = evaluation.current
    return result


def schematic_bank(conditions):
    """The conditions with the bank as its schematic has it, without the extracted wiring and parasitics, for
    predictions that the schematic-level benches can be held to."""
    carea, cperi = conditions.cap_constants["typ"]["carea"], conditions.cap_constants["typ"]["cperi"]
    unit = kit.mim(conditions.unit_side_um, carea, cperi)
    bank = {group_figure(value): units * unit * 1e15
            for value, units in zip(conditions.settings_ff, conditions.group_units)}
    bank.update({bottom_figure(value): 0.0 for value in conditions.settings_ff})
    bank[TOP_FIGURE] = 0.0
    return replace(conditions, bank=bank)


# Monte Carlo

def monte_carlo_points(corners):
    """The typical corner, where the locked Monte Carlo rows run and dies are trimmed, and the typical process at
    each drift point, where the rows of our own hold a trimmed die."""
    typical = corners[TYPICAL]
    return (typical,) + tuple(Corner(corner_label(typical.process, typical.cap, vdd, temp), typical.process,
                                     typical.cap, vdd, temp) for vdd, temp in DRIFT_POINTS)


def trimmed_mean(at_points, at_twin, setting):
    """The level of a die trimmed at the twin with an unrounded code, the release slope that holds it, and the
    gm term at both ends with the share of the twin's that the code carries."""
    terms, _ = at_points.level_terms(setting)
    twin_terms, twin_slope = at_twin.level_terms(setting)
    level = sum(LEVEL_SIGNS[name] * term for name, term in terms.items())
    twin = sum(LEVEL_SIGNS[name] * term for name, term in twin_terms.items())
    carried = at_points.release_slope(setting) / twin_slope
    gm = LEVEL_SIGNS["gm"] * (terms["gm"] - carried * twin_terms["gm"])
    return level - carried * twin, at_points.release_slope(setting), gm


def level_spread(tables, conditions, design):
    """The mean and sigma of the level of trimmed samples at the Monte Carlo points, by setting, for candidate 0.
    The code's rounding leaves a uniform residual of one step. The threshold spread of the reset and auto-zero
    switches moves their charge and turn-off at the trim point and at the point alike, so only what differs
    between the two is left, found by taking each switch one sigma higher; M1's current factor moves the gm term
    at both by half its spread, taken at BETA_SPREAD times the kit's Pelgrom figure. M1's threshold is auto-zeroed,
    and the load mirror's spread is left out."""
    points = monte_carlo_points(conditions.corners)
    twin = trim_twin(points[0])
    nmos = mismatch.coefficients("nmos")
    shifts = {name: 1e-3 * nmos.sigma_vt_mv(float(design[f"{name}_w"][0]), SWITCH_LENGTHS[name])
              for name in ("reset", "autozero")}
    beta = BETA_SPREAD["nmos"] * nmos.sigma_beta_pct(float(design["m1_w"][0]), float(design["m1_l"][0])) / 100
    one = {name: value[:1] for name, value in design.items()}

    def means(shift):
        switches = switch_figures(tables, points + (twin,), conditions.vref_v, SWITCH_LENGTHS,
                                  conditions.reset_gate_v, shift)
        at_points = Evaluation(tables, replace(conditions, corners=points, switches=switches), one, (1.0,))
        at_twin = Evaluation(tables, replace(conditions, corners=(twin,), switches=switches), one, (1.0,))
        return {value: trimmed_mean(at_points, at_twin, value) for value in conditions.settings_ff}

    nominal = means({})
    shifted = {name: means({name: shift}) for name, shift in shifts.items()}
    result = {}
    for value in conditions.settings_ff:
        mean, held, gm = nominal[value]
        parts = {"trim step": held * TRIM_STEP_S / math.sqrt(12)}
        parts.update({f"{name} threshold": np.abs(shifted[name][value][0] - mean) for name in shifts})
        parts["m1 current factor"] = np.abs(0.5 * beta * gm)
        sigma = np.sqrt(sum(part ** 2 for part in parts.values()))
        result[value] = {"points": points, "mean": mean, "sigma": sigma, "parts": parts}
    return result


def joined(first, second):
    """Two sets of predictions by figure and place, the places of a figure in both kept together."""
    return {figure: first.get(figure, {}) | second.get(figure, {}) for figure in first | second}


def spread_summary(spread, settings_ff):
    """The mean, sigma and its parts in mV, by setting and Monte Carlo point, for the sizes file."""
    return {f"{value:g}": {point.name: {"mean_mv": round(1e3 * float(spread[value]["mean"][0, index, 0]), 4),
                                        "sigma_mv": round(1e3 * float(spread[value]["sigma"][0, index, 0]), 4),
                                        "parts_mv": {name: round(1e3 * float(part[0, index, 0]), 4)
                                                     for name, part in spread[value]["parts"].items()}}
                           for index, point in enumerate(spread[value]["points"])}
            for value in settings_ff}


def spread_report(spread, settings_ff):
    lines = ["", "level of trimmed samples at the Monte Carlo points, mV: mean, sigma and its parts"]
    for value in settings_ff:
        entry = spread[value]
        for index, point in enumerate(entry["points"]):
            parts = ", ".join(f"{name} {1e3 * float(part[0, index, 0]):.3f}" for name, part in entry["parts"].items())
            lines.append(f"  {value:g} fF at {point.name}: mean {1e3 * float(entry['mean'][0, index, 0]):+.2f}, "
                         f"sigma {1e3 * float(entry['sigma'][0, index, 0]):.3f} ({parts})")
    return "\n".join(lines) + "\n"


def spread_predictions(spread, settings_ff):
    """mean -/+ 3 sigma of the level in mV, as make compare holds the 3sigma rows: at the typical corner for
    every setting, and at the drift points for the setting that signoff runs there."""
    figures = {}
    for value in settings_ff:
        entry = spread[value]
        points = enumerate(entry["points"] if value == DRIFT_SETTING_FF else entry["points"][:1])
        figures[f"ringdown.level_err_{value:g}_mv"] = {
            f"{point.name} 3sigma": [round(1e3 * float(entry["mean"][0, index, 0] + sign * 3
                                                       * entry["sigma"][0, index, 0]), 6) for sign in (-1, 1)]
            for index, point in points}
    return figures


# swing

def check_rails(conditions):
    """Refuses a setting whose ring-down, 2 A0 from peak to peak, cannot fit between the rails at a corner."""
    for value, amplitude in ringdown_amplitude(conditions).items():
        room = np.array([corner.vdd for corner in conditions.corners]) - 2 * amplitude
        worst = int(np.argmin(room))
        if room[worst] < 0:
            corner = conditions.corners[worst]
            raise SizingError(f"the {value:g} fF setting swings 2 A0 = {2 * amplitude[worst]:.3f} V at {corner.name}, "
                              f"more than its supply of {corner.vdd:g} V; a larger Cf or a smaller drive is needed")


def swing(evaluation):
    """For each setting, A0 beside the room that the saturated range leaves on either side of vref, and the
    margin between them, as arrays (candidates, corners, scales)."""
    conditions = evaluation.conditions
    low, high = evaluation.swing
    room = np.minimum(conditions.vref_v - low, high - conditions.vref_v)
    result = {}
    for value, amplitude in ringdown_amplitude(conditions).items():
        amplitude = evaluation.grid(amplitude, axis=1)
        result[value] = {"amplitude": amplitude, "room": room, "margin": room - amplitude}
    return result


def swing_summary(result, corners, scales=SCALES):
    """The worst margin of each setting over the corners and scales, for the report and the sizes file."""
    summary = {}
    for value, entry in result.items():
        margin = entry["margin"][CANDIDATE]
        corner, scale = np.unravel_index(int(np.argmin(margin)), margin.shape)
        summary[f"{value:g}"] = {"amplitude_v": round(float(entry["amplitude"][CANDIDATE, corner, scale]), 4),
                                 "room_v": round(float(entry["room"][CANDIDATE, corner, scale]), 4),
                                 "margin_v": round(float(margin[corner, scale]), 4),
                                 "corner": corners[corner].name, "ibias_scale": scales[scale]}
    return summary


def swing_warnings(summary):
    """A swing past the saturated range is said, not refused, until the ring-down bench has shown what the
    clipping costs the level."""
    return [f"the {value} fF ring-down swings A0 = {entry['amplitude_v']:.3f} V about vref, beyond the "
            f"{entry['room_v']:.3f} V that keeps the signal path saturated at {entry['corner']}"
            for value, entry in summary.items() if entry["margin_v"] < 0]


def limit(rows, name):
    row = rows.get(name)
    if row is None:
        raise InputError("limits", name, "the row the sizer constrains is not in the limits file")
    return row.low, row.high


def margins(result, rows, settings_ff):
    """Each binding row's margin in units of its own margin requirement: at least 1 means kept."""
    checks = {}
    for value in settings_ff:
        low, high = limit(rows, f"zt_{value:g}")
        ratio = result[f"zt_{value:g}"]
        checks[f"zt_{value:g}"] = np.minimum(ratio - low, high - ratio) / MARGIN["zt"]
        low, _ = limit(rows, f"psrr_{value:g}")
        checks[f"psrr_{value:g}"] = (result[f"psrr_{value:g}"] - low) / MARGIN["psrr_db"]
        low, high = limit(rows, f"level_{value:g}")
        checks[f"level_{value:g}"] = (high - 1e3 * result[f"level_{value:g}"]) / MARGIN["level_mv"]
    for state in STATES:
        checks[f"phase_{state}"] = (result[f"phase_{state}"] - PHASE_MARGIN_DEG) / MARGIN["phase_deg"]
    _, high = limit(rows, "idd")
    checks["idd"] = (high - 1e6 * result["idd"]) / MARGIN["idd_ua"]
    _, high = limit(rows, f"noise_{NOISE_SETTING_FF}")
    checks[f"noise_{NOISE_SETTING_FF}"] = (high - 1e3 * result["noise"]) / MARGIN["noise_mv"]
    checks["headroom"] = result["headroom"] / MARGIN["headroom_v"]
    return {name: np.nan_to_num(np.min(value, axis=(1, 2)), nan=-1e3) for name, value in checks.items()}, checks


def objective(vectors, tables, conditions, rows, twins, references):
    vectors = np.asarray(vectors).T
    design = design_of(vectors)
    try:
        result = figures(tables, conditions, design, twins, references, detail=False)
    except RangeError:
        return np.full(vectors.shape[0], 1e6)
    worst, _ = margins(result, rows, conditions.settings_ff)
    shortfall = sum(np.maximum(0.0, 1.0 - value) for value in worst.values())
    idd = 1e6 * result["idd"][:, TYPICAL, NOMINAL]
    return idd + 1e3 * shortfall


def search(tables, conditions, rows, twins, references, generations=GENERATIONS):
    bounds = [(low, high) for _, low, high in VARIABLES]
    integrality = [name == "mirror" for name, _, _ in VARIABLES]
    candidates = []

    def counted(vectors, *args):
        candidates.append(np.shape(vectors)[1])
        return objective(vectors, *args)

    # the vectorised search calls the objective once a generation, so scipy's nfev counts generations
    found = differential_evolution(
        counted, bounds, args=(tables, conditions, rows, twins, references), seed=SEED, maxiter=generations,
        popsize=POPULATION, integrality=integrality, vectorized=True, updating="deferred", polish=False, tol=0,
        init="sobol")
    found.candidates = sum(candidates)
    return found


# report

def beta_terms(evaluation, setting, corner):
    """The capacitances that set the feedback factor at one corner, in fF."""
    conditions = evaluation.conditions
    groups = dict(zip(conditions.settings_ff, evaluation.groups_f()))
    caz = evaluation.capacitor("caz")[CANDIDATE, corner, NOMINAL]
    gate = (evaluation.m1["cgg"] + evaluation.m1["cgsol"] + evaluation.m1["cgdol"])[CANDIDATE, corner, NOMINAL]
    switches = sum((evaluation.switch(name, "overlap") + evaluation.switch(name, "junction"))
                   [CANDIDATE, corner, NOMINAL]
                   for name in ("reset", "hold"))
    terms = {
        "cf": groups[setting][CANDIDATE, corner, NOMINAL],
        "cp": conditions.cp_f,
        "unselected": sum(groups[value][CANDIDATE, corner, NOMINAL] for value in conditions.settings_ff
                          if value != setting),
        "bank_top": conditions.bank[TOP_FIGURE] * 1e-15,
        "switches": switches,
        "m1_through_caz": caz * gate / (caz + gate),
    }
    terms = {name: 1e15 * float(value) for name, value in terms.items()}
    terms["beta"] = terms["cf"] / sum(terms.values())
    terms["beta_model"] = float(evaluation.feedback_factor(setting)[CANDIDATE, corner, NOMINAL])
    return terms


def table_lines(result, corners, settings_ff):
    columns = [f"zt_{value:g}" for value in settings_ff] + [f"psrr_{value:g}" for value in settings_ff]
    columns += [f"level_{value:g}" for value in settings_ff] + ["idd", "noise", "phase_integrate", "phase_reset",
                                                                "phase_autozero", "headroom"]
    lines = ["corner              " + " ".join(f"{name:>15s}" for name in columns)]
    for index, corner in enumerate(corners):
        cells = []
        for name in columns:
            values = result[name][CANDIDATE, index]
            scale = 1e6 if name == "idd" else 1e3 if name.startswith(("level", "noise")) else 1.0
            worst = values.max() if name in ("idd", "noise") or name.startswith("level") else values.min()
            cells.append(f"{scale * values[NOMINAL]:7.3f}/{scale * worst:7.3f}")
        lines.append(f"{corner.name:20s}" + " ".join(f"{cell:>15s}" for cell in cells))
    return lines


def signed_levels(result, conditions):
    """The signed level after the trim at nominal ibias, in mV, by setting and corner, beside the ringdown bench's."""
    levels = {}
    for value in conditions.settings_ff:
        level = result[f"level_signed_{value:g}"]
        levels[f"{value:g}"] = {corner.name: round(1e3 * float(level[CANDIDATE, index, NOMINAL]), 3)
                                for index, corner in enumerate(conditions.corners)}
    return levels


def predictions(result, corners, settings_ff):
    """The figures that signoff measures, by its figure name, at nominal ibias, for make compare."""
    figures = {}
    for value in settings_ff:
        figures[f"zt.ratio_{value:g}"] = result[f"zt_{value:g}"]
        figures[f"psrr.atten_{value:g}_db"] = result[f"psrr_{value:g}"]
        figures[f"ringdown.level_err_{value:g}_mv"] = 1e3 * result[f"level_signed_{value:g}"]
    figures["supply.idd_max_ua"] = 1e6 * result["idd"]
    figures[f"noise.vout_rms_{NOISE_SETTING_FF}_mv"] = 1e3 * result["noise"]
    return {name: {corner.name: round(float(values[CANDIDATE, index, NOMINAL]), 6)
                   for index, corner in enumerate(corners)}
            for name, values in figures.items()}


def report(result, conditions, rows, worst):
    corners = conditions.corners
    evaluation = result["evaluation"]
    lines = [f"integrator sizing, {len(corners)} corners, ibias x {', '.join(f'{scale:g}' for scale in SCALES)}",
             "each cell: nominal ibias / worst over the ibias scales", ""]
    lines += table_lines(result, corners, conditions.settings_ff)
    lines += ["", "feedback factor at tt (fF)"]
    for value in conditions.settings_ff:
        terms = beta_terms(evaluation, value, 0)
        lines.append(f"  {value:g} fF: " + ", ".join(f"{name} {number:.4g}" for name, number in terms.items()))
    lines += ["", "return ratio T at fres and zt at tt, from T/(1+T) Cf_nominal/Cf and from the closed loop"]
    for value in conditions.settings_ff:
        ratio = complex(result["loop"][value][CANDIDATE, TYPICAL, NOMINAL])
        phase = math.degrees(math.atan2(ratio.imag, ratio.real))
        lines.append(f"  {value:g} fF: |T| {abs(ratio):.3f}, phase {phase:.1f} deg, "
                     f"zt {float(result['zt_ideal'][value][CANDIDATE, TYPICAL, NOMINAL]):.4f} from T, "
                     f"{float(result[f'zt_{value:g}'][CANDIDATE, TYPICAL, NOMINAL]):.4f} closed loop")
    lines += ["", "supply rejection at tt by term (dB of each term alone)"]
    for value in conditions.settings_ff:
        terms = result["psrr_terms"][value]
        lines.append(f"  {value:g} fF: " + ", ".join(f"{name} {float(number[CANDIDATE, TYPICAL, NOMINAL]):.1f}"
                                                    for name, number in terms.items() if name != "complex shares")
                     + f", {' and '.join(UNMODELLED_TERMS)} not modelled")
    lines += ["", f"output noise at {NOISE_SETTING_FF} fF and tt by device, mV rms from 10 kHz to 20 MHz"]
    lines.append("  " + ", ".join(f"{name} {1e3 * float(value[CANDIDATE, TYPICAL, NOMINAL]):.3f}"
                                  for name, value in result["noise_by_device"].items()))
    lines += ["", "level budget after the trim (scheme 2), mV, worst corner and scale"]
    for value in conditions.settings_ff:
        terms = result[f"level_terms_{value:g}"]
        lines.append(f"  {value:g} fF: "
                     + ", ".join(f"{name} {1e3 * float(number.max()):.2f}" for name, number in terms.items())
                     + f", half trim step {0.5 * TRIM_STEP_S * 1e9:.3g} ns")
    lines += ["", "signed level after the trim at nominal ibias, mV, and the trim code, by corner"]
    for value in conditions.settings_ff:
        level, code = result[f"level_signed_{value:g}"], result[f"level_code_{value:g}"]
        lines.append(f"  {value:g} fF: " + ", ".join(
            f"{corner.name} {1e3 * float(level[CANDIDATE, index, NOMINAL]):+.2f} "
            f"({int(code[CANDIDATE, index, NOMINAL])})"
            for index, corner in enumerate(corners)))
    lines += ["", "level budget with one delay set at tt and a constant ibias (scheme 1), mV, worst corner and scale"]
    for value in conditions.settings_ff:
        total, terms = result["scheme_one"][value]
        place = np.unravel_index(int(np.argmax(total[0])), total[0].shape)
        lines.append(f"  {value:g} fF: {1e3 * float(total[0][place]):.2f} at {corners[place[0]].name}, ibias x "
                     f"{SCALES[place[1]]:g}; " + ", ".join(f"{name} {1e3 * float(number[0][place]):.2f}"
                                                          for name, number in terms.items()))
    lines += ["", "ring-down swing A0 against the room of the saturated range about vref, V, worst corner and scale"]
    for value, entry in swing_summary(result["swing"], corners).items():
        lines.append(f"  {value} fF: A0 {entry['amplitude_v']:.3f}, room {entry['room_v']:.3f}, margin "
                     f"{entry['margin_v']:+.3f} at {entry['corner']}, ibias x {entry['ibias_scale']:g}")
    lines += ["", "margins (1 means the row keeps exactly its required margin)"]
    lines += [f"  {name}: {float(value[0]):.2f}" for name, value in worst.items()]
    return "\n".join(lines) + "\n"


def bench_include(sizes, settings, conditions):
    """The bias of the benches, the drive, the phase lengths in seconds, and each group's capacitance at CAP typ
    with its MIM area, from which the ringdown bench takes Cf at the run's own CAP corner."""
    carea, cperi = conditions.cap_constants["typ"]["carea"], conditions.cap_constants["typ"]["cperi"]
    phases = settings.phases
    groups = []
    for value, units in zip(conditions.settings_ff, conditions.group_units):
        area = units * conditions.unit_side_um ** 2
        groups.append(f".param integrator_cf{value:g} = {units * kit.mim(conditions.unit_side_um, carea, cperi):.6g} "
                      f"integrator_area{value:g} = {area:.6g}\n")
    return (f"* written by {COMMAND}; generated, do not edit\n"
            f".param integrator_ibias = {sizes['ibias_ua'] * 1e-6:.6g} integrator_vref = {settings.vref_v:g} "
            f"integrator_load = {settings.load_pf * 1e-12:.6g} integrator_port = {settings.bias_port_ff * 1e-15:.6g}\n"
            f".param integrator_drive = {settings.drive_mv * 1e-3:g} integrator_carea_typ = {carea:.6g} "
            f"integrator_reset_gate = {settings.reset_gate_v:g}\n"
            f".param integrator_autozero = {phases.autozero_ns * 1e-9:.6g} "
            f"integrator_reset_gap = {phases.reset_gap_ns * 1e-9:.6g} "
            f"integrator_unity_gain = {phases.unity_gain_ns * 1e-9:.6g}\n"
            + "".join(groups))


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizes of the integrator over the locked corners")
    parser.add_argument("--settings", default=files.SETTINGS)
    parser.add_argument("--resonator", default=files.RESONATOR)
    parser.add_argument("--limits", default=files.LIMITS)
    parser.add_argument("--parasitics", default=files.PARASITICS)
    parser.add_argument("--tables", default=files.TABLES)
    parser.add_argument("--out", default=files.SIZES)
    parser.add_argument("--bench", default="build/benches/integrator.inc")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    args = parser.parse_args(argv)

    try:
        conditions, tables, rows, twins, references = read_inputs(args.settings, args.resonator, args.limits,
                                                                  args.parasitics, args.tables)
        found = search(tables, conditions, rows, twins, references, args.generations)
        design = design_of(found.x)
        result = figures(tables, conditions, design, twins, references)
    except (InputError, SizingError, RangeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    worst, _ = margins(result, rows, conditions.settings_ff)
    sys.stdout.write(report(result, conditions, rows, worst))
    sizes = sizes_of(design)
    worst = {name: float(value[0]) for name, value in worst.items()}
    broken = {name: value for name, value in worst.items() if value < 0.0}
    short = {name: value for name, value in worst.items() if 0.0 <= value < 1.0}
    schematic = figures(tables, schematic_bank(conditions), design, twins, references, detail=False, signed=True)
    spreads = {"extracted": level_spread(tables, conditions, design),
               "schematic": level_spread(tables, schematic_bank(conditions), design)}
    sys.stdout.write(spread_report(spreads["extracted"], conditions.settings_ff))
    document = dict(sizes, written_by=COMMAND, generations=int(found.nit), candidates=int(found.candidates),
                    predictions=joined(predictions(result, conditions.corners, conditions.settings_ff),
                                       spread_predictions(spreads["extracted"], conditions.settings_ff)),
                    predictions_schematic=joined(predictions(schematic, conditions.corners, conditions.settings_ff),
                                                 spread_predictions(spreads["schematic"], conditions.settings_ff)),
                    level_spread={netlist: spread_summary(spread, conditions.settings_ff)
                                  for netlist, spread in spreads.items()},
                    margins={name: round(float(value), 4) for name, value in worst.items()},
                    beta={f"{value:g}": beta_terms(result["evaluation"], value, 0)
                          for value in conditions.settings_ff},
                    swing=swing_summary(result["swing"], conditions.corners),
                    level_after_trim={netlist: signed_levels(figures_of, conditions)
                                      for netlist, figures_of in (("extracted", result), ("schematic", schematic))})
    if broken:
        print("error: the specification is not met: "
              + "; ".join(f"{name} at {value:.2f} of its margin" for name, value in broken.items()), file=sys.stderr)
        return 3
    # a row inside its limit but short of the sizer's own margin is written and said, not hidden
    for name, value in short.items():
        print(f"warning: {name} keeps its limit but only {value:.2f} of its margin", file=sys.stderr)
    document["short_of_margin"] = sorted(short)
    for line in swing_warnings(document["swing"]):
        print(f"warning: {line}", file=sys.stderr)
    settings = read_settings(args.settings)
    write_text(args.out, json.dumps(document, indent=1) + "\n")
    write_text(args.bench, bench_include(sizes, settings, conditions))
    return 0


if __name__ == "__main__":
    sys.exit(main())
