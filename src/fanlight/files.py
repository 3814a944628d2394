import json
from pathlib import Path

from fanlight.errors import InputError

# default paths, from the project's root
SETTINGS = "inputs/settings.toml"
RESONATOR = "inputs/resonator.toml"
PARASITICS = "inputs/parasitics.toml"
LIMITS = "signoff/frontend.limits.toml"
CONFIG = "signoff/frontend.toml"
TABLES = "build/gmid"
SIZES = "build/sizing/integrator.json"


def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.part")
    temporary.write_text(text)
    temporary.replace(path)


def read_json(path, missing):
    """A JSON object, or an error naming the file; missing says what writes it."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(path, "(file)", f"not found; {missing}") from None
    except (OSError, ValueError) as error:
        raise InputError(path, "(file)", f"not readable JSON: {error}") from None
    if not isinstance(document, dict):
        raise InputError(path, "(file)", "not a JSON object")
    return document
