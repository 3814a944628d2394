import sys

from fanlight.layout.cells.unit_cap import draw_plates
from fanlight.layout.draw import rect

SHIELD_VIA = 0.9


def draw(layout, bank):
    cell = layout.create_cell("dummy_cap")
    side = bank.side_um
    draw_plates(cell, side)

    # the top plate reaches the vss shield on TopMetal2 through one TopVia2
    centre = side / 2
    half = SHIELD_VIA / 2
    rect(cell, "TopVia2", centre - half, centre - half, centre + half, centre + half)
    return cell


if __name__ == "__main__":
    from fanlight.layout.cells import main

    sys.exit(main(draw, "dummy cap_cmim unit with both plates on vss"))
