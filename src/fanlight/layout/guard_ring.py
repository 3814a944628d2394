from fanlight import kit
from fanlight.layout.draw import rect

WIDTH = 1.0
IMPLANT_OVER = 0.1
CONTACT_PITCH = 0.4
CORNER_GAP = 0.3


def contacts_along(cell, x0, y0, x1, y1):
    contact, enclosure = kit.rule("Cnt_a"), kit.rule("Cnt_c")
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 2 * enclosure - contact) // CONTACT_PITCH) + 1
    used = (count - 1) * CONTACT_PITCH + contact
    start = (length - used) / 2
    for index in range(count):
        offset = start + index * CONTACT_PITCH
        if horizontal:
            cy = (y0 + y1) / 2
            rect(cell, "Cont", x0 + offset, cy - contact / 2, x0 + offset + contact, cy + contact / 2)
        else:
            cx = (x0 + x1) / 2
            rect(cell, "Cont", cx - contact / 2, y0 + offset, cx + contact / 2, y0 + offset + contact)


def contacted_ring(cell, inner, width, gap, implant_over=None):
    """A closed ring of contacted diffusion with Metal1 along it around the box inner, under pSD when implant_over
    is given; its outer box."""
    x0, y0, x1, y1 = inner
    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    for side in sides:
        rect(cell, "Activ", *side)
        rect(cell, "Metal1", *side)
    for side in sides[:2]:
        contacts_along(cell, *side)
    for side in sides[2:]:
        contacts_along(cell, side[0], side[1] + gap, side[2], side[3] - gap)
    if implant_over is not None:
        over = implant_over
        rect(cell, "pSD", x0 - width - over, y0 - width - over, x1 + width + over, y0 + over)
        rect(cell, "pSD", x0 - width - over, y1 - over, x1 + width + over, y1 + width + over)
        rect(cell, "pSD", x0 - width - over, y0 - over, x0 + over, y1 + over)
        rect(cell, "pSD", x1 - over, y0 - over, x1 + width + over, y1 + over)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def draw_ring(layout, name, inner):
    """A closed p+ ring on vss around the box inner, with contacts and Metal1 along its length."""
    cell = layout.create_cell(name)
    contacted_ring(cell, inner, WIDTH, CORNER_GAP, IMPLANT_OVER)
    return cell
