import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fanlight.errors import InputError
from fanlight.files import SETTINGS


@dataclass(frozen=True)
class Phases:
    autozero_ns: float
    reset_gap_ns: float
    unity_gain_ns: float


@dataclass(frozen=True)
class Settings:
    path: Path
    drive_mv: float
    cf_ff: tuple
    load_pf: float
    vref_v: float
    bias_port_ff: float
    reset_gate_v: float
    phases: Phases


SETTINGS_KEYS = {"drive_mv", "cf_ff", "load_pf", "vref_v", "bias_port_ff", "reset_gate_v", "phases"}
PHASE_KEYS = ("autozero_ns", "reset_gap_ns", "unity_gain_ns")


def read_toml(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, "(file)", "not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, "(file)", f"cannot be read: {error}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, "(file)", f"not valid TOML: {error}") from None


def positive(path, table, key):
    if key not in table:
        raise InputError(path, key, "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(path, key, f"must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise InputError(path, key, f"must be positive, not {value!r}")
    return float(value)


def check_keys(path, table, known):
    unknown = sorted(set(table) - known)
    if unknown:
        raise InputError(path, unknown[0], "unknown key")


def read_phases(path, table):
    if "phases" not in table:
        raise InputError(path, "phases", "missing; a table of the phase lengths in ns")
    phases = table["phases"]
    if not isinstance(phases, dict):
        raise InputError(path, "phases", f"must be a table of the phase lengths in ns, not {phases!r}")
    named = {f"phases.{key}": value for key, value in phases.items()}
    check_keys(path, named, {f"phases.{key}" for key in PHASE_KEYS})
    return Phases(*(positive(path, named, f"phases.{key}") for key in PHASE_KEYS))


def read_settings(path=SETTINGS):
    path = Path(path)
    table = read_toml(path)
    check_keys(path, table, SETTINGS_KEYS)

    if "cf_ff" not in table:
        raise InputError(path, "cf_ff", "missing")
    values = table["cf_ff"]
    if not isinstance(values, list) or not values:
        raise InputError(path, "cf_ff", f"must be a list of capacitances in fF, not {values!r}")
    cf = []
    for index, value in enumerate(values):
        cf.append(positive(path, {f"cf_ff[{index}]": value}, f"cf_ff[{index}]"))
    if len(set(cf)) != len(cf):
        raise InputError(path, "cf_ff", "settings must differ")

    settings = Settings(
        path=path,
        drive_mv=positive(path, table, "drive_mv"),
        cf_ff=tuple(cf),
        load_pf=positive(path, table, "load_pf"),
        vref_v=positive(path, table, "vref_v"),
        bias_port_ff=positive(path, table, "bias_port_ff"),
        reset_gate_v=positive(path, table, "reset_gate_v"),
        phases=read_phases(path, table),
    )
    return settings
