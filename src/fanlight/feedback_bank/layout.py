from pathlib import Path

import klayout.db as db

from fanlight import kit
from fanlight.errors import InputError
from fanlight.feedback_bank.cells.unit_cap import mim_enclosure, top_plate
from fanlight.feedback_bank.plan import map_text, plan_bank
from fanlight.layout.draw import label, new_layout, nm, rect, snap, via_array
from fanlight.layout.guard_ring import WIDTH as RING_WIDTH
from fanlight.layout.guard_ring import draw_ring
from fanlight.names import leaf_cells

BLOCK = "feedback_bank"
CUT_PITCH = 0.45
STRIPE = 4.9
STRIPE_SPACE = 2.05
TOP_WIRE = 2.0
TOP_SPACE = 1.805
PLATE_GAP = 1.05
SLOT_SPACE = 0.45
SLOT_MARGIN = 0.35
SPINE = 1.0
SPINE_PITCH = 1.6
BAR = 3.0


class Geometry:
    def __init__(self, bank):
        self.bank = bank
        self.placement = bank.placement
        side = bank.side_um
        enclosure = mim_enclosure()
        self.side = side
        low, high = top_plate(side)
        self.plate_low, self.plate_high = low, high
        self.pitch_x = snap(side + 2 * enclosure + PLATE_GAP)
        self.bus_low = snap(high + TOP_SPACE)
        self.pitch_y = snap(self.bus_low + TOP_WIRE + TOP_SPACE - low)
        size = self.placement.size

        slots = len(bank.groups) + 1
        plate_span = side + 2 * enclosure
        slot_pitch = (plate_span - 2 * SLOT_MARGIN + SLOT_SPACE) / slots
        self.slot_width = snap(slot_pitch - SLOT_SPACE)
        self.slot_centres = [snap(-enclosure + SLOT_MARGIN + self.slot_width / 2 + index * slot_pitch)
                             for index in range(slots)]

        self.spines = [(snap(-2.0 - index * SPINE_PITCH - SPINE), snap(-2.0 - index * SPINE_PITCH))
                       for index in range(slots)]

        self.array_left = -enclosure
        self.array_right = (size - 1) * self.pitch_x + side + enclosure
        self.array_bottom = -enclosure
        self.array_top = (size - 1) * self.pitch_y + side + enclosure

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
    for name in leaf_cells(BLOCK):
        path = Path(cells_dir) / f"{name}.gds"
        if not path.is_file():
            raise InputError(path, "(file)", "not found; build it first with make")
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise InputError(path, name, "the file holds no cell of that name")
        cells[name[len(BLOCK) + 1:]] = cell
    return cells


def build(bank, cells_dir):
    layout = new_layout()
    cells = load_cells(layout, cells_dir)
    top = layout.create_cell(BLOCK)
    geometry = Geometry(bank)
    ring = draw_ring(layout, f"{BLOCK}_guard_ring", geometry.ring_inner)
    draw_bank(top, cells, ring, geometry)

    corner = top.bbox().p1
    top.transform(db.Trans(-corner.x, -corner.y))
    geometry.offset = (-corner.x * layout.dbu, -corner.y * layout.dbu)
    return layout, geometry


def assemble(settings, cells_dir):
    bank = plan_bank(settings)
    layout, _ = build(bank, cells_dir)
    return layout, map_text(bank)


def draw_bank(top, cells, ring, geometry):
    bank = geometry.bank
    side = geometry.side
    centre = side / 2
    size = geometry.placement.size
    cut = kit.rule("Vn_a")

    # units and their stubs
    for column, row, index in geometry.placement.units():
        x, y = geometry.origin(column, row)
        cell = cells["dummy_cap" if index is None else "unit_cap"]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
        slot_y = y + geometry.slot_centres[geometry.slot_of(index)]
        via_array(top, "Via4", x + centre, slot_y, cut, CUT_PITCH, 3, 2)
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
            via_array(top, "Via3", (spine_left + spine_right) / 2, y, cut, CUT_PITCH, 2, 2)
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
    via_array(top, "Via2", spine_x, ring_y, cut, CUT_PITCH, 2, 2)
    via_array(top, "Via1", spine_x, ring_y, cut, CUT_PITCH, 2, 2)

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
    shield_via = kit.rule("TV2_a") / 2
    pad = shield_via + kit.rule("TV2_c")
    top_via = kit.rule("TV1_a") / 2
    rect(top, "TopMetal1", spine_x - pad, stack_y - pad, spine_x + pad, stack_y + pad)
    rect(top, "TopVia2", spine_x - shield_via, stack_y - shield_via, spine_x + shield_via, stack_y + shield_via)
    rect(top, "TopVia1", spine_x - top_via, stack_y - top_via, spine_x + top_via, stack_y + top_via)
    rect(top, "Metal5", spine_x - 0.5, stack_y - 0.5, spine_x + 0.5, stack_y + 0.5)
    rect(top, "Metal4", spine_x - 0.5, stack_y - 0.5, spine_x + 0.5, stack_y + 0.5)
    via_array(top, "Via4", spine_x, stack_y, cut, CUT_PITCH, 2, 2)
    via_array(top, "Via3", spine_x, stack_y, cut, CUT_PITCH, 2, 2)

    # guard ring
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

    # ports
    label_y = geometry.pin_end + 0.5
    label(top, "TopMetal1", "top", (top_left + top_right) / 2, label_y)
    for slot, group in enumerate(bank.groups, start=1):
        left, right = geometry.spines[slot]
        label(top, "Metal3", group.pin, (left + right) / 2, label_y)
    x0, y0, x1, y1 = geometry.ring_inner
    label(top, "Metal1", "vss", (x0 + x1) / 2, y0 - RING_WIDTH / 2)
