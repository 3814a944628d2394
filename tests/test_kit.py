import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from fanlight import kit
from fanlight.errors import InputError
from fanlight.feedback_bank.plan import unit_side
from fanlight.names import CAP_CORNERS, PROCESSES


def test_mim_constants_from_the_kit():
    carea, cperi = kit.mim_constants()
    assert carea == pytest.approx(1.5e-15, abs=0)
    assert cperi == pytest.approx(40e-18, abs=0)



def test_mim_by_hand():
    # a 10 um square at 1.5 fF/um2 and 40 aF/um: 150 fF of area and 1.6 fF of edge
    assert kit.mim(10.0, 1.5e-15, 40e-18) == pytest.approx(151.6e-15, rel=1e-12, abs=0)
    sides = np.array([5.0, 10.0])
    assert kit.mim(sides, 1.5e-15, 40e-18) == pytest.approx([38.3e-15, 151.6e-15], rel=1e-12, abs=0)


@pytest.mark.parametrize("unit_ff", [37.5, 50.0, 120.0])
def test_bank_unit_side_is_the_smallest_on_grid(unit_ff):
    carea, cperi = kit.mim_constants()
    grid = kit.grid()
    side = unit_side(unit_ff * 1e-15, carea, cperi, grid)
    assert kit.mim(side, carea, cperi) >= unit_ff * 1e-15 * (1 - 1e-12)
    assert kit.mim(side - grid, carea, cperi) < unit_ff * 1e-15
    assert side / grid == pytest.approx(round(side / grid), abs=1e-9)

def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError):
        kit.mim_constants()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(InputError):
        kit.mim_constants()


def test_garbled_model_file(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(kit.models() / "cornerCAP.lib", models)
    (models / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea)\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError) as caught:
        kit.mim_constants()
    assert caught.value.key == "CJSW"


def test_rules_from_the_technology_file():
    assert kit.grid() == pytest.approx(0.005)
    assert kit.rule("TV1_a") == pytest.approx(0.42)
    assert kit.rule("Mim_c") == pytest.approx(0.6)
    assert kit.rule("TV2_a") == pytest.approx(0.9)


@pytest.fixture
def tech_copy(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder / "sg13g2_tech.json"


@pytest.mark.parametrize("text, key", [
    ('{"techParams": {"grid": 0.005}}', "TV1_a"),
    ('{"techParams": {"TV1_a": "0.42"}}', "TV1_a"),
    ('{"techParams": {"TV1_a": -0.42}}', "TV1_a"),
    ('{"techParams": ', "techParams"),
    ('{"Layers": {}}', "techParams"),
])
def test_bad_rule(tech_copy, text, key):
    tech_copy.write_text(text)
    with pytest.raises(InputError) as caught:
        kit.rule("TV1_a")
    assert caught.value.key == key
    assert str(tech_copy) in str(caught.value)


def test_missing_technology_file(tech_copy):
    with pytest.raises(InputError) as caught:
        kit.rule("grid")
    assert str(tech_copy) in str(caught.value)


@pytest.mark.parametrize("corner, carea", [("cap_typ", 1.5e-15), ("cap_wcs", 1.65e-15), ("cap_bcs", 1.35e-15)])
def test_mim_constants_at_each_cap_corner(corner, carea):
    assert kit.mim_constants(corner) == (pytest.approx(carea, abs=0), pytest.approx(40e-18, abs=0))


def test_unknown_cap_corner():
    with pytest.raises(InputError) as caught:
        kit.mim_constants("cap_nokit")
    assert caught.value.key == "cap_nokit"


def test_flicker_exponents():
    assert kit.flicker_exponent("nmos") == pytest.approx(1.0)
    assert kit.flicker_exponent("pmos") == pytest.approx(1.152)


@pytest.mark.parametrize("text, key", [
    (".model sg13g2_hv_nmos_psp psp103va type = +1\n+ efo = 1.0\n", "sg13g2_hv_pmos_psp"),
    (".model sg13g2_hv_pmos_psp psp103va type = -1\n+ nfclw = 2e-07\n", "sg13g2_hv_pmos_psp.efo"),
])
def test_flicker_exponent_missing(monkeypatch, tmp_path, text, key):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moshv_parm.lib").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError) as caught:
        kit.flicker_exponent("pmos")
    assert caught.value.key == key


# model libraries

def sections(path):
    return re.findall(r"^\.LIB\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE)


@pytest.mark.parametrize("mismatch", [False, True])
@pytest.mark.parametrize("process", PROCESSES)
def test_model_lines_name_a_section_of_the_kit(process, mismatch):
    (line,) = kit.model_lines(process, mismatch=mismatch)
    _, path, section = line.split()
    assert Path(path) == kit.models() / "cornerMOShv.lib"
    assert section == (f"mos_{process}_mismatch" if mismatch else f"mos_{process}")
    assert section in sections(Path(path))


@pytest.mark.parametrize("cap", CAP_CORNERS)
def test_model_lines_of_a_cap_corner(cap):
    mos, capacitor = kit.model_lines("ss", cap)
    assert mos.endswith(" mos_ss")
    _, path, section = capacitor.split()
    assert Path(path) == kit.models() / "cornerCAP.lib" and section == f"cap_{cap}"
    assert section in sections(Path(path))
    assert kit.model_lines(cap=cap) == [capacitor]


def test_model_lines_of_nothing():
    assert kit.model_lines() == []
