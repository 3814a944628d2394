import math
from dataclasses import dataclass

from fanlight import kit
from fanlight.errors import InputError

UNIT_FLOOR_FF = 37.5
UNITS_IN_SMALLEST = 4
ORBIT = 4
GRID_UM = 0.005


@dataclass(frozen=True)
class Group:
    cf_ff: float
    units: int

    @property
    def name(self):
        return f"{self.cf_ff:g}"

    @property
    def pin(self):
        return f"b{self.name}"


@dataclass(frozen=True)
class Bank:
    unit_ff: float
    side_um: float
    groups: tuple

    @property
    def active_units(self):
        return sum(group.units for group in self.groups)

    def unit_cap_f(self, carea, cperi):
        return carea * self.side_um ** 2 + 4 * cperi * self.side_um


def unit_side(unit_f, carea, cperi):
    side = (-4 * cperi + math.sqrt((4 * cperi) ** 2 + 4 * carea * unit_f)) / (2 * carea)
    return math.ceil(side / GRID_UM - 1e-9) * GRID_UM


def plan_bank(settings):
    path = settings.path
    cf = sorted(settings.cf_ff)
    unit_ff = cf[0] / UNITS_IN_SMALLEST
    if unit_ff < UNIT_FLOOR_FF - 1e-9:
        raise InputError(path, "cf_ff", f"the smallest setting, {cf[0]:g} fF, needs a unit of {unit_ff:g} fF, "
                         f"below the floor of {UNIT_FLOOR_FF:g} fF")
    groups = []
    for value in cf:
        if abs(value - round(value)) > 1e-9:
            raise InputError(path, "cf_ff", f"{value:g} fF is not a whole number of fF")
        units = value / unit_ff
        if abs(units - round(units)) > 1e-6:
            raise InputError(path, "cf_ff", f"{value:g} fF is not a whole number of {unit_ff:g} fF units")
        if round(units) % ORBIT:
            raise InputError(path, "cf_ff", f"{value:g} fF takes {round(units)} units, "
                             f"which cannot be placed common-centroid in sets of {ORBIT}")
        groups.append(Group(value, round(units)))
    carea, cperi = kit.mim_constants()
    side = unit_side(unit_ff * 1e-15, carea, cperi)
    return Bank(unit_ff=unit_ff, side_um=side, groups=tuple(groups))
