import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fanlight.errors import InputError
from fanlight.layout.cells.guard_ring import WIDTH as RING_WIDTH
from fanlight.layout.cells.unit_cap import MIM_ENCLOSURE, top_plate
from fanlight.layout.draw import label, nm, rect, via_array

CUT = 0.19
CUT_PITCH = 0.45
SHIELD_VIA = 0.9
STRIPE = 4.9
STRIPE_SPACE = 2.05
TOP_WIRE = 2.0
TOP_SPACE = 1.805
PLATE_GAP = 1.05
SLOT_SPACE = 0.45
SPINE = 1.0
SPINE_PITCH = 1.6
BAR = 3.0
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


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


def orbits(inner):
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


def place(bank):
    counts = [group.units for group in bank.groups]
    inner = 2
    while inner * inner < sum(counts):
        inner += 2
    while inner <= 32:
        chosen = fill(counts, orbits(inner))
        if chosen is not None:
            grid = [[None] * (inner + 2) for _ in range(inner + 2)]
            for index, group_orbits in enumerate(chosen):
                for orbit in group_orbits:
                    for column, row in orbit:
                        grid[row + 1][column + 1] = index
            placement = Placement(inner, tuple(tuple(row) for row in grid))
            faults = placement_faults(bank, placement)
            if faults:
                raise AssertionError("; ".join(faults))
            return placement
        inner += 2
    raise InputError("inputs/settings.toml", "cf_ff", "no common-centroid placement found up to 32 x 32 units")


def placement_faults(bank, placement):
    faults = []
    size = placement.size
    centre = (size - 1) / 2
    for index, group in enumerate(bank.groups):
        members = [(column, row) for column, row, unit in placement.units() if unit == index]
        if len(members) != group.units:
            faults.append(f"{group.pin} has {len(members)} units, not {group.units}")
            continue
        x = sum(column for column, _ in members) / len(members)
        y = sum(row for _, row in members) / len(members)
        if abs(x - centre) > 1e-9 or abs(y - centre) > 1e-9:
            faults.append(f"{group.pin} has its centroid at ({x:g}, {y:g}), not at the centre ({centre:g}, {centre:g})")
    for column, row, unit in placement.units():
        if unit is not None and not 0 <= unit < len(bank.groups):
            faults.append(f"column {column}, row {row} holds an unknown group {unit}")
        elif unit is not None and (column in (0, size - 1) or row in (0, size - 1)):
            faults.append(f"the dummy ring holds a unit of {bank.groups[unit].pin} at column {column}, row {row}")
    return faults


def map_text(bank, placement):
    letters = "abcdefghijklmnopqrstuvwxyz"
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


class Geometry:
    def __init__(self, bank, placement=None):
        self.bank = bank
        self.placement = placement or place(bank)
        side = bank.side_um
        self.side = side
        low, high = top_plate(side)
        self.plate_low, self.plate_high = low, high
        self.pitch_x = snap(side + 2 * MIM_ENCLOSURE + PLATE_GAP)
        self.bus_low = snap(high + TOP_SPACE)
        self.pitch_y = snap(self.bus_low + TOP_WIRE + TOP_SPACE - low)
        size = self.placement.size

        slots = len(bank.groups) + 1
        plate_span = side + 2 * MIM_ENCLOSURE
        slot_pitch = (plate_span - 2 * 0.35 + SLOT_SPACE) / slots
        self.slot_width = snap(slot_pitch - SLOT_SPACE)
        self.slot_centres = [snap(-MIM_ENCLOSURE + 0.35 + self.slot_width / 2 + index * slot_pitch)
                             for index in range(slots)]

        self.spines = [(snap(-2.0 - index * SPINE_PITCH - SPINE), snap(-2.0 - index * SPINE_PITCH))
                       for index in range(slots)]

        self.array_left = -MIM_ENCLOSURE
        self.array_right = (size - 1) * self.pitch_x + side + MIM_ENCLOSURE
        self.array_bottom = -MIM_ENCLOSURE
        self.array_top = (size - 1) * self.pitch_y + side + MIM_ENCLOSURE

        last_stripe = (size - 1) * self.pitch_x + side / 2 + STRIPE / 2
        self.top_stripe = snap(last_stripe + STRIPE_SPACE + STRIPE / 2)
        self.top_spine = (self.top_stripe - TOP_WIRE / 2, self.top_stripe + TOP_WIRE / 2)

        self.stripe_bottom = self.array_bottom - 1.0
        self.stripe_top = self.array_top + 1.0
        self.bar_left = self.spines[0][0] - 0.5
        self.bar_right = self.top_stripe + STRIPE / 2

        self.pin_end = self.stripe_bottom - BAR - 2.0
        inner_left = self.spines[-1][0] - 1.5
        inner_right = self.bar_right + 1.0
        inner_bottom = self.pin_end - 1.0
        inner_top = self.stripe_top + BAR + 1.0
        self.ring_inner = (snap(inner_left), snap(inner_bottom), snap(inner_right), snap(inner_top))

    def origin(self, column, row):
        return column * self.pitch_x, row * self.pitch_y

    def slot_of(self, index):
        return 0 if index is None else index + 1

    def rows_with(self, slot):
        rows = set()
        for column, row, index in self.placement.units():
            if self.slot_of(index) == slot:
                rows.add(row)
        return sorted(rows)


