import pytest

from conftest import write_settings
from fanlight import files
from fanlight.feedback_bank.plan import UNIT_FLOOR_FF, plan_bank
from fanlight.errors import InputError
from fanlight.inputs import PHASE_KEYS, Phases, read_settings
from fanlight.integrator import sizer


def test_default_settings(root):
    settings = read_settings(root / files.SETTINGS)
    assert settings.drive_mv == 200
    assert settings.cf_ff == (150, 300, 600)
    assert settings.load_pf == 0.3
    assert settings.vref_v == 1.65
    assert settings.bias_port_ff == 50
    assert settings.reset_gate_v == 2.8
    assert settings.phases == Phases(autozero_ns=200, reset_gap_ns=100, unity_gain_ns=200)
    bank = plan_bank(settings)
    assert [(group.pin, group.units) for group in bank.groups] == [("b150", 4), ("b300", 8), ("b600", 16)]
    assert bank.unit_ff >= UNIT_FLOOR_FF


@pytest.mark.parametrize("case, key", [
    ("garbled.toml", "(file)"),
    ("unknown_key.toml", "vdd_v"),
    ("missing_vref.toml", "vref_v"),
    ("text_drive.toml", "drive_mv"),
    ("unit_below_floor.toml", "cf_ff"),
    ("not_whole_units.toml", "cf_ff"),
    ("odd_group.toml", "cf_ff"),
    ("no_such_file.toml", "(file)"),
])
def test_bad_settings_name_file_and_key(cases, case, key):
    path = cases / "settings" / case
    with pytest.raises(InputError) as caught:
        plan_bank(read_settings(path))
    assert caught.value.key == key
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("key", ["drive_mv", "load_pf", "vref_v", "bias_port_ff", "reset_gate_v"])
@pytest.mark.parametrize("value", ["0", "-0.3", "nan", "inf", "true", "[1]"])
def test_values_must_be_positive_numbers(tmp_path, key, value):
    with pytest.raises(InputError) as caught:
        read_settings(write_settings(tmp_path, **{key: value}))
    assert caught.value.key == key


@pytest.mark.parametrize("key", ["drive_mv", "load_pf", "vref_v", "cf_ff", "bias_port_ff", "reset_gate_v"])
def test_missing_key(tmp_path, key):
    with pytest.raises(InputError) as caught:
        read_settings(write_settings(tmp_path, **{key: None}))
    assert caught.value.key == key


def test_small_positive_value_is_accepted(tmp_path):
    assert read_settings(write_settings(tmp_path, load_pf="1e-3")).load_pf == 1e-3


@pytest.mark.parametrize("cf, accepted", [
    ("[150, 300, 600]", True),
    ("[149.9, 300, 600]", False),
    ("[150.4, 300.8, 601.6]", False),
    ("[300, 600, 1200]", True),
    ("[150, 300, 300]", False),
    ("[]", False),
    ("150", False),
    ("[150, 0, 600]", False),
])
def test_bank_settings(tmp_path, cf, accepted):
    path = write_settings(tmp_path, cf_ff=cf)
    if accepted:
        plan_bank(read_settings(path))
    else:
        with pytest.raises(InputError) as caught:
            plan_bank(read_settings(path))
        assert caught.value.key.startswith("cf_ff")
        assert str(path) in str(caught.value)


def test_whole_femtofarads_alone_refuse_a_bank(tmp_path):
    # 37.6 fF units fit 4, 8 and 16 times and clear the floor, so only the whole-fF rule is left to refuse them
    with pytest.raises(InputError, match="150.4 fF is not a whole number of fF"):
        plan_bank(read_settings(write_settings(tmp_path, cf_ff="[150.4, 300.8, 601.6]")))


def test_reading_needs_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    settings = read_settings(write_settings(tmp_path, cf_ff="[149.9, 300, 600]"))
    assert settings.cf_ff == (149.9, 300, 600)
    with pytest.raises(InputError) as caught:
        plan_bank(settings)
    assert caught.value.key == "cf_ff"


def test_settings_order_does_not_matter(tmp_path):
    one = plan_bank(read_settings(write_settings(tmp_path, cf_ff="[600, 150, 300]")))
    other = plan_bank(read_settings(write_settings(tmp_path, cf_ff="[150, 300, 600]")))
    assert one == other


@pytest.mark.parametrize("key", PHASE_KEYS)
@pytest.mark.parametrize("value", ["0", "-0.001", "-200", "nan", "inf", "true", '"200 ns"', "[200]"])
def test_phase_lengths_must_be_positive_numbers(tmp_path, key, value):
    path = write_settings(tmp_path, phases={key: value})
    with pytest.raises(InputError) as caught:
        read_settings(path)
    assert caught.value.key == f"phases.{key}"
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("key", PHASE_KEYS)
def test_a_short_phase_is_accepted(tmp_path, key):
    settings = read_settings(write_settings(tmp_path, phases={key: "0.001"}))
    assert getattr(settings.phases, key) == 0.001


@pytest.mark.parametrize("key", PHASE_KEYS)
def test_missing_phase_length(tmp_path, key):
    path = write_settings(tmp_path, phases={key: None})
    with pytest.raises(InputError) as caught:
        read_settings(path)
    assert caught.value.key == f"phases.{key}"
    assert str(path) in str(caught.value)


def test_missing_phase_table(tmp_path):
    path = write_settings(tmp_path, phases=None)
    with pytest.raises(InputError) as caught:
        read_settings(path)
    assert caught.value.key == "phases"
    assert str(path) in str(caught.value)


def test_phases_must_be_a_table(tmp_path):
    path = write_settings(tmp_path, phases=None)
    path.write_text(path.read_text() + "phases = 200\n")
    with pytest.raises(InputError) as caught:
        read_settings(path)
    assert caught.value.key == "phases"


def test_unknown_phase_key(tmp_path):
    with pytest.raises(InputError) as caught:
        read_settings(write_settings(tmp_path, phases={"integrate_ns": "100"}))
    assert caught.value.key == "phases.integrate_ns"


def test_the_phase_lengths_reach_the_benches_in_seconds(root, tmp_path):
    path = write_settings(tmp_path, phases={"autozero_ns": "150", "reset_gap_ns": "75.5", "unity_gain_ns": "320"})
    conditions, _ = sizer.read_conditions(path, root / files.RESONATOR, root / files.LIMITS, root / files.PARASITICS)
    text = sizer.bench_include({"ibias_ua": 4.7}, read_settings(path), conditions)
    assert (".param integrator_autozero = 1.5e-07 integrator_reset_gap = 7.55e-08 integrator_unity_gain = 3.2e-07\n"
            in text)
