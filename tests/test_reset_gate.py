import pytest

from conftest import write_settings
from fanlight import files
from fanlight.errors import InputError
from fanlight.integrator import sizer


def conditions(root, folder, level):
    settings = write_settings(folder, reset_gate_v=level)
    return sizer.read_conditions(settings, root / files.RESONATOR, root / files.LIMITS, root / files.PARASITICS)


@pytest.mark.parametrize("level", ["1.651", "2.8", "2.97"])
def test_a_level_between_vref_and_the_lowest_supply_is_taken(root, tmp_path, level):
    found, _ = conditions(root, tmp_path, level)
    assert found.reset_gate_v == float(level)


@pytest.mark.parametrize("level", ["1.65", "2.971", "3.3"])
def test_a_level_at_vref_or_above_the_lowest_supply_is_refused(root, tmp_path, level):
    with pytest.raises(InputError) as caught:
        conditions(root, tmp_path, level)
    assert caught.value.key == "reset_gate_v" and caught.value.path.endswith("settings.toml")