def load_cells(layout, cells_dir):
    cells = {}
    for name in ("unit_cap", "dummy_cap", "guard_ring"):
        path = Path(cells_dir) / f"{name}.gds"
        if not path.is_file():
            raise InputError(path, "(file)", "not found; build it first with make")
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise InputError(path, name, "the file holds no cell of that name")
        cells[name] = cell
    return cells


def build(bank, cells_dir, placement=None):
    from fanlight.layout.draw import new_layout

    layout = new_layout()
    cells = load_cells(layout, cells_dir)
    top = layout.create_cell("feedback_bank")
    geometry = Geometry(bank, placement)
    draw_bank(top, cells, geometry)

    corner = top.bbox().p1
    top.transform(db.Trans(-corner.x, -corner.y))
    geometry.offset = (-corner.x * layout.dbu, -corner.y * layout.dbu)
    return layout, geometry


def draw_bank(top, cells, geometry):
    bank = geometry.bank
    side = geometry.side
    centre = side / 2
    size = geometry.placement.size

    # units and their stubs
    for column, row, index in geometry.placement.units():
        x, y = geometry.origin(column, row)
        cell = cells["dummy_cap" if index is None else "unit_cap"]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
        slot_y = y + geometry.slot_centres[geometry.slot_of(index)]
        via_array(top, "Via4", x + centre, slot_y, CUT, CUT_PITCH, 3, 2)
        if index is not None:
            rect(top, "TopMetal1", x + centre - TOP_WIRE / 2, y + geometry.plate_high - 0.5,
                 x + centre + TOP_WIRE / 2, y + geometry.bus_low + 0.5)

    # bottom-plate buses and their spines
    for slot, (spine_left, spine_right) in enumerate(geometry.spines):
        rows = geometry.rows_with(slot)
        if not rows:
            continue
        half = geometry.slot_width / 2
        for row in rows:
            y = row * geometry.pitch_y + geometry.slot_centres[slot]
            last = max(column for column, unit_row, index in geometry.placement.units()
                       if unit_row == row and geometry.slot_of(index) == slot)
            end = geometry.origin(last, row)[0] + centre + 1.0
            rect(top, "Metal4", spine_left, y - half, end, y + half)
            via_array(top, "Via3", (spine_left + spine_right) / 2, y, CUT, CUT_PITCH, 2, 2)
        high = rows[-1] * geometry.pitch_y + geometry.slot_centres[slot] + half
        if slot == 0:
            low = geometry.ring_inner[1] - RING_WIDTH
        else:
            low = geometry.pin_end
        rect(top, "Metal3", spine_left, low, spine_right, high)

    # vss spine into the guard ring
    spine_left, spine_right = geometry.spines[0]
    spine_x = (spine_left + spine_right) / 2
    ring_y = geometry.ring_inner[1] - RING_WIDTH / 2
    rect(top, "Metal2", spine_left, ring_y - RING_WIDTH / 2, spine_right, ring_y + RING_WIDTH / 2)
    via_array(top, "Via2", spine_x, ring_y, CUT, CUT_PITCH, 2, 2)
    via_array(top, "Via1", spine_x, ring_y, CUT, CUT_PITCH, 2, 2)

    # top-plate channels and spine
    top_left, top_right = geometry.top_spine
    rows = sorted({row for _, row, index in geometry.placement.units() if index is not None})
    first = geometry.origin(1, 0)[0] + centre - TOP_WIRE / 2
    for row in rows:
        y = row * geometry.pitch_y + geometry.bus_low
        rect(top, "TopMetal1", first, y, top_right, y + TOP_WIRE)
    rect(top, "TopMetal1", top_left, geometry.pin_end, top_right, rows[-1] * geometry.pitch_y + geometry.bus_low + TOP_WIRE)

    # vss shield on TopMetal2
    for column in range(size):
        x = column * geometry.pitch_x + centre
        rect(top, "TopMetal2", x - STRIPE / 2, geometry.stripe_bottom, x + STRIPE / 2, geometry.stripe_top)
    x = geometry.top_stripe
    rect(top, "TopMetal2", x - STRIPE / 2, geometry.stripe_bottom, x + STRIPE / 2, geometry.stripe_top)
    rect(top, "TopMetal2", geometry.bar_left, geometry.stripe_bottom - BAR, geometry.bar_right, geometry.stripe_bottom)
    rect(top, "TopMetal2", geometry.bar_left, geometry.stripe_top, geometry.bar_right, geometry.stripe_top + BAR)

    # shield down to the vss spine
    stack_y = geometry.stripe_bottom - BAR / 2
    rect(top, "TopMetal1", spine_x - 0.95, stack_y - 0.95, spine_x + 0.95, stack_y + 0.95)
    rect(top, "TopVia2", spine_x - SHIELD_VIA / 2, stack_y - SHIELD_VIA / 2, spine_x + SHIELD_VIA / 2, stack_y + SHIELD_VIA / 2)
    rect(top, "TopVia1", spine_x - 0.21, stack_y - 0.21, spine_x + 0.21, stack_y + 0.21)
    rect(top, "Metal5", spine_x - 0.5, stack_y - 0.5, spine_x + 0.5, stack_y + 0.5)
    rect(top, "Metal4", spine_x - 0.5, stack_y - 0.5, spine_x + 0.5, stack_y + 0.5)
    via_array(top, "Via4", spine_x, stack_y, CUT, CUT_PITCH, 2, 2)
    via_array(top, "Via3", spine_x, stack_y, CUT, CUT_PITCH, 2, 2)

    # guard ring
    top.insert(db.CellInstArray(cells["guard_ring"].cell_index(), db.Trans()))

    # ports
    label_y = geometry.pin_end + 0.5
    label(top, "TopMetal1", "top", (top_left + top_right) / 2, label_y)
    for slot, group in enumerate(bank.groups, start=1):
        left, right = geometry.spines[slot]
        label(top, "Metal3", group.pin, (left + right) / 2, label_y)
    x0, y0, x1, y1 = geometry.ring_inner
    label(top, "Metal1", "vss", (x0 + x1) / 2, y0 - RING_WIDTH / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-centroid tiler of the feedback bank")
    parser.add_argument("--settings", default="inputs/settings.toml")
    parser.add_argument("--cells", default="build/gds/cells")
    parser.add_argument("--out", default="build/gds/feedback_bank.gds")
    args = parser.parse_args(argv)

    from fanlight.bank import plan_bank
    from fanlight.inputs import read_settings
    from fanlight.layout.draw import write

    try:
        bank = plan_bank(read_settings(args.settings))
        layout, geometry = build(bank, args.cells)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(map_text(bank, geometry.placement))
    write(layout, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
