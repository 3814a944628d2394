import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_settings
from fanlight import files, kit
from fanlight.errors import InputError
from fanlight.inputs import read_settings
from fanlight.integrator import model, sizer
from fanlight.integrator.netlist import views
from fanlight.integrator.sizes import CAPACITORS, read_sizes

SIZES = ROOT / files.SIZES


@pytest.fixture(scope="module")
def sized():
    return read_sizes(SIZES)


@pytest.fixture(scope="module")
def texts(root):
    return views(read_settings(root / files.SETTINGS), SIZES)


def instances(text):
    return [line.split() for line in text.splitlines() if line and line[0] in "xXMC"]


# netlist views

@pytest.mark.parametrize("view", ["spice", "cdl"])
def test_ports_and_kit_devices_only(texts, view):
    text = texts[view]
    assert re.search(r"^\.subckt integrator sense out gate vref ibias az hold rst sel150 sel300 sel600 vdd vss$",
                     text, re.MULTILINE)
    assert re.search(r"^\.subckt integrator_amp gate out vref ibias vdd vss$", text, re.MULTILINE)
    assert re.search(r"^xamp gate out vref ibias vdd vss integrator_amp$", text, re.MULTILINE)
    assert not re.search(r"\bm\s*=", text)
    models = {line[-1] if "=" not in line[-1] else next(word for word in line if word.startswith(("sg13", "cap")))
              for line in instances(text)}
    assert models == {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "feedback_bank", "integrator_amp"}


def test_views_share_devices_and_differ_in_prefix(texts):
    spice, cdl = instances(texts["spice"]), instances(texts["cdl"])
    assert len(spice) == len(cdl) == 32
    for simulated, checked in zip(spice, cdl):
        assert simulated[1:] == checked[1:]
        if simulated[-1] in ("feedback_bank", "integrator_amp"):
            assert simulated[0] == checked[0] and simulated[0] in ("xbank", "xamp")
        else:
            assert simulated[0][0] == "x" and checked[0][0] in "MC" and simulated[0][1:] == checked[0][1:]


def test_capacitors_top_plate_first(texts):
    lines = {line[0]: line for line in instances(texts["spice"])}
    assert lines["xcaz"][1:3] == ["gate", "sense"]
    assert lines["xdecouple"][1:3] == ["pbias", "vdd"]


def test_no_pmos_on_gate_or_sense(texts):
    for line in instances(texts["spice"]):
        if "sg13_hv_pmos" in line:
            assert not {"gate", "sense"} & set(line[1:5]), line
        if line[0] in ("xreset", "xautozero", "xhold"):
            assert line[5] == "sg13_hv_nmos" and line[4] == "vss", line


def test_load_is_the_mirror_times_the_diode(texts, sized):
    lines = {line[0]: line for line in instances(texts["spice"])}
    mirror = sized["mirror"]
    assert mirror >= 4
    diode, load = sized["devices"]["diode"], sized["devices"]["load"]
    assert (load["w"], load["ng"]) == (pytest.approx(mirror * diode["w"]), mirror * diode["ng"])
    assert f"ng={load['ng']}" in lines["xload"]


# sizes file

def good_sizes():
    return json.loads(SIZES.read_text())


@pytest.mark.parametrize("edit, key", [
    (lambda table: table.pop("mirror"), "mirror"),
    (lambda table: table.update(mirror=3), "mirror"),
    (lambda table: table.update(mirror=4.5), "mirror"),
    (lambda table: table["devices"].pop("m1"), "devices.m1"),
    (lambda table: table["devices"]["m1"].update(kind="pmos"), "devices.m1.kind"),
    (lambda table: table["devices"]["hold"].update(l=0.4), "devices.hold.l"),
    (lambda table: table["devices"]["reset"].update(w="wide"), "devices.reset.w"),
    (lambda table: table["devices"]["stack"].update(ng=0), "devices.stack.ng"),
    (lambda table: table["capacitors"].update(caz=1.0), "capacitors.caz"),
    (lambda table: table["devices"]["load"].update(ng=table["devices"]["load"]["ng"] + 1), "devices.load"),
])
def test_bad_sizes_name_file_and_key(tmp_path, edit, key):
    table = good_sizes()
    edit(table)
    path = tmp_path / "integrator.json"
    path.write_text(json.dumps(table))
    with pytest.raises(InputError) as caught:
        read_sizes(path)
    assert caught.value.key == key and caught.value.path == str(path)


