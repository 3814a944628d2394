import math
import sys

from fanlight.layout.draw import rect

MIM_ENCLOSURE = 0.6
VIA = 0.42
VIA_SPACE = 0.84
VIA_IN_MIM = 0.36
TOP_OVER_VIA = 0.42
GRID = 0.005


def via_positions(side):
    count = math.floor((side - 2 * VIA_IN_MIM + VIA_SPACE) / (VIA + VIA_SPACE) + 1e-9)
    span = count * (VIA + VIA_SPACE) - VIA_SPACE + 2 * VIA_IN_MIM
    offset = math.floor((side - span) / 2 / GRID + 1e-9) * GRID
    first = offset + VIA_IN_MIM
    return [first + index * (VIA + VIA_SPACE) for index in range(count)]


def top_plate(side):
    positions = via_positions(side)
    low = positions[0] - TOP_OVER_VIA
    high = positions[-1] + VIA + TOP_OVER_VIA
    return low, high


def draw_plates(cell, side):
    rect(cell, "MIM", 0, 0, side, side)
    rect(cell, "Metal5", -MIM_ENCLOSURE, -MIM_ENCLOSURE, side + MIM_ENCLOSURE, side + MIM_ENCLOSURE)
    positions = via_positions(side)
    for x in positions:
        for y in positions:
            rect(cell, "Vmim", x, y, x + VIA, y + VIA)
    low, high = top_plate(side)
    rect(cell, "TopMetal1", low, low, high, high)


def draw(layout, bank):
    cell = layout.create_cell("unit_cap")
    draw_plates(cell, bank.side_um)
    return cell


if __name__ == "__main__":
    from fanlight.layout.cells import main

    sys.exit(main(draw, "one cap_cmim unit of the feedback bank"))
