import sys

from fanlight.layout.draw import rect

WIDTH = 1.0
IMPLANT_OVER = 0.1
CONTACT = 0.16
CONTACT_PITCH = 0.4


def contacts_along(cell, x0, y0, x1, y1):
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 2 * 0.07 - CONTACT) // CONTACT_PITCH) + 1
    used = (count - 1) * CONTACT_PITCH + CONTACT
    start = (length - used) / 2
    for index in range(count):
        offset = start + index * CONTACT_PITCH
        if horizontal:
            cy = (y0 + y1) / 2
            rect(cell, "Cont", x0 + offset, cy - CONTACT / 2, x0 + offset + CONTACT, cy + CONTACT / 2)
        else:
            cx = (x0 + x1) / 2
            rect(cell, "Cont", cx - CONTACT / 2, y0 + offset, cx + CONTACT / 2, y0 + offset + CONTACT)


def draw_ring(layout, name, inner):
    x0, y0, x1, y1 = inner
    cell = layout.create_cell(name)
    sides = [
        (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0),
        (x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH),
        (x0 - WIDTH, y0, x0, y1),
        (x1, y0, x1 + WIDTH, y1),
    ]
    for side in sides:
        rect(cell, "Activ", *side)
        rect(cell, "Metal1", *side)
    rect(cell, "pSD", x0 - WIDTH - IMPLANT_OVER, y0 - WIDTH - IMPLANT_OVER, x1 + WIDTH + IMPLANT_OVER, y0 + IMPLANT_OVER)
    rect(cell, "pSD", x0 - WIDTH - IMPLANT_OVER, y1 - IMPLANT_OVER, x1 + WIDTH + IMPLANT_OVER, y1 + WIDTH + IMPLANT_OVER)
    rect(cell, "pSD", x0 - WIDTH - IMPLANT_OVER, y0 - IMPLANT_OVER, x0 + IMPLANT_OVER, y1 + IMPLANT_OVER)
    rect(cell, "pSD", x1 - IMPLANT_OVER, y0 - IMPLANT_OVER, x1 + WIDTH + IMPLANT_OVER, y1 + IMPLANT_OVER)
    for side in sides[:2]:
        contacts_along(cell, *side)
    for side in sides[2:]:
        contacts_along(cell, side[0], side[1] + 0.3, side[2], side[3] - 0.3)
    return cell


def draw(layout, bank):
    from fanlight.layout.tiler import Geometry

    return draw_ring(layout, "guard_ring", Geometry(bank).ring_inner)


if __name__ == "__main__":
    from fanlight.layout.cells import main

    sys.exit(main(draw, "closed p+ guard ring on vss around the feedback bank"))
