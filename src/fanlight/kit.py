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


def _param(text, name, path):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise InputError(path, name, "not found in the kit's model file")
    return match.group(1)


def mim_constants():
    """Typical cap_cmim area and perimeter capacitance in F/um2 and F/um."""
    corner_file = models() / "cornerCAP.lib"
    model_file = models() / "capacitors_mod.lib"
    corner_text = corner_file.read_text()
    typical = re.search(r"\.LIB\s+cap_typ\s*\n(.*?)\.ENDL", corner_text, re.DOTALL | re.IGNORECASE)
    if not typical:
        raise InputError(corner_file, "cap_typ", "section not found")
    carea = float(_param(typical.group(1), "cap_carea", corner_file))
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


def spice_environment():
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(root().parent)
    environment["PDK"] = "ihp-sg13g2"
    return environment
