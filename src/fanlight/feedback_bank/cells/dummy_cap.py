from fanlight import kit
from fanlight.feedback_bank.cells.unit_cap import draw_plates
from fanlight.feedback_bank.plan import plan_bank
from fanlight.layout.draw import rect


def draw(layout, settings, name):
    cell = layout.create_cell(name)
    side = plan_bank(settings).side_um
    draw_plates(cell, side)

    # the top plate reaches the vss shield on TopMetal2 through one TopVia2
    centre = side / 2
    half = kit.rule("TV2_a") / 2
    rect(cell, "TopVia2", centre - half, centre - half, centre + half, centre + half)
    return cell
