import math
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
