from fanlight.feedback_bank.cells.unit_cap import draw_plates, mim_enclosure, top_plate
from fanlight.layout.draw import label


def plates(layout, name, side, top="top", bottom="bottom"):
    """One cap_cmim of the given side as the bank's unit draws it, its plates labelled; the top plate on
    TopMetal1 and the bottom plate on Metal5."""
    cell = layout.create_cell(name)
    draw_plates(cell, side)
    low, high = top_plate(side)
    label(cell, "TopMetal1", top, (low + high) / 2, (low + high) / 2)
    enclosure = mim_enclosure()
    label(cell, "Metal5", bottom, side / 2, -enclosure / 2)
    return cell
