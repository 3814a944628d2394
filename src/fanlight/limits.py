import math
from dataclasses import dataclass

from fanlight import files
from fanlight.errors import InputError
from fanlight.inputs import read_toml
from fanlight.names import CAP_CORNERS, PROCESSES, TEMPERATURES, table_name


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    cap: str
    vdd: float
    temp: int

    @property
    def table(self):
        return table_name(self.process, self.temp)

    @property
    def cap_library(self):
        return f"cap_{self.cap}"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    cell: str
    low: float
    high: float
    stretch: bool


def number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, key, f"must be a number, not {value!r}")
    return float(value)


def read_corner(path, index, table):
    key = f"corner[{index}]"
    for field in ("name", "process", "vdd", "temp"):
        if field not in table:
            raise InputError(path, f"{key}.{field}", "missing")
    process, cap = table["process"], table.get("cap", "typ")
    if process not in PROCESSES:
        raise InputError(path, f"{key}.process", f"{process!r} is not one of {', '.join(PROCESSES)}")
    if cap not in CAP_CORNERS:
        raise InputError(path, f"{key}.cap", f"{cap!r} is not one of {', '.join(CAP_CORNERS)}")
    vdd = number(path, f"{key}.vdd", table["vdd"])
    if vdd <= 0:
        raise InputError(path, f"{key}.vdd", f"must be positive, not {vdd:g}")
    temp = table["temp"]
    if temp not in TEMPERATURES or isinstance(temp, bool):
        raise InputError(path, f"{key}.temp", f"{temp!r} is not one of the tables' {TEMPERATURES} C")
    return Corner(str(table["name"]), process, cap, vdd, int(temp))


def read_row(path, index, table):
    key = f"spec[{index}]"
    for field in ("name", "figure"):
        if field not in table:
            raise InputError(path, f"{key}.{field}", "missing")
    low = number(path, f"{key}.min", table["min"]) if "min" in table else -math.inf
    high = number(path, f"{key}.max", table["max"]) if "max" in table else math.inf
    if low == -math.inf and high == math.inf:
        raise InputError(path, f"{key}", "has neither min nor max")
    if low > high:
        raise InputError(path, f"{key}.min", f"{low:g} is above max {high:g}")
    return Row(str(table["name"]), str(table["figure"]), str(table.get("cell", "")), low, high,
               bool(table.get("stretch", False)))


def read_limits(path=files.LIMITS):
    """The corners and rows of a locked limits file, as signoff reads them."""
    table = read_toml(path)
    corners = table.get("corner")
    rows = table.get("spec")
    if not isinstance(corners, list) or not corners:
        raise InputError(path, "corner", "no [[corner]] tables")
    if not isinstance(rows, list) or not rows:
        raise InputError(path, "spec", "no [[spec]] tables")
    corners = tuple(read_corner(path, index, corner) for index, corner in enumerate(corners))
    rows = tuple(read_row(path, index, row) for index, row in enumerate(rows))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise InputError(path, "corner", "two corners share a name")
    named = {}
    for index, row in enumerate(rows):
        if row.name in named:
            raise InputError(path, f"spec[{index}].name", f"{row.name!r} is also the name of spec[{named[row.name]}]")
        named[row.name] = index
    return corners, {row.name: row for row in rows}


def read_own_rows(path=files.CONFIG, locked=()):
    """The rows of a configuration of our own, beside the locked ones, each named apart from them."""
    table = read_toml(path)
    rows = table.get("spec", [])
    if not isinstance(rows, list):
        raise InputError(path, "spec", "is not a list of [[spec]] tables")
    own = {}
    for index, entry in enumerate(rows):
        row = read_row(path, index, entry)
        if row.name in locked or row.name in own:
            raise InputError(path, f"spec[{index}].name", f"{row.name!r} is the name of another row")
        own[row.name] = row
    return own
