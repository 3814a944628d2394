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


def write_settings(folder, **changes):
    values = {"drive_mv": "200", "cf_ff": "[150, 300, 600]", "load_pf": "0.3", "vref_v": "1.65",
              "bias_port_ff": "50", "reset_gate_v": "2.8"}
    values.update(changes)
    path = Path(folder) / "settings.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items() if value is not None))
    return path


@pytest.fixture(scope="session")
def sizer_inputs(root):
    """The integrator sizer's conditions, tables, rows, trim twins and their references on the default inputs."""
    from fanlight import files
    from fanlight.integrator import sizer
    return sizer.read_inputs(root / files.SETTINGS, root / files.RESONATOR, root / files.LIMITS, root / files.PARASITICS,
                             root / files.TABLES)
