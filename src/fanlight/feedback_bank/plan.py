import itertools
import math
from dataclasses import dataclass

from fanlight import kit
from fanlight.errors import InputError

UNIT_FLOOR_FF = 37.5
UNITS_IN_SMALLEST = 4
ORBIT = 4
LARGEST_INNER = 32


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
class Placement:
    inner: int
    grid: tuple

    @property
    def size(self):
        return self.inner + 2

    def at(self, column, row):
        return self.grid[row][column]

    def units(self):
        for row in range(self.size):
            for column in range(self.size):
                yield column, row, self.grid[row][column]


@dataclass(frozen=True)
class Bank:
    unit_ff: float
    side_um: float
    groups: tuple
    placement: Placement

    @property
    def active_units(self):
        return sum(group.units for group in self.groups)

    @property
    def dummies(self):
        return self.placement.size ** 2 - self.active_units


def unit_side(unit_f, carea, cperi, grid):
    side = (-4 * cperi + math.sqrt((4 * cperi) ** 2 + 4 * carea * unit_f)) / (2 * carea)
    return math.ceil(side / grid - 1e-9) * grid


# placement

def orbits(inner):
    """Sets of places that map onto each other under mirroring in x and y and exchange of x and y, nearest the
    centre first."""
    half = (inner - 1) / 2
    seen = set()
    result = []
    for row in range(inner):
        for column in range(inner):
            if (column, row) in seen:
                continue
            u, v = column - half, row - half
            members = set()
            for a, b in ((u, v), (v, u)):
                for sx, sy in itertools.product((1, -1), repeat=2):
                    members.add((int(round(sx * a + half)), int(round(sy * b + half))))
            seen |= members
            result.append((u * u + v * v, min(members), tuple(sorted(members))))
    result.sort()
    return [members for _, _, members in result]


def fill(counts, available):
    if not counts:
        return []
    need = counts[0]
    for size in range(1, len(available) + 1):
        for chosen in itertools.combinations(range(len(available)), size):
            if sum(len(available[index]) for index in chosen) != need:
                continue
            rest = [orbit for index, orbit in enumerate(available) if index not in chosen]
            later = fill(counts[1:], rest)
            if later is not None:
                return [[available[index] for index in chosen]] + later
    return None


def placement_faults(groups, placement):
    faults = []
    size = placement.size
    centre = (size - 1) / 2
    for index, group in enumerate(groups):
        members = [(column, row) for column, row, unit in placement.units() if unit == index]
        if len(members) != group.units:
            faults.append(f"{group.pin} has {len(members)} units, not {group.units}")
            continue
        x = sum(column for column, _ in members) / len(members)
        y = sum(row for _, row in members) / len(members)
        if abs(x - centre) > 1e-9 or abs(y - centre) > 1e-9:
            faults.append(f"{group.pin} has its centroid at ({x:g}, {y:g}), not at the centre ({centre:g}, {centre:g})")
    for column, row, unit in placement.units():
        if unit is not None and not 0 <= unit < len(groups):
            faults.append(f"column {column}, row {row} holds an unknown group {unit}")
        elif unit is not None and (column in (0, size - 1) or row in (0, size - 1)):
            faults.append(f"the dummy ring holds a unit of {groups[unit].pin} at column {column}, row {row}")
    return faults


def place(groups, source):
    """Common-centroid placement of the groups in the smallest square that takes them, with a ring of dummies."""
    counts = [group.units for group in groups]
    inner = 2
    while inner * inner < sum(counts):
        inner += 2
    while inner <= LARGEST_INNER:
        chosen = fill(counts, orbits(inner))
        if chosen is not None:
            grid = [[None] * (inner + 2) for _ in range(inner + 2)]
            for index, group_orbits in enumerate(chosen):
                for orbit in group_orbits:
                    for column, row in orbit:
                        grid[row + 1][column + 1] = index
            placement = Placement(inner, tuple(tuple(row) for row in grid))
            faults = placement_faults(groups, placement)
            if faults:
                raise InputError(source, "cf_ff", "the placement fails its checks: " + "; ".join(faults))
            return placement
        inner += 2
    raise InputError(source, "cf_ff", f"no common-centroid placement found up to {LARGEST_INNER} x {LARGEST_INNER} units")


def map_text(bank):
    letters = "abcdefghijklmnopqrstuvwxyz"
    placement = bank.placement
    lines = [f"feedback_bank placement, {placement.size} x {placement.size} units, "
             f"unit {bank.unit_ff:g} fF, side {bank.side_um:g} um, row 0 at the bottom"]
    for index, group in enumerate(bank.groups):
        lines.append(f"  {letters[index]} = {group.pin}, {group.units} units")
    lines.append("  . = dummy on vss")
    for row in reversed(range(placement.size)):
        cells = []
        for column in range(placement.size):
            index = placement.at(column, row)
            cells.append("." if index is None else letters[index])
        lines.append(f"{row:3d}  " + " ".join(cells))
    return "\n".join(lines) + "\n"


# plan

def plan_groups(settings):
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
    return unit_ff, tuple(groups)


def plan_bank(settings):
    unit_ff, groups = plan_groups(settings)
    placement = place(groups, settings.path)
    carea, cperi = kit.mim_constants()
    side = unit_side(unit_ff * 1e-15, carea, cperi, kit.grid())
    return Bank(unit_ff=unit_ff, side_um=side, groups=groups, placement=placement)
