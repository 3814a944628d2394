import math

from fanlight import kit
from fanlight.feedback_bank.plan import plan_bank
from fanlight.layout.draw import rect

# the kit's cmim cell spaces its Vmim by 0.84 um in code rather than by a named rule
VIA_SPACE = 0.84


def mim_enclosure():
    return kit.rule("Mim_c")


def via_size():
    return kit.rule("TV1_a")


def via_positions(side):
    via, inside = via_size(), kit.rule("Mim_d")
    count = math.floor((side - 2 * inside + VIA_SPACE) / (via + VIA_SPACE) + 1e-9)
    span = count * (via + VIA_SPACE) - VIA_SPACE + 2 * inside
    grid = kit.grid()
    offset = math.floor((side - span) / 2 / grid + 1e-9) * grid
    first = offset + inside
    return [first + index * (via + VIA_SPACE) for index in range(count)]


def top_plate(side):
    positions = via_positions(side)
    over = kit.rule("TV1_d")
    return positions[0] - over, positions[-1] + via_size() + over


def draw_plates(cell, side):
    enclosure = mim_enclosure()
    rect(cell, "MIM", 0, 0, side, side)
    rect(cell, "Metal5", -enclosure, -enclosure, side + enclosure, side + enclosure)
    positions = via_positions(side)
    via = via_size()
    for x in positions:
        for y in positions:
            rect(cell, "Vmim", x, y, x + via, y + via)
    low, high = top_plate(side)
    rect(cell, "TopMetal1", low, low, high, high)


def draw(layout, settings, name):
    cell = layout.create_cell(name)
    draw_plates(cell, plan_bank(settings).side_um)
    return cell