@pytest.mark.parametrize("device, field, rule", [
    ("hold", "l", "Gat_a3"),
    ("inverter_p", "l", "Gat_a3"),
    ("reset", "w", "Act_a"),
    ("cascodep", "w", "Act_a"),
])
@pytest.mark.parametrize("step, kept", [(0.0, True), (-0.001, False)])
def test_device_sizes_at_the_kit_rules(tmp_path, device, field, rule, step, kept):
    table = good_sizes()
    table["devices"][device][field] = kit.rule(rule) + step
    expect_read(tmp_path, table, kept, f"devices.{device}.{field}")


@pytest.mark.parametrize("name", CAPACITORS)
@pytest.mark.parametrize("step, kept", [(0.0, True), (-0.001, False)])
def test_capacitor_sides_at_the_kit_rule(tmp_path, name, step, kept):
    table = good_sizes()
    table["capacitors"][name] = kit.rule("Mim_a") + step
    expect_read(tmp_path, table, kept, f"capacitors.{name}")


def expect_read(tmp_path, table, kept, key):
    path = tmp_path / "integrator.json"
    path.write_text(json.dumps(table))
    if kept:
        read_sizes(path)
        return
    with pytest.raises(InputError) as caught:
        read_sizes(path)
    assert caught.value.key == key


def test_sizes_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(InputError) as caught:
        read_sizes(SIZES)
    assert caught.value.key == "PDK_ROOT"


def test_garbled_or_missing_sizes(tmp_path):
    path = tmp_path / "integrator.json"
    path.write_text("{ibias_ua: 8")
    with pytest.raises(InputError) as caught:
        read_sizes(path)
    assert caught.value.key == "(file)"
    with pytest.raises(InputError):
        read_sizes(tmp_path / "none.json")


# model against hand calculations

@pytest.fixture(scope="module")
def evaluated(root):
    conditions, tables, rows, twins, references = sizer.read_inputs(
        root / files.SETTINGS, root / files.RESONATOR,
        root / files.LIMITS, root / files.PARASITICS, root / files.TABLES)
    table = good_sizes()
    design = {"ibias_a": np.array([table["ibias_ua"] * 1e-6]), "mirror": np.array([float(table["mirror"])])}
    for name, device in table["devices"].items():
        design[f"{name}_w"], design[f"{name}_l"] = np.array([device["w"]]), np.array([device["l"]])
    for name, side in table["capacitors"].items():
        design[name] = np.array([side])
    result = sizer.figures(tables, conditions, design, twins, references)
    return conditions, result


def test_feedback_factor_against_a_hand_calculation(evaluated):
    conditions, result = evaluated
    evaluation = result["evaluation"]
    terms = sizer.beta_terms(evaluation, 150, 0)
    m1, cascode = evaluation.m1, evaluation.cascoden
    # the gate-drain capacitance of M1 sees the cascode node swing against the gate, gm1/(gm + gmb) of the cascode
    miller = ((m1["cgd"] + m1["cgdol"]) * m1["gm"] / (cascode["gm"] + cascode["gmb"]))[0, 0, 1]
    caz = evaluation.capacitor("caz")[0, 0, 1]
    gate = (m1["cgg"] + m1["cgsol"] + m1["cgdol"])[0, 0, 1] + miller
    series = caz * gate / (caz + gate) * 1e15
    others = terms["cp"] + terms["unselected"] + terms["bank_top"] + terms["switches"] + series
    hand = terms["cf"] / (terms["cf"] + others)
    assert terms["beta_model"] == pytest.approx(hand, rel=5e-3)
    assert terms["beta_model"] == pytest.approx(0.0215, rel=0.05)


def test_transimpedance_from_the_return_ratio_near_the_closed_loop(evaluated):
    conditions, result = evaluated
    for value in conditions.settings_ff:
        # T/(1+T)/(j w Cf) leaves out the feedthrough from sense to out, about 2 % at 150 fF
        ratio = result[f"zt_{value:g}"] / result["zt_ideal"][value]
        assert np.all(np.abs(ratio - 1) < 0.03), (value, ratio.min(), ratio.max())


