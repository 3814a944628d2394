import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


def write_settings(folder, phases=(), **changes):
    """The default settings with changes; a value of None leaves its key out, and phases=None the whole table."""
    values = {"drive_mv": "200", "cf_ff": "[150, 300, 600]", "load_pf": "0.3", "vref_v": "1.65",
              "bias_port_ff": "50", "reset_gate_v": "2.8"}
    values.update(changes)
    text = "".join(f"{key} = {value}\n" for key, value in values.items() if value is not None)
    if phases is not None:
        lengths = dict({"autozero_ns": "200", "reset_gap_ns": "100", "unity_gain_ns": "200"}, **dict(phases))
        text += "\n[phases]\n" + "".join(f"{key} = {value}\n" for key, value in lengths.items() if value is not None)
    path = Path(folder) / "settings.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="session")
def sizer_inputs(root):
    """The integrator sizer's conditions, tables, rows, trim twins and their references on the default inputs."""
    from fanlight import files
    from fanlight.integrator import sizer
    return sizer.read_inputs(root / files.SETTINGS, root / files.RESONATOR, root / files.LIMITS, root / files.PARASITICS,
                             root / files.TABLES)
