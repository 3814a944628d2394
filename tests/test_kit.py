import shutil

import pytest

from fanlight import kit
from fanlight.errors import InputError


def test_mim_constants_from_the_kit():
    carea, cperi = kit.mim_constants()
    assert carea == pytest.approx(1.5e-15)
    assert cperi == pytest.approx(40e-18)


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
