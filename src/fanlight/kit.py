import functools
import json
import math
import os
import re
from pathlib import Path

from fanlight.errors import InputError


def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise InputError("environment", "PDK_ROOT", "is not set")
    path = Path(value) / "ihp-sg13g2"
    if not path.is_dir():
        raise InputError("environment", "PDK_ROOT", f"{path} is not a folder")
    return path


def models():
    return root() / "libs.tech" / "ngspice" / "models"


def corner_line(kind, section, mismatch=False):
    """A .lib line of one of the kit's corner files, cornerMOShv.lib at mos_ss say, or at mos_ss_mismatch."""
    return f".lib {models() / f'corner{kind}.lib'} {section}{'_mismatch' * mismatch}"


def model_lines(process=None, cap=None, mismatch=False):
    """The .lib lines of the hv devices at a process corner, with their mismatch if asked, and of the MIM at a CAP
    corner."""
    lines = []
    if process is not None:
        lines.append(corner_line("MOShv", f"mos_{process}", mismatch))
    if cap is not None:
        lines.append(corner_line("CAP", f"cap_{cap}"))
    return lines


def _param(text, name, path):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise InputError(path, name, "not found in the kit's model file")
    return match.group(1)


def _product(text, path, name):
    # the corner sections write their values as products, such as 1.1*1.5E-15
    value = 1.0
    for factor in text.split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise InputError(path, name, f"{text!r} is not a number or a product of numbers") from None
    return value


def mim_constants(corner="cap_typ"):
    """cap_cmim area and perimeter capacitance at a CAP corner, in F/um2 and F/um."""
    corner_file = models() / "cornerCAP.lib"
    model_file = models() / "capacitors_mod.lib"
    corner_text = corner_file.read_text()
    section = re.search(rf"\.LIB\s+{re.escape(corner)}\s*\n(.*?)\.ENDL", corner_text, re.DOTALL | re.IGNORECASE)
    if not section:
        raise InputError(corner_file, corner, "section not found")
    carea = _product(_param(section.group(1), "cap_carea", corner_file), corner_file, "cap_carea")
    model_text = model_file.read_text()
    match = re.search(r"\.model\s+cmim_core\s+C\s*\((.*?)\)", model_text, re.IGNORECASE | re.DOTALL)
    if not match:
        raise InputError(model_file, "cmim_core", "model not found")
    fields = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match.group(1)))
    if "CJSW" not in fields:
        raise InputError(model_file, "CJSW", "not found in cmim_core")
    cperi = float(fields["CJSW"])
    # cap_cmim passes w and l to cmim_core in um, so CJ is per um2 and CJSW per um
    return carea, cperi


def mim(side_um, carea, cperi):
    """A square cap_cmim of the given side, from its area and perimeter constants; works on arrays."""
    return carea * side_um ** 2 + 4 * cperi * side_um


def flicker_exponent(device):
    """The PSP's flicker exponent efo of sg13_hv_nmos or sg13_hv_pmos, from the kit's parameter library."""
    path = models() / "sg13g2_moshv_parm.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, "(file)", f"cannot be read: {error}") from None
    name = f"sg13g2_hv_{device}_psp"
    block = re.search(rf"^\.model\s+{name}\s+psp103va\b(.*?)(?=^\.model|\Z)", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise InputError(path, name, "model not found")
    match = re.search(r"\befo\s*=\s*([-+0-9.eE]+)", block.group(1))
    if not match:
        raise InputError(path, f"{name}.efo", "not found")
    return float(match.group(1))


def spiceinit():
    path = root() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        return path.read_text()
    except OSError as error:
        raise InputError(path, "(file)", f"cannot be read: {error}") from None


@functools.cache
def _rules(path):
    try:
        table = json.loads(Path(path).read_text())["techParams"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise InputError(path, "techParams", f"cannot be read: {error}") from None
    return table


def _entry(name, what):
    """The technology file's path and its entry of that name."""
    path = root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    rules = _rules(str(path))
    if name not in rules:
        raise InputError(path, name, f"no such {what} in the kit's technology file")
    return path, rules[name]


def rule(name):
    """A design rule of the kit's technology file, by the name that the kit's own PCells use, in um."""
    path, value = _entry(name, "rule")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(path, name, f"{value!r} is not a positive length")
    return float(value)


def grid():
    return rule("grid")


def device_limit(name):
    """A device bound of the kit's technology file, such as nmosHV_minL = '0.45u', in um."""
    path, value = _entry(name, "device bound")
    given = value
    scale = 1.0
    if isinstance(value, str):
        text = value.strip()
        if text.endswith("u"):
            text = text[:-1]
        elif text.endswith("m"):
            text, scale = text[:-1], 1e3
        try:
            value = float(text)
        except ValueError:
            raise InputError(path, name, f"{given!r} is not a length") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(path, name, f"{given!r} is not a positive bound")
    return float(value) * scale


def spice_environment():
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(root().parent)
    environment["PDK"] = "ihp-sg13g2"
    return environment
