import math
from dataclasses import dataclass
from pathlib import Path

from fanlight import kit
from fanlight.errors import InputError
from fanlight.files import read_json

MOS = ("m1", "cascoden", "cascodep", "load", "diode", "stack", "receiver", "receiver_cascode", "sink", "sink_cascode",
       "reset", "autozero", "hold", "inverter_n", "inverter_p", "bank_n", "bank_p")
NMOS = {"m1", "cascoden", "receiver", "receiver_cascode", "sink", "sink_cascode", "reset", "autozero", "hold",
        "inverter_n", "bank_n"}
CAPACITORS = ("caz", "decouple")

# the kit's rules that bound the sizes; the pmos is held to the nmos rule, Gat_a3, rather than its own Gat_a4,
# because the gm/ID tables start at that length
SHORTEST_GATE = "Gat_a3"
NARROWEST_ACTIVE = "Act_a"
NARROWEST_MIM = "Mim_a"

# the hv devices' bounds in the kit's technology file, nmosHV_minL say
KINDS = {"nmos": "nmosHV", "pmos": "pmosHV"}


def read_sizes(path):
    path = Path(path)
    table = read_json(path, "make size writes it")
    check_sizes(path, table)
    return table


def length(path, key, value, smallest):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, key, f"must be a number, not {value!r}")
    if value < smallest - 1e-9:
        raise InputError(path, key, f"{value:g} um is below the smallest {smallest:g} um")
    return value


def check_sizes(path, table):
    for key in ("ibias_ua", "mirror", "devices", "capacitors"):
        if key not in table:
            raise InputError(path, key, "missing")
    length(path, "ibias_ua", table["ibias_ua"], 1e-3)
    mirror = table["mirror"]
    if isinstance(mirror, bool) or not isinstance(mirror, int) or mirror < 4:
        raise InputError(path, "mirror", f"must be a whole ratio of at least 4, not {mirror!r}")
    devices = table["devices"]
    for name in MOS:
        if not isinstance(devices, dict) or name not in devices:
            raise InputError(path, f"devices.{name}", "missing")
        device = devices[name]
        kind = "nmos" if name in NMOS else "pmos"
        if device.get("kind") != kind:
            raise InputError(path, f"devices.{name}.kind", f"must be {kind!r}, not {device.get('kind')!r}")
        length(path, f"devices.{name}.l", device.get("l"), kit.rule(SHORTEST_GATE))
        length(path, f"devices.{name}.w", device.get("w"), kit.rule(NARROWEST_ACTIVE))
        fingers = device.get("ng")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise InputError(path, f"devices.{name}.ng", f"must be a whole number of fingers, not {fingers!r}")
    for name in CAPACITORS:
        if not isinstance(table["capacitors"], dict) or name not in table["capacitors"]:
            raise InputError(path, f"capacitors.{name}", "missing")
        length(path, f"capacitors.{name}", table["capacitors"][name], kit.rule(NARROWEST_MIM))
    load, diode = devices["load"], devices["diode"]
    if (abs(load["w"] - mirror * diode["w"]) > 1e-6 or load["l"] != diode["l"]
            or load["ng"] != mirror * diode["ng"]):
        raise InputError(path, "devices.load", f"must be {mirror} times devices.diode, as the mirror ratio says")


@dataclass
class Device:
    """One device's sizes and where they came from, for the errors."""
    name: str
    kind: str
    w: float
    l: float
    ng: int
    source: str = "(sizes)"

    @property
    def model(self):
        return f"sg13_hv_{self.kind}"

    def fail(self, key, message):
        raise InputError(self.source, f"devices.{self.name}.{key}", f"{message} ({self.model} {self.name})")


def finger_widths(device):
    """The drawn width of each finger, on the kit's grid and adding up to w exactly, after the kit's bounds for the
    hv device. Where w/ng is off the grid, some fingers are one grid step wider than the others, because the kit's
    LVS compares w exactly and the netlists keep the sizes' w."""
    if device.kind not in KINDS:
        device.fail("kind", f"must be nmos or pmos, not {device.kind!r}")
    prefix = KINDS[device.kind]
    if isinstance(device.ng, bool) or not isinstance(device.ng, int) or device.ng < 1:
        device.fail("ng", f"must be a whole number of fingers, not {device.ng!r}")
    most = kit.device_limit(f"{prefix}_maxNG")
    if device.ng > most:
        device.fail("ng", f"{device.ng} fingers are more than the kit's {prefix}_maxNG of {most:g}")
    for key, value in (("w", device.w), ("l", device.l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            device.fail(key, f"must be a number, not {value!r}")
    shortest, longest = kit.device_limit(f"{prefix}_minL"), kit.device_limit(f"{prefix}_maxL")
    if device.l < shortest - 1e-9:
        device.fail("l", f"{device.l:g} um is below the kit's {prefix}_minL of {shortest:g} um")
    if device.l > longest + 1e-9:
        device.fail("l", f"{device.l:g} um is above the kit's {prefix}_maxL of {longest:g} um")
    grid = kit.grid()
    for key, value in (("w", device.w), ("l", device.l)):
        if abs(round(value / grid) * grid - value) > 1e-9:
            device.fail(key, f"{value:g} um is not on the kit's {grid:g} um grid")
    steps = round(device.w / grid)
    base, wider = divmod(steps, device.ng)
    # the wider fingers spread evenly along the row
    chosen = {int((index + 0.5) * device.ng / wider) for index in range(wider)}
    widths = [(base + (index in chosen)) * grid for index in range(device.ng)]
    narrowest, widest = kit.device_limit(f"{prefix}_minW"), kit.device_limit(f"{prefix}_maxW")
    if min(widths) < narrowest - 1e-9:
        device.fail("w", f"a finger of {min(widths):g} um is below the kit's {prefix}_minW of {narrowest:g} um")
    if max(widths) > widest + 1e-9:
        device.fail("w", f"a finger of {max(widths):g} um is above the kit's {prefix}_maxW of {widest:g} um")
    return widths


def devices_of(sizes, source):
    return {name: Device(name, entry["kind"], entry["w"], entry["l"], entry["ng"], str(source))
            for name, entry in sizes["devices"].items()}