def test_noise_of_m1_against_a_hand_calculation(evaluated):
    conditions, result = evaluated
    evaluation = result["evaluation"]
    # in band the loop refers M1's drain noise to the gate by 1/gm1, to sense by 1/k and to out by 1/beta
    frequency = np.array([1e5])
    white, _ = evaluation.noise_density(300, frequency)["m1"]
    m1, cascode = evaluation.m1, evaluation.cascoden
    hand = m1["sid"] / (m1["gm"] * evaluation.gate_share() * evaluation.feedback_factor(300)) ** 2
    # the noise current also moves M1's drain by 1/gm of the cascode, which Cgd couples back onto the gate
    gate = evaluation.capacitor("caz") + m1["cgg"] + m1["cgsol"] + m1["cgdol"]
    coupling = m1["gm"] * (m1["cgd"] + m1["cgdol"]) / ((cascode["gm"] + cascode["gmb"]) * gate)
    hand = hand / (1 + coupling) ** 2
    assert white[0, 0, 1, 0] == pytest.approx(hand[0, 0, 1], rel=0.05, abs=0)
    total = result["noise"][0, 0, 1]
    parts = sum(value[0, 0, 1] ** 2 for value in result["noise_by_device"].values())
    assert total ** 2 == pytest.approx(parts, rel=1e-9, abs=0)
    assert result["noise_by_device"]["m1"][0, 0, 1] < total < 2e-3


def test_flicker_follows_the_kit_exponent(evaluated):
    conditions, result = evaluated
    evaluation = result["evaluation"]
    _, flicker = evaluation.noise_density(300, np.array([1e4, 1e5]))["load"]
    # the transfer is flat below the loop's corner, so the ratio over a decade is the pmos exponent
    exponent = np.log10(flicker[0, 0, 1, 0] / flicker[0, 0, 1, 1])
    assert exponent == pytest.approx(conditions.flicker_exponents["pmos"], abs=0.02)
    assert conditions.flicker_exponents == {"nmos": 1.0, "pmos": 1.152}


def test_supply_current_is_every_branch(evaluated):
    _, result = evaluated
    table = good_sizes()
    at_tt = 1e6 * result["idd"][0, 0, 1]
    assert at_tt == pytest.approx(table["ibias_ua"] * (2 + table["mirror"]), rel=1e-9)


# the sizer as a command: bad input names the file and key and keeps what was built

def run_sizer(root, tmp_path, *arguments):
    out = tmp_path / "sizing" / "integrator.json"
    bench = tmp_path / "sizing" / "integrator.inc"
    out.parent.mkdir(exist_ok=True)
    out.write_text("earlier build\n")
    bench.write_text("earlier build\n")
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    done = subprocess.run([sys.executable, "-m", "fanlight.integrator.sizer", "--out", str(out), "--bench", str(bench),
                           *arguments], cwd=root, env=environment, capture_output=True, text=True)
    assert out.read_text() == bench.read_text() == "earlier build\n"
    return done


def test_missing_table(root, tmp_path):
    empty = tmp_path / "gmid"
    empty.mkdir()
    done = run_sizer(root, tmp_path, "--tables", str(empty))
    assert done.returncode == 2
    assert f"{empty}/" in done.stderr and "no such table" in done.stderr


def test_garbled_limits(root, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((root / files.LIMITS).read_text().replace('process = "ss"', 'process = 5', 1))
    done = run_sizer(root, tmp_path, "--limits", str(limits))
    assert done.returncode == 2
    assert f"{limits}: corner[1].process:" in done.stderr


def test_setting_the_bank_cannot_build(root, tmp_path):
    settings = write_settings(tmp_path, cf_ff="[149.9, 300, 600]")
    done = run_sizer(root, tmp_path, "--settings", str(settings))
    assert done.returncode == 2
    assert f"{settings}: cf_ff:" in done.stderr


def test_infeasible_specification_reports_its_best_margin(root, tmp_path):
    limits = tmp_path / "frontend.limits.toml"
    text = (root / files.LIMITS).read_text()
    row = 'figure = "supply.idd_max_ua"\ncell = "integrator"\nunit = "uA"\nmax = 100\n'
    assert text.count(row) == 1
    limits.write_text(text.replace(row, row.replace("max = 100", "max = 10")))
    done = run_sizer(root, tmp_path, "--limits", str(limits), "--generations", "2")
    assert done.returncode == 3
    assert "idd at" in done.stderr and "of its margin" in done.stderr


def test_supply_terms_add_up_to_the_total(evaluated):
    conditions, result = evaluated
    for value in conditions.settings_ff:
        shares = result["psrr_terms"][value]["complex shares"]
        total = sum(shares.values())
        assert -20 * np.log10(np.abs(total)) == pytest.approx(result[f"psrr_{value:g}"], abs=1e-9)
        assert set(shares) == {"load current", "out"}


def test_integrate_margin_against_a_single_pole(evaluated):
    conditions, result = evaluated
    evaluation = result["evaluation"]
    margin, crossover = evaluation.phase_margin("integrate", 600)
    # one dominant pole: |T| falls as 1/f, so it crosses 1 near |T(fres)| fres, with about 90 degrees left
    ratio = np.abs(result["loop"][600][0, 0, 1])
    assert crossover[0, 0, 1] == pytest.approx(ratio * conditions.fres_hz, rel=0.15)
    assert 80 < margin[0, 0, 1] < 95


def margin_case(first, second):
    result = {name: np.full((1, 2, 3), 1.0) for name in
              ("zt_150", "zt_300", "zt_600", "psrr_150", "psrr_300", "psrr_600")}
    for name in ("zt_150", "zt_300", "zt_600"):
        result[name][:] = 1.0
    for name in ("psrr_150", "psrr_300", "psrr_600"):
        result[name][:] = 40.0
    for name in ("level_150", "level_300", "level_600"):
        result[name] = np.full((1, 2, 3), 5e-3)
    for state in ("integrate", "reset", "autozero"):
        result[f"phase_{state}"] = np.full((1, 2, 3), 80.0)
    result["idd"] = np.full((1, 2, 3), 50e-6)
    result["noise"] = np.full((1, 2, 3), 1e-3)
    result["headroom"] = np.full((1, 2, 3), 0.2)
    result["zt_150"][0, :, 1] = (first, second)
    return result


@pytest.mark.parametrize("first, second", [(0.83, 1.19), (1.19, 0.83)])
def test_margins_take_the_worst_corner_in_either_order(root, first, second):
    from fanlight.limits import read_limits

    rows = read_limits(root / files.LIMITS)[1]
    worst, _ = sizer.margins(margin_case(first, second), rows, (150, 300, 600))
    # 1.19 lies 0.01 inside 1.2 and 0.83 lies 0.03 inside 0.8, so the high one binds
    assert worst["zt_150"][0] == pytest.approx(1.0)
    assert worst["zt_300"][0] == pytest.approx(20.0)


@pytest.mark.parametrize("phase, kept", [(64.99, False), (65.01, True)])
def test_phase_margin_just_past_its_margin(root, phase, kept):
    from fanlight.limits import read_limits

    rows = read_limits(root / files.LIMITS)[1]
    result = margin_case(1.0, 1.0)
    result["phase_reset"][0, 1, 2] = phase
    worst, _ = sizer.margins(result, rows, (150, 300, 600))
    assert (worst["phase_reset"][0] >= 1.0) == kept


def test_switch_resistance_against_a_direct_operating_point(root, tmp_path):
    from fanlight import kit, ngspice
    from fanlight.gmid.lookup import Tables
    from fanlight.limits import read_limits

    corners, _ = read_limits(root / files.LIMITS)
    tables = Tables(["tt_27"], folder=root / files.TABLES)
    figures = model.switch_figures(tables, corners[:1], 1.65, {"reset": 0.45}, 2.8)
    per_um = figures["reset"]["tt"]["resistance"]
    # a 10 um switch with its source on vref, its gate at the regulated 2.8 V and 1 mV across it
    deck = "\n".join([
        "reset switch on-resistance",
        *kit.model_lines("tt"),
        "xs d g s 0 sg13_hv_nmos w=10u l=0.45u ng=1",
        "vg g 0 2.8", "vs s 0 1.65", "vd d 0 1.651",
        ".control", "op", "let resistance = 1e-3 / abs(i(vd))", "print resistance", ".endc", ".end", ""])
    direct = ngspice.run(deck, tmp_path, ["resistance"])["resistance"]
    assert per_um / 10 == pytest.approx(direct, rel=0.02)
